sequencer: core wake, then a read of word 63 on the synthesised cells; in fast mode also the end of its window
.param vfast={vdd}
.param vlow={vdd_low}
.param vsup={mode > 0.5 ? vlow : vfast}
.param per={mode > 0.5 ? 100n : 20n}
.param tr=100p
.param twake={per/20}
.param tread={per/5}
.param tstop={mode > 0.5 ? tread+0.1*per : tread+0.3*per}

* supplies
vvdd vdd 0 {vsup}
vvddl vddl 0 {vsup}
vref_sup ref_sup 0 {vsup}
vref_read ref_read 0 {tread}
vref_mode ref_mode 0 {mode}

* pins: sleep falls, then a read of word 63 with ce and the address held from the start
vsleep sleeps 0 pwl(0 {vsup} {twake} {vsup} {twake+tr} 0)
vclk clks 0 pwl(0 0 {tread} 0 {tread+tr} {vsup})
rsleep sleeps sleep 300
rclk clks clk 300
vpin pin 0 {vsup}

* timer: the dummy line rises with the edge, done rises and the dummy line falls after it
vdwl dwls 0 pwl(0 0 {tread} 0 {tread+tr} {vsup} {tread+0.2*per} {vsup} {tread+0.2*per+tr} 0)
vdone dones 0 pwl(0 0 {tread+0.15*per} 0 {tread+0.15*per+tr} {vsup})
rdwl dwls dwl 300
rdone dones done 300

* the core behind its header; pgood and the sense outputs held high
xgate sleep vddc cgood vddl 0 seqgate
xdut clk pin 0 pin pin pin pin pin pin 0 0 0 0 sleep pin done dwl pin cgood pin pin pin pin
+ q0 q1 q2 q3 ready ra0 ra1 ra2 ra3 wlreq wr rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3
+ dr0 dr1 dr2 dr3 wden rd vddc vddl 0 linebank_seq

* loads: timer input on wlreq, decoder inputs on the address, vgctl and four muxes on rsel3,
* four sense precharge gates on rd
xload_wlreq_n 0 wlreq 0 0 sg13_lv_nmos w=1.5u l=0.13u
xload_wlreq_p vdd wlreq vdd vdd sg13_lv_pmos w=2u l=0.13u
xload_ra0_n 0 ra0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_ra0_p vdd ra0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_ra1_n 0 ra1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_ra1_p vdd ra1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_ra2_n 0 ra2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_ra2_p vdd ra2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_ra3_n 0 ra3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_ra3_p vdd ra3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_rsel_n 0 rsel3 0 0 sg13_lv_nmos w=4.35u l=0.13u
xload_rsel_p vdd rsel3 vdd vdd sg13_lv_pmos w=3.9u l=0.13u
xload_rd_p vdd rd vdd vdd sg13_lv_pmos w=2.4u l=0.13u

* the floorplan's wire on the outputs
croute_wlreq wlreq 0 {route_wlreq}
croute_ra0 ra0 0 {route_ra0}
croute_ra1 ra1 0 {route_ra1}
croute_ra2 ra2 0 {route_ra2}
croute_ra3 ra3 0 {route_ra3}
croute_rsel rsel3 0 {route_rsel3}
croute_rd rd 0 {route_rd}
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f

* the core's supply starts at 0, as after a long sleep; uic skips an operating point of the floating
* core that takes ngspice longer than the run
.ic v(vddc)=0
.tran {per/50} {tstop} uic

.control
save v(ref_sup) v(ref_read) v(ref_mode) v(sleep) v(cgood) v(clk) v(wlreq) v(rd) v(done) v(dwl)
run
let half = v(ref_sup)[0]/2
let edge = v(ref_read)[0]
meas tran core_wake trig v(sleep) val=$&half fall=1 targ v(cgood) val=$&half rise=1
meas tran request trig v(clk) val=$&half rise=1 targ v(wlreq) val=$&half td=$&edge rise=1
let core_wake_ns = core_wake*1e9
let request_ns = request*1e9
echo "core_wake_ns = $&core_wake_ns"
echo "request_ns = $&request_ns"
if v(ref_mode)[0] < 0.5
  meas tran request_end trig v(done) val=$&half rise=1 targ v(wlreq) val=$&half td=$&edge fall=1
  meas tran release trig v(dwl) val=$&half fall=1 targ v(rd) val=$&half td=$&edge fall=1
  let request_end_ns = request_end*1e9
  let release_ns = release*1e9
  echo "request_end_ns = $&request_end_ns"
  echo "release_ns = $&release_ns"
end
.endc
.end
