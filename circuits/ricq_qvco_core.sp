* ==============================================================================
* ricq_qvco_core.sp    capacitor-coupled QVCO cores, bank, trim, varactors
* ==============================================================================
* Two complementary LC cores bias each other through coupling capacitors and
* self-switched source transistors ("A X-Band Capacitor-Coupled QVCO Using
* Sinusoidal Current Bias Technique", Section II). While its self-switched
* transistor is off, each NMOS source takes its swing from the coupling
* capacitor, so the wiring of the coupling capacitors fixes the sense: Q lags
* I by 90 deg. The other order starves the NMOS pairs and dies out.
*
* A small always-on device (xd*) returns every NMOS source to ground. Without
* it the self-switched transistor alone sets the DC path, and near threshold
* its own gate, driven by the tank, cancels most of the pair's gm, so the
* cores did not start at ss and 1.14 V.

.subckt ricq_qvco_core vdd vss vctrl vvar band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 ip in qp qn

* ------------------------------------------------------------------------------
* Core A (I)
* ------------------------------------------------------------------------------

xpa1  ip   in   vdd  vdd  sg13_lv_pmos w=120u l=0.13u ng=40  $ start-up gm at ss, -40 C and 1.14 V
xpa2  in   ip   vdd  vdd  sg13_lv_pmos w=120u l=0.13u ng=40
xna1  ip   in   sa1  vss  sg13_lv_nmos w=78u l=0.13u ng=26   $ start-up at ss, -40 C and 1.14 V on the 0.77 nH coil, band 0 too
xna2  in   ip   sa2  vss  sg13_lv_nmos w=78u l=0.13u ng=26
xsa1  sa1  ip   vss  vss  sg13_lv_nmos w=30u l=0.13u ng=10   $ self-switched source, a few tens of mV when on
xsa2  sa2  in   vss  vss  sg13_lv_nmos w=30u l=0.13u ng=10
xda1  sa1  vdd  vss  vss  sg13_lv_nmos w=40u l=0.13u ng=10   $ DC path, 16 Ohm, gate off the tank
xda2  sa2  vdd  vss  vss  sg13_lv_nmos w=40u l=0.13u ng=10
xcca1 qp  sa1   cap_cmim w=14.1u l=14.1u                     $ 300 fF, coupling against start-up loss
xcca2 qn  sa2   cap_cmim w=14.1u l=14.1u

* ------------------------------------------------------------------------------
* Core B (Q)
* ------------------------------------------------------------------------------

xpb1  qp   qn   vdd  vdd  sg13_lv_pmos w=120u l=0.13u ng=40  $ copy of core A
xpb2  qn   qp   vdd  vdd  sg13_lv_pmos w=120u l=0.13u ng=40
xnb1  qp   qn   sb1  vss  sg13_lv_nmos w=78u l=0.13u ng=26
xnb2  qn   qp   sb2  vss  sg13_lv_nmos w=78u l=0.13u ng=26
xsb1  sb1  qp   vss  vss  sg13_lv_nmos w=30u l=0.13u ng=10
xsb2  sb2  qn   vss  vss  sg13_lv_nmos w=30u l=0.13u ng=10
xdb1  sb1  vdd  vss  vss  sg13_lv_nmos w=40u l=0.13u ng=10
xdb2  sb2  vdd  vss  vss  sg13_lv_nmos w=40u l=0.13u ng=10
* Core B's sources couple to the inverted I phase, which closes the ring
* with the one inversion that quadrature needs.
xccb1 in  sb1   cap_cmim w=14.1u l=14.1u
xccb2 ip  sb2   cap_cmim w=14.1u l=14.1u

* ------------------------------------------------------------------------------
* Varactor bias ladders
* ------------------------------------------------------------------------------

* Three gate levels, vvar and two steps below it, stagger the sections so
* that the gain stays flat across the control window.
* Both cores hang on one ladder, drawn as two in parallel, so that the
* opposite kicks that a trim code change gives the two cores' gates cancel.
* With a ladder for each core their varactor bias parted for 30 to 40 ns.
xlda1 vvar  ga2  vss rppd w=0.5u l=38u b=0                    $ 20 kOhm step
xlda2 ga2   ga3  vss rppd w=0.5u l=38u b=0                    $ 20 kOhm step
xlda3a ga3  gl3  vss rppd w=0.5u l=96u b=0                    $ 100 kOhm to ground in two, 7 uA from vvar
xlda3b gl3  vss  vss rppd w=0.5u l=96u b=0
xldb1 vvar  ga2  vss rppd w=0.5u l=38u b=0                    $ second ladder in parallel, drawn in core B's half
xldb2 ga2   ga3  vss rppd w=0.5u l=38u b=0
xldb3a ga3  gl3b vss rppd w=0.5u l=96u b=0
xldb3b gl3b vss  vss rppd w=0.5u l=96u b=0

* ------------------------------------------------------------------------------
* Varactors
* ------------------------------------------------------------------------------

* Each section floats between the two tank nodes: gate coupled to one side,
* source and drain to the other, both through cap_cmim. The gate sits at a
* ladder level and the channel at vctrl, so a rising vctrl lowers the
* capacitance and raises the frequency. The middle section is turned round
* to balance the two tank nodes.
* The varactors are the plain device (rfmode=0). With the RF variant the
* trapezoidal transient stalls at ff in band 15, where the swing reaches
* 1.37 V, on a time step too small at the tank.
xva1  da1  ha1  da1  vss  sg13_lv_nmos w=6.9u l=0.5u ng=2            $ span of two steps of the wider bank, 190 MHz/V at band 8, long channel
xva2  da2  ha2  da2  vss  sg13_lv_nmos w=6.9u l=0.5u ng=2
xva3  da3  ha3  da3  vss  sg13_lv_nmos w=6.9u l=0.5u ng=2
xvga1 ip   ha1  cap_cmim w=15.3u l=15.3u                          $ 350 fF, eight times the varactor at its largest
xvga2 in   ha2  cap_cmim w=15.3u l=15.3u
xvga3 ip   ha3  cap_cmim w=15.3u l=15.3u
xvda1 in  da1   cap_cmim w=15.3u l=15.3u
xvda2 ip  da2   cap_cmim w=15.3u l=15.3u
xvda3 in  da3   cap_cmim w=15.3u l=15.3u
xrga1 vvar ha1  vss rppd w=0.5u l=38u b=0                     $ 20 kOhm as the channel feed, so gate and channel recover together
xrga2 ga2  ha2  vss rppd w=0.5u l=38u b=0
xrga3 ga3  ha3  vss rppd w=0.5u l=38u b=0
xrda1 vctrl da1 vss rppd w=0.5u l=38u b=0                     $ 20 kOhm; the six feeds load vctrl, and the loop filter counts them
xrda2 vctrl da2 vss rppd w=0.5u l=38u b=0
xrda3 vctrl da3 vss rppd w=0.5u l=38u b=0

xvb1  db1  hb1  db1  vss  sg13_lv_nmos w=6.9u l=0.5u ng=2
xvb2  db2  hb2  db2  vss  sg13_lv_nmos w=6.9u l=0.5u ng=2
xvb3  db3  hb3  db3  vss  sg13_lv_nmos w=6.9u l=0.5u ng=2
xvgb1 qp   hb1  cap_cmim w=15.3u l=15.3u
xvgb2 qn   hb2  cap_cmim w=15.3u l=15.3u
xvgb3 qp   hb3  cap_cmim w=15.3u l=15.3u
xvdb1 qn  db1   cap_cmim w=15.3u l=15.3u
xvdb2 qp  db2   cap_cmim w=15.3u l=15.3u
xvdb3 qn  db3   cap_cmim w=15.3u l=15.3u
xrgb1 vvar hb1  vss rppd w=0.5u l=38u b=0
xrgb2 ga2  hb2  vss rppd w=0.5u l=38u b=0
xrgb3 ga3  hb3  vss rppd w=0.5u l=38u b=0
xrdb1 vctrl db1 vss rppd w=0.5u l=38u b=0
xrdb2 vctrl db2 vss rppd w=0.5u l=38u b=0
xrdb3 vctrl db3 vss rppd w=0.5u l=38u b=0

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------

* A band bit of 1 opens its switch, so the frequency rises with the code.
* An open switch has its plates pulled to vdd, so its junctions stay reverse
* biased under the tank swing. The inverse codes come from here.
xbin0 bn0  band0 vss  vss  sg13_lv_nmos w=1u l=0.13u          $ static, minimum size
xbip0 bn0  band0 vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xbin1 bn1  band1 vss  vss  sg13_lv_nmos w=1u l=0.13u
xbip1 bn1  band1 vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xbin2 bn2  band2 vss  vss  sg13_lv_nmos w=1u l=0.13u
xbip2 bn2  band2 vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xbin3 bn3  band3 vss  vss  sg13_lv_nmos w=1u l=0.13u
xbip3 bn3  band3 vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xtin0 tn0  trim0 vss  vss  sg13_lv_nmos w=1u l=0.13u           $ one finger a trim unit, so every bias line slews alike
xtip0 tn0  trim0 vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xtin1 tn1  trim1 vss  vss  sg13_lv_nmos w=2u l=0.13u ng=2
xtip1 tn1  trim1 vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=2
xtin2 tn2  trim2 vss  vss  sg13_lv_nmos w=4u l=0.13u ng=4
xtip2 tn2  trim2 vdd  vdd  sg13_lv_pmos w=8u l=0.13u ng=4
xtin3 tn3  trim3 vss  vss  sg13_lv_nmos w=8u l=0.13u ng=8
xtip3 tn3  trim3 vdd  vdd  sg13_lv_pmos w=16u l=0.13u ng=8
xtin4 tn4  trim4 vss  vss  sg13_lv_nmos w=16u l=0.13u ng=16
xtip4 tn4  trim4 vdd  vdd  sg13_lv_pmos w=32u l=0.13u ng=16

* ------------------------------------------------------------------------------
* Band bank
* ------------------------------------------------------------------------------
* Bit k is 2^k copies of one unit cell, each with its own switch and bias
* resistors, so that every bit carries exactly its share of junction and
* plate capacitance in both states. One wide switch per bit has less junction
* per micron than the unit and makes the step from band 7 to 8 too large.

* Core A
xswa0u0  ba0l0   bn0 ba0r0   vss sg13_lv_nmos w=12u l=0.13u ng=2   $ unit switch, grown with the plates, Q near 24 at 6.4 GHz
xswa1u0  ba1l0   bn1 ba1r0   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswa1u1  ba1l1   bn1 ba1r1   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswa2u0  ba2l0   bn2 ba2r0   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswa2u1  ba2l1   bn2 ba2r1   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswa2u2  ba2l2   bn2 ba2r2   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswa2u3  ba2l3   bn2 ba2r3   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswa3u0  ba3l0   bn3 ba3r0   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswa3u1  ba3l1   bn3 ba3r1   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswa3u2  ba3l2   bn3 ba3r2   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswa3u3  ba3l3   bn3 ba3r3   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswa3u4  ba3l4   bn3 ba3r4   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswa3u5  ba3l5   bn3 ba3r5   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswa3u6  ba3l6   bn3 ba3r6   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswa3u7  ba3l7   bn3 ba3r7   vss sg13_lv_nmos w=12u l=0.13u ng=2

xrba0l0  ba0l0   band0 vss rppd w=0.5u l=100u b=0   $ 52 kOhm, off-state Q above 10
xrba0r0  ba0r0   band0 vss rppd w=0.5u l=100u b=0
xrba1l0  ba1l0   band1 vss rppd w=0.5u l=100u b=0
xrba1r0  ba1r0   band1 vss rppd w=0.5u l=100u b=0
xrba1l1  ba1l1   band1 vss rppd w=0.5u l=100u b=0
xrba1r1  ba1r1   band1 vss rppd w=0.5u l=100u b=0
xrba2l0  ba2l0   band2 vss rppd w=0.5u l=100u b=0
xrba2r0  ba2r0   band2 vss rppd w=0.5u l=100u b=0
xrba2l1  ba2l1   band2 vss rppd w=0.5u l=100u b=0
xrba2r1  ba2r1   band2 vss rppd w=0.5u l=100u b=0
xrba2l2  ba2l2   band2 vss rppd w=0.5u l=100u b=0
xrba2r2  ba2r2   band2 vss rppd w=0.5u l=100u b=0
xrba2l3  ba2l3   band2 vss rppd w=0.5u l=100u b=0
xrba2r3  ba2r3   band2 vss rppd w=0.5u l=100u b=0
xrba3l0  ba3l0   band3 vss rppd w=0.5u l=100u b=0
xrba3r0  ba3r0   band3 vss rppd w=0.5u l=100u b=0
xrba3l1  ba3l1   band3 vss rppd w=0.5u l=100u b=0
xrba3r1  ba3r1   band3 vss rppd w=0.5u l=100u b=0
xrba3l2  ba3l2   band3 vss rppd w=0.5u l=100u b=0
xrba3r2  ba3r2   band3 vss rppd w=0.5u l=100u b=0
xrba3l3  ba3l3   band3 vss rppd w=0.5u l=100u b=0
xrba3r3  ba3r3   band3 vss rppd w=0.5u l=100u b=0
xrba3l4  ba3l4   band3 vss rppd w=0.5u l=100u b=0
xrba3r4  ba3r4   band3 vss rppd w=0.5u l=100u b=0
xrba3l5  ba3l5   band3 vss rppd w=0.5u l=100u b=0
xrba3r5  ba3r5   band3 vss rppd w=0.5u l=100u b=0
xrba3l6  ba3l6   band3 vss rppd w=0.5u l=100u b=0
xrba3r6  ba3r6   band3 vss rppd w=0.5u l=100u b=0
xrba3l7  ba3l7   band3 vss rppd w=0.5u l=100u b=0
xrba3r7  ba3r7   band3 vss rppd w=0.5u l=100u b=0

xcba0l0  ip  ba0l0   cap_cmim w=5.1u l=5.1u   $ 39 fF, 15.3 fF a unit between the states for 1.5 % more range
xcba0r0  in   ba0r0  cap_cmim w=5.1u l=5.1u
xcba1l0  ip  ba1l0   cap_cmim w=5.1u l=5.1u
xcba1r0  in   ba1r0  cap_cmim w=5.1u l=5.1u
xcba1l1  ip  ba1l1   cap_cmim w=5.1u l=5.1u
xcba1r1  in   ba1r1  cap_cmim w=5.1u l=5.1u
xcba2l0  ip  ba2l0   cap_cmim w=5.1u l=5.1u
xcba2r0  in   ba2r0  cap_cmim w=5.1u l=5.1u
xcba2l1  ip  ba2l1   cap_cmim w=5.1u l=5.1u
xcba2r1  in   ba2r1  cap_cmim w=5.1u l=5.1u
xcba2l2  ip  ba2l2   cap_cmim w=5.1u l=5.1u
xcba2r2  in   ba2r2  cap_cmim w=5.1u l=5.1u
xcba2l3  ip  ba2l3   cap_cmim w=5.1u l=5.1u
xcba2r3  in   ba2r3  cap_cmim w=5.1u l=5.1u
xcba3l0  ip  ba3l0   cap_cmim w=5.1u l=5.1u
xcba3r0  in   ba3r0  cap_cmim w=5.1u l=5.1u
xcba3l1  ip  ba3l1   cap_cmim w=5.1u l=5.1u
xcba3r1  in   ba3r1  cap_cmim w=5.1u l=5.1u
xcba3l2  ip  ba3l2   cap_cmim w=5.1u l=5.1u
xcba3r2  in   ba3r2  cap_cmim w=5.1u l=5.1u
xcba3l3  ip  ba3l3   cap_cmim w=5.1u l=5.1u
xcba3r3  in   ba3r3  cap_cmim w=5.1u l=5.1u
xcba3l4  ip  ba3l4   cap_cmim w=5.1u l=5.1u
xcba3r4  in   ba3r4  cap_cmim w=5.1u l=5.1u
xcba3l5  ip  ba3l5   cap_cmim w=5.1u l=5.1u
xcba3r5  in   ba3r5  cap_cmim w=5.1u l=5.1u
xcba3l6  ip  ba3l6   cap_cmim w=5.1u l=5.1u
xcba3r6  in   ba3r6  cap_cmim w=5.1u l=5.1u
xcba3l7  ip  ba3l7   cap_cmim w=5.1u l=5.1u
xcba3r7  in   ba3r7  cap_cmim w=5.1u l=5.1u

* Core B
xswb0u0  bb0l0   bn0 bb0r0   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb1u0  bb1l0   bn1 bb1r0   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb1u1  bb1l1   bn1 bb1r1   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb2u0  bb2l0   bn2 bb2r0   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb2u1  bb2l1   bn2 bb2r1   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb2u2  bb2l2   bn2 bb2r2   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb2u3  bb2l3   bn2 bb2r3   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb3u0  bb3l0   bn3 bb3r0   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb3u1  bb3l1   bn3 bb3r1   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb3u2  bb3l2   bn3 bb3r2   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb3u3  bb3l3   bn3 bb3r3   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb3u4  bb3l4   bn3 bb3r4   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb3u5  bb3l5   bn3 bb3r5   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb3u6  bb3l6   bn3 bb3r6   vss sg13_lv_nmos w=12u l=0.13u ng=2
xswb3u7  bb3l7   bn3 bb3r7   vss sg13_lv_nmos w=12u l=0.13u ng=2

xrbb0l0  bb0l0   band0 vss rppd w=0.5u l=100u b=0
xrbb0r0  bb0r0   band0 vss rppd w=0.5u l=100u b=0
xrbb1l0  bb1l0   band1 vss rppd w=0.5u l=100u b=0
xrbb1r0  bb1r0   band1 vss rppd w=0.5u l=100u b=0
xrbb1l1  bb1l1   band1 vss rppd w=0.5u l=100u b=0
xrbb1r1  bb1r1   band1 vss rppd w=0.5u l=100u b=0
xrbb2l0  bb2l0   band2 vss rppd w=0.5u l=100u b=0
xrbb2r0  bb2r0   band2 vss rppd w=0.5u l=100u b=0
xrbb2l1  bb2l1   band2 vss rppd w=0.5u l=100u b=0
xrbb2r1  bb2r1   band2 vss rppd w=0.5u l=100u b=0
xrbb2l2  bb2l2   band2 vss rppd w=0.5u l=100u b=0
xrbb2r2  bb2r2   band2 vss rppd w=0.5u l=100u b=0
xrbb2l3  bb2l3   band2 vss rppd w=0.5u l=100u b=0
xrbb2r3  bb2r3   band2 vss rppd w=0.5u l=100u b=0
xrbb3l0  bb3l0   band3 vss rppd w=0.5u l=100u b=0
xrbb3r0  bb3r0   band3 vss rppd w=0.5u l=100u b=0
xrbb3l1  bb3l1   band3 vss rppd w=0.5u l=100u b=0
xrbb3r1  bb3r1   band3 vss rppd w=0.5u l=100u b=0
xrbb3l2  bb3l2   band3 vss rppd w=0.5u l=100u b=0
xrbb3r2  bb3r2   band3 vss rppd w=0.5u l=100u b=0
xrbb3l3  bb3l3   band3 vss rppd w=0.5u l=100u b=0
xrbb3r3  bb3r3   band3 vss rppd w=0.5u l=100u b=0
xrbb3l4  bb3l4   band3 vss rppd w=0.5u l=100u b=0
xrbb3r4  bb3r4   band3 vss rppd w=0.5u l=100u b=0
xrbb3l5  bb3l5   band3 vss rppd w=0.5u l=100u b=0
xrbb3r5  bb3r5   band3 vss rppd w=0.5u l=100u b=0
xrbb3l6  bb3l6   band3 vss rppd w=0.5u l=100u b=0
xrbb3r6  bb3r6   band3 vss rppd w=0.5u l=100u b=0
xrbb3l7  bb3l7   band3 vss rppd w=0.5u l=100u b=0
xrbb3r7  bb3r7   band3 vss rppd w=0.5u l=100u b=0

xcbb0l0  qp  bb0l0   cap_cmim w=5.1u l=5.1u
xcbb0r0  qn   bb0r0  cap_cmim w=5.1u l=5.1u
xcbb1l0  qp  bb1l0   cap_cmim w=5.1u l=5.1u
xcbb1r0  qn   bb1r0  cap_cmim w=5.1u l=5.1u
xcbb1l1  qp  bb1l1   cap_cmim w=5.1u l=5.1u
xcbb1r1  qn   bb1r1  cap_cmim w=5.1u l=5.1u
xcbb2l0  qp  bb2l0   cap_cmim w=5.1u l=5.1u
xcbb2r0  qn   bb2r0  cap_cmim w=5.1u l=5.1u
xcbb2l1  qp  bb2l1   cap_cmim w=5.1u l=5.1u
xcbb2r1  qn   bb2r1  cap_cmim w=5.1u l=5.1u
xcbb2l2  qp  bb2l2   cap_cmim w=5.1u l=5.1u
xcbb2r2  qn   bb2r2  cap_cmim w=5.1u l=5.1u
xcbb2l3  qp  bb2l3   cap_cmim w=5.1u l=5.1u
xcbb2r3  qn   bb2r3  cap_cmim w=5.1u l=5.1u
xcbb3l0  qp  bb3l0   cap_cmim w=5.1u l=5.1u
xcbb3r0  qn   bb3r0  cap_cmim w=5.1u l=5.1u
xcbb3l1  qp  bb3l1   cap_cmim w=5.1u l=5.1u
xcbb3r1  qn   bb3r1  cap_cmim w=5.1u l=5.1u
xcbb3l2  qp  bb3l2   cap_cmim w=5.1u l=5.1u
xcbb3r2  qn   bb3r2  cap_cmim w=5.1u l=5.1u
xcbb3l3  qp  bb3l3   cap_cmim w=5.1u l=5.1u
xcbb3r3  qn   bb3r3  cap_cmim w=5.1u l=5.1u
xcbb3l4  qp  bb3l4   cap_cmim w=5.1u l=5.1u
xcbb3r4  qn   bb3r4  cap_cmim w=5.1u l=5.1u
xcbb3l5  qp  bb3l5   cap_cmim w=5.1u l=5.1u
xcbb3r5  qn   bb3r5  cap_cmim w=5.1u l=5.1u
xcbb3l6  qp  bb3l6   cap_cmim w=5.1u l=5.1u
xcbb3r6  qn   bb3r6  cap_cmim w=5.1u l=5.1u
xcbb3l7  qp  bb3l7   cap_cmim w=5.1u l=5.1u
xcbb3r7  qn   bb3r7  cap_cmim w=5.1u l=5.1u

* ------------------------------------------------------------------------------
* Quadrature trim
* ------------------------------------------------------------------------------
* t units on core A and 31 - t on core B, so the sum and with it the
* frequency stay put while the tank balance moves. A unit is a 1.5 um cap_cmim
* on each side of a 2 um switch, with its own pair of 10 kOhm plate bias
* resistors, and bit k is 2^k units. Every unit then carries the same resistor
* and junction capacitance in the off state, so the off capacitance scales
* with the weight. One switch and one resistor pair a bit made the MSB's step
* far larger than the sum of the lower bits.

* Core A
xtsa0u0    ta0l0   trim0  ta0r0   vss sg13_lv_nmos w=2u l=0.13u  $ unit switch
xrta0l0    ta0l0   tn0    vss     rppd w=0.5u l=19.2u b=0       $ 10 kOhm, a unit's plates settle in about 0.1 ns
xrta0r0    ta0r0   tn0    vss     rppd w=0.5u l=19.2u b=0
xcta0l0    ip      ta0l0  cap_cmim w=1.5u l=1.5u
xcta0r0    in      ta0r0  cap_cmim w=1.5u l=1.5u

xtsa1u0    ta1l0   trim1  ta1r0   vss sg13_lv_nmos w=2u l=0.13u
xrta1l0    ta1l0   tn1    vss     rppd w=0.5u l=19.2u b=0
xrta1r0    ta1r0   tn1    vss     rppd w=0.5u l=19.2u b=0
xcta1l0    ip      ta1l0  cap_cmim w=1.5u l=1.5u
xcta1r0    in      ta1r0  cap_cmim w=1.5u l=1.5u
xtsa1u1    ta1l1   trim1  ta1r1   vss sg13_lv_nmos w=2u l=0.13u
xrta1l1    ta1l1   tn1    vss     rppd w=0.5u l=19.2u b=0
xrta1r1    ta1r1   tn1    vss     rppd w=0.5u l=19.2u b=0
xcta1l1    ip      ta1l1  cap_cmim w=1.5u l=1.5u
xcta1r1    in      ta1r1  cap_cmim w=1.5u l=1.5u

xtsa2u0    ta2l0   trim2  ta2r0   vss sg13_lv_nmos w=2u l=0.13u
xrta2l0    ta2l0   tn2    vss     rppd w=0.5u l=19.2u b=0
xrta2r0    ta2r0   tn2    vss     rppd w=0.5u l=19.2u b=0
xcta2l0    ip      ta2l0  cap_cmim w=1.5u l=1.5u
xcta2r0    in      ta2r0  cap_cmim w=1.5u l=1.5u
xtsa2u1    ta2l1   trim2  ta2r1   vss sg13_lv_nmos w=2u l=0.13u
xrta2l1    ta2l1   tn2    vss     rppd w=0.5u l=19.2u b=0
xrta2r1    ta2r1   tn2    vss     rppd w=0.5u l=19.2u b=0
xcta2l1    ip      ta2l1  cap_cmim w=1.5u l=1.5u
xcta2r1    in      ta2r1  cap_cmim w=1.5u l=1.5u
xtsa2u2    ta2l2   trim2  ta2r2   vss sg13_lv_nmos w=2u l=0.13u
xrta2l2    ta2l2   tn2    vss     rppd w=0.5u l=19.2u b=0
xrta2r2    ta2r2   tn2    vss     rppd w=0.5u l=19.2u b=0
xcta2l2    ip      ta2l2  cap_cmim w=1.5u l=1.5u
xcta2r2    in      ta2r2  cap_cmim w=1.5u l=1.5u
xtsa2u3    ta2l3   trim2  ta2r3   vss sg13_lv_nmos w=2u l=0.13u
xrta2l3    ta2l3   tn2    vss     rppd w=0.5u l=19.2u b=0
xrta2r3    ta2r3   tn2    vss     rppd w=0.5u l=19.2u b=0
xcta2l3    ip      ta2l3  cap_cmim w=1.5u l=1.5u
xcta2r3    in      ta2r3  cap_cmim w=1.5u l=1.5u

xtsa3u0    ta3l0   trim3  ta3r0   vss sg13_lv_nmos w=2u l=0.13u
xrta3l0    ta3l0   tn3    vss     rppd w=0.5u l=19.2u b=0
xrta3r0    ta3r0   tn3    vss     rppd w=0.5u l=19.2u b=0
xcta3l0    ip      ta3l0  cap_cmim w=1.5u l=1.5u
xcta3r0    in      ta3r0  cap_cmim w=1.5u l=1.5u
xtsa3u1    ta3l1   trim3  ta3r1   vss sg13_lv_nmos w=2u l=0.13u
xrta3l1    ta3l1   tn3    vss     rppd w=0.5u l=19.2u b=0
xrta3r1    ta3r1   tn3    vss     rppd w=0.5u l=19.2u b=0
xcta3l1    ip      ta3l1  cap_cmim w=1.5u l=1.5u
xcta3r1    in      ta3r1  cap_cmim w=1.5u l=1.5u
xtsa3u2    ta3l2   trim3  ta3r2   vss sg13_lv_nmos w=2u l=0.13u
xrta3l2    ta3l2   tn3    vss     rppd w=0.5u l=19.2u b=0
xrta3r2    ta3r2   tn3    vss     rppd w=0.5u l=19.2u b=0
xcta3l2    ip      ta3l2  cap_cmim w=1.5u l=1.5u
xcta3r2    in      ta3r2  cap_cmim w=1.5u l=1.5u
xtsa3u3    ta3l3   trim3  ta3r3   vss sg13_lv_nmos w=2u l=0.13u
xrta3l3    ta3l3   tn3    vss     rppd w=0.5u l=19.2u b=0
xrta3r3    ta3r3   tn3    vss     rppd w=0.5u l=19.2u b=0
xcta3l3    ip      ta3l3  cap_cmim w=1.5u l=1.5u
xcta3r3    in      ta3r3  cap_cmim w=1.5u l=1.5u
xtsa3u4    ta3l4   trim3  ta3r4   vss sg13_lv_nmos w=2u l=0.13u
xrta3l4    ta3l4   tn3    vss     rppd w=0.5u l=19.2u b=0
xrta3r4    ta3r4   tn3    vss     rppd w=0.5u l=19.2u b=0
xcta3l4    ip      ta3l4  cap_cmim w=1.5u l=1.5u
xcta3r4    in      ta3r4  cap_cmim w=1.5u l=1.5u
xtsa3u5    ta3l5   trim3  ta3r5   vss sg13_lv_nmos w=2u l=0.13u
xrta3l5    ta3l5   tn3    vss     rppd w=0.5u l=19.2u b=0
xrta3r5    ta3r5   tn3    vss     rppd w=0.5u l=19.2u b=0
xcta3l5    ip      ta3l5  cap_cmim w=1.5u l=1.5u
xcta3r5    in      ta3r5  cap_cmim w=1.5u l=1.5u
xtsa3u6    ta3l6   trim3  ta3r6   vss sg13_lv_nmos w=2u l=0.13u
xrta3l6    ta3l6   tn3    vss     rppd w=0.5u l=19.2u b=0
xrta3r6    ta3r6   tn3    vss     rppd w=0.5u l=19.2u b=0
xcta3l6    ip      ta3l6  cap_cmim w=1.5u l=1.5u
xcta3r6    in      ta3r6  cap_cmim w=1.5u l=1.5u
xtsa3u7    ta3l7   trim3  ta3r7   vss sg13_lv_nmos w=2u l=0.13u
xrta3l7    ta3l7   tn3    vss     rppd w=0.5u l=19.2u b=0
xrta3r7    ta3r7   tn3    vss     rppd w=0.5u l=19.2u b=0
xcta3l7    ip      ta3l7  cap_cmim w=1.5u l=1.5u
xcta3r7    in      ta3r7  cap_cmim w=1.5u l=1.5u

xtsa4u0    ta4l0   trim4  ta4r0   vss sg13_lv_nmos w=2u l=0.13u
xrta4l0    ta4l0   tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r0    ta4r0   tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l0    ip      ta4l0  cap_cmim w=1.5u l=1.5u
xcta4r0    in      ta4r0  cap_cmim w=1.5u l=1.5u
xtsa4u1    ta4l1   trim4  ta4r1   vss sg13_lv_nmos w=2u l=0.13u
xrta4l1    ta4l1   tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r1    ta4r1   tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l1    ip      ta4l1  cap_cmim w=1.5u l=1.5u
xcta4r1    in      ta4r1  cap_cmim w=1.5u l=1.5u
xtsa4u2    ta4l2   trim4  ta4r2   vss sg13_lv_nmos w=2u l=0.13u
xrta4l2    ta4l2   tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r2    ta4r2   tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l2    ip      ta4l2  cap_cmim w=1.5u l=1.5u
xcta4r2    in      ta4r2  cap_cmim w=1.5u l=1.5u
xtsa4u3    ta4l3   trim4  ta4r3   vss sg13_lv_nmos w=2u l=0.13u
xrta4l3    ta4l3   tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r3    ta4r3   tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l3    ip      ta4l3  cap_cmim w=1.5u l=1.5u
xcta4r3    in      ta4r3  cap_cmim w=1.5u l=1.5u
xtsa4u4    ta4l4   trim4  ta4r4   vss sg13_lv_nmos w=2u l=0.13u
xrta4l4    ta4l4   tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r4    ta4r4   tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l4    ip      ta4l4  cap_cmim w=1.5u l=1.5u
xcta4r4    in      ta4r4  cap_cmim w=1.5u l=1.5u
xtsa4u5    ta4l5   trim4  ta4r5   vss sg13_lv_nmos w=2u l=0.13u
xrta4l5    ta4l5   tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r5    ta4r5   tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l5    ip      ta4l5  cap_cmim w=1.5u l=1.5u
xcta4r5    in      ta4r5  cap_cmim w=1.5u l=1.5u
xtsa4u6    ta4l6   trim4  ta4r6   vss sg13_lv_nmos w=2u l=0.13u
xrta4l6    ta4l6   tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r6    ta4r6   tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l6    ip      ta4l6  cap_cmim w=1.5u l=1.5u
xcta4r6    in      ta4r6  cap_cmim w=1.5u l=1.5u
xtsa4u7    ta4l7   trim4  ta4r7   vss sg13_lv_nmos w=2u l=0.13u
xrta4l7    ta4l7   tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r7    ta4r7   tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l7    ip      ta4l7  cap_cmim w=1.5u l=1.5u
xcta4r7    in      ta4r7  cap_cmim w=1.5u l=1.5u
xtsa4u8    ta4l8   trim4  ta4r8   vss sg13_lv_nmos w=2u l=0.13u
xrta4l8    ta4l8   tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r8    ta4r8   tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l8    ip      ta4l8  cap_cmim w=1.5u l=1.5u
xcta4r8    in      ta4r8  cap_cmim w=1.5u l=1.5u
xtsa4u9    ta4l9   trim4  ta4r9   vss sg13_lv_nmos w=2u l=0.13u
xrta4l9    ta4l9   tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r9    ta4r9   tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l9    ip      ta4l9  cap_cmim w=1.5u l=1.5u
xcta4r9    in      ta4r9  cap_cmim w=1.5u l=1.5u
xtsa4u10   ta4l10  trim4  ta4r10  vss sg13_lv_nmos w=2u l=0.13u
xrta4l10   ta4l10  tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r10   ta4r10  tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l10   ip      ta4l10 cap_cmim w=1.5u l=1.5u
xcta4r10   in      ta4r10 cap_cmim w=1.5u l=1.5u
xtsa4u11   ta4l11  trim4  ta4r11  vss sg13_lv_nmos w=2u l=0.13u
xrta4l11   ta4l11  tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r11   ta4r11  tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l11   ip      ta4l11 cap_cmim w=1.5u l=1.5u
xcta4r11   in      ta4r11 cap_cmim w=1.5u l=1.5u
xtsa4u12   ta4l12  trim4  ta4r12  vss sg13_lv_nmos w=2u l=0.13u
xrta4l12   ta4l12  tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r12   ta4r12  tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l12   ip      ta4l12 cap_cmim w=1.5u l=1.5u
xcta4r12   in      ta4r12 cap_cmim w=1.5u l=1.5u
xtsa4u13   ta4l13  trim4  ta4r13  vss sg13_lv_nmos w=2u l=0.13u
xrta4l13   ta4l13  tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r13   ta4r13  tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l13   ip      ta4l13 cap_cmim w=1.5u l=1.5u
xcta4r13   in      ta4r13 cap_cmim w=1.5u l=1.5u
xtsa4u14   ta4l14  trim4  ta4r14  vss sg13_lv_nmos w=2u l=0.13u
xrta4l14   ta4l14  tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r14   ta4r14  tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l14   ip      ta4l14 cap_cmim w=1.5u l=1.5u
xcta4r14   in      ta4r14 cap_cmim w=1.5u l=1.5u
xtsa4u15   ta4l15  trim4  ta4r15  vss sg13_lv_nmos w=2u l=0.13u
xrta4l15   ta4l15  tn4    vss     rppd w=0.5u l=19.2u b=0
xrta4r15   ta4r15  tn4    vss     rppd w=0.5u l=19.2u b=0
xcta4l15   ip      ta4l15 cap_cmim w=1.5u l=1.5u
xcta4r15   in      ta4r15 cap_cmim w=1.5u l=1.5u

* Core B
xtsb0u0    tb0l0   tn0    tb0r0   vss sg13_lv_nmos w=2u l=0.13u
xrtb0l0    tb0l0   trim0  vss     rppd w=0.5u l=19.2u b=0
xrtb0r0    tb0r0   trim0  vss     rppd w=0.5u l=19.2u b=0
xctb0l0    qp      tb0l0  cap_cmim w=1.5u l=1.5u
xctb0r0    qn      tb0r0  cap_cmim w=1.5u l=1.5u

xtsb1u0    tb1l0   tn1    tb1r0   vss sg13_lv_nmos w=2u l=0.13u
xrtb1l0    tb1l0   trim1  vss     rppd w=0.5u l=19.2u b=0
xrtb1r0    tb1r0   trim1  vss     rppd w=0.5u l=19.2u b=0
xctb1l0    qp      tb1l0  cap_cmim w=1.5u l=1.5u
xctb1r0    qn      tb1r0  cap_cmim w=1.5u l=1.5u
xtsb1u1    tb1l1   tn1    tb1r1   vss sg13_lv_nmos w=2u l=0.13u
xrtb1l1    tb1l1   trim1  vss     rppd w=0.5u l=19.2u b=0
xrtb1r1    tb1r1   trim1  vss     rppd w=0.5u l=19.2u b=0
xctb1l1    qp      tb1l1  cap_cmim w=1.5u l=1.5u
xctb1r1    qn      tb1r1  cap_cmim w=1.5u l=1.5u

xtsb2u0    tb2l0   tn2    tb2r0   vss sg13_lv_nmos w=2u l=0.13u
xrtb2l0    tb2l0   trim2  vss     rppd w=0.5u l=19.2u b=0
xrtb2r0    tb2r0   trim2  vss     rppd w=0.5u l=19.2u b=0
xctb2l0    qp      tb2l0  cap_cmim w=1.5u l=1.5u
xctb2r0    qn      tb2r0  cap_cmim w=1.5u l=1.5u
xtsb2u1    tb2l1   tn2    tb2r1   vss sg13_lv_nmos w=2u l=0.13u
xrtb2l1    tb2l1   trim2  vss     rppd w=0.5u l=19.2u b=0
xrtb2r1    tb2r1   trim2  vss     rppd w=0.5u l=19.2u b=0
xctb2l1    qp      tb2l1  cap_cmim w=1.5u l=1.5u
xctb2r1    qn      tb2r1  cap_cmim w=1.5u l=1.5u
xtsb2u2    tb2l2   tn2    tb2r2   vss sg13_lv_nmos w=2u l=0.13u
xrtb2l2    tb2l2   trim2  vss     rppd w=0.5u l=19.2u b=0
xrtb2r2    tb2r2   trim2  vss     rppd w=0.5u l=19.2u b=0
xctb2l2    qp      tb2l2  cap_cmim w=1.5u l=1.5u
xctb2r2    qn      tb2r2  cap_cmim w=1.5u l=1.5u
xtsb2u3    tb2l3   tn2    tb2r3   vss sg13_lv_nmos w=2u l=0.13u
xrtb2l3    tb2l3   trim2  vss     rppd w=0.5u l=19.2u b=0
xrtb2r3    tb2r3   trim2  vss     rppd w=0.5u l=19.2u b=0
xctb2l3    qp      tb2l3  cap_cmim w=1.5u l=1.5u
xctb2r3    qn      tb2r3  cap_cmim w=1.5u l=1.5u

xtsb3u0    tb3l0   tn3    tb3r0   vss sg13_lv_nmos w=2u l=0.13u
xrtb3l0    tb3l0   trim3  vss     rppd w=0.5u l=19.2u b=0
xrtb3r0    tb3r0   trim3  vss     rppd w=0.5u l=19.2u b=0
xctb3l0    qp      tb3l0  cap_cmim w=1.5u l=1.5u
xctb3r0    qn      tb3r0  cap_cmim w=1.5u l=1.5u
xtsb3u1    tb3l1   tn3    tb3r1   vss sg13_lv_nmos w=2u l=0.13u
xrtb3l1    tb3l1   trim3  vss     rppd w=0.5u l=19.2u b=0
xrtb3r1    tb3r1   trim3  vss     rppd w=0.5u l=19.2u b=0
xctb3l1    qp      tb3l1  cap_cmim w=1.5u l=1.5u
xctb3r1    qn      tb3r1  cap_cmim w=1.5u l=1.5u
xtsb3u2    tb3l2   tn3    tb3r2   vss sg13_lv_nmos w=2u l=0.13u
xrtb3l2    tb3l2   trim3  vss     rppd w=0.5u l=19.2u b=0
xrtb3r2    tb3r2   trim3  vss     rppd w=0.5u l=19.2u b=0
xctb3l2    qp      tb3l2  cap_cmim w=1.5u l=1.5u
xctb3r2    qn      tb3r2  cap_cmim w=1.5u l=1.5u
xtsb3u3    tb3l3   tn3    tb3r3   vss sg13_lv_nmos w=2u l=0.13u
xrtb3l3    tb3l3   trim3  vss     rppd w=0.5u l=19.2u b=0
xrtb3r3    tb3r3   trim3  vss     rppd w=0.5u l=19.2u b=0
xctb3l3    qp      tb3l3  cap_cmim w=1.5u l=1.5u
xctb3r3    qn      tb3r3  cap_cmim w=1.5u l=1.5u
xtsb3u4    tb3l4   tn3    tb3r4   vss sg13_lv_nmos w=2u l=0.13u
xrtb3l4    tb3l4   trim3  vss     rppd w=0.5u l=19.2u b=0
xrtb3r4    tb3r4   trim3  vss     rppd w=0.5u l=19.2u b=0
xctb3l4    qp      tb3l4  cap_cmim w=1.5u l=1.5u
xctb3r4    qn      tb3r4  cap_cmim w=1.5u l=1.5u
xtsb3u5    tb3l5   tn3    tb3r5   vss sg13_lv_nmos w=2u l=0.13u
xrtb3l5    tb3l5   trim3  vss     rppd w=0.5u l=19.2u b=0
xrtb3r5    tb3r5   trim3  vss     rppd w=0.5u l=19.2u b=0
xctb3l5    qp      tb3l5  cap_cmim w=1.5u l=1.5u
xctb3r5    qn      tb3r5  cap_cmim w=1.5u l=1.5u
xtsb3u6    tb3l6   tn3    tb3r6   vss sg13_lv_nmos w=2u l=0.13u
xrtb3l6    tb3l6   trim3  vss     rppd w=0.5u l=19.2u b=0
xrtb3r6    tb3r6   trim3  vss     rppd w=0.5u l=19.2u b=0
xctb3l6    qp      tb3l6  cap_cmim w=1.5u l=1.5u
xctb3r6    qn      tb3r6  cap_cmim w=1.5u l=1.5u
xtsb3u7    tb3l7   tn3    tb3r7   vss sg13_lv_nmos w=2u l=0.13u
xrtb3l7    tb3l7   trim3  vss     rppd w=0.5u l=19.2u b=0
xrtb3r7    tb3r7   trim3  vss     rppd w=0.5u l=19.2u b=0
xctb3l7    qp      tb3l7  cap_cmim w=1.5u l=1.5u
xctb3r7    qn      tb3r7  cap_cmim w=1.5u l=1.5u

xtsb4u0    tb4l0   tn4    tb4r0   vss sg13_lv_nmos w=2u l=0.13u
xrtb4l0    tb4l0   trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r0    tb4r0   trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l0    qp      tb4l0  cap_cmim w=1.5u l=1.5u
xctb4r0    qn      tb4r0  cap_cmim w=1.5u l=1.5u
xtsb4u1    tb4l1   tn4    tb4r1   vss sg13_lv_nmos w=2u l=0.13u
xrtb4l1    tb4l1   trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r1    tb4r1   trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l1    qp      tb4l1  cap_cmim w=1.5u l=1.5u
xctb4r1    qn      tb4r1  cap_cmim w=1.5u l=1.5u
xtsb4u2    tb4l2   tn4    tb4r2   vss sg13_lv_nmos w=2u l=0.13u
xrtb4l2    tb4l2   trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r2    tb4r2   trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l2    qp      tb4l2  cap_cmim w=1.5u l=1.5u
xctb4r2    qn      tb4r2  cap_cmim w=1.5u l=1.5u
xtsb4u3    tb4l3   tn4    tb4r3   vss sg13_lv_nmos w=2u l=0.13u
xrtb4l3    tb4l3   trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r3    tb4r3   trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l3    qp      tb4l3  cap_cmim w=1.5u l=1.5u
xctb4r3    qn      tb4r3  cap_cmim w=1.5u l=1.5u
xtsb4u4    tb4l4   tn4    tb4r4   vss sg13_lv_nmos w=2u l=0.13u
xrtb4l4    tb4l4   trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r4    tb4r4   trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l4    qp      tb4l4  cap_cmim w=1.5u l=1.5u
xctb4r4    qn      tb4r4  cap_cmim w=1.5u l=1.5u
xtsb4u5    tb4l5   tn4    tb4r5   vss sg13_lv_nmos w=2u l=0.13u
xrtb4l5    tb4l5   trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r5    tb4r5   trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l5    qp      tb4l5  cap_cmim w=1.5u l=1.5u
xctb4r5    qn      tb4r5  cap_cmim w=1.5u l=1.5u
xtsb4u6    tb4l6   tn4    tb4r6   vss sg13_lv_nmos w=2u l=0.13u
xrtb4l6    tb4l6   trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r6    tb4r6   trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l6    qp      tb4l6  cap_cmim w=1.5u l=1.5u
xctb4r6    qn      tb4r6  cap_cmim w=1.5u l=1.5u
xtsb4u7    tb4l7   tn4    tb4r7   vss sg13_lv_nmos w=2u l=0.13u
xrtb4l7    tb4l7   trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r7    tb4r7   trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l7    qp      tb4l7  cap_cmim w=1.5u l=1.5u
xctb4r7    qn      tb4r7  cap_cmim w=1.5u l=1.5u
xtsb4u8    tb4l8   tn4    tb4r8   vss sg13_lv_nmos w=2u l=0.13u
xrtb4l8    tb4l8   trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r8    tb4r8   trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l8    qp      tb4l8  cap_cmim w=1.5u l=1.5u
xctb4r8    qn      tb4r8  cap_cmim w=1.5u l=1.5u
xtsb4u9    tb4l9   tn4    tb4r9   vss sg13_lv_nmos w=2u l=0.13u
xrtb4l9    tb4l9   trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r9    tb4r9   trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l9    qp      tb4l9  cap_cmim w=1.5u l=1.5u
xctb4r9    qn      tb4r9  cap_cmim w=1.5u l=1.5u
xtsb4u10   tb4l10  tn4    tb4r10  vss sg13_lv_nmos w=2u l=0.13u
xrtb4l10   tb4l10  trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r10   tb4r10  trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l10   qp      tb4l10 cap_cmim w=1.5u l=1.5u
xctb4r10   qn      tb4r10 cap_cmim w=1.5u l=1.5u
xtsb4u11   tb4l11  tn4    tb4r11  vss sg13_lv_nmos w=2u l=0.13u
xrtb4l11   tb4l11  trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r11   tb4r11  trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l11   qp      tb4l11 cap_cmim w=1.5u l=1.5u
xctb4r11   qn      tb4r11 cap_cmim w=1.5u l=1.5u
xtsb4u12   tb4l12  tn4    tb4r12  vss sg13_lv_nmos w=2u l=0.13u
xrtb4l12   tb4l12  trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r12   tb4r12  trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l12   qp      tb4l12 cap_cmim w=1.5u l=1.5u
xctb4r12   qn      tb4r12 cap_cmim w=1.5u l=1.5u
xtsb4u13   tb4l13  tn4    tb4r13  vss sg13_lv_nmos w=2u l=0.13u
xrtb4l13   tb4l13  trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r13   tb4r13  trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l13   qp      tb4l13 cap_cmim w=1.5u l=1.5u
xctb4r13   qn      tb4r13 cap_cmim w=1.5u l=1.5u
xtsb4u14   tb4l14  tn4    tb4r14  vss sg13_lv_nmos w=2u l=0.13u
xrtb4l14   tb4l14  trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r14   tb4r14  trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l14   qp      tb4l14 cap_cmim w=1.5u l=1.5u
xctb4r14   qn      tb4r14 cap_cmim w=1.5u l=1.5u
xtsb4u15   tb4l15  tn4    tb4r15  vss sg13_lv_nmos w=2u l=0.13u
xrtb4l15   tb4l15  trim4  vss     rppd w=0.5u l=19.2u b=0
xrtb4r15   tb4r15  trim4  vss     rppd w=0.5u l=19.2u b=0
xctb4l15   qp      tb4l15 cap_cmim w=1.5u l=1.5u
xctb4r15   qn      tb4r15 cap_cmim w=1.5u l=1.5u

.ends ricq_qvco_core
