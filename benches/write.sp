write and half-select of one bitcell

.param fast_supply = {vdd}
.param low_supply = {vdd_low}
.param lift = {boost}
.param low_mode = {mode}
.param vcell = 'low_mode > 0.5 ? low_supply : fast_supply'
.param vword = 'low_mode > 0.5 ? low_supply + lift : fast_supply'
.param window = 'low_mode > 0.5 ? 50n : 8n'
.param lead = 'low_mode > 0.5 ? 2n : 0.5n'
.param lag = 'low_mode > 0.5 ? 1.5n : 0.3n'
.param rest = 'low_mode > 0.5 ? 4n : 1n'
.param edge = 100p
.param start = 2n
* wwlb, the pull-up and the data keep a window of 50 ns (8 ns in fast mode), longer than the
* timer's at every corner, so the column's floating zeros are held for longer than in the macro;
* only the word line takes the timer's window
.param wwlb_low = 'edge + lead + edge + window + edge + lag'
.param period = 'wwlb_low + edge + rest'
.param wwl_delay = 'start + edge + lead'
.param second = 'start + period'
.param stop = 'start + 3*period'

* supplies
vsupply vdd 0 {vcell}
vperiphery vddp 0 {vcell}
vwl_supply vwl 0 {vword}

* control blocks cannot read .param, so these reach them as node voltages
vstop stop_time 0 {stop}
vwwl_delay wwl_delay_time 0 {wwl_delay}
vperiod period_time 0 {period}
vwindow_max window_max_time 0 {window}

* timer, whose window sets the word line's high time at each corner and sample
.param tw_start = 1n
.param tw_long = 'low_mode > 0.5 ? 100n : 12n'
.param tw_stop = 'tw_start + tw_long + 5n'
vtw_stop tw_stop_time 0 {tw_stop}
vwlreq wlreq_drive 0 pwl(0 0 {tw_start} 0 {tw_start+edge} {vcell} {tw_start+tw_long} {vcell} {tw_start+tw_long+edge} 0)
rwlreq wlreq_drive wlreq 300
vmode mode_drive 0 {low_mode*vcell}
rmode mode_drive mode 300
xtimer wlreq mode wlen dwl done vddp vwl 0 timer
xwlen_n 0 wlen 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwlen_p vddp wlen vddp vddp sg13_lv_pmos w=1u l=0.13u
cwlen wlen 0 5f
xdwl_load dwl_in dwl vddp 0 sg13g2_inv_1
xdone_load done_in done vddp 0 sg13g2_inv_1

* addressed row: word-line driver, and 14 more cells at up to 1.4 fF each with 12 fF of wire
vwwl wwl_drive 0 pulse(0 {vword} {wwl_delay} {edge} {edge} {window} {period})
rwwl wwl_drive wwl 1k
cwwl_row wwl 0 32f
vrwl rwl_drive 0 0
rrwl rwl_drive rwl 300

* addressed column: wwlb driver, wbl pull-up gate and write driver
vwwlb wwlb_drive 0 pulse({vword} 0 {start} {edge} {edge} {wwlb_low} {period})
rwwlb wwlb_drive wwlb 1k
vwpu wpu_drive 0 pulse(0 {vcell} {start} {edge} {edge} {wwlb_low} {period})
rwpu wpu_drive wpu 1k
vdata data 0 pwl(0 {vcell} {second} {vcell} {second + edge} 0 {second + wwlb_low} 0 {second + wwlb_low + edge} {vcell})
rdata data wbl 2k
vvg vg_drive 0 {vcell}
rvg vg_drive vg 300
xprecharge rbl wbl 0 wpu vddp precharge
cwire_wbl wbl 0 8f
cwire_rbl rbl 0 8f

xwritten wbl rbl vg wwlb wwl rwl q_w qb_w vdd 0 bitcell

* the other 15 cells of the column, each holding a floating 0 while its footer is off
vrows_off rows_off_drive 0 0
rrows_off rows_off_drive rows_off 300
xidle1 wbl rbl vg wwlb rows_off rows_off q_i1 qb_i1 vdd 0 bitcell
xidle2 wbl rbl vg wwlb rows_off rows_off q_i2 qb_i2 vdd 0 bitcell
xidle3 wbl rbl vg wwlb rows_off rows_off q_i3 qb_i3 vdd 0 bitcell
xidle4 wbl rbl vg wwlb rows_off rows_off q_i4 qb_i4 vdd 0 bitcell
xidle5 wbl rbl vg wwlb rows_off rows_off q_i5 qb_i5 vdd 0 bitcell
xidle6 wbl rbl vg wwlb rows_off rows_off q_i6 qb_i6 vdd 0 bitcell
xidle7 wbl rbl vg wwlb rows_off rows_off q_i7 qb_i7 vdd 0 bitcell
xidle8 wbl rbl vg wwlb rows_off rows_off q_i8 qb_i8 vdd 0 bitcell
xidle9 wbl rbl vg wwlb rows_off rows_off q_i9 qb_i9 vdd 0 bitcell
xidle10 wbl rbl vg wwlb rows_off rows_off q_i10 qb_i10 vdd 0 bitcell
xidle11 wbl rbl vg wwlb rows_off rows_off q_i11 qb_i11 vdd 0 bitcell
xidle12 wbl rbl vg wwlb rows_off rows_off q_i12 qb_i12 vdd 0 bitcell
xidle13 wbl rbl vg wwlb rows_off rows_off q_i13 qb_i13 vdd 0 bitcell
xidle14 wbl rbl vg wwlb rows_off rows_off q_i14 qb_i14 vdd 0 bitcell
xidle15 wbl rbl vg wwlb rows_off rows_off q_i15 qb_i15 vdd 0 bitcell

