* ==============================================================================
* ricq_bias.sp    self-biased reference with start-up and enable
* ==============================================================================

.subckt ricq_bias vdd vss en ibias_cp vbn_cml vvar vmid

* reference core
* The current is the source-gate voltage of xmp_sense over xr_ref, so the pump
* current times any rppd tracks the sheet resistance.
xr_ref     vdd     tap     vss     rppd         w=1u   l=16.85u b=0       $ 4.4 kOhm, 100 uA at tt
xmp_sense  drive   tap     vdd     vdd   sg13_lv_pmos w=12u  l=0.5u ng=2  $ weak inversion at 10 uA, 0.44 V gate drive
xmp_pass   vbn_cml drive   tap     tap   sg13_lv_pmos w=40u  l=0.5u ng=4  $ 100 uA at 0.2 V across it, own well
xmn_ref    vbn_cml vbn_cml vss     vss   sg13_lv_nmos w=4u   l=0.5u ng=2  $ CML reference, 25 uA/um
xmn_fb     drive   vbn_cml vss     vss   sg13_lv_nmos w=0.5u l=0.5u       $ 1/8 of the reference

* start-up and enable
* The gate of xmp_start is the divider foot, which sits at vss when enabled and
* at vdd when not. It pulls drive out of the zero-current state and is cut off
* in operation, where drive is near 0.22 V and its well is reverse biased.
* With en low the diode xmn_ref alone would let vbn_cml rest at a leakage
* level, 10 mV at tt and more when hot, so xmn_hold ties it to vss.
xmp_en     drive   en      vdd     vdd   sg13_lv_pmos w=0.5u l=0.13u      $ holds the core off
xmp_start  vss     foot    drive   vdd   sg13_lv_pmos w=0.3u l=1u         $ weak, off once running
xmn_hold   vbn_cml foot    vss     vss   sg13_lv_nmos w=1u   l=0.13u      $ holds every CML tail off while foot is high

* pump bias
xmn_cp     ibias_cp vbn_cml vss    vss   sg13_lv_nmos w=1.6u l=0.5u       $ 40 uA sink

* mid-rail divider
* xr_top is longer than xr_bot to absorb the replica current of xmn_var.
xr_top     vdd     vmid    vss     rppd         w=1u   l=44.85u b=0       $ 11.6 kOhm
xr_bot     vmid    foot    vss     rppd         w=1u   l=38.65u b=0       $ 10.0 kOhm, 5.4 kOhm Thevenin
xmn_div    foot    en      vss     vss   sg13_lv_nmos w=4u   l=0.13u      $ 59 uA, 9 mV drop

* varactor bias, vmid plus one NMOS threshold with body effect
* xmp_var mirrors a copy of the CML reference, not tap. At ss, -40 C and 1.14 V
* the reference loop saturates (drive near 35 mV), tap leaves xmp_var 8 uA and
* the replica goes dark, so vvar fell to 0.61 V.
xmn_vref   pvar    vbn_cml vss     vss   sg13_lv_nmos w=0.5u l=0.5u       $ 12 uA, 1/8 of the reference
xmp_vref   pvar    pvar    vdd     vdd   sg13_lv_pmos w=12u  l=0.5u ng=2  $ moderate inversion, low Vsg
xmp_var    vvar    pvar    vdd     vdd   sg13_lv_pmos w=28u  l=0.5u ng=4  $ 23 uA at 0.1 V headroom, vvar 1.10 V at tt
xmn_var    vvar    vvar    vmid    vss   sg13_lv_nmos w=1u   l=0.5u       $ 7 uA replica, 1.10 V at tt

.ends ricq_bias
