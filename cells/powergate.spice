.subckt powergate sleep vddp vwlp clamp pgood vdd vwl vss
* sleep buffer and vddp header
XMP1 sleep_n sleep vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 $ long, off in sleep
XMN1 sleep_n sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ three gates of load
XMP2 gate_p sleep_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ turns the header off on sleep entry, not timed
XMN2 gate_p sleep_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ header gate below 10% 0.46 ns after sleep falls, ss 1.08 V 85 C, 5.6 nA off in sleep
XMP3 vddp gate_p vdd vdd sg13_lv_pmos w=96u l=0.25u ng=24 $ vddp at 95% 0.75 ns after sleep falls and 95 mV droop for a 0.4 pC access at ss 85 C; 0.25u leaks 4.5x less than 0.13u for 1.8x the resistance

* vddp detector, tripping high so that vwlp waits for a full vddp
XMP4 vddp_low vddp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ strong side of the skew, vwlp starts at 97% of vddp at ss 85 C
XMP5 vddp_low sleep_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMN3 vddp_low vddp vddp_s vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ weak side of the skew, stacked off in sleep
XMN4 vddp_s sleep_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ cuts the detector's current in sleep whatever vddp floats to
XMP6 vddp_ok vddp_low vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 $ long, off in sleep
XMN5 vddp_ok vddp_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum

* vwlp header, its gate at vwl level
XMP7 gate_w vddp_ok vwl vwl sg13_lv_pmos w=2u l=0.13u ng=1 $ turns the header off on sleep entry, not timed
XMN6 gate_w vddp_ok vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ header gate below 10% 0.33 ns after vddp_ok, ss 85 C, 2.9 nA off in sleep
XMP8 vwlp gate_w vwl vwl sg13_lv_pmos w=40u l=0.25u ng=10 $ vwlp at 95% 1.5 ns after sleep falls and 90 mV droop for a 0.1 pC word-line edge at ss 85 C

* word-line clamps, held until vwlp is up
XMP9 vwlp_low vwlp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ same skew as the vddp detector
XMP10 vwlp_low vddp_ok vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMN7 vwlp_low vwlp vwlp_s vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ same skew as the vddp detector
XMN8 vwlp_s vddp_ok vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ cuts the detector's current in sleep
XMP11 vwlp_ok vwlp_low vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 $ long, off in sleep
XMN9 vwlp_ok vwlp_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMP12 clamp vwlp_ok vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 32 clamp gates and 20 fF, clamps on 0.8 ns after sleep rises at ss 85 C
XMN10 clamp vwlp_ok vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clamps off 0.3 ns after vwlp is up at ss 85 C

* dummy wbl and pgood
XMP13 dummy_wbl vss vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 $ copy of a column's wbl pull-up
XMN11 dummy_wbl vss vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=16 $ 16 m9 drains
cwire_dummy dummy_wbl vss 12.10f $ extracted wire of a column's wbl
XMP14 pgood_n dummy_wbl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ strong side of the skew, pgood waits for the dummy wbl near its rail
XMP15 pgood_n vwlp_ok vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMN12 pgood_n dummy_wbl pgood_s vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ weak side of the skew
XMN13 pgood_s vwlp_ok vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ cuts the detector's current in sleep
XMP16 pgood pgood_n vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 $ one cell input of the sequencer; long, off in sleep
XMN14 pgood pgood_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same load as xmp16
.ends
