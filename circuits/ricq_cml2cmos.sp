* ==============================================================================
* ricq_cml2cmos.sp    CML to rail-to-rail CMOS clock converter
* ==============================================================================

.subckt ricq_cml2cmos vdd vss vbn_cml in_p in_n out

* Differential stage
* Both inputs are DC-coupled at the CML levels, so the stage sees the full
* differential edge and has no bias loop of its own. y follows in_p.
xmt     s     vbn_cml vss vss sg13_lv_nmos w=8u l=0.5u ng=2   $ 100 uA, the CML tails' 25 uA/um
xmi_p   x     in_p  s     vss sg13_lv_nmos w=4u l=0.13u ng=2  $ steered fully by 0.2 V of differential
xmi_n   y     in_n  s     vss sg13_lv_nmos w=4u l=0.13u ng=2  $ as xmi_p
xml_x   x     x     vdd   vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ y balanced near 0.6 V, the inverter trip point
xml_y   y     x     vdd   vdd sg13_lv_pmos w=5u l=0.13u ng=2  $ start-up offset

* Restoring inverters
xnb     z     y     vss   vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 10 fF on y with the stage's drains
xpb     z     y     vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ trip point near 0.6 V
xnc     out   z     vss   vss sg13_lv_nmos w=2u l=0.13u ng=1   $ 25 ps edges into the TSPC clock
xpc     out   z     vdd   vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ as xnc

* Wire loads
cwout   out   vss 2f

.ends ricq_cml2cmos
