wwlbdriver: write cut and pull-up release of one word position
.param mode=0
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vsup={mode > 0.5 ? vlow : vfast}
.param vword={mode > 0.5 ? vlow+vboost : vfast}
.param tr=100p

* supplies
vvwl vwl 0 {vword}
vvddp vddp 0 {vsup}

* wsel from the sequencer at vddl level
vwsel wsels 0 pwl(0 0 2n 0 {2n+tr} {vsup} 10n {vsup} {10n+tr} 0)
rwsel wsels wsel 300

xdut wsel wpu wwlb vwl 0 wwlbdriver

* loads: four columns of sixteen m6 footers with their wire, four wbl pull-up gates
xm6 0 wwlb 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
cwire_wwlb wwlb 0 72.64f
xmpu vddp wpu vddp vddp sg13_lv_pmos w=1u l=0.13u m=4

.save v(wsel) v(wpu) v(wwlb) i(vvwl)
.tran 20p 30n
.meas tran t_wwlb_fall trig v(wsel) val='vsup/2' rise=1 targ v(wwlb) val='vword/2' fall=1
.meas tran t_wwlb_low trig v(wsel) val='vsup/2' rise=1 targ v(wwlb) val='0.1*vword' fall=1
.meas tran t_wwlb_rise trig v(wsel) val='vsup/2' fall=1 targ v(wwlb) val='vword/2' rise=1
.meas tran t_wpu_rise trig v(wsel) val='vsup/2' rise=1 targ v(wpu) val='vword/2' rise=1
.meas tran t_wpu_fall trig v(wsel) val='vsup/2' fall=1 targ v(wpu) val='vword/2' fall=1
.meas tran wwlb_fall_ns param='t_wwlb_fall*1e9'
.meas tran wwlb_low_ns param='t_wwlb_low*1e9'
.meas tran wwlb_rise_ns param='t_wwlb_rise*1e9'
.meas tran wpu_rise_ns param='t_wpu_rise*1e9'
.meas tran wpu_fall_ns param='t_wpu_fall*1e9'
.meas tran i_idle avg i(vvwl) from=20n to=30n
.meas tran i_write avg i(vvwl) from=7n to=9.5n
.meas tran idle_leak_na param='-i_idle*1e9'
.meas tran write_static_na param='-i_write*1e9'
.end
