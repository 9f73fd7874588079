* ==============================================================================
* ricq_refbuf.sp    reference squaring buffer, two inverters
* ==============================================================================

.subckt ricq_refbuf vdd vss ref_in ref

* Input inverter
xmp1 mid  ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ 5 fF on the 50 Ohm input, threshold near vdd/2
xmn1 mid  ref_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ as xmp1

* Output inverter
xmp2 ref  mid    vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ 30 ps edges into 10 fF of PFD input and wire
xmn2 ref  mid    vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ as xmp2

* Wire loads
cwmid mid vss 0.5f
cwref ref vss 3f

.ends ricq_refbuf
