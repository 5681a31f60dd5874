read margin: farthest row, a 1 and a 0 read through mux, sense and output latch in one self-timed window
.param mode=0
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vcell={mode > 0.5 ? vlow : vfast}
.param vwlv={mode > 0.5 ? vlow + vboost : vfast}
.param k={mode > 0.5 ? 5 : 1}
.param tr=100p
.param rsrc=300
.param tstart=1n
.param tgate=0.15n
* the latest gate closing seen is 68 ns after rsel in low mode and 8.3 ns in fast mode, both at ss_cold
.param tstop={mode > 0.5 ? tstart + 85n : tstart + 14n}

* ngspice's default trtol in place of the project's trtol=1: the gate closes 0.5 % later, the margins move
* by under 1 mV, and a run takes 60 % of the cpu time
.option trtol=7

.include $ROOT/cells/column.spice

* supplies
vvdd vdd 0 {vcell}
vvddp vddp 0 {vcell}
vvwl vwl 0 {vwlv}
vvwlp vwlp 0 {vwlv}
vvddl vddl 0 {vcell}

* sequencer outputs, rsel first and rd, rd_n and wlreq one gate later as in the sequencer;
* none falls, since the run ends before the restore
vsrc_rsel src_rsel 0 pwl(0 0 {tstart} 0 {tstart+tr} {vcell})
rsrc_rsel src_rsel rsel {rsrc}
vsrc_rd src_rd 0 pwl(0 0 {tstart+tgate} 0 {tstart+tgate+tr} {vcell})
rsrc_rd src_rd rd {rsrc}
vsrc_rd_n src_rd_n 0 pwl(0 {vcell} {tstart+tgate} {vcell} {tstart+tgate+tr} 0)
rsrc_rd_n src_rd_n rd_n {rsrc}
vsrc_wlreq src_wlreq 0 pwl(0 0 {tstart+tgate} 0 {tstart+tgate+tr} {vcell})
rsrc_wlreq src_wlreq wlreq {rsrc}
vsrc_mode src_mode 0 {mode > 0.5 ? vcell : 0}
rsrc_mode src_mode mode {rsrc}

* self-timed window and row 15 of the decoder
xtimer wlreq mode wlen dwl done vddp vwlp 0 timer
xdecoder vddp vddp vddp vddp wlen 0 x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 rowrd rowwr vddp 0 decoder
xwldriver x15 rowrd rowwr 0 rwl wwl vwlp 0 wldriver

* the other 14 cells of the row and its wire
xrwl_load 0 rwl 0 0 sg13_lv_nmos w=0.2u l=0.13u m=14
crwl rwl 0 12f
xwwl_load_n 0 wwl 0 0 sg13_lv_nmos w=0.15u l=1u m=14
xwwl_load_p vdd wwl vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=14
cwwl wwl 0 12f

* vg and precharge control of word position 0, driving the four bit slices' columns
xvgctl rsel vgn vgp pre vddp 0 vgctl
xvg_load2 vg_load2 vgn vgp vddp 0 vgswitch
xvg_load3 vg_load3 vgn vgp vddp 0 vgswitch
cvg_load2 vg_load2 0 8f
cvg_load3 vg_load3 0 8f
xpre_load2 rbl_load2 wbl_load2 pre 0 vddp precharge
xpre_load3 rbl_load3 wbl_load3 pre 0 vddp precharge
crbl_load2 rbl_load2 0 8f
crbl_load3 rbl_load3 0 8f

* bit slice reading a 1
xone wbl_one rbl_one vg_one vwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl pre 0 vgn vgp vdd vddp 0 column
xidle1_one rbl1_one wbl1_one 0 0 vddp precharge
xidle2_one rbl2_one wbl2_one 0 0 vddp precharge
xidle3_one rbl3_one wbl3_one 0 0 vddp precharge
crbl1_one rbl1_one 0 8f
crbl2_one rbl2_one 0 8f
crbl3_one rbl3_one 0 8f
xmux_one rbl_one rbl1_one rbl2_one rbl3_one wbl_one wbl1_one wbl2_one wbl3_one rsel 0 0 0 0 0 0 0 sin_one vddp vddp 0 colmux
xsense_one sin_one rd dout_one vddp 0 sense
xdout_n_one dout_n_one dout_one vddl 0 sg13g2_inv_1
xdata_one data_one dout_n_one shut vddl 0 sg13g2_nor2_1
xlatch_one q_one data_one gate vddl 0 sg13g2_dlhq_1
cq_one q_one 0 10f

