* ==============================================================================
* ricq_refbuf.sp    reference squaring buffer, NAND with en and inverter
* ==============================================================================

.subckt ricq_refbuf vdd vss en ref_in ref

* Input gate
* A NAND with en, so that a reference left running during power-down stops
* at the buffer and ref rests at vss. xmn1 sits next to mid and the static
* xmnen next to vss, and each is twice the former inverter's NMOS, so the
* stack pulls mid down as fast and the threshold stays near vdd/2.
xmp1  mid  ref_in vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ 6 fF on the 50 Ohm input, threshold near vdd/2
xmpen mid  en     vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ holds mid high with en low, minimum
xmn1  mid  ref_in nen vss sg13_lv_nmos w=2u   l=0.13u ng=1  $ in series with xmnen, as strong as a single 1 um
xmnen nen  en     vss vss sg13_lv_nmos w=2u   l=0.13u ng=1  $ as xmn1

* Output inverter
xmp2  ref  mid    vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2  $ 30 ps edges into 10 fF of PFD input and wire
xmn2  ref  mid    vss vss sg13_lv_nmos w=2u   l=0.13u ng=1  $ as xmp2

* Wire loads
cwmid mid vss 0.5f
cwref ref vss 3f

.ends ricq_refbuf
