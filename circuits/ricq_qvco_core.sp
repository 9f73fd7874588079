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
xna1  ip   in   sa1  vss  sg13_lv_nmos w=60u l=0.13u ng=20   $ half the PMOS width for equal gm
xna2  in   ip   sa2  vss  sg13_lv_nmos w=60u l=0.13u ng=20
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
xnb1  qp   qn   sb1  vss  sg13_lv_nmos w=60u l=0.13u ng=20
xnb2  qn   qp   sb2  vss  sg13_lv_nmos w=60u l=0.13u ng=20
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
xlda1 vvar  ga2  vss rppd w=0.5u l=38u b=0                    $ 20 kOhm step
xlda2 ga2   ga3  vss rppd w=0.5u l=38u b=0                    $ 20 kOhm step
xlda3a ga3  gl3  vss rppd w=0.5u l=96u b=0                    $ 100 kOhm to ground in two, 7 uA from vvar
xlda3b gl3  vss  vss rppd w=0.5u l=96u b=0
xldb1 vvar  gb2  vss rppd w=0.5u l=38u b=0
xldb2 gb2   gb3  vss rppd w=0.5u l=38u b=0
xldb3a gb3  gl3b vss rppd w=0.5u l=96u b=0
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
xva1  da1  ha1  da1  vss  sg13_lv_nmos w=5.1u l=0.5u ng=2            $ about 170 MHz/V over the window, long channel
xva2  da2  ha2  da2  vss  sg13_lv_nmos w=5.1u l=0.5u ng=2
xva3  da3  ha3  da3  vss  sg13_lv_nmos w=5.1u l=0.5u ng=2
xvga1 ip   ha1  cap_cmim w=15.3u l=15.3u                          $ 350 fF, about four times the varactor
xvga2 in   ha2  cap_cmim w=15.3u l=15.3u
xvga3 ip   ha3  cap_cmim w=15.3u l=15.3u
xvda1 in  da1   cap_cmim w=15.3u l=15.3u
xvda2 ip  da2   cap_cmim w=15.3u l=15.3u
xvda3 in  da3   cap_cmim w=15.3u l=15.3u
xrga1 vvar ha1  vss rppd w=0.5u l=96u b=0                     $ 50 kOhm feeds keep the tank Q
xrga2 ga2  ha2  vss rppd w=0.5u l=96u b=0
xrga3 ga3  ha3  vss rppd w=0.5u l=96u b=0
xrda1 vctrl da1 vss rppd w=0.5u l=38u b=0                     $ 20 kOhm, 7 ns to the varactor, a pole far above the loop
xrda2 vctrl da2 vss rppd w=0.5u l=38u b=0
xrda3 vctrl da3 vss rppd w=0.5u l=38u b=0

xvb1  db1  hb1  db1  vss  sg13_lv_nmos w=5.1u l=0.5u ng=2
xvb2  db2  hb2  db2  vss  sg13_lv_nmos w=5.1u l=0.5u ng=2
xvb3  db3  hb3  db3  vss  sg13_lv_nmos w=5.1u l=0.5u ng=2
xvgb1 qp   hb1  cap_cmim w=15.3u l=15.3u
xvgb2 qn   hb2  cap_cmim w=15.3u l=15.3u
xvgb3 qp   hb3  cap_cmim w=15.3u l=15.3u
xvdb1 qn  db1   cap_cmim w=15.3u l=15.3u
xvdb2 qp  db2   cap_cmim w=15.3u l=15.3u
xvdb3 qn  db3   cap_cmim w=15.3u l=15.3u
xrgb1 vvar hb1  vss rppd w=0.5u l=96u b=0
xrgb2 gb2  hb2  vss rppd w=0.5u l=96u b=0
xrgb3 gb3  hb3  vss rppd w=0.5u l=96u b=0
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
xtin0 tn0  trim0 vss  vss  sg13_lv_nmos w=1u l=0.13u
xtip0 tn0  trim0 vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xtin1 tn1  trim1 vss  vss  sg13_lv_nmos w=1u l=0.13u
xtip1 tn1  trim1 vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xtin2 tn2  trim2 vss  vss  sg13_lv_nmos w=1u l=0.13u
xtip2 tn2  trim2 vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xtin3 tn3  trim3 vss  vss  sg13_lv_nmos w=1u l=0.13u
xtip3 tn3  trim3 vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xtin4 tn4  trim4 vss  vss  sg13_lv_nmos w=1u l=0.13u
xtip4 tn4  trim4 vdd  vdd  sg13_lv_pmos w=2u l=0.13u

