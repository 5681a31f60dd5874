write path: a 1 and then a 0 written into row 15 of the extracted column through the write mux
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vsup={mode > 0.5 ? vlow : vfast}
.param vword={mode > 0.5 ? vlow+vboost : vfast}
.param per={mode > 0.5 ? 100n : 20n}
.param tr=100p
.param tone={per/10}
.param tzero={tone+per/2}
.param lead={per/20}
.param window={0.35*per}
.param release={0.45*per}

* supplies
vvdd vdd 0 {vsup}
vvddp vddp 0 {vsup}
vvwl vwl 0 {vword}
vvwlp vwlp 0 {vword}
vref_sup ref_sup 0 {vsup}
vref_word ref_word 0 {vword}

* sequencer: word 3 written with d = 1 and then d = 0; decoder: row 15 a lead later, for a window that
* ends before the selects fall
vwsel wsels 0 pwl(0 0 {tone} 0 {tone+tr} {vsup} {tone+release} {vsup} {tone+release+tr} 0
+ {tzero} 0 {tzero+tr} {vsup} {tzero+release} {vsup} {tzero+release+tr} 0)
vdata datas 0 pwl(0 {vsup} {tzero-lead} {vsup} {tzero-lead+tr} 0)
vx xs 0 pwl(0 0 {tone+lead} 0 {tone+lead+tr} {vsup} {tone+lead+window} {vsup} {tone+lead+window+tr} 0
+ {tzero+lead} 0 {tzero+lead+tr} {vsup} {tzero+lead+window} {vsup} {tzero+lead+window+tr} 0)
rwsel wsels wsel3 300
rwden wsels wden 300
rdata datas data 300
rx xs x15 300

* row 15's driver in a write, and row 15 in the other 15 columns
xdriver x15 0 vddp 0 rwl15 wwl15 vwlp 0 wldriver
xload_rwl vddp rwl15 vddp 0 sg13_lv_nmos w=0.2u l=0.13u m=15
crwl_wire rwl15 0 {rwl_wire}
xload_wwl_access 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=1u m=15
xload_wwl_header vdd wwl15 vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=15
cwwl_wire wwl15 0 {wwl_wire}

* word position 3's cut and pull-up release, with three more columns' footers, pull-ups and wiring
xcut wsel3 wpu wwlb vwl 0 wwlbdriver
xload_wwlb 0 wwlb 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
xload_wpu vddp wpu vddp vddp sg13_lv_pmos w=0.6u l=0.13u m=3
cwwlb_wire wwlb 0 {wwlb_wire}
cwpu_wire wpu 0 {wpu_wire}

* the written column: row 15 holds a 0, the other rows a 0 held through the cut; read side idle
xcolumn wbl rbl vg wwlb
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ 0 wpu 0 0 vdd vddp 0 column
.ic v(xcolumn.q15)=0 v(xcolumn.qb15)={vsup}
.ic v(xcolumn.q0)=0 v(xcolumn.q1)=0 v(xcolumn.q2)=0 v(xcolumn.q3)=0 v(xcolumn.q4)=0
.ic v(xcolumn.q5)=0 v(xcolumn.q6)=0 v(xcolumn.q7)=0 v(xcolumn.q8)=0 v(xcolumn.q9)=0
.ic v(xcolumn.q10)=0 v(xcolumn.q11)=0 v(xcolumn.q12)=0 v(xcolumn.q13)=0 v(xcolumn.q14)=0
.ic v(xcolumn.qb0)={vsup} v(xcolumn.qb1)={vsup} v(xcolumn.qb2)={vsup} v(xcolumn.qb3)={vsup} v(xcolumn.qb4)={vsup}
.ic v(xcolumn.qb5)={vsup} v(xcolumn.qb6)={vsup} v(xcolumn.qb7)={vsup} v(xcolumn.qb8)={vsup} v(xcolumn.qb9)={vsup}
.ic v(xcolumn.qb10)={vsup} v(xcolumn.qb11)={vsup} v(xcolumn.qb12)={vsup} v(xcolumn.qb13)={vsup} v(xcolumn.qb14)={vsup}

* bit slice: the other positions' bit lines held at their precharge, the read side idle
vidle line_idle 0 {vsup}
xmux line_idle line_idle line_idle rbl line_idle line_idle line_idle wbl 0 0 0 0 0 0 0 wsel3 sin wdo vddp 0 colmux
xwrite data wden wdo vddp 0 wdriver
xsense sin 0 so vddp 0 sense

* the floorplan's wire
croute_wsel wsel3 0 {route_wsel3}
croute_wden wden 0 {route_wden}
croute_data data 0 {route_dr3}
croute_wdo wdo 0 {route_wdo3}
croute_x15 x15 0 {route_x15}
croute_wwlb wwlb 0 {route_wwlb3}
croute_wpu wpu 0 {route_wpu3}

.tran {per/50} {tzero+per/2}

.control
save v(ref_sup) v(ref_word) v(wden) v(wsel3) v(x15) v(wwl15) v(wbl) v(wwlb) v(xcolumn.qb15)
run
let half = v(ref_sup)[0]/2
let word_half = v(ref_word)[0]/2
let low = 0.1*v(ref_sup)[0]
let restored = 0.9*v(ref_sup)[0]
let cut_restored = 0.9*v(ref_word)[0]
meas tran driver trig v(wden) val=$&half rise=2 targ v(wbl) val=$&low fall=1
meas tran write_one trig v(wwl15) val=$&word_half rise=1 targ v(xcolumn.qb15) val=$&half fall=1
meas tran write_zero trig v(wwl15) val=$&word_half rise=2 targ v(xcolumn.qb15) val=$&half rise=1
meas tran write_line trig v(x15) val=$&half rise=1 targ v(wwl15) val=$&word_half rise=1
meas tran line_restore trig v(wsel3) val=$&half fall=2 targ v(wbl) val=$&restored rise=1
meas tran cut_restore trig v(wsel3) val=$&half fall=2 targ v(wwlb) val=$&cut_restored rise=2
let driver_ns = driver*1e9
let write_one_ns = write_one*1e9
let write_zero_ns = write_zero*1e9
let write_line_ns = write_line*1e9
let restore_ns = max(line_restore, cut_restore)*1e9
echo "driver_ns = $&driver_ns"
echo "write_one_ns = $&write_one_ns"
echo "write_zero_ns = $&write_zero_ns"
echo "write_line_ns = $&write_line_ns"
echo "restore_ns = $&restore_ns"
.endc
.end
