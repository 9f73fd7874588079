* ==============================================================================
* ricq_cp.sp    current-steering charge pump with dummy-path buffer
* ==============================================================================

.subckt ricq_cp vdd vss ibias up up_b dn dn_b preset vmid vctrl

* up source
xmp_ref      ibias   ibias   vdd     vdd  sg13_lv_pmos w=20u   l=1u    ng=2   $ 40 uA from the bias
xmp_up       up_src  ibias   vdd     vdd  sg13_lv_pmos w=160u  l=1u    ng=16  $ 8 x xmp_ref, 320 uA
xmp_up_stop  pump_up preset  up_src  vdd  sg13_lv_pmos w=40u   l=0.13u ng=4   $ 26 mV drop at vctrl 0.85 V, open in preset
* The switch pairs saturate at the far end of the window from their source.
* pump_up then stays near 0.73 V below vctrl 0.6 V and pump_dn near 0.48 V
* above vctrl 0.75 V, which limits the drain swing each source sees.
xmp_up_ctrl  vctrl   up_b    pump_up vdd  sg13_lv_pmos w=16u   l=0.13u ng=4   $ 70 mV drop at vctrl 0.85 V
xmp_up_dummy dummy   up      pump_up vdd  sg13_lv_pmos w=16u   l=0.13u ng=4   $ same as xmp_up_ctrl

* down sink
xmp_copy     dn_gate ibias   vdd     vdd  sg13_lv_pmos w=40u   l=1u    ng=4   $ 80 uA into xmn_ref, so its noise reaches xmn_dn x4, not x8
xmn_ref      dn_gate dn_gate vss     vss  sg13_lv_nmos w=41.1u l=4u    ng=4   $ width sets equal currents near vctrl 0.5 V
xmn_dn       pump_dn dn_gate vss     vss  sg13_lv_nmos w=160u  l=4u    ng=16  $ long channel for output resistance
xmn_dn_stop  dn_gate preset  vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ empties the mirror in preset against the 80 uA copy
xmn_dn_ctrl  vctrl   dn      pump_dn vss  sg13_lv_nmos w=8u    l=0.13u ng=2   $ 50 mV drop at vctrl 0.35 V
xmn_dn_dummy dummy   dn_b    pump_dn vss  sg13_lv_nmos w=8u    l=0.13u ng=2   $ same as xmn_dn_ctrl

* dummy buffer
* The idle mismatch of the two sources flows into this follower, and every
* millivolt between dummy and vctrl moves about 0.1 fC into vctrl when a
* switch pair changes over. The output branch takes three quarters of the
* tail to lower the output resistance. A resistor tail keeps the pair
* conducting at vctrl 0.3 V, where no NMOS current source would stay
* saturated.
xmn_plus     mirror  vctrl   tail    vss  sg13_lv_nmos w=20u   l=1u    ng=2   $ weak inversion at vctrl 0.3 V
xmn_minus    dummy   dummy   tail    vss  sg13_lv_nmos w=60u   l=1u    ng=6   $ 3 x xmn_plus
xmp_diode    mirror  mirror  vdd     vdd  sg13_lv_pmos w=40u   l=1u    ng=4   $ keeps mirror above 0.65 V
xmp_out      dummy   mirror  vdd     vdd  sg13_lv_pmos w=120u  l=1u    ng=12  $ 3 x xmp_diode
xr_tail      tail    tail_on vss          rppd  w=0.5u l=4u b=0               $ 2.0 kOhm, 40 uA at vctrl 0.3 V to 250 uA at 0.9 V
xmn_tail_on  tail_on alive   vss     vss  sg13_lv_nmos w=20u   l=0.13u ng=4   $ about 30 Ohm in series with xr_tail

* follower enable
* The follower's resistor tail would conduct with the bias disabled, so it
* is switched by alive, which follows the pump's own reference. xmp_alive
* sources about five times what xmn_alive can sink, and with ibias dead
* only xmn_alive remains and alive falls to vss.
xmp_alive    alive   ibias   vdd     vdd  sg13_lv_pmos w=5u    l=1u    ng=1   $ 1/4 of xmp_ref, 10 uA
xmn_alive    alive   vdd     vss     vss  sg13_lv_nmos w=0.5u  l=8u    ng=1   $ weak pull-down, about 2 uA
xc_dummy     dummy   vss     cap_cmim     w=26u l=26u                         $ 1 pF against droop in single pulses

* preset
* Both sources stop, so no pump current reaches vctrl or vmid whatever the
* detector does. Steering the currents into the dummy instead would need an
* inverted preset and a series switch in each vctrl path, which is more
* devices than the pump has room for.
xmn_preset   vctrl   preset  vmid    vss  sg13_lv_nmos w=10u   l=0.13u ng=2   $ 0.8 kOhm at vdd/2

.ends ricq_cp
