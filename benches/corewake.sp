corewake: sequencer core waking behind its header, a read at the first edge after ready
.param mode=0
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vsup={mode > 0.5 ? vlow : vfast}
.param per={mode > 0.5 ? 100n : 20n}
.param tr=100p
.param rsrc=300
.param twake=5n
.param tstop={twake + per + 40n}

.include $ROOT/build/linebank_seq.spice
.include $ROOT/cells/seqgate.spice

* supplies
vsup_vdd sup_vdd 0 {vsup}
rsup_vdd sup_vdd vdd 0.5
vsup_vddl sup_vddl 0 {vsup}
rsup_vddl sup_vddl vddl 0.5

* references
vref_half ref_half 0 {vsup/2}
vref_per ref_per 0 {per}
vref_twake ref_twake 0 {twake}
vref_tstop ref_tstop 0 {tstop}

* static pins
* rst_n stays high: sleep holds the core clear, and a reset pulse would clear the preset latches
vsrc_rst src_rst 0 {vsup}
rsrc_rst src_rst rst_n {rsrc}
vsrc_mode src_mode 0 {mode*vsup}
rsrc_mode src_mode mode {rsrc}
vsrc_high src_high 0 {vsup}
rsrc_a2 src_high a2 {rsrc}
rsrc_a5 src_high a5 {rsrc}
rsrc_d0 0 d0 {rsrc}
rsrc_d3 0 d3 {rsrc}
vsrc_sleep src_sleep 0 pwl(0 {vsup} {twake} {vsup} {twake+tr} 0)
rsrc_sleep src_sleep sleep {rsrc}

* clock from ready
* each pin is a fixed source in series with voltage-controlled steps: the clock rises 0.12 ns
* after the first time point past twake at which ready is above half supply and falls half a
* period later, and ce falls 1 ns after that, each a 100 ps ramp (scripts/stimulus.py does the
* same for the wake bench). The read is of a=111101, row 15, word 1, so an address that did not
* load shows.
vsrc_clk src_clk_0 0 0
estep_clk_rise0 src_clk_1 src_clk_0 step_rise0 0 {vsup}
estep_clk_fall0 src_clk src_clk_1 step_fall0 0 {-vsup}
rsrc_clk src_clk clk {rsrc}
vsrc_ce src_ce_0 0 {vsup}
estep_ce_next0 src_ce src_ce_0 step_next0 0 {-vsup}
rsrc_ce src_ce ce {rsrc}
rsrc_we 0 we {rsrc}
rsrc_a0 src_high a0 {rsrc}
rsrc_a1 0 a1 {rsrc}
rsrc_a3 src_high a3 {rsrc}
rsrc_a4 src_high a4 {rsrc}
rsrc_d1 0 d1 {rsrc}
rsrc_d2 0 d2 {rsrc}

* steps from ready, each its delay after the crossing; the input bridge and the latch take 3 ps,
* which the buffers leave out
vready_arm ready_arm 0 pwl(0 0 {twake} 0 {twake+10p} {vsup})
aready_arm [ready_arm] [d_ready_arm] ready_bridge
aready [ready] [d_ready] ready_bridge
aready_latch d_ready_arm d_ready null null d_ready_go null ready_latch
aready_delay_rise0 d_ready_go d_step_rise0 ready_delay_rise0
aready_step_rise0 [d_step_rise0] [step_rise0] ready_step
aready_delay_fall0 d_ready_go d_step_fall0 ready_delay_fall0
aready_step_fall0 [d_step_fall0] [step_fall0] ready_step
aready_delay_next0 d_ready_go d_step_next0 ready_delay_next0
aready_step_next0 [d_step_next0] [step_next0] ready_step
.model ready_delay_rise0 d_buffer(rise_delay={0.12n - 3p} fall_delay=1n)
.model ready_delay_fall0 d_buffer(rise_delay={0.12n + per/2 - 3p} fall_delay=1n)
.model ready_delay_next0 d_buffer(rise_delay={0.12n + per/2 + 1n - 3p} fall_delay=1n)
.model ready_bridge adc_bridge(in_low={vsup/2} in_high={vsup/2} rise_delay=1p fall_delay=1p)
.model ready_latch d_dff(clk_delay=1p rise_delay=1p)
.model ready_step dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p)

* sense outputs, ones
vsrc_dout src_dout 0 {vsup}
rsrc_dout0 src_dout dout0 {rsrc}
rsrc_dout1 src_dout dout1 {rsrc}
rsrc_dout2 src_dout dout2 {rsrc}
rsrc_dout3 src_dout dout3 {rsrc}

