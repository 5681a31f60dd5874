.subckt timer wlreq mode wlen dwl done vddp vwlp vss
* copy of the address path: buffer, predecoder gate, predecoded line with four row gates
XMP1 req1 wlreq vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ same as the decoder's address buffer
XMN1 req1 wlreq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as the decoder's address buffer
XMP2 req2 req1 vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ same as the decoder's address buffer
XMN2 req2 req1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as the decoder's address buffer
XMP3 req3 req2 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 $ same as the predecoder nand
XMN3 req3 req2 req3_s vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ same as the predecoder nand
XMN4 req3_s vddp vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ same as the predecoder nand
XMP4 req4 req3 vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1 $ same as the predecoded line driver
XMN5 req4 req3 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ same as the predecoded line driver
XMN6 vss req4 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=4 $ four row-gate nmos inputs
XMP5 vddp req4 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 m=4 $ four row-gate pmos inputs
cwire_req4 req4 vss 13.40f $ wire of the longest predecoded line, high3

* margin: wlen trails the settled address by 0.1 ns at ff_hot and 0.27 ns at ss 1.08 V 85 C
XMP6 req5 req4 vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ one gate delay of margin
XMN7 req5 req4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one gate delay of margin
XMP7 req6 req5 vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ one gate delay of margin
XMN8 req6 req5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one gate delay of margin

* word-line enable, its fall straight from wlreq
XMP8 wlen_n wlreq vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ wlen falls 0.17 ns after wlreq at ss 85 C
XMP9 wlen_n req6 vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ same as xmp8
XMN9 wlen_n req6 wlen_s vss sg13_lv_nmos w=1u l=0.13u ng=1 $ delayed input at the top of the stack
XMN10 wlen_s wlreq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as xmn9
XMP10 wlen wlen_n vddp vddp sg13_lv_pmos w=3u l=0.13u ng=1 $ decoder enable, dummy driver input and wire
XMN11 wlen wlen_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same load as xmp10

* dummy word line with a row's load
xdummy wlen vddp vss vss dummy_rwl dummy_wwl vwlp vss wldriver
XMN12 vss dummy_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 $ 16 m8 gates
XMN13 vss dummy_rwl vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=16 $ 16 m9 gates, so the window also covers the heavier wwl
XMP11 vddp dummy_rwl vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16 $ 16 m5 gates
cwire_dummy dummy_rwl vss 31.18f $ extracted wire of wwl across the 16 columns

* dummy line back at vddp level
XMP12 dwl_n dummy_rwl vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ dwl 0.23 ns after the dummy line at ss 85 C
XMN14 dwl_n dummy_rwl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as xmp12
XMP13 dwl dwl_n vddp vddp sg13_lv_pmos w=2u l=0.13u ng=1 $ chain input, done gate and one cell input
XMN15 dwl dwl_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same load as xmp13

* window: each stage adds 0.7 ns at tt 1.2 V and 2.6 ns at tt 0.8 V. Mode 1 taps after four
* stages, since a six-stage window ran three times the read at 0.72 V and left the restore
* little of a 100 ns cycle at ss, -20 C
xshort1 dwl chain1 vddp vss timer_stage
xshort2 chain1 chain2 vddp vss timer_stage
xshort3 chain2 chain3 vddp vss timer_stage
xshort4 chain3 chain4 vddp vss timer_stage
xshort5 chain4 tap_s vddp vss timer_stage

* tap select
XMP17 mode_n mode vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, static
XMN19 mode_n mode vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, static
XMP18 sel_s tap_s vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, the select and done gates add about 0.1 ns to the window
XMP19 sel_s mode_n vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as xmp18
XMN20 sel_s tap_s sel_s_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as xmp18
XMN21 sel_s_s mode_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as xmp18
XMP20 sel_l chain4 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as xmp18
XMP21 sel_l mode vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as xmp18
XMN22 sel_l chain4 sel_l_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as xmp18
XMN23 sel_l_s mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as xmp18
XMP22 tap sel_s vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as xmp18
XMP23 tap sel_l vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as xmp18
XMN24 tap sel_s tap_s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as xmp18
XMN25 tap_s2 sel_l vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as xmp18

* done, its fall straight from the dummy line
XMP24 done_n tap vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as xmp18
XMP25 done_n dwl vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ done falls 0.36 ns after the dummy line at ss 85 C
XMN26 done_n dwl done_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as xmp18
XMN27 done_s tap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as xmp18
XMP26 done done_n vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ one cell input of the sequencer and wire
XMN28 done done_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same load as xmp26
.ends

.subckt timer_stage in out vddp vss
XMP1 slow in vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ resets the stage in 0.2 ns at tt, well inside the idle time between accesses
XMN1 slow in slow_s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ four cell-sized nmos in series track the cell's read stack over corners
XMN2 slow_s1 vddp slow_s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same as xmn1
XMN3 slow_s2 vddp slow_s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same as xmn1
XMN4 slow_s3 vddp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same as xmn1
XMN5 vss slow vss vss sg13_lv_nmos w=2u l=1u ng=1 $ gate capacitor, 0.7 ns a stage at tt 1.2 V and 2.6 ns at tt 0.8 V
XMP2 out slow vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ one stage input
XMN6 out slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one stage input
.ends
