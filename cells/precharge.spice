.subckt precharge rbl wbl pre wpu vddp
* rbl precharge
XMP1 rbl pre vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
* 1u restores a fully discharged rbl (about 25 fF) inside 0.3 ns at ss 1.08 V

* wbl pull-up
XMP2 wbl wpu vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
* 0.6u holds wbl within 50 mV of vddp against one half-selected zero in the row
.ends
