.subckt wwlbdriver wsel wpu wwlb vwl vss
XMP1 wsel_n wsel vwl vwl sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, it leaks at vgs -0.1 V under the boost while wsel is high
XMN1 wsel_n wsel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, off and leaking in sleep

XMP2 wpu wsel_n vwl vwl sg13_lv_pmos w=1.5u l=0.2u ng=1 $ wpu up in 0.2 ns at ss 1.08 V 85 C; long, it is off in sleep
XMN2 wpu wsel_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ pull-ups back on 0.19 ns after wsel falls, ss 85 C

XMP3 wwlb wpu vwl vwl sg13_lv_pmos w=3u l=0.13u ng=1 $ footers back on 0.36 ns after wsel falls, ss 85 C
XMN3 wwlb wpu vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 64 m6 gates and 32 fF below 10% in 0.46 ns at ss 85 C, 2.9 nA off in sleep
.ends