xseq clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 sleep rst_n done dwl pgood cgood dout0 dout1 dout2 dout3
+ q0 q1 q2 q3 ready ra0 ra1 ra2 ra3 wlreq wr rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3
+ dr0 dr1 dr2 dr3 wden rd vddc vddl 0 linebank_seq
xseqgate sleep vddc cgood vddl 0 seqgate

* the periphery as sources, so that each sample costs little: only the sequencer and its header
* carry mismatch
* pgood rises 1 ns after sleep falls, earlier than the power gate at any corner, so that ready
* waits on the core alone
vsrc_pgood src_pgood 0 pwl(0 0 {twake+1n} 0 {twake+1n+tr} {vsup})
rsrc_pgood src_pgood pgood {rsrc}
* the timer: dwl follows wlreq within about 1 ns; done rises a window after wlreq (about 25 ns,
* as the low-mode timer at the slow corners) and falls with wlreq; linear rc, so that the
* behavioural sources drive no node of their own
bwl_on wl_on 0 v = v(wlreq) > ({vsup/2}) ? 1 : 0
rdwl_rc wl_on dwl_rc 1k
cdwl_rc dwl_rc 0 1p
bsrc_dwl src_dwl 0 v = {vsup}*(0.5 + 0.5*tanh((v(dwl_rc) - 0.5)/0.02))
rsrc_dwl src_dwl dwl {rsrc}
rwindow wl_on window 36k
cwindow window 0 1p
bsrc_done src_done 0 v = {vsup}*v(wl_on)*(0.5 + 0.5*tanh((v(window) - 0.5)/0.02))
rsrc_done src_done done {rsrc}

* sequencer loads
cra0 ra0 0 10f
cra1 ra1 0 10f
cra2 ra2 0 10f
cra3 ra3 0 10f
cwr wr 0 10f
cwlreq wlreq 0 10f
cdr0 dr0 0 10f
cdr1 dr1 0 10f
cdr2 dr2 0 10f
cdr3 dr3 0 10f
crsel0 rsel0 0 30f
crsel1 rsel1 0 30f
crsel2 rsel2 0 30f
crsel3 rsel3 0 30f
cwsel0 wsel0 0 30f
cwsel1 wsel1 0 30f
cwsel2 wsel2 0 30f
cwsel3 wsel3 0 30f
cwden wden 0 20f
crd rd 0 20f
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f

* sleep state
* the kit's transistors take no charge from .ic under uic, so switches hold the switched supplies,
* the sequencer's outputs, the output latches and the always-on sleep controls for the first
* nanosecond, until every always-on gate has settled
.ic v(vddc)=0
.ic v(xseq.xq0.qint)={vsup} v(xseq.xq0.qint_b)=0 v(q0)={vsup}
.ic v(xseq.xq1.qint)={vsup} v(xseq.xq1.qint_b)=0 v(q1)={vsup}
.ic v(xseq.xq2.qint)={vsup} v(xseq.xq2.qint_b)=0 v(q2)={vsup}
.ic v(xseq.xq3.qint)={vsup} v(xseq.xq3.qint_b)=0 v(q3)={vsup}
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
vpreset_on preset_on 0 pwl(0 1 1n 1 1.1n 0)
vpreset_high preset_high 0 {vsup}

* switched supplies
spreset_vddc vddc 0 preset_on 0 preset_switch
spreset_cgood cgood 0 preset_on 0 preset_switch

* sequencer outputs and core state
spreset_ra0 ra0 0 preset_on 0 preset_switch
spreset_ra1 ra1 0 preset_on 0 preset_switch
spreset_ra2 ra2 0 preset_on 0 preset_switch
spreset_ra3 ra3 0 preset_on 0 preset_switch
spreset_rsel0 rsel0 0 preset_on 0 preset_switch
spreset_rsel1 rsel1 0 preset_on 0 preset_switch
spreset_rsel2 rsel2 0 preset_on 0 preset_switch
spreset_rsel3 rsel3 0 preset_on 0 preset_switch
spreset_wsel0 wsel0 0 preset_on 0 preset_switch
spreset_wsel1 wsel1 0 preset_on 0 preset_switch
spreset_wsel2 wsel2 0 preset_on 0 preset_switch
spreset_wsel3 wsel3 0 preset_on 0 preset_switch
spreset_dr0 dr0 0 preset_on 0 preset_switch
spreset_dr1 dr1 0 preset_on 0 preset_switch
spreset_dr2 dr2 0 preset_on 0 preset_switch
spreset_dr3 dr3 0 preset_on 0 preset_switch
spreset_wlreq wlreq 0 preset_on 0 preset_switch
spreset_wr wr 0 preset_on 0 preset_switch
spreset_wden wden 0 preset_on 0 preset_switch
spreset_rd rd 0 preset_on 0 preset_switch
spreset_core_ended xseq.core_ended 0 preset_on 0 preset_switch
spreset_core_alive xseq.core_alive 0 preset_on 0 preset_switch