* bit slice reading a 0
xzero wbl_zero rbl_zero vg_zero vwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl pre 0 vgn vgp vdd vddp 0 column
xidle1_zero rbl1_zero wbl1_zero 0 0 vddp precharge
xidle2_zero rbl2_zero wbl2_zero 0 0 vddp precharge
xidle3_zero rbl3_zero wbl3_zero 0 0 vddp precharge
crbl1_zero rbl1_zero 0 8f
crbl2_zero rbl2_zero 0 8f
crbl3_zero rbl3_zero 0 8f
xmux_zero rbl_zero rbl1_zero rbl2_zero rbl3_zero wbl_zero wbl1_zero wbl2_zero wbl3_zero rsel 0 0 0 0 0 0 0 sin_zero vddp vddp 0 colmux
xsense_zero sin_zero rd dout_zero vddp 0 sense
xdout_n_zero dout_n_zero dout_zero vddl 0 sg13g2_inv_1
xdata_zero data_zero dout_n_zero shut vddl 0 sg13g2_nor2_1
xlatch_zero q_zero data_zero gate vddl 0 sg13g2_dlhq_1
cq_zero q_zero 0 10f

* latch gate from done as the sequencer has it: ended flop, its clear from rd, and on the
* always-on side the gate open while rd is high and the core awake (sleep low, cgood high)
xended_clear ended_clear rd_n vddl 0 vddl 0 sg13g2_a21oi_1
xtie high vddl 0 sg13g2_tiehi
xended ended done high ended_clear vddl 0 sg13g2_dfrbpq_1
xshut shut 0 vddl rd vddl 0 sg13g2_nand3b_1
xgate gate ended shut vddl vddl 0 sg13g2_o21ai_1
xlatch_load2 q_load2 0 gate vddl 0 sg13g2_dlhq_1
xlatch_load3 q_load3 0 gate vddl 0 sg13g2_dlhq_1

* stored data: row 15 read, the other rows adverse; latches start on the wrong value
.ic v(xone.q15)={vcell} v(xone.qb15)=0
.ic v(xone.q0)=0 v(xone.qb0)={vcell} v(xone.q1)=0 v(xone.qb1)={vcell} v(xone.q2)=0 v(xone.qb2)={vcell}
.ic v(xone.q3)=0 v(xone.qb3)={vcell} v(xone.q4)=0 v(xone.qb4)={vcell} v(xone.q5)=0 v(xone.qb5)={vcell}
.ic v(xone.q6)=0 v(xone.qb6)={vcell} v(xone.q7)=0 v(xone.qb7)={vcell} v(xone.q8)=0 v(xone.qb8)={vcell}
.ic v(xone.q9)=0 v(xone.qb9)={vcell} v(xone.q10)=0 v(xone.qb10)={vcell} v(xone.q11)=0 v(xone.qb11)={vcell}
.ic v(xone.q12)=0 v(xone.qb12)={vcell} v(xone.q13)=0 v(xone.qb13)={vcell} v(xone.q14)=0 v(xone.qb14)={vcell}
.ic v(xzero.q15)=0 v(xzero.qb15)={vcell}
.ic v(xzero.q0)={vcell} v(xzero.qb0)=0 v(xzero.q1)={vcell} v(xzero.qb1)=0 v(xzero.q2)={vcell} v(xzero.qb2)=0
.ic v(xzero.q3)={vcell} v(xzero.qb3)=0 v(xzero.q4)={vcell} v(xzero.qb4)=0 v(xzero.q5)={vcell} v(xzero.qb5)=0
.ic v(xzero.q6)={vcell} v(xzero.qb6)=0 v(xzero.q7)={vcell} v(xzero.qb7)=0 v(xzero.q8)={vcell} v(xzero.qb8)=0
.ic v(xzero.q9)={vcell} v(xzero.qb9)=0 v(xzero.q10)={vcell} v(xzero.qb10)=0 v(xzero.q11)={vcell} v(xzero.qb11)=0
.ic v(xzero.q12)={vcell} v(xzero.qb12)=0 v(xzero.q13)={vcell} v(xzero.qb13)=0 v(xzero.q14)={vcell} v(xzero.qb14)=0
.ic v(xlatch_one.qint)=0 v(xlatch_zero.qint)={vcell}

