read path: word-line request to the output latch, a 0 read from row 15 of the extracted column
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vsup={mode > 0.5 ? vlow : vfast}
.param vword={mode > 0.5 ? vlow+vboost : vfast}
.param per={mode > 0.5 ? 100n : 20n}
.param tr=100p
.param tclk={per/10}
.param tread={tclk+0.35*per}

* supplies
vvdd vdd 0 {vsup}
vvddp vddp 0 {vsup}
vvwlp vwlp 0 {vword}
vvddc vddc 0 {vsup}
vvddl vddl 0 {vsup}
vref_sup ref_sup 0 {vsup}
vref_word ref_word 0 {vword}

* the sequencer's edge: a read of row 15, word 3
vclk clks 0 pwl(0 0 {tclk} 0 {tclk+tr} {vsup})
vstart starts 0 pwl(0 0 {tclk/2} 0 {tclk/2+tr} {vsup})
vread reads 0 pwl(0 0 {tread} 0 {tread+tr} {vsup})
va ras 0 pwl(0 0 {tclk} 0 {tclk+tr} {vsup})
rclk clks clk 300
rstart starts start_n 300
rread reads read_over 300
ra ras ra 300

* the sequencer's select and window flops, in the kit cells it is made of
xrsel rsel3 clk vddc clear_n vddc 0 sg13g2_dfrbpq_1
xfinish finish_n dwl ended vddc 0 sg13g2_nand2b_1
xclear clear_n finish_n start_n vddc 0 sg13g2_and2_1
xended ended end vddc rd vddc 0 sg13g2_dfrbpq_1

* the request ends no sooner than a bound on the read, so that a window too short still lets the read be timed
xend end done read_over vddc 0 sg13g2_and2_1
xrd rd rsel3 vddc 0 sg13g2_buf_1
xidle idle rd vddc 0 sg13g2_inv_1
xrequest wlreq ended idle vddc 0 sg13g2_nor2_1

* timer, decoder and the driver of row 15
xtimer wlreq 0 wlen dwl done vddp vwlp 0 timer
xdecoder ra ra ra ra wlen 0 x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 rowrd rowwr vddp 0 decoder
xdriver x15 rowrd rowwr 0 rwl15 wwl15 vwlp 0 wldriver

* the other 15 drivers: two nand inputs on each x, sixteen on rd and wr
xload_xn 0 x0 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_xp vwlp x0 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x1n 0 x1 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x1p vwlp x1 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x2n 0 x2 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x2p vwlp x2 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x3n 0 x3 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x3p vwlp x3 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x4n 0 x4 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x4p vwlp x4 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x5n 0 x5 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x5p vwlp x5 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x6n 0 x6 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x6p vwlp x6 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x7n 0 x7 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x7p vwlp x7 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x8n 0 x8 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x8p vwlp x8 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x9n 0 x9 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x9p vwlp x9 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x10n 0 x10 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x10p vwlp x10 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x11n 0 x11 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x11p vwlp x11 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x12n 0 x12 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x12p vwlp x12 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x13n 0 x13 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x13p vwlp x13 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_x14n 0 x14 0 0 sg13_lv_nmos w=1u l=0.13u m=2
xload_x14p vwlp x14 vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=2
xload_rdn 0 rowrd 0 0 sg13_lv_nmos w=1u l=0.13u m=15
xload_rdp vwlp rowrd vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=15
xload_wrn 0 rowwr 0 0 sg13_lv_nmos w=1u l=0.13u m=15
xload_wrp vwlp rowwr vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u m=15

* row 15 in the other 15 columns: their read stacks' gates, three of them over a low vg, and their wiring
xload_rwl_idle vddp rwl15 vddp 0 sg13_lv_nmos w=0.2u l=0.13u m=12
xload_rwl_read 0 rwl15 0 0 sg13_lv_nmos w=0.2u l=0.13u m=3
crwl_wire rwl15 0 {rwl_wire}
xload_wwl_access 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=1u m=15
xload_wwl_header vdd wwl15 vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=15
cwwl_wire wwl15 0 {wwl_wire}

* the read column: row 15 holds a 0, the other rows a 1, so no idle stack helps the discharge
xcolumn wbl rbl vg wwlb
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ pre 0 vgn vgp vdd vddp 0 column
.ic v(xcolumn.q15)=0 v(xcolumn.qb15)={vsup}
.ic v(xcolumn.q0)={vsup} v(xcolumn.q1)={vsup} v(xcolumn.q2)={vsup} v(xcolumn.q3)={vsup} v(xcolumn.q4)={vsup}
.ic v(xcolumn.q5)={vsup} v(xcolumn.q6)={vsup} v(xcolumn.q7)={vsup} v(xcolumn.q8)={vsup} v(xcolumn.q9)={vsup}
.ic v(xcolumn.q10)={vsup} v(xcolumn.q11)={vsup} v(xcolumn.q12)={vsup} v(xcolumn.q13)={vsup} v(xcolumn.q14)={vsup}
.ic v(xcolumn.qb0)=0 v(xcolumn.qb1)=0 v(xcolumn.qb2)=0 v(xcolumn.qb3)=0 v(xcolumn.qb4)=0
.ic v(xcolumn.qb5)=0 v(xcolumn.qb6)=0 v(xcolumn.qb7)=0 v(xcolumn.qb8)=0 v(xcolumn.qb9)=0
.ic v(xcolumn.qb10)=0 v(xcolumn.qb11)=0 v(xcolumn.qb12)=0 v(xcolumn.qb13)=0 v(xcolumn.qb14)=0