* ------------------------------------------------------------------------------
* Band bank
* ------------------------------------------------------------------------------
* Bit k is 2^k copies of one unit cell, each with its own switch and bias
* resistors, so that every bit carries exactly its share of junction and
* plate capacitance in both states. One wide switch per bit has less junction
* per micron than the unit and makes the step from band 7 to 8 too large.

* Core A
xswa0u0  ba0l0   bn0 ba0r0   vss sg13_lv_nmos w=10u l=0.13u ng=2   $ unit switch, Q near 28 at 6.4 GHz
xswa1u0  ba1l0   bn1 ba1r0   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswa1u1  ba1l1   bn1 ba1r1   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswa2u0  ba2l0   bn2 ba2r0   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswa2u1  ba2l1   bn2 ba2r1   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswa2u2  ba2l2   bn2 ba2r2   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswa2u3  ba2l3   bn2 ba2r3   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswa3u0  ba3l0   bn3 ba3r0   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswa3u1  ba3l1   bn3 ba3r1   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswa3u2  ba3l2   bn3 ba3r2   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswa3u3  ba3l3   bn3 ba3r3   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswa3u4  ba3l4   bn3 ba3r4   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswa3u5  ba3l5   bn3 ba3r5   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswa3u6  ba3l6   bn3 ba3r6   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswa3u7  ba3l7   bn3 ba3r7   vss sg13_lv_nmos w=10u l=0.13u ng=2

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

xcba0l0  ip  ba0l0   cap_cmim w=4.5u l=4.5u   $ 30 fF, 11.5 fF a unit between the states
xcba0r0  in   ba0r0  cap_cmim w=4.5u l=4.5u
xcba1l0  ip  ba1l0   cap_cmim w=4.5u l=4.5u
xcba1r0  in   ba1r0  cap_cmim w=4.5u l=4.5u
xcba1l1  ip  ba1l1   cap_cmim w=4.5u l=4.5u
xcba1r1  in   ba1r1  cap_cmim w=4.5u l=4.5u
xcba2l0  ip  ba2l0   cap_cmim w=4.5u l=4.5u
xcba2r0  in   ba2r0  cap_cmim w=4.5u l=4.5u
xcba2l1  ip  ba2l1   cap_cmim w=4.5u l=4.5u
xcba2r1  in   ba2r1  cap_cmim w=4.5u l=4.5u
xcba2l2  ip  ba2l2   cap_cmim w=4.5u l=4.5u
xcba2r2  in   ba2r2  cap_cmim w=4.5u l=4.5u
xcba2l3  ip  ba2l3   cap_cmim w=4.5u l=4.5u
xcba2r3  in   ba2r3  cap_cmim w=4.5u l=4.5u
xcba3l0  ip  ba3l0   cap_cmim w=4.5u l=4.5u
xcba3r0  in   ba3r0  cap_cmim w=4.5u l=4.5u
xcba3l1  ip  ba3l1   cap_cmim w=4.5u l=4.5u
xcba3r1  in   ba3r1  cap_cmim w=4.5u l=4.5u
xcba3l2  ip  ba3l2   cap_cmim w=4.5u l=4.5u
xcba3r2  in   ba3r2  cap_cmim w=4.5u l=4.5u
xcba3l3  ip  ba3l3   cap_cmim w=4.5u l=4.5u
xcba3r3  in   ba3r3  cap_cmim w=4.5u l=4.5u
xcba3l4  ip  ba3l4   cap_cmim w=4.5u l=4.5u
xcba3r4  in   ba3r4  cap_cmim w=4.5u l=4.5u
xcba3l5  ip  ba3l5   cap_cmim w=4.5u l=4.5u
xcba3r5  in   ba3r5  cap_cmim w=4.5u l=4.5u
xcba3l6  ip  ba3l6   cap_cmim w=4.5u l=4.5u
xcba3r6  in   ba3r6  cap_cmim w=4.5u l=4.5u
xcba3l7  ip  ba3l7   cap_cmim w=4.5u l=4.5u
xcba3r7  in   ba3r7  cap_cmim w=4.5u l=4.5u

