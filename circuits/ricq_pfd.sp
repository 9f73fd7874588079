* ==============================================================================
* ricq_pfd.sp    tri-state phase-frequency detector with reset delay
* ==============================================================================

.subckt ricq_pfd vdd vss ref fb up up_b dn dn_b

* ------------------------------------------------------------------------------
* Reference flip-flop
* ------------------------------------------------------------------------------

* Arming
* When ref is already low at reset (phase error beyond half a period) the
* reset stack overpowers xmp1, so the arming path has no series reset device.
xmp1  arm_up      ref       vdd         vdd sg13_lv_pmos w=0.3u  l=0.2u  ng=1  $ arms in 1 ns, weak against the reset stack
xmn1  arm_up      up_x      arm_up_mid  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ sets the 124 ps reset delay, 172 ps at ss
xmn2  arm_up_mid  dn        vss         vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ same order as on the dn side, so both arms fall together

* Edge
xmp2  pulse_up    arm_up    vdd         vdd sg13_lv_pmos w=5u    l=0.13u ng=2  $ precharge, 60 ps rise at reset
xmn3  pulse_up    ref       up_stack    vss sg13_lv_nmos w=4u    l=0.13u ng=2  $ 30 ps fall of pulse_up, 5 fF on ref
xmn4  up_stack    arm_up    vss         vss sg13_lv_nmos w=4u    l=0.13u ng=2  $ as xmn3
xmp3  pulse_up    up_x      vdd         vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, 6 % of the edge stack current

* Outputs
* up_b drives the pump's vctrl switch and up follows it through one more
* inverter. The vctrl switch therefore closes before the dummy switch opens,
* and at reset it opens before the dummy switch closes, so the source charge
* that piles up on the pump node in that gap goes to the dummy. In the other
* order it would go to vctrl.
xmp4  up_x        pulse_up  vdd         vdd sg13_lv_pmos w=4u    l=0.13u ng=2  $ light stage, drives the up_b inverter and the reset stacks
xmn5  up_x        pulse_up  vss         vss sg13_lv_nmos w=2u    l=0.13u ng=1  $ as xmp4
xmp5  up_b        up_x      vdd         vdd sg13_lv_pmos w=12u   l=0.13u ng=4  $ 40 ps edges into the 45 fF switch gate and the up inverter
xmn6  up_b        up_x      vss         vss sg13_lv_nmos w=6u    l=0.13u ng=4  $ as xmp5
xmp6  up          up_b      vdd         vdd sg13_lv_pmos w=4u    l=0.13u ng=2  $ weak, up rises only once up_b is low
xmn7  up          up_b      vss         vss sg13_lv_nmos w=6u    l=0.13u ng=2  $ 18 ps fall, 20 ps after up_b rises

* ------------------------------------------------------------------------------
* Feedback flip-flop
* ------------------------------------------------------------------------------

* Arming
xmp7  arm_dn      fb        vdd         vdd sg13_lv_pmos w=0.3u  l=0.2u  ng=1  $ as xmp1
xmn8  arm_dn      up_x      arm_dn_mid  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ as xmn1
xmn9  arm_dn_mid  dn        vss         vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ as xmn2

* Edge
xmp8  pulse_dn    arm_dn    vdd         vdd sg13_lv_pmos w=5u    l=0.13u ng=2  $ as xmp2
xmn10 pulse_dn    fb        dn_stack    vss sg13_lv_nmos w=4u    l=0.13u ng=2  $ as xmn3
xmn11 dn_stack    arm_dn    vss         vss sg13_lv_nmos w=4u    l=0.13u ng=2  $ as xmn4
xmp9  pulse_dn    dn        vdd         vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xmp3

* Outputs
* dn drives the vctrl switch and dn_b follows it, in the same order as on
* the up side. xmn12 is kept narrow so that the DN switch opens late at
* reset. That extra DN charge cancels the UP charge which the switch edges
* and the vctrl ripple leave in the closed loop, about 11 ps of static
* offset at ss with a 3 um device.
xmp10 dn          pulse_dn  vdd         vdd sg13_lv_pmos w=6u    l=0.13u ng=2  $ 45 ps edges into the 20 fF switch gate and the stacks
xmn12 dn          pulse_dn  vss         vss sg13_lv_nmos w=2u    l=0.13u ng=2  $ slow dn fall, balances the charge of the closed loop
xmp11 dn_b        dn        vdd         vdd sg13_lv_pmos w=6u    l=0.13u ng=2  $ 27 ps rise, 24 ps after dn falls
xmn13 dn_b        dn        vss         vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ weak, dn_b falls only once dn is high

* Wire loads
cwup   up    vss 2f
cwupb  up_b  vss 2f
cwdn   dn    vss 2f
cwdnb  dn_b  vss 2f

.ends ricq_pfd