* output latches holding ones
spreset_xq0_qint xseq.xq0.qint preset_high preset_on 0 preset_switch
spreset_xq0_qint_b xseq.xq0.qint_b 0 preset_on 0 preset_switch
spreset_xq1_qint xseq.xq1.qint preset_high preset_on 0 preset_switch
spreset_xq1_qint_b xseq.xq1.qint_b 0 preset_on 0 preset_switch
spreset_xq2_qint xseq.xq2.qint preset_high preset_on 0 preset_switch
spreset_xq2_qint_b xseq.xq2.qint_b 0 preset_on 0 preset_switch
spreset_xq3_qint xseq.xq3.qint preset_high preset_on 0 preset_switch
spreset_xq3_qint_b xseq.xq3.qint_b 0 preset_on 0 preset_switch

* always-on sleep controls
spreset_sleep sleep preset_high preset_on 0 preset_switch
spreset_seqgate_sleep_n xseqgate.sleep_n 0 preset_on 0 preset_switch
spreset_seqgate_gate xseqgate.gate preset_high preset_on 0 preset_switch
spreset_seqgate_vddc_low xseqgate.vddc_low preset_high preset_on 0 preset_switch

.tran {per/40} {tstop} 0 {0.5n} uic

.control
save v(ref_half) v(ref_per) v(ref_twake) v(ref_tstop) v(sleep) v(ready) v(clk)
save v(ra0) v(ra1) v(ra2) v(ra3) v(rsel1) v(wr) v(rd)
run
let half = v(ref_half)[0]
let per = v(ref_per)[0]
let twake = v(ref_twake)[0]
let tstop = v(ref_tstop)[0]
let ran = 0
let errors = 0

* timing of the wake and of the edge; the run ends a period after the edge
meas tran sleep_fall when v(sleep)=$&half fall=1
meas tran ready_rise when v(ready)=$&half rise=1 td=$&twake
meas tran edge1 when v(clk)=$&half rise=1 td=$&twake
if sleep_fall gt 0
  let ran = ran + 1
end
if ready_rise gt 0
  let ran = ran + 1
end
if edge1 gt 0
  let ran = ran + 1
end
let edge2 = edge1 + per
if edge2 lt (tstop - per/20)
  let ran = ran + 1
else
  echo "ready too late for a whole period after the edge within the run"
end
let ready_ns = (ready_rise - sleep_fall)*1e9
let edge_ns = (edge1 - ready_rise)*1e9

* ready held from its rise to the end
meas tran ready_least min v(ready) from=$&edge1 to=$&tstop
if ready_least gt -1
  let ran = ran + 1
end
if ready_least lt half
  let errors = errors + 1
  echo "ready fell after its rise"
end

* read: sampled halfway through rd's high time; it must end before the next edge would come
let busy = (time gt edge1) * (time lt edge2) * (v(rd) gt half)
if vecmax(busy) gt 0.5
  let first = vecmin(time + (1 - busy)*tstop)
  let last = vecmax(time*busy)
  let n = floor(mean(time lt ((first + last)/2))*length(time) + 0.5) - 1
  let wrong = (v(ra3)[n] lt half) + (v(ra2)[n] lt half) + (v(ra1)[n] lt half) + (v(ra0)[n] lt half)
  let wrong = wrong + (v(rsel1)[n] lt half) + (v(wr)[n] gt half)
  if wrong gt 0
    echo "read loaded wrong: $&wrong of 6 outputs"
  end
  let errors = errors + wrong
else
  let errors = errors + 1
  echo "read never started"
end
let n = floor(mean(time lt (edge2 - per/20))*length(time) + 0.5) - 1
if v(rd)[n] gt half
  let errors = errors + 1
  echo "read did not end within a period of its edge"
else
  meas tran read_end when v(rd)=$&half fall=1 td=$&edge1
  let end_ns = (read_end - edge1)*1e9
  echo "end_ns = $&end_ns"
end

echo "ready_ns = $&ready_ns"
echo "edge_ns = $&edge_ns"
if ran = 5
  echo "errors = $&errors"
else
  echo "only $&ran of 5 timing checks ran"
end
.endc
.end
