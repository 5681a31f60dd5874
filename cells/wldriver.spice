.subckt wldriver x rd wr clamp rwl wwl vwlp vss
* read word line
XMP1 rwl_n x vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, it leaks at vgs -0.1 V under the boost; still ends rwl in 0.24 ns
XMP2 rwl_n rd vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u ng=1 $ same as xmp1
XMN1 rwl_n x rwl_s vss sg13_lv_nmos w=1u l=0.13u ng=1 $ rwl at half swing 0.15 ns after x, ss 1.08 V 85 C
XMN2 rwl_s rd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as xmn1
XMP3 rwl rwl_n vwlp vwlp sg13_lv_pmos w=1.5u l=0.13u ng=1 $ 16 m8 gates and 12 fF to 90% in 0.25 ns, ss 1.08 V 85 C
XMN3 rwl rwl_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ rwl falls in 0.24 ns, ss 1.08 V 85 C

* write word line
XMP4 wwl_n x vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u ng=1 $ same as xmp1
XMP5 wwl_n wr vwlp vwlp sg13_lv_pmos w=0.6u l=0.13u ng=1 $ same as xmp1
XMN4 wwl_n x wwl_s vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as xmn1
XMN5 wwl_s wr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as xmn1
XMP6 wwl wwl_n vwlp vwlp sg13_lv_pmos w=3u l=0.13u ng=1 $ 16 m9 and m5 gates and 12 fF to 90% in 0.29 ns, ss 1.08 V 85 C
XMN6 wwl wwl_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ wwl falls in 0.31 ns, well before wwlb returns

* sleep clamps
XMN7 rwl clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, it holds only leakage while the driver is unpowered or low
XMN8 wwl clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same as xmn7
.ends
