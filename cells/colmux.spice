.subckt colmux rbl0 rbl1 rbl2 rbl3 wbl0 wbl1 wbl2 wbl3 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 sin wdo vddp vss
* word position 0
XMPR0I rsel0_n rsel0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 $ one pass-gate pmos
XMNR0I rsel0_n rsel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMNR0 rbl0 rsel0 sin vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ rwl to so 0.92 ns at ss 1.08 V 85 C, where 1u adds load and gives 0.95 ns
XMPR0 rbl0 rsel0_n sin vddp sg13_lv_pmos w=0.4u l=0.13u ng=1 $ keeps sin at the rbl level while a 1 is read
XMPW0I wsel0_n wsel0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 $ one pass-gate pmos
XMNW0I wsel0_n wsel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMNW0 wbl0 wsel0 wdo vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ wbl below 10% 0.35 ns after wden at ss 85 C
XMPW0 wbl0 wsel0_n wdo vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ holds wbl at vddp for a written 1 while the pull-up is off

* word positions 1 to 3 sized as 0
XMPR1I rsel1_n rsel1 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNR1I rsel1_n rsel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNR1 rbl1 rsel1 sin vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPR1 rbl1 rsel1_n sin vddp sg13_lv_pmos w=0.4u l=0.13u ng=1
XMPW1I wsel1_n wsel1 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNW1I wsel1_n wsel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNW1 wbl1 wsel1 wdo vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPW1 wbl1 wsel1_n wdo vddp sg13_lv_pmos w=1u l=0.13u ng=1

XMPR2I rsel2_n rsel2 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNR2I rsel2_n rsel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNR2 rbl2 rsel2 sin vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPR2 rbl2 rsel2_n sin vddp sg13_lv_pmos w=0.4u l=0.13u ng=1
XMPW2I wsel2_n wsel2 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNW2I wsel2_n wsel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNW2 wbl2 wsel2 wdo vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPW2 wbl2 wsel2_n wdo vddp sg13_lv_pmos w=1u l=0.13u ng=1

XMPR3I rsel3_n rsel3 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNR3I rsel3_n rsel3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNR3 rbl3 rsel3 sin vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPR3 rbl3 rsel3_n sin vddp sg13_lv_pmos w=0.4u l=0.13u ng=1
XMPW3I wsel3_n wsel3 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNW3I wsel3_n wsel3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNW3 wbl3 wsel3 wdo vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPW3 wbl3 wsel3_n wdo vddp sg13_lv_pmos w=1u l=0.13u ng=1
.ends
