* ==============================================================================
* ricq_cml2cmos.sp    CML to rail-to-rail CMOS clock converter
* ==============================================================================

.subckt ricq_cml2cmos vdd vss en vbn_cml in_p in_n out

* vbn_cml is not used. The converter draws no tail current and keeps the pin
* only to match the other CML loads.

* Enable
xenn    en_b  en    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ logic input, minimum
xenp    en_b  en    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ logic input, minimum

* Input coupling and self bias
* in_n feeds the gain stage, so that out follows in_p after three inversions.
xcc     in_n  a     cap_cmim w=8.2u l=8.2u          $ 100 fF, 200 fF gave no lower jitter
xrf     y     a     vss rppd w=0.5u l=48u b=0       $ 25 kOhm, high-pass well below 800 MHz
xcd     in_p  vss   cap_cmim w=4.3u l=4.3u          $ 28 fF dummy, as the gain stage loads in_n

* Self-biased gain stage
* With en low xhead opens and xclr holds a at vss. y follows a through xrf,
* so the feedback carries no current, xna is off and out rests at vss. xclr
* sits on a, where 100 fF of coupling swamps it, and not on y, where it
* slowed the converter by 4 ps.
xna     y     a     vss   vss sg13_lv_nmos w=4u l=0.13u ng=2   $ 80 uA at the trip point, a quarter of the first cut's noise power
xpa     y     a     head  vdd sg13_lv_pmos w=8u l=0.13u ng=4   $ trip point near 0.6 V
xhead   head  en_b  vdd   vdd sg13_lv_pmos w=128u l=0.13u ng=32 $ 16 Ohm, costs 1.4 % of xpa's gm at the trip point
xclr    a     en_b  vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, 0.3 fF on a while off

* Restoring inverters
xnb     z     y     vss   vss sg13_lv_nmos w=2u l=0.13u ng=1   $ half the gain stage, twice this left the jitter as it was
xpb     z     y     vdd   vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ as xpa
xnc     out   z     vss   vss sg13_lv_nmos w=2u l=0.13u ng=1   $ 25 ps edges into the TSPC clock
xpc     out   z     vdd   vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ as xnc

* Wire loads
cwout   out   vss 2f

.ends ricq_cml2cmos