* trip probes: 1 Tohm during the read (1 pA at most), 100 ohm only for the dc sweep of the sense inputs
vprobe probe 0 {vcell}
rprobe_one sin_one probe 1e12
rprobe_zero sin_zero probe 1e12

* references for the control block
vref_half ref_half 0 {vcell/2}
vref_k ref_k 0 {k}
vref_start ref_start 0 {tstart}
vref_vcell ref_vcell 0 {vcell}
vref_stop ref_stop 0 {tstop}

.save v(ref_half) v(ref_k) v(ref_start) v(ref_vcell) v(ref_stop) v(probe) v(xsense_one.sin_n) v(xsense_zero.sin_n) v(rwl) v(done) v(gate) v(rbl_one) v(rbl_zero) v(sin_one) v(sin_zero)
+ v(dout_one) v(dout_zero) v(data_one) v(data_zero) v(q_one) v(q_zero)
.control
* static trip of each sense first, through a 100 ohm probe against its own precharge, then the read
alter rprobe_one = 100
alter rprobe_zero = 100
op
let vcell = v(ref_vcell)
let half = vcell/2
let from = 0.75*vcell
let to = 0.2*vcell
let step = -0.011*vcell
let tstop = v(ref_stop)
let tmax = 50p*v(ref_k)
set tstop = "$&tstop"
set half = "$&half"
set tmax = "$&tmax"
dc vprobe $&from $&to $&step
let trip_one = -1
let trip_zero = -1
meas dc trip_one find v(sin_one) when v(xsense_one.sin_n)=$half cross=1
meas dc trip_zero find v(sin_zero) when v(xsense_zero.sin_n)=$half cross=1
set trip_one = "$&trip_one"
set trip_zero = "$&trip_zero"
alter rprobe_one = 1e12
alter rprobe_zero = 1e12

tran 10p $tstop 0 $tmax
let half = v(ref_half)[0]
let k = v(ref_k)[0]
let t0 = v(ref_start)[0]
let trip_one = $trip_one
let trip_zero = $trip_zero

* a failed meas keeps the value that its vector had, so each starts from an impossible one
let t_close = -1
let t_flip = -1
let t_data = -1
let sin_close = -1
let held_one = -1
let held_zero = -1
meas tran t_close when v(gate)=$&half fall=1
meas tran t_flip when v(sin_zero)=$&trip_zero fall=1
meas tran t_data when v(data_zero)=$&half fall=1
let t_hold = t_close + 1n*k
let ok = (trip_one gt 0) and (trip_zero gt 0) and (t_close gt t0) and (t_hold lt time[length(time)-1])
if ok
  meas tran sin_close find v(sin_one) at=$&t_close
  meas tran held_one find v(q_one) at=$&t_hold
  meas tran held_zero find v(q_zero) at=$&t_hold
  let ok = (sin_close gt -0.5) and (held_one gt -0.5) and (held_zero gt -0.5)
end
if ok
  let read_errors = (held_one lt half) + (held_zero gt half)
  echo "read_errors = $&read_errors"
else
  echo "the gate did not close inside the run or a level at the latch was not found, no figures"
end

* margin: each sense input against its own trip; the 0 one sense delay (sense, inverter and nor2) before the gate closes,
* since a later crossing misses the latch. The latch's data input sits at a rail in every right read, so it shows no spread.
let sin_late = -1
if ok and (t_flip gt t0) and (t_data gt t_flip)
  let t_late = t_close - (t_data - t_flip)
  meas tran sin_late find v(sin_zero) at=$&t_late
end
if ok and (t_flip lt 0) and (t_data lt 0)
  meas tran sin_late find v(sin_zero) at=$&t_close
end

if ok and (sin_late gt -0.5)
  let margin1_mv = (sin_close - trip_one)*1e3
  let margin0_mv = (trip_zero - sin_late)*1e3
  let trip1_pct = 100*trip_one/(2*half)
  let trip0_pct = 100*trip_zero/(2*half)
  let close_ns = (t_close - t0)*1e9
  echo "margin1_mv = $&margin1_mv"
  echo "margin0_mv = $&margin0_mv"
  echo "trip1_pct = $&trip1_pct"
  echo "trip0_pct = $&trip0_pct"
  echo "close_ns = $&close_ns"
end
if ok and (sin_late lt -0.5)
  echo "the sense input of the 0 crossed its trip but the latch input did not follow, no margins"
end
.endc
.end
