linebank wake: sleep with discharged periphery, wake, then accesses from the edge at ready
.param mode=0
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vcell='mode > 0.5 ? vlow : vfast'
.param vwlv='mode > 0.5 ? vlow + vboost : vfast'
.param vpin=vcell
.param per='mode > 0.5 ? 100n : 20n'
.param hold=0
.param tr=100p
.param rsrc=200
* no reset pulse: the core is held clear in sleep, and a pulse would clear the preset output latches
.param rst_start=1

.include $ROOT/benches/wake.inc
vsrc_sleep src_sleep 0 pwl(0 {vpin} {twake} {vpin} {twake+tr} 0)
rsrc_sleep src_sleep sleep {rsrc}
vref_twake ref_twake 0 {twake}
vref_tstop ref_tstop 0 {tstop}

.include $ROOT/cells/column.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/wires.spice
.include $ROOT/cells/linebank.spice
.include $ROOT/benches/macro.inc
.end
