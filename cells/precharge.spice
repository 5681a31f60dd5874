.subckt precharge rbl wbl pre wpu vddp
* rbl precharge
XMP1 rbl pre vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
* several times the read stack's width, so rbl is back up well inside the idle part of a 20 ns cycle

* wbl pull-up
XMP2 wbl wpu vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
* holds wbl near vddp against one half-selected zero in the row (write bench hs0_margin_mv) and restores it after a write
.ends
