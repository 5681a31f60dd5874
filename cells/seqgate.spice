.subckt seqgate sleep vddc cgood vddl vss
* sleep buffer and core header
XMP1 sleep_n sleep vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 $ not timed
XMN1 sleep_n sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMP2 gate sleep_n vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 $ header off a few hundred ps after sleep rises
XMN2 gate sleep_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ vddc at 95% 0.82 ns after sleep falls, ss 1.08 V -20 C
XMP3 vddc gate vddl vddl sg13_lv_pmos w=72u l=0.25u ng=18 $ 108 mV droop under 18 clocked flops at ff 1.32 V; 0.25u took vddl from 0.181 to 0.121 uA in sleep at ff 85 C against 40u at 0.13u

* vddc detector, its current cut in sleep
XMP4 vddc_low vddc vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak side, so cgood stays high through the header's droop
XMP5 vddc_low sleep_n vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds cgood low in sleep whatever vddc floats to
XMN3 vddc_low vddc vddc_s vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ strong side
XMN4 vddc_s sleep_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ cuts the detector's current in sleep
XMP6 cgood vddc_low vddl vddl sg13_lv_pmos w=0.6u l=0.2u ng=1 $ long, off in sleep
XMN5 cgood vddc_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ four cell inputs
.ends
