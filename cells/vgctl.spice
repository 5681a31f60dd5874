.subckt vgctl rsel vgn vgp pre vddp vss
XMP1 rsel_n rsel vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1 $ fanout of four into the two switch drivers
XMN1 rsel_n rsel vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ same as xmp1

* virtual-ground switch gates, both from rsel_n so the pull-up and pull-down switch together
XMP2 vgn rsel_n vddp vddp sg13_lv_pmos w=3u l=0.13u ng=1 $ four 2u switch gates and 8 fF in 0.18 ns at ss 1.08 V 85 C
XMN2 vgn rsel_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same load as xmp2, falls in 0.19 ns
XMP3 vgp rsel_n vddp vddp sg13_lv_pmos w=3u l=0.13u ng=1 $ same as xmp2
XMN3 vgp rsel_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same as xmn2

* precharge gates, two stages behind vgn so that vg is restored first
XMP4 pre_n vgn vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ light load on vgn
XMN4 pre_n vgn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on vgn
XMP5 pre pre_n vddp vddp sg13_lv_pmos w=2u l=0.13u ng=1 $ four 1u precharge gates and 8 fF, 0.15 ns behind vgn at ss 85 C
XMN5 pre pre_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same load as xmp5
.ends
