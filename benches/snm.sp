hold snm of one bitcell

vsupply vdd 0 {vdd}

* hold levels on the cell lines
vwwl wwl_drive 0 0
rwwl wwl_drive wwl 300
vrwl rwl_drive 0 0
rrwl rwl_drive rwl 300
vwwlb wwlb_drive 0 {vdd}
rwwlb wwlb_drive wwlb 300
vvg vg_drive 0 {vdd}
rvg vg_drive vg 300
vwbl wbl_drive 0 {vdd}
rwbl wbl_drive wbl 300
vrbl rbl_drive 0 {vdd}
rrbl rbl_drive rbl 300

xcell wbl rbl vg wwlb wwl rwl q qb vdd 0 bitcell

* storage node forcing
* each node has its own source, and the one not in use is released through 1 Tohm, so
* both curves come from the same instance and the same mismatch draw
vforce_q force_q 0 0
rforce_q force_q q 1
vforce_qb force_qb 0 0
rforce_qb force_qb qb 1e12

.control
save v(q) v(qb) v(vdd)
op
let supply = v(vdd)
set top = $&supply
set wr_singlescale
set wr_vecnames

* inv1: q forced, qb free
dc vforce_q 0 $top 1m
wrdata snm_inv1.txt v(q) v(qb)

* inv2: qb forced, q free
alter rforce_q 1e12
alter rforce_qb 1
dc vforce_qb 0 $top 1m
wrdata snm_inv2.txt v(q) v(qb)
.endc
.end
