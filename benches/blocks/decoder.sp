decoder: row select from a registered address, enabled by the timer
.param mode=0
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vsup={mode > 0.5 ? vlow : vfast}
.param vword={mode > 0.5 ? vlow+vboost : vfast}
.param tr=100p
.param t1=2n
.param t2={mode > 0.5 ? 27n : 17n}
.param twin={mode > 0.5 ? 20n : 10n}

* supplies
vvddp vddp 0 {vsup}
vvwlp vwlp 0 {vword}

* sequencer outputs: row 5 read at t1, then row 10 written at t2, every address bit toggling
va0 a0s 0 pwl(0 0 {t1} 0 {t1+tr} {vsup} {t2} {vsup} {t2+tr} 0)
va1 a1s 0 pwl(0 {vsup} {t1} {vsup} {t1+tr} 0 {t2} 0 {t2+tr} {vsup})
va2 a2s 0 pwl(0 0 {t1} 0 {t1+tr} {vsup} {t2} {vsup} {t2+tr} 0)
va3 a3s 0 pwl(0 {vsup} {t1} {vsup} {t1+tr} 0 {t2} 0 {t2+tr} {vsup})
vwe wes 0 pwl(0 {vsup} {t1} {vsup} {t1+tr} 0 {t2} 0 {t2+tr} {vsup})
vwlreq wlreqs 0 pwl(0 0 {t1} 0 {t1+tr} {vsup} {t1+twin} {vsup} {t1+twin+tr} 0 {t2} 0 {t2+tr} {vsup} {t2+twin} {vsup} {t2+twin+tr} 0)
ra0 a0s a0 300
ra1 a1s a1 300
ra2 a2s a2 300
ra3 a3s a3 300
rwe wes we 300
rwlreq wlreqs wlreq 300

xtimer wlreq 0 wlen dwl done vddp vwlp 0 timer
xdut a0 a1 a2 a3 wlen we x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 rd wr vddp 0 decoder

* loads: each x takes one wldriver's two nand inputs, rd and wr take sixteen and the column wire
xmxn0 0 x0 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp0 vwlp x0 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn1 0 x1 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp1 vwlp x1 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn2 0 x2 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp2 vwlp x2 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn3 0 x3 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp3 vwlp x3 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn4 0 x4 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp4 vwlp x4 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn5 0 x5 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp5 vwlp x5 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn6 0 x6 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp6 vwlp x6 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn7 0 x7 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp7 vwlp x7 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn8 0 x8 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp8 vwlp x8 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn9 0 x9 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp9 vwlp x9 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn10 0 x10 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp10 vwlp x10 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn11 0 x11 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp11 vwlp x11 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn12 0 x12 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp12 vwlp x12 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn13 0 x13 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp13 vwlp x13 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn14 0 x14 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp14 vwlp x14 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmxn15 0 x15 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xmxp15 vwlp x15 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xmrdn 0 rd 0 0 sg13_lv_nmos w=1u l=0.13u m=16
xmrdp vwlp rd vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=16
cwire_rowrd rd 0 11.88f
xmwrn 0 wr 0 0 sg13_lv_nmos w=1u l=0.13u m=16
xmwrp vwlp wr vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=16
cwire_rowwr wr 0 12.16f

.save v(a0) v(wlreq) v(wlen) v(we) v(rd) v(wr) v(xdut.low2) v(xdut.high1) v(xdut.en_b) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(x9) v(x10) v(x11) v(x12) v(x13) v(x14) v(x15)
.tran 100p {t2+twin+5n}

* delays of the second access, the one where every address bit moves
.meas tran t_req_x trig v(wlreq) val='vsup/2' rise=2 targ v(x10) val='vsup/2' rise=1
.meas tran t_en_x trig v(wlen) val='vsup/2' rise=2 targ v(x10) val='vsup/2' rise=1
.meas tran t_en_xf trig v(wlen) val='vsup/2' fall=2 targ v(x10) val='vsup/2' fall=1
.meas tran t_old_line when v(xdut.high1)='0.1*vsup' fall=1
.meas tran t_new_line when v(xdut.low2)='0.9*vsup' rise=1
.meas tran t_wr when v(wr)='0.9*vsup' rise=1
.meas tran t_rd when v(rd)='0.1*vsup' fall=1
.meas tran t_enb when v(xdut.en_b)='0.1*vsup' rise=2
.meas tran wlreq_to_x_ns param='t_req_x*1e9'
.meas tran en_to_x_ns param='t_en_x*1e9'
.meas tran x_fall_ns param='t_en_xf*1e9'
.meas tran address_margin_ns param='(t_enb-max(max(t_old_line,t_new_line),max(t_wr,t_rd)))*1e9'

* the unaddressed rows stay low through both accesses
.meas tran v_wrong1 max par('max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(x0),v(x1)),v(x2)),v(x3)),v(x4)),v(x6)),v(x7)),v(x8)),v(x9)),v(x10)),v(x11)),v(x12)),v(x13)),v(x14)),v(x15))') from={t1} to={t2}
.meas tran v_wrong2 max par('max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(x0),v(x1)),v(x2)),v(x3)),v(x4)),v(x5)),v(x6)),v(x7)),v(x8)),v(x9)),v(x11)),v(x12)),v(x13)),v(x14)),v(x15))') from={t2} to={t2+twin+5n}
.meas tran wrong_row_mv param='1e3*max(v_wrong1,v_wrong2)'
.meas tran v_x5 find v(x5) at={t1+twin/2}
.meas tran v_x10 find v(x10) at={t2+twin/2}
.meas tran selected_row_mv param='1e3*min(v_x5,v_x10)'
.end