* half-selected column of the same row: wwlb high, wbl held by its pull-up
vwwlb_half wwlb_half_drive 0 {vword}
rwwlb_half wwlb_half_drive wwlb_half 1k
vvg_half vg_half_drive 0 {vcell}
rvg_half vg_half_drive vg_half 300
xprecharge_half rbl_half wbl_half 0 0 vddp precharge
* its wire and the junctions of 15 more cells
cwire_wbl_half wbl_half 0 10f
cwire_rbl_half rbl_half 0 12f

xhalf wbl_half rbl_half vg_half wwlb_half wwl rwl q_h qb_h vdd 0 bitcell

* trip forcing
* q of both cells is forced through 1 ohm for the trip sweep and released to 1 Tohm for the
* transient, so the trip belongs to the same mismatch draw as the write
vforce force 0 0
rforce_w force q_w 1
rforce_h force q_h 1

.ic v(q_w)=0 v(qb_w)={vcell} v(q_h)=0 v(qb_h)={vcell}
.ic v(q_i1)=0 v(q_i2)=0 v(q_i3)=0 v(q_i4)=0 v(q_i5)=0 v(q_i6)=0 v(q_i7)=0 v(q_i8)=0
.ic v(q_i9)=0 v(q_i10)=0 v(q_i11)=0 v(q_i12)=0 v(q_i13)=0 v(q_i14)=0 v(q_i15)=0

.control
save v(q_w) v(qb_w) v(q_h) v(qb_h) v(wwl) v(wwlb) v(vdd) v(vwl) v(stop_time) v(tw_stop_time)
save v(wlreq) v(wlen) v(xtimer.dummy_rwl) v(done) v(wwl_delay_time) v(period_time) v(window_max_time)

* the word line stays high from the dummy line's rise to done, plus the fall of wlen; the
* sequencer's own delay from done to wlreq is left out, so the write gets slightly less time
op
let tw_half = v(vdd)/2
let tw_half_word = v(vwl)/2
let tw_end = v(tw_stop_time)
set tw_half = $&tw_half
set tw_half_word = $&tw_half_word
set tw_end = $&tw_end
let wwl_on = v(vwl)
let wwl_at = v(wwl_delay_time)
let wwl_every = v(period_time)
let window_max = v(window_max_time)
set wwl_on = $&wwl_on
set wwl_at = $&wwl_at
set wwl_every = $&wwl_every
set window_max = $&window_max
tran 100p $tw_end 0 0.5n
meas tran dummy_rise when v(xtimer.dummy_rwl)=$tw_half_word rise=1
meas tran done_rise when v(done)=$tw_half rise=1
meas tran wlreq_fall when v(wlreq)=$tw_half fall=1
meas tran wlen_fall when v(wlen)=$tw_half fall=1
let window_s = done_rise - dummy_rise + wlen_fall - wlreq_fall
let window_ns = window_s*1e9
print window_ns
if window_s gt $window_max
  echo "the timer's window passes the bench's wwlb window, no figures"
  quit
end
* a new pulse in place of alterparam and reset, which would read the kit's cell library again
alter @vwwl[pulse] = [ 0 $wwl_on $wwl_at 100p 100p $&window_s $wwl_every ]
destroy all

op
let supply = v(vdd)
let half_cell = v(vdd)/2
let half_word = v(vwl)/2
let near_word = v(vwl)*0.9
let stop = v(stop_time)
let check = v(stop_time) - 0.2n
set top = $&supply
set half_cell = $&half_cell
set half_word = $&half_word
set near_word = $&near_word
set stop = $&stop
set check = $&check

* inv1 trip of both cells
dc vforce 0 $top 1m
meas dc trip_written when v(qb_w)=v(q_w)
meas dc trip_half when v(qb_h)=v(q_h)
set trip_written = $&trip_written
set trip_half = $&trip_half

* write 1, write 0, write 1
alter rforce_w 1e12
alter rforce_h 1e12
tran 50p $stop 0 0.5n
meas tran window_open when v(wwl)=$half_word rise=1
* the ceiling is taken before m5 starts to conduct on the falling word line
meas tran window_close when v(wwl)=$near_word fall=1
meas tran ceiling max v(q_w) from=$&window_open to=$&window_close
meas tran half_peak max v(q_h) from=$&window_open to=$&window_close
meas tran q_first find v(q_w) when v(wwlb)=$half_word fall=2
meas tran qb_first find v(qb_w) when v(wwlb)=$half_word fall=2
meas tran q_second find v(q_w) when v(wwlb)=$half_word fall=3
meas tran qb_second find v(qb_w) when v(wwlb)=$half_word fall=3
meas tran q_third find v(q_w) at=$check
meas tran qb_third find v(qb_w) at=$check

let w1_margin_mv = (ceiling - $trip_written)*1e3
let hs0_margin_mv = ($trip_half - half_peak)*1e3
let first_ok = (q_first gt $half_cell) and (qb_first lt $half_cell)
let second_ok = (q_second lt $half_cell) and (qb_second gt $half_cell)
let third_ok = (q_third gt $half_cell) and (qb_third lt $half_cell)
let written_ok = first_ok and second_ok and third_ok
print w1_margin_mv
print hs0_margin_mv
print written_ok

meas tran w1_delay trig v(wwl) val=$half_word rise=1 targ v(qb_w) val=$half_cell fall=1
let w1_time_ns = w1_delay*1e9
print w1_time_ns
.endc
.end
