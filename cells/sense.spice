.subckt sense sin rd so vddp vss
XMP1 sin rd vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 $ so back high 0.30 ns after rd falls, ss 1.08 V 85 C

* skewed first stage
XMP2 sin_n sin vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1 $ trip at 52% of vddp at ss 85 C and at most 57% elsewhere, below the 60% that 15 fF shared with 10 fF leaves
XMN1 sin_n sin vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, weak side of the skew

XMP3 so sin_n vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ one latch input
XMN2 so sin_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ rwl to latch output 1.18 ns at ss 85 C against about 2.4 ns allowed
.ends
