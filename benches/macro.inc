* supplies
vsup_vdd sup_vdd 0 {vcell}
rsup_vdd sup_vdd vdd 0.5
vsup_vwl sup_vwl 0 {vwlv}
rsup_vwl sup_vwl vwl 0.5
vsup_vddl sup_vddl 0 {vcell}
rsup_vddl sup_vddl vddl 0.5

* static pins
vsrc_mode src_mode 0 {mode*vpin}
rsrc_mode src_mode mode {rsrc}
vsrc_rst src_rst 0 pwl(0 {rst_start*vpin} {2*per} {rst_start*vpin} {2*per+tr} {vpin})
rsrc_rst src_rst rst_n {rsrc}

* references
vref_per ref_per 0 {per}
vref_hold ref_hold 0 {hold}
vref_half ref_half 0 {vcell/2}
vref_vcell ref_vcell 0 {vcell}
vref_vwl ref_vwl 0 {vwlv}

xdut clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 mode sleep rst_n ready vdd vwl vddl 0 linebank
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
