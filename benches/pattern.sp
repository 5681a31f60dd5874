linebank pattern: checkerboard, 16 inverse words written and read back
.param mode=0
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vcell='mode > 0.5 ? vlow : vfast'
.param vwlv='mode > 0.5 ? vlow + vboost : vfast'
.param vpin=vcell
.param per='mode > 0.5 ? 100n : 20n'
.param hold=2u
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
.include $ROOT/benches/pattern.inc
.end
