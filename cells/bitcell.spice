.subckt bitcell wbl rbl vg wwlb wwl rwl q qb vdd vss
* inv1, always connected
XM1 qb q vss vss sg13_lv_nmos w=0.3u l=0.18u ng=1
* 70 mV less vt than at 0.13u, so a written 1 flips qb within 21 ns at ss_cold 0.72 V in every sample; 1.0 nA off at ff_hot 0.8 V
XM3 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
* long for 0.12 nA off current at ff_hot 0.8 V, against 0.39 nA at 0.2u

* inv2, cut off by header and footer during a write
XM5 head wwl vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* minimum: in series with the longer m4 it moves the snm by under 0.1 mV
XM4 q qb head vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
* long for 0.12 nA off current, the pull-up leak of a stored 0 and of a floating 0
XM2 q qb foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* with m6 holds a half-selected 0 against m9, 146 mV or more under inv1's trip in every sample
XM6 foot wwlb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* matches m2 for the half-selected 0

* write access
XM9 q wwl wbl vss sg13_lv_nmos w=0.15u l=1u ng=1
* long for a low vt: passes 0.46 V or more from a 0.82 V word line at ss_cold, 120 mV over inv1's trip in every sample

* read port
XM7 stack qb vg vss sg13_lv_nmos w=0.2u l=0.13u ng=1
* 0.2u leaks less than 0.15u (narrow-width effect); the stack pulls 15 fF to half supply in 0.38 ns at ss 1.08 V 85 C
XM8 rbl rwl stack vss sg13_lv_nmos w=0.2u l=0.13u ng=1
* least off current of any width, so 15 unselected cells take 1.3 us to pull rbl to half supply at ff_hot
.ends
