.subckt wdriver d en wdo vddp vss
XMP1 en_n en vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 $ one nor input
XMN1 en_n en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum

* high only while writing a 0
XMP2 write0_s en_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 $ series pair wide enough that wbl is below 10% 0.34 ns after en, ss 1.08 V 85 C
XMP3 write0 d write0_s vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 $ same as xmp2
XMN2 write0 en_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ ends the write, wbl back to 90% 0.52 ns after en falls
XMN3 write0 d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ same as xmn2

XMP4 wdo write0 vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ restores wbl through the mux and holds a written 1
XMN4 wdo write0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ one wbl and the mux below 10% in 0.34 ns, a third of the 1 ns allowed
.ends