* Core B
xswb0u0  bb0l0   bn0 bb0r0   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb1u0  bb1l0   bn1 bb1r0   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb1u1  bb1l1   bn1 bb1r1   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb2u0  bb2l0   bn2 bb2r0   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb2u1  bb2l1   bn2 bb2r1   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb2u2  bb2l2   bn2 bb2r2   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb2u3  bb2l3   bn2 bb2r3   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb3u0  bb3l0   bn3 bb3r0   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb3u1  bb3l1   bn3 bb3r1   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb3u2  bb3l2   bn3 bb3r2   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb3u3  bb3l3   bn3 bb3r3   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb3u4  bb3l4   bn3 bb3r4   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb3u5  bb3l5   bn3 bb3r5   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb3u6  bb3l6   bn3 bb3r6   vss sg13_lv_nmos w=10u l=0.13u ng=2
xswb3u7  bb3l7   bn3 bb3r7   vss sg13_lv_nmos w=10u l=0.13u ng=2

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

xcbb0l0  qp  bb0l0   cap_cmim w=4.5u l=4.5u
xcbb0r0  qn   bb0r0  cap_cmim w=4.5u l=4.5u
xcbb1l0  qp  bb1l0   cap_cmim w=4.5u l=4.5u
xcbb1r0  qn   bb1r0  cap_cmim w=4.5u l=4.5u
xcbb1l1  qp  bb1l1   cap_cmim w=4.5u l=4.5u
xcbb1r1  qn   bb1r1  cap_cmim w=4.5u l=4.5u
xcbb2l0  qp  bb2l0   cap_cmim w=4.5u l=4.5u
xcbb2r0  qn   bb2r0  cap_cmim w=4.5u l=4.5u
xcbb2l1  qp  bb2l1   cap_cmim w=4.5u l=4.5u
xcbb2r1  qn   bb2r1  cap_cmim w=4.5u l=4.5u
xcbb2l2  qp  bb2l2   cap_cmim w=4.5u l=4.5u
xcbb2r2  qn   bb2r2  cap_cmim w=4.5u l=4.5u
xcbb2l3  qp  bb2l3   cap_cmim w=4.5u l=4.5u
xcbb2r3  qn   bb2r3  cap_cmim w=4.5u l=4.5u
xcbb3l0  qp  bb3l0   cap_cmim w=4.5u l=4.5u
xcbb3r0  qn   bb3r0  cap_cmim w=4.5u l=4.5u
xcbb3l1  qp  bb3l1   cap_cmim w=4.5u l=4.5u
xcbb3r1  qn   bb3r1  cap_cmim w=4.5u l=4.5u
xcbb3l2  qp  bb3l2   cap_cmim w=4.5u l=4.5u
xcbb3r2  qn   bb3r2  cap_cmim w=4.5u l=4.5u
xcbb3l3  qp  bb3l3   cap_cmim w=4.5u l=4.5u
xcbb3r3  qn   bb3r3  cap_cmim w=4.5u l=4.5u
xcbb3l4  qp  bb3l4   cap_cmim w=4.5u l=4.5u
xcbb3r4  qn   bb3r4  cap_cmim w=4.5u l=4.5u
xcbb3l5  qp  bb3l5   cap_cmim w=4.5u l=4.5u
xcbb3r5  qn   bb3r5  cap_cmim w=4.5u l=4.5u
xcbb3l6  qp  bb3l6   cap_cmim w=4.5u l=4.5u
xcbb3r6  qn   bb3r6  cap_cmim w=4.5u l=4.5u
xcbb3l7  qp  bb3l7   cap_cmim w=4.5u l=4.5u
xcbb3r7  qn   bb3r7  cap_cmim w=4.5u l=4.5u

