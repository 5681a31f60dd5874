seqgate: core header on wake and sleep, vddc droop under clocked logic, cgood
.param mode=0
.param vfast={vdd}
.param vlow={vdd_low}
.param vsup={mode > 0.5 ? vlow : vfast}
.param per={mode > 0.5 ? 100n : 20n}
.param tr=100p
.param twake=5n
.param tsleep={twake + 6*per}

vvddl vddl 0 {vsup}
vsleep sleeps 0 pwl(0 {vsup} {twake} {vsup} {twake+tr} 0 {tsleep} 0 {tsleep+tr} {vsup})
rsleep sleeps sleep 300

xdut sleep vddc cgood vddl 0 seqgate

* load: 18 flops' worth of clocked kit cells on vddc, and cgood into two cell inputs
vclk clks 0 pulse(0 {vsup} {twake + per} {tr} {tr} {per/2} {per})
rclk clks clk 300
xinv1 n1 clk vddc 0 sg13g2_inv_2
xinv2 n2 n1 vddc 0 sg13g2_inv_2
xinv3 n3 n2 vddc 0 sg13g2_inv_2
xinv4 n4 n3 vddc 0 sg13g2_inv_2
xflop1 q1 n4 d1 rn vddc 0 sg13g2_dfrbpq_1
xflop2 q2 n4 q1 rn vddc 0 sg13g2_dfrbpq_1
xflop3 q3 n4 q2 rn vddc 0 sg13g2_dfrbpq_1
xflop4 q4 n4 q3 rn vddc 0 sg13g2_dfrbpq_1
xflop5 q5 n4 q4 rn vddc 0 sg13g2_dfrbpq_1
xflop6 q6 n4 q5 rn vddc 0 sg13g2_dfrbpq_1
xflop7 q7 n4 q6 rn vddc 0 sg13g2_dfrbpq_1
xflop8 q8 n4 q7 rn vddc 0 sg13g2_dfrbpq_1
xflop9 q9 n4 q8 rn vddc 0 sg13g2_dfrbpq_1
xflop10 q10 n4 q9 rn vddc 0 sg13g2_dfrbpq_1
xflop11 q11 n4 q10 rn vddc 0 sg13g2_dfrbpq_1
xflop12 q12 n4 q11 rn vddc 0 sg13g2_dfrbpq_1
xflop13 q13 n4 q12 rn vddc 0 sg13g2_dfrbpq_1
xflop14 q14 n4 q13 rn vddc 0 sg13g2_dfrbpq_1
xflop15 q15 n4 q14 rn vddc 0 sg13g2_dfrbpq_1
xflop16 q16 n4 q15 rn vddc 0 sg13g2_dfrbpq_1
xflop17 q17 n4 q16 rn vddc 0 sg13g2_dfrbpq_1
xflop18 d1 n4 q17_n rn vddc 0 sg13g2_dfrbpq_1
xnot q17_n q17 vddc 0 sg13g2_inv_1
* the flops' outputs each drive a periphery input of about 20 fF
c1 q1 0 20f
c2 q2 0 20f
c3 q3 0 20f
c4 q4 0 20f
c5 q5 0 20f
c6 q6 0 20f
c7 q7 0 20f
c8 q8 0 20f
vrn rn 0 {vsup}
xcgood_load cgood_in cgood vddl vddl 0 sg13g2_and2_1

.save v(sleep) v(vddc) v(cgood) v(clk) i(vvddl)
.tran 20p {tsleep + 40*per} 0 0.5n
.meas tran t_vddc trig v(sleep) val='vsup/2' fall=1 targ v(vddc) val='0.95*vsup' rise=1
.meas tran t_cgood trig v(sleep) val='vsup/2' fall=1 targ v(cgood) val='vsup/2' rise=1
.meas tran v_cgood_trip find v(vddc) when v(cgood)='vsup/2' rise=1
.meas tran v_min min v(vddc) from={twake + 1.5*per} to={tsleep}
.meas tran v_sleep find v(vddc) at={tsleep + 39*per}
.meas tran v_cgood_min min v(cgood) from={twake + 1.5*per} to={tsleep}
.meas tran vddc_ns param='t_vddc*1e9'
.meas tran cgood_ns param='t_cgood*1e9'
.meas tran cgood_trip_pct param='v_cgood_trip/vsup*100'
.meas tran droop_mv param='(vsup - v_min)*1e3'
.meas tran vddc_sleep_pct param='v_sleep/vsup*100'
.meas tran cgood_min_pct param='v_cgood_min/vsup*100'
.end
