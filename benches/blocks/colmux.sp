colmux: a read of word 2 and a write of word 3 through the muxes of one bit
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
vvddl vddl 0 {vsup}

* sequencer: read of word 2 at ta, write of a 0 into word 3 at tb
vrsel2 rsel2s 0 pwl(0 0 {ta} 0 {ta+tr} {vsup} {ta+tw} {vsup} {ta+tw+tr} 0)
vrd rds 0 pwl(0 0 {ta} 0 {ta+tr} {vsup} {ta+tw} {vsup} {ta+tw+tr} 0)
vrwl rwls 0 pwl(0 0 {ta+1n*k} 0 {ta+1n*k+2*tr} {vword} {ta+tw-1n*k} {vword} {ta+tw-1n*k+2*tr} 0)
vwsel3 wsel3s 0 pwl(0 0 {tb} 0 {tb+tr} {vsup} {tb+tw} {vsup} {tb+tw+tr} 0)
vwden wdens 0 pwl(0 0 {tb} 0 {tb+tr} {vsup} {tb+tw} {vsup} {tb+tw+tr} 0)
rrsel2 rsel2s rsel2 300
rrd rds rd 300
rrwl rwls rwl 300
rwsel3 wsel3s wsel3 300
rwden wdens wden 300

xdut rbl0 rbl1 rbl2 rbl3 wbl0 wbl1 wbl2 wbl3 0 0 rsel2 0 0 0 0 wsel3 sin wdo vddp 0 colmux
xsense sin rd so vddp 0 sense
cwire_sin sin 0 0.97f
xlatch q so vddl vddl vddl 0 sg13g2_dlhrq_1
xwd 0 wden wdo vddp 0 wdriver
xwwlb wsel3 wpu3 wwlb3 vwl 0 wwlbdriver
xm6 0 wwlb3 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
cwire_wwlb wwlb3 0 72.64f

* rbl of word 2: the read cell holds qb = 1, its precharge off and vg low during the read
xm8 rbl2 rwl mid 0 sg13_lv_nmos w=0.3u l=0.13u
xm7 mid vddp vg2 0 sg13_lv_nmos w=0.3u l=0.13u
xidle2 rbl2 0 vg2 0 sg13_lv_nmos w=0.3u l=0.13u m=15
xvgn2 vg2 rsel2 0 0 sg13_lv_nmos w=1u l=0.13u
xvgp2 vg2 rsel2 vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xpre2 rbl2 rsel2 vddp vddp sg13_lv_pmos w=1u l=0.13u
cwire_rbl2 rbl2 0 12.73f

* the other rbls precharged
xpre0 rbl0 0 vddp vddp sg13_lv_pmos w=1u l=0.13u
xj0 rbl0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_rbl0 rbl0 0 12.73f
xpre1 rbl1 0 vddp vddp sg13_lv_pmos w=1u l=0.13u
xj1 rbl1 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_rbl1 rbl1 0 12.73f
xpre3 rbl3 0 vddp vddp sg13_lv_pmos w=1u l=0.13u
xj3 rbl3 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_rbl3 rbl3 0 12.73f

* wbls: sixteen m9 drains, the wire and the pull-up of each column
xm9w0 wbl0 0 0 0 sg13_lv_nmos w=0.3u l=0.5u m=16
cwire_wbl0 wbl0 0 12.10f
xpu0 wbl0 0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xm9w1 wbl1 0 0 0 sg13_lv_nmos w=0.3u l=0.5u m=16
cwire_wbl1 wbl1 0 12.10f
xpu1 wbl1 0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xm9w2 wbl2 0 0 0 sg13_lv_nmos w=0.3u l=0.5u m=16
cwire_wbl2 wbl2 0 12.10f
xpu2 wbl2 0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xm9w3 wbl3 0 0 0 sg13_lv_nmos w=0.3u l=0.5u m=16
cwire_wbl3 wbl3 0 12.10f
xpu3 wbl3 wpu3 vddp vddp sg13_lv_pmos w=0.6u l=0.13u

.save v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(sin) v(wdo) v(wden)
.tran 50p {tb+tw+3n*k}
.meas tran t_read trig v(rbl2) val='vsup/2' fall=1 targ v(sin) val='vsup/2' fall=1
.meas tran t_write trig v(wdo) val='vsup/2' fall=1 targ v(wbl3) val='vsup/2' fall=1
.meas tran t_write_low trig v(wden) val='vsup/2' rise=1 targ v(wbl3) val='0.1*vsup' fall=1
.meas tran v_rbl_other min par('min(min(v(rbl0),v(rbl1)),v(rbl3))') from=0 to={tb+tw+3n*k}
.meas tran v_wbl_other min par('min(min(v(wbl0),v(wbl1)),v(wbl2))') from=0 to={tb+tw+3n*k}
.meas tran v_sin_write min v(sin) from={tb} to={tb+tw+3n*k}
.meas tran read_mux_ns param='t_read*1e9'
.meas tran write_mux_ns param='t_write*1e9'
.meas tran write_low_ns param='t_write_low*1e9'
.meas tran rbl_idle_pct param='100*v_rbl_other/vsup'
.meas tran wbl_idle_pct param='100*v_wbl_other/vsup'
.meas tran sin_in_write_pct param='100*v_sin_write/vsup'
.end