* ------------------------------------------------------------------------------
* Quadrature trim
* ------------------------------------------------------------------------------
* t units on core A and 31 - t on core B, so the sum and with it the
* frequency stay put while the tank balance moves. Unit: 1.5 um cap_cmim on
* each side of a 2 um switch, about 1.8 fF differential, near 0.5 deg a code.
* The plate bias resistors are 10 kOhm. A switch cannot turn on until its
* plates fall through that resistor, and 52 kOhm held the MSB for over 10 ns
* and added a fixed 4.7 fF per plate that shrank the small bits.
xtsa0 ta0l trim0 ta0r vss sg13_lv_nmos w=2u l=0.13u           $ unit switch
xtsa1 ta1l trim1 ta1r vss sg13_lv_nmos w=4u l=0.13u ng=2
xtsa2 ta2l trim2 ta2r vss sg13_lv_nmos w=8u l=0.13u ng=4
xtsa3 ta3l trim3 ta3r vss sg13_lv_nmos w=16u l=0.13u ng=8
xtsa4 ta4l trim4 ta4r vss sg13_lv_nmos w=32u l=0.13u ng=16
xtsb0 tb0l tn0   tb0r vss sg13_lv_nmos w=2u l=0.13u
xtsb1 tb1l tn1   tb1r vss sg13_lv_nmos w=4u l=0.13u ng=2
xtsb2 tb2l tn2   tb2r vss sg13_lv_nmos w=8u l=0.13u ng=4
xtsb3 tb3l tn3   tb3r vss sg13_lv_nmos w=16u l=0.13u ng=8
xtsb4 tb4l tn4   tb4r vss sg13_lv_nmos w=32u l=0.13u ng=16
xrta0l ta0l  tn0   vss rppd w=0.5u l=19.2u b=0   $ 10 kOhm, the MSB plates settle in about 3 ns
xrta0r ta0r  tn0   vss rppd w=0.5u l=19.2u b=0
xrta1l ta1l  tn1   vss rppd w=0.5u l=19.2u b=0
xrta1r ta1r  tn1   vss rppd w=0.5u l=19.2u b=0
xrta2l ta2l  tn2   vss rppd w=0.5u l=19.2u b=0
xrta2r ta2r  tn2   vss rppd w=0.5u l=19.2u b=0
xrta3l ta3l  tn3   vss rppd w=0.5u l=19.2u b=0
xrta3r ta3r  tn3   vss rppd w=0.5u l=19.2u b=0
xrta4l ta4l  tn4   vss rppd w=0.5u l=19.2u b=0
xrta4r ta4r  tn4   vss rppd w=0.5u l=19.2u b=0
xrtb0l tb0l  trim0 vss rppd w=0.5u l=19.2u b=0
xrtb0r tb0r  trim0 vss rppd w=0.5u l=19.2u b=0
xrtb1l tb1l  trim1 vss rppd w=0.5u l=19.2u b=0
xrtb1r tb1r  trim1 vss rppd w=0.5u l=19.2u b=0
xrtb2l tb2l  trim2 vss rppd w=0.5u l=19.2u b=0
xrtb2r tb2r  trim2 vss rppd w=0.5u l=19.2u b=0
xrtb3l tb3l  trim3 vss rppd w=0.5u l=19.2u b=0
xrtb3r tb3r  trim3 vss rppd w=0.5u l=19.2u b=0
xrtb4l tb4l  trim4 vss rppd w=0.5u l=19.2u b=0
xrtb4r tb4r  trim4 vss rppd w=0.5u l=19.2u b=0

xtrima0l0   ip     ta0l   cap_cmim w=1.5u l=1.5u
xtrima0r0   in   ta0r     cap_cmim w=1.5u l=1.5u
xtrima1l0   ip     ta1l   cap_cmim w=1.5u l=1.5u
xtrima1r0   in   ta1r     cap_cmim w=1.5u l=1.5u
xtrima1l1   ip     ta1l   cap_cmim w=1.5u l=1.5u
xtrima1r1   in   ta1r     cap_cmim w=1.5u l=1.5u
xtrima2l0   ip     ta2l   cap_cmim w=1.5u l=1.5u
xtrima2r0   in   ta2r     cap_cmim w=1.5u l=1.5u
xtrima2l1   ip     ta2l   cap_cmim w=1.5u l=1.5u
xtrima2r1   in   ta2r     cap_cmim w=1.5u l=1.5u
xtrima2l2   ip     ta2l   cap_cmim w=1.5u l=1.5u
xtrima2r2   in   ta2r     cap_cmim w=1.5u l=1.5u
xtrima2l3   ip     ta2l   cap_cmim w=1.5u l=1.5u
xtrima2r3   in   ta2r     cap_cmim w=1.5u l=1.5u
xtrima3l0   ip     ta3l   cap_cmim w=1.5u l=1.5u
xtrima3r0   in   ta3r     cap_cmim w=1.5u l=1.5u
xtrima3l1   ip     ta3l   cap_cmim w=1.5u l=1.5u
xtrima3r1   in   ta3r     cap_cmim w=1.5u l=1.5u
xtrima3l2   ip     ta3l   cap_cmim w=1.5u l=1.5u
xtrima3r2   in   ta3r     cap_cmim w=1.5u l=1.5u
xtrima3l3   ip     ta3l   cap_cmim w=1.5u l=1.5u
xtrima3r3   in   ta3r     cap_cmim w=1.5u l=1.5u
xtrima3l4   ip     ta3l   cap_cmim w=1.5u l=1.5u
xtrima3r4   in   ta3r     cap_cmim w=1.5u l=1.5u
xtrima3l5   ip     ta3l   cap_cmim w=1.5u l=1.5u
xtrima3r5   in   ta3r     cap_cmim w=1.5u l=1.5u
xtrima3l6   ip     ta3l   cap_cmim w=1.5u l=1.5u
xtrima3r6   in   ta3r     cap_cmim w=1.5u l=1.5u
xtrima3l7   ip     ta3l   cap_cmim w=1.5u l=1.5u
xtrima3r7   in   ta3r     cap_cmim w=1.5u l=1.5u
xtrima4l0   ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r0   in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l1   ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r1   in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l2   ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r2   in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l3   ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r3   in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l4   ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r4   in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l5   ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r5   in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l6   ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r6   in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l7   ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r7   in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l8   ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r8   in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l9   ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r9   in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l10  ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r10  in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l11  ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r11  in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l12  ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r12  in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l13  ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r13  in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l14  ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r14  in   ta4r     cap_cmim w=1.5u l=1.5u
xtrima4l15  ip     ta4l   cap_cmim w=1.5u l=1.5u
xtrima4r15  in   ta4r     cap_cmim w=1.5u l=1.5u

