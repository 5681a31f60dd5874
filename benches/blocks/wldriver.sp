wldriver: one row's read and write word lines with a row's cell load
.param mode=0
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vsup={mode > 0.5 ? vlow : vfast}
.param vword={mode > 0.5 ? vlow+vboost : vfast}
.param tr=100p

* supplies, vwlp switched on under the clamp as on wake
vvddp vddp 0 {vsup}
vvwlp vwlp_pin 0 pwl(0 0 1n 0 2n {vword})
rvwlp vwlp_pin vwlp 10

* decoder outputs and the clamp, at vddp level
vx xs 0 pwl(0 0 5n 0 {5n+tr} {vsup} 10n {vsup} {10n+tr} 0 20n 0 {20n+tr} {vsup} 25n {vsup} {25n+tr} 0)
vrd rds 0 pwl(0 {vsup} 14n {vsup} {14n+tr} 0)
vwr wrs 0 pwl(0 0 14n 0 {14n+tr} {vsup})
vclamp clamps 0 pwl(0 {vsup} 3n {vsup} {3n+tr} 0)
rx xs x 300
rrd rds rd 300
rwr wrs wr 300
rclamp clamps clamp 300

xdut x rd wr clamp rwl wwl vwlp 0 wldriver

* row load: 16 cells' m8 on rwl, m9 and m5 on wwl, and the row wire
xm8 0 rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_rwl rwl 0 23.79f
xm9 0 wwl 0 0 sg13_lv_nmos w=0.3u l=0.5u m=16
xm5 vddp wwl vddp vddp sg13_lv_pmos w=0.3u l=0.13u m=16
cwire_wwl wwl 0 31.18f

.save v(x) v(rwl) v(wwl) i(vvwlp)
.tran 20p 30n
.meas tran t_rwl_rise trig v(x) val='vsup/2' rise=1 targ v(rwl) val='vword/2' rise=1
.meas tran t_rwl_rise90 trig v(x) val='vsup/2' rise=1 targ v(rwl) val='0.9*vword' rise=1
.meas tran t_rwl_fall trig v(x) val='vsup/2' fall=1 targ v(rwl) val='vword/2' fall=1
.meas tran t_wwl_rise trig v(x) val='vsup/2' rise=2 targ v(wwl) val='vword/2' rise=1
.meas tran t_wwl_rise90 trig v(x) val='vsup/2' rise=2 targ v(wwl) val='0.9*vword' rise=1
.meas tran t_wwl_fall trig v(x) val='vsup/2' fall=2 targ v(wwl) val='vword/2' fall=1
.meas tran v_clamped max par('max(v(rwl),v(wwl))') from=0 to=3n
.meas tran v_rwl_in_write max v(rwl) from=14n to=30n
.meas tran v_wwl_in_read max v(wwl) from=3n to=14n
.meas tran i_row_on avg i(vvwlp) from=8n to=9.5n
.meas tran rwl_rise_ns param='t_rwl_rise*1e9'
.meas tran rwl_rise90_ns param='t_rwl_rise90*1e9'
.meas tran rwl_fall_ns param='t_rwl_fall*1e9'
.meas tran wwl_rise_ns param='t_wwl_rise*1e9'
.meas tran wwl_rise90_ns param='t_wwl_rise90*1e9'
.meas tran wwl_fall_ns param='t_wwl_fall*1e9'
.meas tran clamped_mv param='v_clamped*1e3'
.meas tran rwl_in_write_mv param='v_rwl_in_write*1e3'
.meas tran wwl_in_read_mv param='v_wwl_in_read*1e3'
.meas tran row_on_na param='-i_row_on*1e9'
.end
