.subckt linebank clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 mode sleep rst_n ready vdd vwl vddl vss
* sequencer, pin registers, output latches
xseq clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 sleep rst_n done dwl pgood cgood dout0 dout1 dout2 dout3
+ q0 q1 q2 q3 ready ra0 ra1 ra2 ra3 wlreq wr rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3
+ dr0 dr1 dr2 dr3 wden rd vddc vddl vss linebank_seq
xseqgate sleep vddc cgood vddl vss seqgate

* sleep headers, clamps, ready
xpowergate sleep vddp vwlp clamp pgood vdd vwl vss powergate

* self-timed window
xtimer wlreq mode wlen dwl done vddp vwlp vss timer

* rows
xdecoder ra0 ra1 ra2 ra3 wlen wr x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 rowrd rowwr vddp vss decoder
xwldriver0 x0 rowrd rowwr clamp rwl0 wwl0 vwlp vss wldriver
xwldriver1 x1 rowrd rowwr clamp rwl1 wwl1 vwlp vss wldriver
xwldriver2 x2 rowrd rowwr clamp rwl2 wwl2 vwlp vss wldriver
xwldriver3 x3 rowrd rowwr clamp rwl3 wwl3 vwlp vss wldriver
xwldriver4 x4 rowrd rowwr clamp rwl4 wwl4 vwlp vss wldriver
xwldriver5 x5 rowrd rowwr clamp rwl5 wwl5 vwlp vss wldriver
xwldriver6 x6 rowrd rowwr clamp rwl6 wwl6 vwlp vss wldriver
xwldriver7 x7 rowrd rowwr clamp rwl7 wwl7 vwlp vss wldriver
xwldriver8 x8 rowrd rowwr clamp rwl8 wwl8 vwlp vss wldriver
xwldriver9 x9 rowrd rowwr clamp rwl9 wwl9 vwlp vss wldriver
xwldriver10 x10 rowrd rowwr clamp rwl10 wwl10 vwlp vss wldriver
xwldriver11 x11 rowrd rowwr clamp rwl11 wwl11 vwlp vss wldriver
xwldriver12 x12 rowrd rowwr clamp rwl12 wwl12 vwlp vss wldriver
xwldriver13 x13 rowrd rowwr clamp rwl13 wwl13 vwlp vss wldriver
xwldriver14 x14 rowrd rowwr clamp rwl14 wwl14 vwlp vss wldriver
xwldriver15 x15 rowrd rowwr clamp rwl15 wwl15 vwlp vss wldriver

* word positions
xwwlbdriver0 wsel0 wpu0 wwlb0 vwl vss wwlbdriver
xwwlbdriver1 wsel1 wpu1 wwlb1 vwl vss wwlbdriver
xwwlbdriver2 wsel2 wpu2 wwlb2 vwl vss wwlbdriver
xwwlbdriver3 wsel3 wpu3 wwlb3 vwl vss wwlbdriver
xvgctl0 rsel0 vgn0 vgp0 pre0 vddp vss vgctl
xvgctl1 rsel1 vgn1 vgp1 pre1 vddp vss vgctl
xvgctl2 rsel2 vgn2 vgp2 pre2 vddp vss vgctl
xvgctl3 rsel3 vgn3 vgp3 pre3 vddp vss vgctl

* cells
xarray wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre0 pre1 pre2 pre3 wpu0 wpu1 wpu2 wpu3 vgn0 vgn1 vgn2 vgn3 vgp0 vgp1 vgp2 vgp3 vdd vddp vss array

* bit slices
xcolmux0 rbl0 rbl1 rbl2 rbl3 wbl0 wbl1 wbl2 wbl3 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 sin0 wdo0 vddp vss colmux
xcolmux1 rbl4 rbl5 rbl6 rbl7 wbl4 wbl5 wbl6 wbl7 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 sin1 wdo1 vddp vss colmux
xcolmux2 rbl8 rbl9 rbl10 rbl11 wbl8 wbl9 wbl10 wbl11 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 sin2 wdo2 vddp vss colmux
xcolmux3 rbl12 rbl13 rbl14 rbl15 wbl12 wbl13 wbl14 wbl15 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 sin3 wdo3 vddp vss colmux
xwdriver0 dr0 wden wdo0 vddp vss wdriver
xwdriver1 dr1 wden wdo1 vddp vss wdriver
xwdriver2 dr2 wden wdo2 vddp vss wdriver
xwdriver3 dr3 wden wdo3 vddp vss wdriver
xsense0 sin0 rd dout0 vddp vss sense
xsense1 sin1 rd dout1 vddp vss sense
xsense2 sin2 rd dout2 vddp vss sense
xsense3 sin3 rd dout3 vddp vss sense

* wire of the periphery's routes, from the floorplan
xwires pre0 pre1 pre2 pre3 wpu0 wpu1 wpu2 wpu3 vgp0 vgp1 vgp2 vgp3 vgn0 vgn1 vgn2 vgn3 wwlb0 wwlb1 wwlb2 wwlb3
+ rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 rd wden dr0 dout0 sin0 wdo0 dr1 dout1 sin1 wdo1 dr2 dout2
+ sin2 wdo2 dr3 dout3 sin3 wdo3 ra0 ra1 ra2 ra3 wr wlreq done dwl wlen pgood sleep mode x0 x1 x2 x3 x4 x5 x6
+ x7 x8 x9 x10 x11 x12 x13 x14 x15 rowrd rowwr clamp vddp vwlp vss wires
.ends
