.subckt vgswitch vg vgn vgp vddp vss
XMN1 vg vgn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* five times the read stack's width, since only the addressed cell draws read current through it

XMP1 vg vgp vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
* restores vg between accesses; its timing is not critical
.ends
