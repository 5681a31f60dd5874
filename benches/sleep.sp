linebank sleep current: vdd, vwl and vddl settled in sleep, entered from an idle macro
.param mode=1
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vcell='mode > 0.5 ? vlow : vfast'
.param vwlv='mode > 0.5 ? vlow + vboost : vfast'
.param vpin=vcell
.param per=100n
.param hold=0
.param tr=100p
.param rsrc=200
.param rst_start=0

.include $ROOT/benches/sleep.inc
vsrc_sleep src_sleep 0 pwl(0 0 {tsleep} 0 {tsleep+tr} {vpin})
rsrc_sleep src_sleep sleep {rsrc}

.include $ROOT/cells/column.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/wires.spice
.include $ROOT/cells/linebank.spice
.include $ROOT/benches/macro.inc
.end
