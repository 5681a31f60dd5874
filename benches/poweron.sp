linebank power-up with rst_n high and a select set, then a reset and accesses from ready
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

vsrc_sleep src_sleep 0 0
rsrc_sleep src_sleep sleep {rsrc}

.include $ROOT/cells/column.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/wires.spice
.include $ROOT/cells/linebank.spice
.include $ROOT/benches/poweron.inc
.end
