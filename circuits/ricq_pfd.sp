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
xmp1  arm_up      ref       vdd         vdd sg13_lv_pmos w=0.3u  l=0.2u  ng=1  $ arms in 1 ns, pulled to 0.25 V by the stack
xmn1  arm_up      up        arm_up_mid  vss sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ sets the 150 ps reset delay
xmn2  arm_up_mid  dn        vss         vss sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ same order as on the dn side, so both arms fall together

* Edge
xmp2  pulse_up    arm_up    vdd         vdd sg13_lv_pmos w=5u    l=0.13u ng=2  $ raises 20 fF at reset
xmn3  pulse_up    ref       up_stack    vss sg13_lv_nmos w=4u    l=0.13u ng=2  $ 45 ps fall of pulse_up, 5 fF on ref
xmn4  up_stack    arm_up    vss         vss sg13_lv_nmos w=4u    l=0.13u ng=2  $ as xmn3
xmp3  pulse_up    up        vdd         vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, 6 % of the edge stack current

* Outputs
* up_b follows up through a second inverter, so both edges are sharp. A
* transmission gate from pulse_up would align the crossings better but its slow
* edges starve the PMOS pump source.
xmp4  up          pulse_up  vdd         vdd sg13_lv_pmos w=8u    l=0.13u ng=2  $ 47 ps rise into 12 fF, the up_b inverter and the stacks
xmn5  up          pulse_up  vss         vss sg13_lv_nmos w=4u    l=0.13u ng=2  $ 40 ps fall
xmp5  up_b        up        vdd         vdd sg13_lv_pmos w=6u    l=0.13u ng=2  $ 27 ps rise into 12 fF
xmn6  up_b        up        vss         vss sg13_lv_nmos w=4u    l=0.13u ng=2  $ 22 ps fall, low threshold so up_b falls early

* ------------------------------------------------------------------------------
* Feedback flip-flop
* ------------------------------------------------------------------------------

* Arming
xmp6  arm_dn      fb        vdd         vdd sg13_lv_pmos w=0.3u  l=0.2u  ng=1  $ as xmp1
xmn7  arm_dn      up        arm_dn_mid  vss sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ as xmn1
xmn8  arm_dn_mid  dn        vss         vss sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ as xmn2

* Edge
xmp7  pulse_dn    arm_dn    vdd         vdd sg13_lv_pmos w=5u    l=0.13u ng=2  $ raises 36 fF with dn_b at reset
xmn9  pulse_dn    fb        dn_stack    vss sg13_lv_nmos w=4u    l=0.13u ng=2  $ 70 ps fall of 36 fF, 5 fF on fb
xmn10 dn_stack    arm_dn    vss         vss sg13_lv_nmos w=4u    l=0.13u ng=2  $ as xmn4
xmp8  pulse_dn    dn        vdd         vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xmp3

* Outputs
* dn_b is pulse_dn through a transmission gate whose delay matches the inverter
* that makes dn, so that the pair crosses together.
xmp9  dn          pulse_dn  vdd         vdd sg13_lv_pmos w=5u    l=0.13u ng=2  $ 45 ps rise into 12 fF and the stacks
xmn11 dn          pulse_dn  vss         vss sg13_lv_nmos w=3.5u  l=0.13u ng=2  $ 30 ps fall, sized with xmp10 for the crossing
xmn12 pulse_dn    vdd       dn_b        vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ dn_b falls as dn rises
xmp10 pulse_dn    vss       dn_b        vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ dn_b rises as dn falls

* Wire loads
cwup   up    vss 2f
cwupb  up_b  vss 2f
cwdn   dn    vss 2f
cwdnb  dn_b  vss 2f

.ends ricq_pfd
