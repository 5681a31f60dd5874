wdriver: a 0 and then a 1 written through the write mux onto one wbl
.param mode=0
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vsup={mode > 0.5 ? vlow : vfast}
.param vword={mode > 0.5 ? vlow+vboost : vfast}
.param tr=100p
.param k={mode > 0.5 ? 4 : 1}
.param ta={2n*k}
.param tb={12n*k}
.param tw={5n*k}

* supplies
vvddp vddp 0 {vsup}
vvwl vwl 0 {vword}

* sequencer: word 0 written with d = 0 at ta and with d = 1 at tb
vwden wdens 0 pwl(0 0 {ta} 0 {ta+tr} {vsup} {ta+tw} {vsup} {ta+tw+tr} 0 {tb} 0 {tb+tr} {vsup} {tb+tw} {vsup} {tb+tw+tr} 0)
vd ds 0 pwl(0 {vsup} {ta} {vsup} {ta+tr} 0 {tb} 0 {tb+tr} {vsup})
vwsel wsels 0 pwl(0 0 {ta} 0 {ta+tr} {vsup} {ta+tw} {vsup} {ta+tw+tr} 0 {tb} 0 {tb+tr} {vsup} {tb+tw} {vsup} {tb+tw+tr} 0)
rwden wdens wden 300
rd ds d 300
rwsel wsels wsel0 300

xdut d wden wdo vddp 0 wdriver
xmux rbl0 rbl1 rbl2 rbl3 wbl0 wbl1 wbl2 wbl3 0 0 0 0 wsel0 0 0 0 sin wdo vddp 0 colmux
xwwlb wsel0 wpu0 wwlb0 vwl 0 wwlbdriver

* wbl loads: sixteen m9 drains, the wire and the pull-up of each column
xm9w0 wbl0 0 0 0 sg13_lv_nmos w=0.3u l=0.5u m=16
cwire_wbl0 wbl0 0 12.10f
xpu0 wbl0 wpu0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xm9w1 wbl1 0 0 0 sg13_lv_nmos w=0.3u l=0.5u m=16
cwire_wbl1 wbl1 0 12.10f
xpu1 wbl1 0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xm9w2 wbl2 0 0 0 sg13_lv_nmos w=0.3u l=0.5u m=16
cwire_wbl2 wbl2 0 12.10f
xpu2 wbl2 0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xm9w3 wbl3 0 0 0 sg13_lv_nmos w=0.3u l=0.5u m=16
cwire_wbl3 wbl3 0 12.10f
xpu3 wbl3 0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u

* wwlb load of the word position
xm6 0 wwlb0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
cwire_wwlb wwlb0 0 72.64f

* read side precharged and idle
xpr0 rbl0 0 vddp vddp sg13_lv_pmos w=1u l=0.13u
xpr1 rbl1 0 vddp vddp sg13_lv_pmos w=1u l=0.13u
xpr2 rbl2 0 vddp vddp sg13_lv_pmos w=1u l=0.13u
xpr3 rbl3 0 vddp vddp sg13_lv_pmos w=1u l=0.13u
xsense sin 0 so vddp 0 sense

.save v(wden) v(wbl0) v(wbl1) v(wbl2) v(wbl3)
.tran 50p {tb+tw+4n*k}
.meas tran t_wbl_low trig v(wden) val='vsup/2' rise=1 targ v(wbl0) val='0.1*vsup' fall=1
.meas tran t_wbl_half trig v(wden) val='vsup/2' rise=1 targ v(wbl0) val='0.5*vsup' fall=1
.meas tran t_wbl_back trig v(wden) val='vsup/2' fall=1 targ v(wbl0) val='0.9*vsup' rise=1
.meas tran v_wbl0_low find v(wbl0) at={ta+tw-0.2n*k}
.meas tran v_wbl0_one min v(wbl0) from={tb} to={tb+tw+2n*k}
.meas tran v_wbl_other min par('min(min(v(wbl1),v(wbl2)),v(wbl3))') from=0 to={tb+tw+4n*k}
.meas tran wbl_low_ns param='t_wbl_low*1e9'
.meas tran wbl_half_ns param='t_wbl_half*1e9'
.meas tran wbl_restore_ns param='t_wbl_back*1e9'
.meas tran wbl_zero_mv param='1e3*v_wbl0_low'
.meas tran wbl_one_pct param='100*v_wbl0_one/vsup'
.meas tran wbl_idle_pct param='100*v_wbl_other/vsup'
.end
