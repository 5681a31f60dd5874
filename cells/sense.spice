.subckt sense sin rd so vddp vss
XMP1 sin rd vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 $ so back high 0.30 ns after rd falls, ss 1.08 V 85 C

* skewed first stage
* dc trip of the first stage, in % of vddp (dc sweep, ngspice, 2026-12-25): fast mode 53 to 58
* (ss 1.08 V -20 C 53.4, sf 1.08 V -20 C 57.8), low mode 52 to 60 (ss 0.72 V -20 C 54.5,
* sf 0.72 V -20 C 59.8, fs 0.88 V 85 C 52.0), below the 60 % that 15 fF shared with 10 fF leaves;
* block_sense's trip_pct (33.5 % at ss 0.72 V -20 C, signoff sim) sweeps its copy from vddp to 0 in about
* 80 ns, faster than this stage follows at that corner, so it reads the trip late and low
XMP2 sin_n sin vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1 $ skew up: 5x the NMOS width for a trip above half supply
XMN1 sin_n sin vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, weak side of the skew

XMP3 so sin_n vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ one latch input
XMN2 so sin_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ rwl to latch output 1.18 ns at ss 85 C against about 2.4 ns allowed
.ends
