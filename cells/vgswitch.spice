.subckt vgswitch vg vgn vgp vddp vss
XMN1 vg vgn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* one addressed cell draws read current; 1u keeps vg under 30 mV at ss 0.72 V

XMP1 vg vgp vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
* restores vg (about 20 fF) inside the precharge's own restore time
.ends
