linebank active power: reads alternating with writes at 20 MHz
.param mode=0
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vcell='mode > 0.5 ? vlow : vfast'
.param vwlv='mode > 0.5 ? vlow + vboost : vfast'
.param vpin=vcell
.param per=50n
.param hold=0
.param tr=100p
.param rsrc=200
.param rst_start=0

vsrc_sleep src_sleep 0 0
rsrc_sleep src_sleep sleep {rsrc}

.include $ROOT/cells/column.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/wires.spice
.include $ROOT/benches/linebank_cosim.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/power.inc
.end
