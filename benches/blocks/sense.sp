sense: read of a 0 and of a 1 through the read mux into the output latch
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
.param tw={4n*k}

* supplies
vvddp vddp 0 {vsup}
vvwlp vwlp 0 {vword}
vvddl vddl 0 {vsup}

* sequencer: word 0 (a stored 0) read at ta, word 1 (a stored 1) at tb, both in the same row
vrsel0 rsel0s 0 pwl(0 0 {ta} 0 {ta+tr} {vsup} {ta+tw+1n*k} {vsup} {ta+tw+1n*k+tr} 0)
vrsel1 rsel1s 0 pwl(0 0 {tb} 0 {tb+tr} {vsup} {tb+tw+1n*k} {vsup} {tb+tw+1n*k+tr} 0)
vrd rds 0 pwl(0 0 {ta} 0 {ta+tr} {vsup} {ta+tw+1n*k} {vsup} {ta+tw+1n*k+tr} 0 {tb} 0 {tb+tr} {vsup} {tb+tw+1n*k} {vsup} {tb+tw+1n*k+tr} 0)
vx xs 0 pwl(0 0 {ta+1n*k} 0 {ta+1n*k+tr} {vsup} {ta+tw} {vsup} {ta+tw+tr} 0 {tb+1n*k} 0 {tb+1n*k+tr} {vsup} {tb+tw} {vsup} {tb+tw+tr} 0)
rrsel0 rsel0s rsel0 300
rrsel1 rsel1s rsel1 300
rrd rds rd 300
rx xs x 300

* word line with a row's load
xwl x vddp 0 0 rwl wwl vwlp 0 wldriver
xrow8 0 rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_rwl rwl 0 23.79f

* column 0: the read cell holds qb = 1, fifteen idle cells leak, vg pulled low by its switch
xm8a rbl0 rwl mid0 0 sg13_lv_nmos w=0.3u l=0.13u
xm7a mid0 vddp vg0 0 sg13_lv_nmos w=0.3u l=0.13u
xidle0 rbl0 0 vg0 0 sg13_lv_nmos w=0.3u l=0.13u m=15
xvgn0 vg0 rsel0 0 0 sg13_lv_nmos w=1u l=0.13u
xvgp0 vg0 rsel0 vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xpre0 rbl0 rsel0 vddp vddp sg13_lv_pmos w=1u l=0.13u
cwire_rbl0 rbl0 0 12.73f

* column 1: the read cell holds qb = 0 while its fifteen neighbours hold qb = 1 and leak
xm8b rbl1 rwl mid1 0 sg13_lv_nmos w=0.3u l=0.13u
xm7b mid1 0 vg1 0 sg13_lv_nmos w=0.3u l=0.13u
xidle1 rbl1 0 vg1 0 sg13_lv_nmos w=0.3u l=0.13u m=15
xvgn1 vg1 rsel1 0 0 sg13_lv_nmos w=1u l=0.13u
xvgp1 vg1 rsel1 vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xpre1 rbl1 rsel1 vddp vddp sg13_lv_pmos w=1u l=0.13u
cwire_rbl1 rbl1 0 12.73f

* columns 2 and 3 idle and precharged
xpre2 rbl2 0 vddp vddp sg13_lv_pmos w=1u l=0.13u
xj2 rbl2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_rbl2 rbl2 0 12.73f
xpre3 rbl3 0 vddp vddp sg13_lv_pmos w=1u l=0.13u
xj3 rbl3 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_rbl3 rbl3 0 12.73f

* idle write side
xwpu0 wbl0 0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwpu1 wbl1 0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwpu2 wbl2 0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwpu3 wbl3 0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwd 0 0 wdo vddp 0 wdriver

xmux rbl0 rbl1 rbl2 rbl3 wbl0 wbl1 wbl2 wbl3 rsel0 rsel1 0 0 0 0 0 0 sin wdo vddp 0 colmux
xdut sin rd so vddp 0 sense
cwire_sin sin 0 0.97f

* output latch of the sequencer, transparent through the read
xlatch q so vddl vddl vddl 0 sg13g2_dlhrq_1

* a second copy, swept slowly, for the static trip point
vsweep sweeps 0 pwl(0 {vsup} {tb+tw+4n*k} 0)
rsweep sweeps sweep 300
xtrip sweep vddp so_dc vddp 0 sense
xlatch_dc q_dc so_dc vddl vddl vddl 0 sg13g2_dlhrq_1

.save v(rwl) v(rd) v(sin) v(xdut.sin_n) v(so) v(q) v(sweep) v(xtrip.sin_n)
.tran 50p {tb+tw+4n*k}
.meas tran t_read0 trig v(rwl) val='vword/2' rise=1 targ v(so) val='vsup/2' fall=1
.meas tran t_latch0 trig v(rwl) val='vword/2' rise=1 targ v(q) val='vsup/2' fall=1
.meas tran t_trip trig v(rwl) val='vword/2' rise=1 targ v(xdut.sin_n) val='vsup/2' rise=1
.meas tran v_so1 min v(so) from={tb} to={tb+tw+1n*k}
.meas tran v_sin1 min v(sin) from={tb} to={tb+tw+1n*k}
.meas tran t_restore trig v(rd) val='vsup/2' fall=1 targ v(so) val='vsup/2' rise=1
.meas tran v_static_trip find v(sweep) when v(xtrip.sin_n)='vsup/2' rise=1
.meas tran read0_ns param='t_read0*1e9'
.meas tran latch0_ns param='t_latch0*1e9'
.meas tran trip_ns param='t_trip*1e9'
.meas tran trip_pct param='100*v_static_trip/vsup'
.meas tran read1_so_pct param='100*v_so1/vsup'
.meas tran read1_sin_pct param='100*v_sin1/vsup'
.meas tran restore_ns param='t_restore*1e9'
.end
