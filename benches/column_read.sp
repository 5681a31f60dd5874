column_read: rbl discharge through row 15 of one column, the other 15 rows holding qb low

.param vcell = {vdd}
.param edge = 100p
.param release = 1n
.param word = 2n

* supplies
vsupply vdd 0 {vcell}
vperiphery vddp 0 {vcell}

* periphery controls: precharge and vg pull-up released, vg pulled low by the column's own switch
vpre pre_drive 0 pwl(0 0 {release} 0 {release + edge} {vcell})
rpre pre_drive pre 300
vvgp vgp_drive 0 pwl(0 0 {release} 0 {release + edge} {vcell})
rvgp vgp_drive vgp 300
vvgn vgn_drive 0 pwl(0 0 {release} 0 {release + edge} {vcell})
rvgn vgn_drive vgn 300
vwpu wpu_drive 0 0
rwpu wpu_drive wpu 300
vwwlb wwlb_drive 0 {vcell}
rwwlb wwlb_drive wwlb 300

* word lines: rwl15 rises at vdd, every other line held low
vrwl15 rwl15_drive 0 pwl(0 0 {word} 0 {word + edge} {vcell})
rrwl15 rwl15_drive rwl15 300
vrows_off rows_off_drive 0 0
rrows_off rows_off_drive rows_off 300

xcol wbl rbl vg wwlb
+ rows_off rows_off rows_off rows_off rows_off rows_off rows_off rows_off
+ rows_off rows_off rows_off rows_off rows_off rows_off rows_off rows_off
+ rows_off rows_off rows_off rows_off rows_off rows_off rows_off rows_off
+ rows_off rows_off rows_off rows_off rows_off rows_off rows_off rwl15
+ pre wpu vgn vgp vdd vddp 0 column

* read mux: the selected position's pass gates, and the three idle positions on sin
vsel rsel 0 {vcell}
vsel_n rsel_n 0 0
xpass_n rbl rsel sin 0 sg13_lv_nmos w=0.6u l=0.13u
xpass_p rbl rsel_n sin vddp sg13_lv_pmos w=0.4u l=0.13u
xidle1_n rbl_idle 0 sin 0 sg13_lv_nmos w=0.6u l=0.13u
xidle1_p rbl_idle vddp sin vddp sg13_lv_pmos w=0.4u l=0.13u
xidle2_n rbl_idle 0 sin 0 sg13_lv_nmos w=0.6u l=0.13u
xidle2_p rbl_idle vddp sin vddp sg13_lv_pmos w=0.4u l=0.13u
xidle3_n rbl_idle 0 sin 0 sg13_lv_nmos w=0.6u l=0.13u
xidle3_p rbl_idle vddp sin vddp sg13_lv_pmos w=0.4u l=0.13u
vidle rbl_idle 0 {vcell}

* row 15 reads a 0 from q, the others hold the opposite value so that their read stacks stay off
.ic v(xcol.q15)=0 v(xcol.qb15)={vcell}
.ic v(xcol.q0)={vcell} v(xcol.q1)={vcell} v(xcol.q2)={vcell} v(xcol.q3)={vcell} v(xcol.q4)={vcell}
.ic v(xcol.q5)={vcell} v(xcol.q6)={vcell} v(xcol.q7)={vcell} v(xcol.q8)={vcell} v(xcol.q9)={vcell}
.ic v(xcol.q10)={vcell} v(xcol.q11)={vcell} v(xcol.q12)={vcell} v(xcol.q13)={vcell} v(xcol.q14)={vcell}
.ic v(xcol.qb0)=0 v(xcol.qb1)=0 v(xcol.qb2)=0 v(xcol.qb3)=0 v(xcol.qb4)=0 v(xcol.qb5)=0 v(xcol.qb6)=0
.ic v(xcol.qb7)=0 v(xcol.qb8)=0 v(xcol.qb9)=0 v(xcol.qb10)=0 v(xcol.qb11)=0 v(xcol.qb12)=0
.ic v(xcol.qb13)=0 v(xcol.qb14)=0

.control
save v(rbl) v(rwl15) v(vdd) v(xcol.q15) v(xcol.qb15) v(xcol.qb0) v(vg)
op
let half = v(vdd)/2
let trip = v(vdd)*0.52
set half = $&half
set trip = $&trip
tran 10p 8n
meas tran rbl_delay trig v(rwl15) val=$half rise=1 targ v(rbl) val=$trip fall=1
let rbl_fall_ns = rbl_delay*1e9
print rbl_fall_ns
.endc
.end
