timer: matched word-line enable, dummy word line and mode window
.param mode=0
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vsup={mode > 0.5 ? vlow : vfast}
.param vword={mode > 0.5 ? vlow+vboost : vfast}
.param tr=100p
.param tstart=2n
.param twin={mode > 0.5 ? 100n : 12n}

* supplies
vvddp vddp 0 {vsup}
vvwlp vwlp 0 {vword}
vvddl vddl 0 {vsup}

* sequencer side, through a cell's output impedance
vwlreq wlreqs 0 pwl(0 0 {tstart} 0 {tstart+tr} {vsup} {tstart+twin} {vsup} {tstart+twin+tr} 0)
rwlreq wlreqs wlreq 300
vmode modes 0 {mode > 0.5 ? vsup : 0}
rmode modes mode 300

xdut wlreq mode wlen dwl done vddp vwlp 0 timer

* loads: the decoder's enable input and one cell input each for dwl and done
xmen_n 0 wlen 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmen_p vddp wlen vddp vddp sg13_lv_pmos w=1u l=0.13u
cwire_wlen wlen 0 2.47f
cwire_dwl dwl 0 2.42f
cwire_done done 0 2.42f
xdwl_load dwl_in dwl vddl 0 sg13g2_inv_1
xdone_load done_in done vddl 0 sg13g2_inv_1

.save v(wlreq) v(wlen) v(xdut.dummy_rwl) v(dwl) v(done) i(vvddp) i(vvwlp)
.tran 100p {2*tstart+2*twin}
.meas tran t_wlen trig v(wlreq) val='vsup/2' rise=1 targ v(wlen) val='vsup/2' rise=1
.meas tran t_wlen_fall trig v(wlreq) val='vsup/2' fall=1 targ v(wlen) val='vsup/2' fall=1
.meas tran t_dummy trig v(wlen) val='vsup/2' rise=1 targ v(xdut.dummy_rwl) val='vword/2' rise=1
.meas tran t_done trig v(xdut.dummy_rwl) val='vword/2' rise=1 targ v(done) val='vsup/2' rise=1
.meas tran t_done_fall trig v(xdut.dummy_rwl) val='vword/2' fall=1 targ v(done) val='vsup/2' fall=1
.meas tran t_dwl trig v(xdut.dummy_rwl) val='vword/2' rise=1 targ v(dwl) val='vsup/2' rise=1
.meas tran wlen_delay_ns param='t_wlen*1e9'
.meas tran wlen_fall_ns param='t_wlen_fall*1e9'
.meas tran dummy_rise_ns param='t_dummy*1e9'
.meas tran dwl_ns param='t_dwl*1e9'
.meas tran window_ns param='t_done*1e9'
.meas tran done_fall_ns param='t_done_fall*1e9'
.meas tran q_vddp integ i(vvddp) from=0 to={2*tstart+2*twin}
.meas tran q_vwlp integ i(vvwlp) from=0 to={2*tstart+2*twin}
.meas tran energy_pj param='-(q_vddp*vsup+q_vwlp*vword)*1e12'
.end
