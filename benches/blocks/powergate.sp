powergate: sleep current, then wake with the periphery's load and an access
.param mode=0
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vsup={mode > 0.5 ? vlow : vfast}
.param vword={mode > 0.5 ? vlow+vboost : vfast}
.param tr=100p
.param twake=300n
.param tacc={twake+20n}
.param tsleep={twake+40n}

* pins
vvdd vdd 0 {vsup}
vvwl vwl 0 {vword}
vsleep sleeps 0 pwl(0 {vsup} {twake} {vsup} {twake+tr} 0 {tsleep} 0 {tsleep+tr} {vsup})
rsleep sleeps sleep 300

xdut sleep vddp vwlp clamp pgood vdd vwl 0 powergate

* periphery behind the headers: decoupling and load, leakage that holds the rails low in sleep
cvddp vddp 0 1p
cwire_vddp vddp 0 142.42f
rvddp vddp 0 100k
cvwlp vwlp 0 0.5p
cwire_vwlp vwlp 0 77.82f
rvwlp vwlp 0 200k

* periphery switching while it settles after wake, then one access
ivddp vddp 0 pwl(0 0 {twake+0.5n} 0 {twake+1n} 0.5m {twake+3n} 0 {tacc} 0 {tacc+0.2n} 2m {tacc+0.6n} 0)
ivwlp vwlp 0 pwl(0 0 {tacc+0.6n} 0 {tacc+0.7n} 1m {tacc+0.9n} 0)

* loads: sixteen rows of two clamp gates with their wire, one cell input on pgood
xmclamp 0 clamp 0 0 sg13_lv_nmos w=0.3u l=0.13u m=32
cwire_clamp clamp 0 17.66f
xpgood_load pgood_in pgood vdd 0 sg13g2_inv_1

.ic v(vddp)=0 v(vwlp)=0
.save v(sleep) v(vddp) v(vwlp) v(clamp) v(pgood) v(xdut.vddp_ok) v(xdut.dummy_wbl) i(vvdd) i(vvwl)
.tran 0.1n {tsleep+20n}
.meas tran i_vdd_sleep avg i(vvdd) from={twake-100n} to={twake}
.meas tran i_vwl_sleep avg i(vvwl) from={twake-100n} to={twake}
.meas tran sleep_leak_na param='-(i_vdd_sleep+i_vwl_sleep)*1e9'
.meas tran vwl_leak_na param='-i_vwl_sleep*1e9'
.meas tran t_vddp trig v(sleep) val='vsup/2' fall=1 targ v(vddp) val='0.95*vsup' rise=1
.meas tran t_vwlp trig v(sleep) val='vsup/2' fall=1 targ v(vwlp) val='0.95*vword' rise=1
.meas tran t_clamp trig v(sleep) val='vsup/2' fall=1 targ v(clamp) val='vsup/2' fall=1
.meas tran t_pgood trig v(sleep) val='vsup/2' fall=1 targ v(pgood) val='vsup/2' rise=1
.meas tran t_vwlp_start trig v(sleep) val='vsup/2' fall=1 targ v(vwlp) val='0.1*vword' rise=1
.meas tran v_vddp_at_vwlp find v(vddp) when v(vwlp)='0.1*vword' rise=1
.meas tran v_dummy_at_pgood find v(xdut.dummy_wbl) when v(pgood)='vsup/2' rise=1
.meas tran v_vddp_at_ok find v(vddp) when v(xdut.vddp_ok)='vsup/2' rise=1
.meas tran v_vddp_min min v(vddp) from={tacc} to={tacc+5n}
.meas tran v_vwlp_min min v(vwlp) from={tacc} to={tacc+5n}
.meas tran t_clamp_sleep trig v(sleep) val='vsup/2' rise=1 targ v(clamp) val='vsup/2' rise=1
.meas tran t_pgood_sleep trig v(sleep) val='vsup/2' rise=1 targ v(pgood) val='vsup/2' fall=1
.meas tran vddp_wake_ns param='t_vddp*1e9'
.meas tran vwlp_wake_ns param='t_vwlp*1e9'
.meas tran wake_ns param='max(t_vddp,t_vwlp)*1e9'
.meas tran clamp_release_ns param='t_clamp*1e9'
.meas tran pgood_ns param='t_pgood*1e9'
.meas tran vwlp_start_ns param='t_vwlp_start*1e9'
.meas tran vddp_at_vwlp_start_pct param='100*v_vddp_at_vwlp/vsup'
.meas tran dummy_wbl_at_pgood_pct param='100*v_dummy_at_pgood/vsup'
.meas tran vddp_at_detect_pct param='100*v_vddp_at_ok/vsup'
.meas tran vddp_droop_mv param='1e3*(vsup-v_vddp_min)'
.meas tran vwlp_droop_mv param='1e3*(vword-v_vwlp_min)'
.meas tran clamp_sleep_ns param='t_clamp_sleep*1e9'
.meas tran pgood_sleep_ns param='t_pgood_sleep*1e9'
.end