* word position 3: its vg switches and precharge, with three more columns' gates and wiring
xselect rsel3 vgn vgp pre vddp 0 vgctl
xload_vgn 0 vgn 0 0 sg13_lv_nmos w=1u l=0.13u m=3
xload_vgp vddp vgp vddp vddp sg13_lv_pmos w=0.5u l=0.13u m=3
xload_pre vddp pre vddp vddp sg13_lv_pmos w=1u l=0.13u m=3
cvgn_wire vgn 0 {vgn_wire}
cvgp_wire vgp 0 {vgp_wire}
cpre_wire pre 0 {pre_wire}

* bit slice: the other positions' bit lines held at their precharge, the write side idle
vidle line_idle 0 {vsup}
xmux line_idle line_idle line_idle rbl line_idle line_idle line_idle wbl 0 0 0 rsel3 0 0 0 0 sin wdo vddp 0 colmux
xwrite 0 0 wdo vddp 0 wdriver
xsense sin rd so vddp 0 sense

* the sequencer's output path into q and its 10 fF
xso_n so_n so vddl 0 sg13g2_inv_1
xdata data so_n 0 vddl 0 sg13g2_nor2_1
xlatch q data vddl vddl 0 sg13g2_dlhq_1
cq q 0 10f

* the floorplan's wire
croute_ra ra 0 {route_ra0+route_ra1+route_ra2+route_ra3}
croute_wlreq wlreq 0 {route_wlreq}
croute_wlen wlen 0 {route_wlen}
croute_dwl dwl 0 {route_dwl}
croute_done done 0 {route_done}
croute_x15 x15 0 {route_x15}
croute_rowrd rowrd 0 {route_rowrd}
croute_rowwr rowwr 0 {route_rowwr}
croute_pre pre 0 {route_pre3}
croute_vgn vgn 0 {route_vgn3}
croute_vgp vgp 0 {route_vgp3}
croute_rsel rsel3 0 {route_rsel3}
croute_rd rd 0 {route_rd}
croute_sin sin 0 {route_sin3}
croute_so so 0 {route_dout3}

* a second sense stage, its input swept slowly, for its static trip
vsweep sweep 0 pwl(0 {vsup} {per} 0)
xtrip sweep vddp trip_out vddp 0 sense
xtrip_load trip_load trip_out vddl 0 sg13g2_inv_1

.tran {per/50} {per}

.control
save v(ref_sup) v(ref_word) v(clk) v(wlreq) v(x15) v(rwl15) v(rbl) v(vg) v(sin) v(q) v(dwl) v(done) v(rsel3) v(sweep) v(xtrip.sin_n)
run
let half = v(ref_sup)[0]/2
let word_half = v(ref_word)[0]/2
let restored = 0.9*v(ref_sup)[0]
meas tran trip find v(sweep) when v(xtrip.sin_n)=$&half rise=1
meas tran decoder trig v(wlreq) val=$&half rise=1 targ v(x15) val=$&half rise=1
meas tran wordline trig v(x15) val=$&half rise=1 targ v(rwl15) val=$&word_half rise=1
meas tran bitline trig v(rwl15) val=$&word_half rise=1 targ v(sin) val=$&trip fall=1
meas tran sense trig v(sin) val=$&trip fall=1 targ v(q) val=$&half fall=1
meas tran dummy trig v(rwl15) val=$&word_half rise=1 targ v(dwl) val=$&half rise=1
meas tran chain trig v(dwl) val=$&half rise=1 targ v(done) val=$&half rise=1
meas tran cutoff trig v(wlreq) val=$&half fall=1 targ v(x15) val=$&half fall=1
meas tran bitline_restore trig v(rsel3) val=$&half fall=1 targ v(rbl) val=$&restored rise=1
meas tran ground_restore trig v(rsel3) val=$&half fall=1 targ v(vg) val=$&restored rise=1
let trip_pct = 100*trip/v(ref_sup)[0]
let decoder_ns = decoder*1e9
let wordline_ns = wordline*1e9
let bitline_ns = bitline*1e9
let sense_ns = sense*1e9
let dummy_ns = dummy*1e9
let chain_ns = chain*1e9
let cutoff_ns = cutoff*1e9
let restore_ns = max(bitline_restore, ground_restore)*1e9
echo "trip_pct = $&trip_pct"
echo "decoder_ns = $&decoder_ns"
echo "wordline_ns = $&wordline_ns"
echo "bitline_ns = $&bitline_ns"
echo "sense_ns = $&sense_ns"
echo "dummy_ns = $&dummy_ns"
echo "chain_ns = $&chain_ns"
echo "cutoff_ns = $&cutoff_ns"
echo "restore_ns = $&restore_ns"
.endc
.end