xtrimb0l0   qp     tb0l   cap_cmim w=1.5u l=1.5u
xtrimb0r0   qn   tb0r     cap_cmim w=1.5u l=1.5u
xtrimb1l0   qp     tb1l   cap_cmim w=1.5u l=1.5u
xtrimb1r0   qn   tb1r     cap_cmim w=1.5u l=1.5u
xtrimb1l1   qp     tb1l   cap_cmim w=1.5u l=1.5u
xtrimb1r1   qn   tb1r     cap_cmim w=1.5u l=1.5u
xtrimb2l0   qp     tb2l   cap_cmim w=1.5u l=1.5u
xtrimb2r0   qn   tb2r     cap_cmim w=1.5u l=1.5u
xtrimb2l1   qp     tb2l   cap_cmim w=1.5u l=1.5u
xtrimb2r1   qn   tb2r     cap_cmim w=1.5u l=1.5u
xtrimb2l2   qp     tb2l   cap_cmim w=1.5u l=1.5u
xtrimb2r2   qn   tb2r     cap_cmim w=1.5u l=1.5u
xtrimb2l3   qp     tb2l   cap_cmim w=1.5u l=1.5u
xtrimb2r3   qn   tb2r     cap_cmim w=1.5u l=1.5u
xtrimb3l0   qp     tb3l   cap_cmim w=1.5u l=1.5u
xtrimb3r0   qn   tb3r     cap_cmim w=1.5u l=1.5u
xtrimb3l1   qp     tb3l   cap_cmim w=1.5u l=1.5u
xtrimb3r1   qn   tb3r     cap_cmim w=1.5u l=1.5u
xtrimb3l2   qp     tb3l   cap_cmim w=1.5u l=1.5u
xtrimb3r2   qn   tb3r     cap_cmim w=1.5u l=1.5u
xtrimb3l3   qp     tb3l   cap_cmim w=1.5u l=1.5u
xtrimb3r3   qn   tb3r     cap_cmim w=1.5u l=1.5u
xtrimb3l4   qp     tb3l   cap_cmim w=1.5u l=1.5u
xtrimb3r4   qn   tb3r     cap_cmim w=1.5u l=1.5u
xtrimb3l5   qp     tb3l   cap_cmim w=1.5u l=1.5u
xtrimb3r5   qn   tb3r     cap_cmim w=1.5u l=1.5u
xtrimb3l6   qp     tb3l   cap_cmim w=1.5u l=1.5u
xtrimb3r6   qn   tb3r     cap_cmim w=1.5u l=1.5u
xtrimb3l7   qp     tb3l   cap_cmim w=1.5u l=1.5u
xtrimb3r7   qn   tb3r     cap_cmim w=1.5u l=1.5u
xtrimb4l0   qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r0   qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l1   qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r1   qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l2   qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r2   qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l3   qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r3   qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l4   qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r4   qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l5   qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r5   qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l6   qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r6   qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l7   qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r7   qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l8   qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r8   qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l9   qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r9   qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l10  qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r10  qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l11  qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r11  qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l12  qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r12  qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l13  qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r13  qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l14  qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r14  qn   tb4r     cap_cmim w=1.5u l=1.5u
xtrimb4l15  qp     tb4l   cap_cmim w=1.5u l=1.5u
xtrimb4r15  qn   tb4r     cap_cmim w=1.5u l=1.5u

.ends ricq_qvco_core
