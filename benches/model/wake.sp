wake: headers, clamps and ready after sleep, with the periphery and sixteen columns' lines to charge
.param vfast={vdd}
.param vlow={vdd_low}
.param vboost={boost}
.param vsup={mode > 0.5 ? vlow : vfast}
.param vword={mode > 0.5 ? vlow+vboost : vfast}
.param tr=100p
.param twake={mode > 0.5 ? 5n : 1n}
.param tstop={mode > 0.5 ? 60n : 20n}

* pins
vvdd vdd 0 {vsup}
vvwl vwl 0 {vword}
vref_sup ref_sup 0 {vsup}
vsleep sleeps 0 pwl(0 {vsup} {twake} {vsup} {twake+tr} 0)
rsleep sleeps sleep 300

xdut sleep vddp vwlp clamp pgood vdd vwl 0 powergate

* periphery behind the headers, as in the powergate's own bench: load, and the leakage that holds
* the rails low in sleep
cvddp vddp 0 1p
croute_vddp vddp 0 {route_vddp}
rvddp vddp 0 100k
cvwlp vwlp 0 0.5p
croute_vwlp vwlp 0 {route_vwlp}
rvwlp vwlp 0 200k

* sixteen columns' bit lines and virtual grounds, each back up through its own precharge, pull-up or switch
xrestore_rbl rbl 0 vddp vddp sg13_lv_pmos w=1u l=0.13u m=16
xrestore_wbl wbl 0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u m=16
xrestore_vg vg 0 vddp vddp sg13_lv_pmos w=0.5u l=0.13u m=16
crbl rbl 0 {16*rbl_wire}
cwbl wbl 0 {16*wbl_wire}
cvg vg 0 {16*vg_wire}

* loads: sixteen rows of two clamp gates with their wire, one cell input on pgood
xload_clamp 0 clamp 0 0 sg13_lv_nmos w=0.3u l=0.13u m=32
croute_clamp clamp 0 {route_clamp}
croute_pgood pgood 0 {route_pgood}
xload_pgood pgood_in pgood vdd 0 sg13g2_inv_1

.ic v(vddp)=0 v(vwlp)=0 v(rbl)=0 v(wbl)=0 v(vg)=0
.tran {tstop/100} {tstop}

.control
save v(ref_sup) v(sleep) v(clamp) v(pgood) v(vddp) v(vwlp)
run
let half = v(ref_sup)[0]/2
meas tran header trig v(sleep) val=$&half fall=1 targ v(clamp) val=$&half fall=1
meas tran line trig v(clamp) val=$&half fall=1 targ v(pgood) val=$&half rise=1
let header_ns = header*1e9
let line_ns = line*1e9
echo "header_ns = $&header_ns"
echo "line_ns = $&line_ns"
.endc
.end
