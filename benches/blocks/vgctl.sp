vgctl: virtual-ground and precharge gate drivers of one word position
.param mode=0
.param vfast={vdd}
.param vlow={vdd_low}
.param vsup={mode > 0.5 ? vlow : vfast}
.param tr=100p

vvddp vddp 0 {vsup}

* rsel from the sequencer
vrsel rsels 0 pwl(0 0 2n 0 {2n+tr} {vsup} 10n {vsup} {10n+tr} 0)
rrsel rsels rsel 300

xdut rsel vgn vgp pre vddp 0 vgctl

* loads: four vgswitch nmos and pmos gates, four rbl precharge gates, each line with its wire
xmvgn 0 vgn 0 0 sg13_lv_nmos w=2u l=0.13u m=4
cwire_vgn vgn 0 25.51f
xmvgp vddp vgp vddp vddp sg13_lv_pmos w=2u l=0.13u m=4
cwire_vgp vgp 0 25.86f
xmpre vddp pre vddp vddp sg13_lv_pmos w=1u l=0.13u m=4
cwire_pre pre 0 26.24f

.save v(rsel) v(vgn) v(vgp) v(pre)
.tran 20p 20n
.meas tran t_vgn_rise trig v(rsel) val='vsup/2' rise=1 targ v(vgn) val='vsup/2' rise=1
.meas tran t_vgp_rise trig v(rsel) val='vsup/2' rise=1 targ v(vgp) val='vsup/2' rise=1
.meas tran t_pre_rise trig v(rsel) val='vsup/2' rise=1 targ v(pre) val='vsup/2' rise=1
.meas tran t_vgn_fall trig v(rsel) val='vsup/2' fall=1 targ v(vgn) val='vsup/2' fall=1
.meas tran t_vgp_fall trig v(rsel) val='vsup/2' fall=1 targ v(vgp) val='vsup/2' fall=1
.meas tran t_pre_fall trig v(rsel) val='vsup/2' fall=1 targ v(pre) val='vsup/2' fall=1
.meas tran vgn_rise_ns param='t_vgn_rise*1e9'
.meas tran vgp_rise_ns param='t_vgp_rise*1e9'
.meas tran pre_rise_ns param='t_pre_rise*1e9'
.meas tran vgn_fall_ns param='t_vgn_fall*1e9'
.meas tran vgp_fall_ns param='t_vgp_fall*1e9'
.meas tran pre_fall_ns param='t_pre_fall*1e9'
.meas tran pre_lag_ns param='(t_pre_fall-max(t_vgn_fall,t_vgp_fall))*1e9'
.end
