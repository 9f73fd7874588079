.. ==============================================================================
.. design_notes.rst    design of the ricq blocks, loop, model and logic
.. ==============================================================================

ricq design notes
=================

1. First cut
------------

Every leaf of the plan is a hand-written subcircuit in ``circuits/`` on
sg13_lv devices, rppd and cap_cmim, sized at the typical corner (tt, 27 C,
1.2 V). The loop was first closed with every block behavioural
(``benches/behavioural/``, never part of the IP) and then run with every
block on transistors. Figures below are schematic simulations at tt unless a
line says otherwise, and each names the command that made it. Block bench
outputs are kept in ``doc/results/`` by ``make bench-NAME``.

The device count of the top level, counted from the subcircuit files of
circuits/ as they stand (one line a device, fingers in one line), is given
in the following table.

=================  =====  =====  =====  ========
Cell               PSP    rppd   MIM    Copies
=================  =====  =====  =====  ========
ricq_refbuf            4      0      0         1
ricq_pfd              24      0      0         1
ricq_cp               19      1      1         1
ricq_lf                0      1      5         1
ricq_bias             12      3      0         1
ricq_qvco_core       132    204    200         1
ricq_buf               3      6      3         2
ricq_div2_cml         14      8      3         4
ricq_cml2cmos          6      1      2         1
ricq_div2_tspc         9      0      0         2
ricq_iqdet            34     12      7         1
ricq_comp             45      6      0         1
=================  =====  =====  =====  ========

Six of the QVCO's PSP devices are the varactors (plain sg13_lv_nmos,
rfmode=0), three a core. The fourth copy of ricq_div2_cml is the dummy
load on the Q buffer.

1.1 Block benches
~~~~~~~~~~~~~~~~~

The main figures of each block bench at tt are given in the following
table. The full outputs are in ``doc/results/``.

==============  =================================================  ====================
Block           Figures at tt (schematic)                          Command
==============  =================================================  ====================
QVCO            5.974 to 6.890 GHz over bands 0 to 15, smallest    ``make bench-qvco``
                overlap 0.46 step, steps 0.65 to 1.17 %, 191
                MHz/V at 6.4 GHz, trim -0.39 deg a code
Divider         32.00 at 5.97, 6.53 and 6.86 GHz, 2.87 mA, first   ``make bench-divider``
                stage divides up to 10.0 GHz
Bias            vbn_cml 0.564 V, vvar 1.102 V, vmid 0.600 V,       ``make bench-bias``
                ibias_cp 39.9 uA, settled in 38 ns, 185 uA
Buffers         0.397 V swing, duty 50.00 %, I to Q 90.00 deg,     ``make bench-buf``
                16.9 fF input, 4.71 mA for two
I/Q detector    4.34 mV/deg, -0.001 mV at 90 deg, settles in       ``make bench-iqdet``
                20 ns, 0.55 mA
Comparator      no wrong decision at 0.5 and 2 mV either way and   ``make bench-comp``
                with either swap, resolves in 480 ps
PFD             up and dn widths balance 98 ps after ref_in (63.7   ``make bench-pfd``
                ps of it the reference buffer), gain 1.006 ps/ps,
                reset delay 124 ps, net charge with the pump
                -5.8 to -10.5 ps x Icp over 0.35 to 0.85 V
Pump, filter    UP 300 to 315 uA, DN 302 to 319 uA, worst          ``make bench-cp``
                mismatch -6.1 % at 0.9 V and 4.2 % at 0.3 V,
                preset holds 0.6004 V, filter 10.0 kOhm, 56.05
                pF and 1.103 pF
==============  =================================================  ====================

2. Oscillator
-------------

2.1 Topology
~~~~~~~~~~~~

Each core is a complementary cross-coupled pair with no head or tail source.
Every NMOS source has its own self-switched transistor to vss, gated by the
drain of that NMOS, its own 300 fF coupling capacitor to the other core
(core A to qp and qn, core B to in and ip), and a 40 um NMOS with its gate at
vdd (xda1, xda2, xdb1, xdb2) that returns the source to vss at DC. While the
self-switched transistor is off, the NMOS source takes its swing from the
coupling capacitor, which feeds the other tank, so the two cores bias each
other as in "A X-Band Capacitor-Coupled QVCO Using Sinusoidal Current Bias
Technique", Section II. The pairs are 120 um (PMOS) and 60 um (NMOS) at
0.13 um.

The coils are pi models of 0.885 nH with a port Q of 10 at 6.4 GHz. The tank
holds a 4-bit bank of unit cells (a 4.5 um MIM on each side of a 10 um,
two-finger switch, with its own pair of 52 kOhm bias resistors), repeated 2^k
times for bit k, a 5-bit trim of 1.5 um unit MIMs on 2 um switches (t units on
core A and 31 - t on core B), and three floating varactor sections of 5.1 um
by 0.5 um behind 350 fF MIMs, whose gates sit at vvar and two ladder steps
below it and whose channels sit at vctrl. The varactors are the plain
sg13_lv_nmos (rfmode=0).

2.2 Quadrature order
~~~~~~~~~~~~~~~~~~~~

The wiring of the coupling capacitors sets the order. For Q lagging I, the
current through the capacitor from an NMOS source to the other core flows
out of the source exactly while that NMOS conducts. For Q leading I it would
flow into the source, which the NMOS cannot take, so the cores starve. In a
run of the prototype core in which bench currents forced Q to lead I
(-90 deg) for 4 ns, the amplitude collapsed within 2 ns of the release and
the oscillation restarted at +90.0 deg. On the full top level the qvco bench
(``make bench-qvco``) forced Q to -91.4 deg for 4 ns, and 15 ns after the
force had faded Q sat at +89.1 deg, as it does when forced the right way.

3. Design failures
------------------

3.1 Oscillator
~~~~~~~~~~~~~~

- The first core (20 um NMOS, 40 um PMOS, 0.5 nH coil) did not start. The
  NMOS sources were degenerated by the self-switched transistors, and the
  small coil left a 200 Ohm tank that the pair could not overcome. The pairs
  were widened to 30 and 60 um and the coil raised to 0.8 nH, and then to
  1.0 nH for the band plan.
- The first band plan ran from 6.88 to 8.69 GHz, with a bank ratio of 1.26
  against the 1.15 needed and a gain of 580 MHz/V in the lowest band. The
  core's own capacitance was 0.42 pF, more than planned. The coil went to
  1.0 nH, a 114 fF pad was added, the bank unit shrank from 4.5 to 3.9 um and
  the varactor from 6 to 2.6 um.
- The bank first raised its capacitance with the code, so band 0 was the
  highest band. The specification's band 0 is the lowest. The switches now
  take the inverted code, so a bit of 1 removes its capacitors.
- The varactor feed resistors were first 50 kOhm, a 12 ns pole with the
  varactor node. They are 20 kOhm now (5 ns, a pole far above the loop).

Start-up at ss and 1.14 V
"""""""""""""""""""""""""

The first core did not start at ss and 1.14 V. At its operating point at
125 C each branch carried 0.31 mA, and the self-switched transistor, 69 mV
from drain to source with 0.16 V of gate overdrive, had a gate
transconductance of 2.65 mS against a channel conductance of 2.94 mS. Its gate
is the tank node on the same side, so a swing that raises the NMOS current
also raises its source. A small-signal estimate from these values gives the
NMOS branch about 0.16 mS of negative conductance per tank node beside 3.5 mS
from the PMOS, against about 5 mS of coil loss. At -40 C each branch carried 0.08 mA, and the self-switched
transistor was in weak inversion, where its gate transconductance exceeds its
channel conductance and the NMOS branch adds loss. A wider self-switched
transistor (90 um) alone made it worse, because the NMOS source then sits at a
resistance close to the coupling capacitor's reactance (62 Ohm at 400 fF), and
the coupling path becomes a loss on the other tank.

The fix keeps the technique and adds a DC path: an always-on 40 um NMOS from
each NMOS source to vss (16 Ohm, its gate at vdd and off the tank), with the
pairs doubled to 120 um and 60 um and the coupling capacitors cut from 400 to
300 fF. At ss, -40 C and 1.14 V each branch now carries 0.26 mA with its
source 4 mV above vss, and the NMOS and PMOS give 4.7 and 5.3 mS per node.
The signed-off bench reaches 90 % of the settled amplitude 1.3, 2.3 and
0.8 ns after a 1 mV kick at tt, ss and ff, and 7.1 ns at ss, -40 C and
1.14 V and 1.0 ns at ff, 125 C and 1.14 V.

The attempts, all at band 8 and mid control with nominal models, were the
following. At ss and 125 C, 12 ns after a kick, PMOS pairs of 120 um or
coupling capacitors of 100 to 200 fF made the first core grow, but at ss and -40 C
none of six sizings without a DC path (PMOS up to 160 um, NMOS up to 60 um,
self-switched transistor up to 90 um, coupling 200 to 400 fF) rose above
7 mV. A resistive DC path of 120 or 250 Ohm (rppd) decayed at -40 C, because
it loads the coupling capacitor like the wide switch. With the always-on NMOS
the core started at -40 C for PMOS pairs of 120 um or more and NMOS pairs of
60 um, with coupling capacitors of 200 to 400 fF, but not for PMOS pairs of
60 or 90 um with NMOS pairs of 30 um.

Core current
""""""""""""

The two cores draw 8.46 mA at tt while oscillating (5.31 mA at the operating
point), against 6.0 mA in the budget, 7.44 mA at ss and 10.07 mA at ff. The
swing is limited by the supply (1.28 V differential peak at tt), so the extra
gm needed at ss and -40 C only adds current at tt. Coupling capacitors of
200 fF gave 7.8 mA and PMOS pairs of 90 um gave 8.0 mA at tt, but the first
would weaken the coupling further (see the trim step below) and the second
took about 12 ns to reach full swing at ss and -40 C. Added to the other
blocks' budgets this gives about 20 mA (24 mW) at tt, an estimate from the
budget table, inside the 36 mW limit.

Band plan
"""""""""

The first bank took 7 and 8 units of one wide switch per bit, and the step
from band 7 to 8 was 1.17 % against 0.65 to 0.9 % elsewhere. A switch with
more fingers shares more of its diffusions, so the 80 um switch of bit 3 had
less junction per micron than the 10 um switch of bit 0, and opening it
removed more than eight units of capacitance. Every bit is now 2^k copies of
one unit cell, and the steps rise smoothly with frequency (0.73 to 0.91 % at
tt). The larger pairs added about 90 fF of differential capacitance, judged
from the frequency shift, so the
pad capacitor was removed, the coil went from 1.0 to 0.885 nH at the same Q,
the unit grew from 3.9 to 4.5 um and the varactor sections from 2.6 to 5.1 um.
The tt bank now covers 5.972 to 6.856 GHz with a span of at least 1.98 steps
over the control window. The gain of band 8 at mid-window is 176.6, 189.0 and
167.4 MHz/V at tt, ss and ff, so it is 10 % above the nominal 160 MHz/V at tt
and 18 % above it at ss, outside the 15 % that the plan allows. The smaller
varactor of the previous attempt (4.4 um) gave 153.6 MHz/V over the window at
tt but a span of only 1.70 steps, and the span was kept.

Varactor model at ff
""""""""""""""""""""

With the RF variant of sg13_lv_nmos (rfmode=1) as varactor, band 15 at ff and
vctrl 0.96 V stopped on a time step too small at the tank node about 0.66 ns
into the run, once the swing reached 1.37 V differential peak. A tighter
reltol (5e-4 or 1e-4) or trtol of 1 let it through at two to four times the
CPU time, which the signed-off bench cannot spend. The plain device
(rfmode=0) runs through at the usual cost. ngspice can also end such a run
without an error status, so every QVCO run now checks that its waveform
reaches the stop time.

Kick size
"""""""""

The first bench kicked the tank with an initial condition across it. The coil
is a short at DC, so an initial 1 mV across a 3.5 Ohm coil also sets 0.28 mA
in it, which holds ten times the energy of the voltage and acts as a kick of
about 10 mV. The kick is now a 20 ps current pulse from the bench, scaled at
each corner by a 0.1 ns run so that the differential voltage at its end is
1.000 mV, and the bench prints it.

Quadrature trim step
""""""""""""""""""""

The trim sweep (band 8, mid control, ``make bench-qvco``) moves the delay of
Q after I at the tanks from 120.9 deg at code 0 to 59.0 deg at code 31 at tt,
a slope of -2.02 deg a code (-2.05 at ss), where the first core gave
-0.39 deg a code and the plan asks for 0.6 deg or less. Code 16 sits at
86.5 deg. The coupling capacitors are a quarter smaller, and the always-on
device (16 Ohm, against the 83 Ohm reactance of a 300 fF capacitor) returns
most of the coupling current to vss, which the NMOS source used to take, so
the slope suggests a coupling about five times weaker. This is not mended
yet. Three attempts, each a trim slope from codes 8 and 24 at tt and a start
from 1 mV at ss, -40 C and 1.14 V (nominal models, band 8, mid control), show
the trade against start-up. The final core gives -2.09 deg a code between
those codes and starts in 7.1 ns.

==========================  ================  ==============================
Change                      Trim slope (tt)   Start at ss, -40 C, 1.14 V
==========================  ================  ==============================
DC path 10 um               -1.35 deg/code    not settled by 20 ns
Coupling 400 fF             -1.56 deg/code    17.3 ns
Both                        -0.93 deg/code    no start (65 uV at 20 to 30 ns)
==========================  ================  ==============================

Holding the start-up margin with a stronger coupling needs a DC path that is
stiff at DC and light at 6.4 GHz, which neither a resistor nor an always-on
device gives.

With the trim built from units (section 3.6) the slope from code 12 to 20
at tt (band 8, mid control, at the tanks) is -1.48 deg a code on the
schematic and -0.90 deg a code on the extracted core. The extracted core's
wiring puts about 9 fF on each unit's upper plate, so a unit swings 0.84 to
0.96 fF between its states there against 1.80 fF on the schematic.

3.2 Divider
~~~~~~~~~~~

- The first CML latches did not regenerate. With 0.4 V swing, 800 Ohm loads
  and 4 um pairs the loop gain was about 1.3 and the tail sat at 0.21 V. The
  loads went to 1.4 kOhm (0.6 V settled swing) and the pairs to 6 um, and
  the stage divides from 5.5 to 10.0 GHz (``make bench-divider``).
- The clock pair biased at 0.75 V starved the tail. The clock is AC-coupled
  and re-biased to 0.9 V.
- A perfectly symmetric stage sat metastable for 2 ns after the operating
  point, and once never started. One master load is 3 % longer, and the
  first stage now starts within 0.4 ns.
- Slow settling of the coupling networks made the first feedback cycles up
  to 13 ps short. The converter's feedback resistor went to 25 kOhm and the
  bias decoupling to 54 fF.
- At ss (1.14 V, 125 C) the loop did not lock, because the second and third
  CML stages ran free. They were copies of the first stage, sized to divide
  6.4 GHz, and at ss they oscillated on their own at about 2.8 and 3.5 GHz
  instead of following 3.2 and 1.6 GHz clocks. The first stage still divided
  there, but at 6.86 GHz its output fell to 0.43 V peak to peak
  differential, because the bias reference drops from 99.9 to 82.6 uA and
  the tails from 433 to 316 uA, and that output also carried a clock pair as
  wide as its own. Each later stage now takes a parameter ratio (2 and 4),
  and runs 1/ratio of the tail current into loads ratio times larger, with
  clock pairs 1/ratio as wide. The swing is kept, gm R rises with ratio, the
  stage's own oscillation falls to match its clock and it loads the stage
  before it less. The chain counts 32 from 5.97 to 6.86 GHz at tt, ss, ff and
  at the four crossings, the first stage divides to 9.0 GHz or more at every
  one of them, and the divider draws 1.70 mA at tt instead of 2.87 mA
  (``make corner-divider-CORNER``, ``make divider-crossings``). The bias
  block was left as it is, so vbn_cml and the buffer and detector tails did
  not move.
- fb rose in 65 ps at tt and 88 ps at ss into the PFD, against about 35 ps
  for ref, which put several picoseconds of the lock offset into the PFD's
  answer to fb. The last TSPC stage's output devices are twice as wide now,
  and fb rises in 51.9 ps at tt, 70.3 ps at ss and 40.0 ps at ff
  (10 to 90 %, divider bench).

3.3 Detector, pump and bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- A reset path through a slow NOR gave 710 ps pulses, and reset stacks in
  mirror order made the two sides reset 46 ps apart. The reset moved into
  per-side NMOS stacks with the same gate order on both sides.
- The PFD's dynamic node floated to 0.8 V at the operating point, and a reset
  that came with ref already low left it half-way. A keeper driven by the
  output holds it, and a second keeper finishes the reset.
- With transmission gates on both output pairs the slow up_b edge pushed the
  pump's UP source out of saturation (net charge -80 ps x Icp at equal
  widths). up_b then came from a second inverter.
- The first transistor loop locked 20.8 ps early (feedback ahead of the
  reference), against the 20 ps limit. The PFD had been sized for 10 fF on
  each output, but the pump's switches present 45 fF on up and up_b and
  20 fF on dn and dn_b. The dummy switch opened before the vctrl switch
  closed, the UP source charged its own node by up to 0.18 V, and that
  charge then went into vctrl (+16.8 ps x Icp net at equal arrival at
  0.5 V). Now the vctrl switch gate of each pair (up_b, dn) is driven first
  and strongly, and its partner follows through one weak inverter, so on
  both edges the vctrl switch changes first. Net charge at equal arrival
  is now +2.8, -1.7, -1.1 and -4.2 ps x Icp at vctrl 0.35, 0.5, 0.6 and
  0.85 V (``make bench-pfd``), and the loop locks 5.2 ps early.
- Switching both pairs make-before-break joined the dummy to vctrl through
  about 300 Ohm, and a 10 mV dummy offset then gave +19 ps x Icp. Not used.
- The dummy follower sat 49 mV above vctrl at 0.35 V, because the idle
  mismatch of the two sources flows into it, and each millivolt moves about
  0.1 fC into vctrl at a change-over. Its output branch is three times wider
  and its tail 2.0 kOhm, for +26 and -15 mV at the window ends.
- PMOS fingers above about 15 um fell outside the PSP model (a 240 um PMOS
  in 4 fingers carried 16 uA where 12 fingers carried 300 uA). Every finger
  of the PFD and pump stays at 10 um or less.
- With preset high the pump still passed 78 fC a pulse to vctrl and vmid. A
  series PMOS now opens the UP source and an NMOS grounds the DN mirror gate
  in preset, so under 0.6 fC a pulse gets through (``make bench-cp``). The
  currents are stopped rather than steered into the dummy, and the DN
  mirror takes 82 ns to recover after release.
- Short-channel pump mirrors gave 15 to 20 % UP/DN spread over the window.
  UP is now l = 1 um and DN l = 4 um, for about 5 % at the window ends and
  under 2 % between 0.45 and 0.75 V (``make bench-cp``).
- The DN mirror's reference branch took 40 uA and its noise reached the
  output multiplied by 8, so it gave 28 % of the pump's folded noise at
  ss. It takes 80 uA now (subsection 17.5).
- The bias start-up device, gated from vmid, took 350 ns to start the core.
  It is gated from the divider foot and starts the core in 25 to 38 ns.
- vvar came out at 0.86 V because its feed PMOS ran in triode. It is 36 um
  wide now, for 1.10 V.
- With en low the bias generator drew under 25 nA, but the pump's dummy
  follower kept drawing 118 uA at ss and 143 uA at ff through its resistor
  tail. The tail now returns through an NMOS switch gated by a node (alive)
  that a 10 uA copy of the pump reference pulls up against a 2 uA pull-down.
  With the bias disabled the reference dies and alive falls to vss. The bias
  and the pump together draw 57 nA at tt, 786 nA at ss and 14 nA at ff with
  en low (``make corner-bias-CORNER``).

3.4 Buffers and comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~

- The buffer tail sat at 0.17 V with the pair gates at 0.95 V. The gate bias
  is 1.0 V now.
- The detector output at 0.8 V starved the comparator's NMOS swap switches.
  A divider in the filter moves it to 0.6 V.
- The comparator's decisions alternated at 0.5 mV with swap high, because
  the hold latch loaded the two StrongARM outputs by its state. Minimum
  set and reset devices and 4 um swap switches cut the effect to 0.17 mV.

3.5 Loop bench
~~~~~~~~~~~~~~

- The behavioural oscillator's phase integrator had no DC path, so the
  operating point failed. Its current is zero at the operating point now.
- In the first behavioural lock run the divider's start-up edge set DN with
  no reference edge to clear it. DN held for 4.7 ns, which pushed vctrl
  far off and the loop slipped cycles. The bench now holds vctrl at its
  start value, with the reference running, until 1 ns before the edge that
  carries the 250 ps error, so the detector leaves its start-up state before
  the loop is let go.
- The start offset came out 25 ps short, because the reference path (source
  edge and buffer) adds delay. The held run measures that path (88 ps on
  transistors) and the reference is placed by it.
- The transistor PFD powers up with DN set, because the TSPC output sits at
  0.85 V at the operating point. The first reference edge only cleared it,
  so every later edge was paired one period off and vctrl fell to 0.24 V in
  the first 6 ns. The bench now reads the detector's flags at the operating
  point and puts one clearing reference edge at 0.1 ns where they need it.
  The first transistor lock run (20.8 ps early) started this way.
- At ff the held run saw the divider give one fb edge at 1.20 ns while it
  started, after the power-up DN. A clearing edge at 0.1 ns was cleared
  again by it, the next reference edge had to sit one period before the
  start edge, and no train was found, so the bench stopped without a
  figure. The clearing edge may now also sit 0.3 ns after any feedback edge
  before the release (1.50 ns at ff).

3.6 Quadrature detector, comparator and trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector is chopped once per comparator decision. Each XOR cell has a
second lower pair with crossed drains on the same tail, and det_chop selects
one pair through series switches. Transmission gates between the
level-shift divider and the output capacitor invert the output at the same
time. They carry no DC current, so their mismatch adds no offset. The signal
keeps its sign, while the offset of the quad devices, loads and divider
changes sign with det_chop. The logic drives det_chop at the level of
comp_swap, so the straight search stops where the detector reads minus the
sum of the detector and comparator offsets and the swapped search where it
reads plus that sum. The mean of the two codes cancels both offsets.

- The detector's own offset reached 4.1 deg at tt and 5.3 deg at ss on 8
  seeds, with ideal quadrature through the buffer's 167 Ohm load. With the
  chop the mean of both levels leaves at most 0.62 mV (0.19 deg) at tt and
  0.50 mV (0.22 deg) at ss.
- The first filter (0.3 pF across the sum nodes, 0.25 pF behind 7.5 kOhm)
  settled in 20.3 ns, and in 25.9 ns with the output gates. Ten decisions
  at that spacing cost about 23 CPU minutes a sample at 8.4 CPU s per
  simulated ns. The two poles are now 0.5 ns (162 fF across the sum nodes)
  and about 0.7 ns (35 fF across the output, with the comparator's gates),
  for 6.3 ns at tt and 8.0 ns at ss.
- The first comparator's offset on 8 seeds at tt was -11.7 to +8.3 mV, from
  ramps up and down. Its input pair, tail and latch have four times the
  area now, for -8.5 to +8.4 mV at tt and -9.0 to +9.9 mV at ss. At the
  2.24 mV/deg of ss that is 4.4 deg against the 2.5 deg the trim allows.
  The swap path adds its own offset. In the iq runs the straight and
  swapped decisions bound two offsets that lie 1 to 10 mV apart.
- The held output of the larger comparator takes up to 1.9 ns to flip, so
  comp_dec is read 2.5 ns after comp_clk rises.
- The trim plates were biased through 52 kOhm rppd. A switch cannot turn
  on until its plates fall through that resistor, so the cores' phase moved
  about 3 ns after a code change. With 10 kOhm it settles within 2 ns.
- The trim is not binary. At tt the phase is 92.19, 91.08, 90.64, 90.50 and
  89.28 deg at codes 8, 12, 14, 15 and 16, so the step from 15 to 16 is
  1.22 deg against 0.14 to 0.28 deg a code for the lower bits. Each bit has
  one pair of plate resistors and one switch whatever its weight, so in the
  off state the resistor or its 4.7 fF of parasitic loads a small bit's
  plates far more than a large bit's. The 10 kOhm bias did not change this.
  Quadrature at tt falls between codes 15 and 16 (15.4 by interpolation).
- On the drawn core the trim was still not binary. Each bit had one switch
  and one pair of plate resistors whatever its weight, and one Metal5 riser
  to its upper capacitor row. In the off state that fixed load (0.95 fF of
  resistor, 1.44 fF of junction for the 2 um switch and 9 to 22 fF of
  wiring a plate) weighed far more on a unit of a small bit than on one of
  the MSB. On the extracted core a tank node saw 3.61 fF a unit with the
  switch on and, off, 2.77 fF a unit for bit 0 but 1.45 fF for bit 4, so
  the MSB moved 38.5 fF and the four lower bits together 27.0 fF. From code
  15 to 16 each tank then moved 11.4 fF, 13.6 times the LSB's 0.84 fF, and
  the quadrature at the tanks moved 7.48 deg against 1.03 to 1.50 deg a code
  elsewhere (4.36 deg on the schematic).
- Each bit is now 2^k copies of one unit (a 2 um switch, two 10 kOhm rppd
  and two 1.5 um cap_cmim), drawn as identical columns. Off, every unit
  presents 2.64 to 2.77 fF (1.81 fF on the schematic). From code 12 to 20
  the steps at the tanks are 0.74 to 1.01 deg on the extracted core and 1.48
  to 1.49 deg on the schematic, and the step from 15 to 16 is the smallest
  of them. A step that turns on bit 0 alone is 1.0 deg and a carry 0.74 to
  0.83 deg, which the small-signal capacitances do not explain
  (doc/results/core_trim_tt.txt, core_trim_units.txt).
- With units, core A's bias line of bit 4 (tn4) feeds 32 resistors and 415
  fF of wiring, and the minimum code inverter took about 3.5 ns to swing it.
  The quadrature settled within 5 % of a step 3.9 ns after the code changed
  (codes 12 to 18 and back, extracted, tt), so the detector was still moving
  by up to 6.3 mV at the decisions, and one sample read its loaded code
  while the phase still swung through 96 deg. Each code inverter now has one
  finger a unit (1 um NMOS and 2 um PMOS a finger). The line swings in about
  0.5 ns and the quadrature settles in 2.05 and 1.81 ns
  (doc/results/core_trim_settle_tt.txt). In the iq runs at tt the residual
  is then at most 1.9 mV after the jumps of 8 to 16 codes and 1.1 mV at the
  last five decisions.
- Core B's bias lines are the trim ports themselves, so the logic that
  drives trim4 charges 32 plates of core B (about 0.4 pF with the wiring)
  as well as the gates. The benches drive the ports through 195 Ohm, and the
  logic's output drivers must swing that load within about 0.5 ns.
- In the oscillator the detector output comes within 1 % of a code step
  (code 16 to 8) 7 ns after the code changes, the trim and the cores taking
  about 2 ns of it. At 7 ns decision spacing with the 52 kOhm bias the
  detector was still 1 to 7 mV from its final value at the decisions.
  Decisions are now 9.5 ns apart at tt, and the residual at every decision
  is under 0.4 mV.
- In the oscillator the chop leaves more than on the detector bench. Fitted
  against the true phase at the buffer outputs, the mean of the two chop
  levels is -2.3 to +4.0 mV (up to 0.9 deg at 4.3 mV/deg) on the 8 seeds
  at tt, against 0.62 mV with ideal inputs. The chop cannot cancel what
  reaches the detector as timing, such as the coupling capacitors and lower
  pairs that differ between the I and Q paths.
- On seed 3 at tt the swapped search ended at code 0 and raised the trim
  failure, because the detector (+10.5 mV) and comparator (about -9 mV)
  offsets together moved its stop beyond the end of the trim. Its loaded
  code still gave -0.07 deg, which is luck and not a trim that converged.

4. Lock at tt
-------------

The transistor loop at tt (``make loop``) starts from band 8 and vctrl
0.472 V, read from a six-point band table of the top level at the same
corner (191 MHz/V there), with the reference 250.0 ps ahead of the feedback.
It settles within 20 ps in 0.13 us. Over the last 20 reference cycles of the
1.0 us run the feedback is 5.2 ps early on average with 0.90 ps peak to
peak, vctrl is 0.504 V, the output 6.40004 GHz, the Q clock 89.2 deg behind
the I clock, and the supply 19.0 mW.

About 2 ps of the 5.2 ps come from the pump at 0.5 V. Most of the rest is
the slow feedback edge: fb rises in 65 to 77 ps against 35 ps for ref, so
the PFD answers fb about 9 ps late. A TSPC output stage twice as wide gave a
58 ps edge and cut the PFD-plus-pump figure with the loop's own drivers from
+7.7 to +3.2 ps x Icp in a trial copy, which has not been taken into the
divider yet.

The same bench was run at the other corners, once each (schematic): at ff
under ``python3 benches/loop_bench.py --corner ff``, and at ss under
``signoff run signoff/ricq.toml``. At ff it starts from band 9 and vctrl
0.718 V (136 MHz/V) and locks 6.1 ps early with 0.93 ps peak to peak,
vctrl 0.767 V, Q 88.5 deg behind I, 26.4 mW, within 20 ps after 0.26 us.
At ss it does not lock, because the divider fails there (section 3.2), so
the specification's all-corner rows lock and lock_hold stay open.

5. Open items
-------------

- The pump's preset stops the UP and DN currents rather than steering them
  into the dummy, which would need an inverted preset and two more devices.
- With en low the pump still leaks 762 nA at ss and 125 C, mostly through
  the follower mirror (xmp_out 444 nA, xmp_diode 145 nA) and the UP mirror
  (106 nA), whose gates sit 0.1 V below vdd. A PMOS that parks ibias at vdd
  removes only the UP share (658 nA), so it was not kept. Parking the
  follower mirror and the DN mirror gate as well would be needed.
- The first loop's CPU time is section 6. The loop bench no longer runs the
  whole loop on transistors (section 7).

6. Loop run time
----------------

The plan allows 25 CPU minutes for the 1.0 us loop run at tt. It takes
4128 CPU s (69 minutes) for the lock run and 4505 s for the whole bench,
with the band table and the held run. Three attempts were made to bring it
down.

1. First cut as it stands: 325 826 time points at the 3.1 ps maximum step,
   3.6 Newton iterations each, and 3.4 to 4.2 ms an iteration, of which
   about 80 % is device evaluation. One PSP evaluation costs 9 to 11 us on
   this machine and an rfmode=1 varactor about four times that. The top
   level has 221 PSP devices, 6 rfmode=1 varactors, 116 rppd and 235 MIMs.
2. Solver settings on a 3 ns window of the same deck: KLU, reltol 3e-3 with
   vntol 1e-5, and abstol 1e-10 with chgtol 1e-13 gave 3.41 to 3.63
   iterations a point against 3.63, and times an iteration within the
   +-30 % spread that two identical runs showed on this machine. None was
   kept.
3. Where the time goes, by swapping blocks for their behavioural models on
   the same window: the QVCO costs 2.4 ms an iteration, the divider chain
   1.3 ms, and the PFD, comparator, detector and reference buffer together
   1.3 ms. Without the TSPC and PFD edges the iterations fall from 3.6 to
   3.15 a point. Holding 25 minutes needs about 1.3 ms an iteration, which
   is about 100 PSP devices. The static code inverters (18) and the dummy
   stage (14) together would save about 15 %.

The limit is out of reach with every planned block on transistors on this
machine and stays on the pending list (loop_cpu) with its best figure of
69 minutes. CI still runs the whole loop, at every corner in parallel.

7. Loop bench in two runs
-------------------------

The whole loop on transistors costs about 70 CPU minutes a simulated
microsecond, so the loop bench (``benches/loop_bench.py``) stands in for the
full lock at every corner with two runs and a time-domain model, all in one
script and all measured at the bench's own corner. The full lock remains a
make target (``make loop-corners CORNER=x``).

7.1 Time-domain model
~~~~~~~~~~~~~~~~~~~~~

``ricq/model/timedomain.py`` follows the loop from one detector event to the
next. Between events the pump current is constant, so the state (vctrl on
C2, the voltage of C1 behind R, the varactor feed node and the feedback's
excess phase) is advanced exactly by the matrix exponential of its linear
equations, and a feedback edge falls where the divided phase reaches the
next whole cycle. A reference edge sets UP, a feedback edge sets DN, and
both clear after the reset delay. With the first loop's block figures
(310 uA, 10 kOhm, 56 pF, 1.1 pF, 191 MHz/V) it gives 125.8 ps after 8
reference cycles and 16.3 ps after 20 from a 250 ps step, and 157.8 and
64.0 ps with a 33.7 mV start error, which are the figures of the linear
calculation in finding T3 of the design review.

The bench gives the model UP and DN currents, R, C1, C2, the oscillator gain
at lock, N and the reset delay, all measured at its corner, and three
further figures. The varactor feed branch is described in section 7.2. The
static offset of the detector and pump is found from a deck of the
reference buffer, PFD, pump and the last TSPC stage at the held lock
vctrl, in which fb is stepped to 30 ps before and after ref and the net
charge into vctrl is taken to zero. The slope of that charge against the
offset, over the mean pump current, is the detector's gain (pfd_gain).
The model carries the part of the static offset that unequal currents do
not explain as lock_offset_s.

7.2 Control node and varactor feed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vctrl reaches the varactor channels through six 20 kOhm feed resistors,
each into a node that carries a 350 fF coupling capacitor and the varactor
behind it. Seen from vctrl this is a branch of about 3.0 to 3.8 kOhm in
series with 2.0 to 2.5 pF, about four times C2 at the node, and the oscillator
follows the voltage behind it rather than vctrl. The loop and model
benches fit the small-signal admittance at vctrl from 1 kHz to 100 MHz to
C2 in parallel with R plus C1 and with the feed branch. The deck holds the
filter, the pump driven idle and the QVCO with its bias. The top level
itself cannot serve, because its operating point has DN set and adds the
DN source's output conductance (38.5 uS at 1 kHz at tt). Above 100 MHz the
six sections, at three gate levels with different capacitance, no longer
act as one branch, so the fit stops there (section 18).

The elements found at vctrl at the 200 MHz lock point are given in the
following table (``make model``, tree 15467b0, doc/results/model_CORNER.txt).

==============  ==========  ==========  ==========  ==========  ==========  ==========================================
Element         tt          ss          ff          ss_bcs      ff_wcs      Made of
==============  ==========  ==========  ==========  ==========  ==========  ==========================================
R (kOhm)        9.01        10.10       8.05        8.26        9.80        filter
C1 (pF)         84.08       92.51       75.66       75.72       92.47       filter
C2 (pF)         0.591       0.626       0.566       0.565       0.571       filter 0.30 pF and the idle pump
Feed R (kOhm)   3.35        3.76        3.07        3.05        3.48        six 20 kOhm feeds
Feed C (pF)     2.29        2.46        2.01        2.07        2.47        six coupling capacitors and varactors
Misfit (%)      0.64        0.79        0.87        1.09        1.00        largest up to 100 MHz
==============  ==========  ==========  ==========  ==========  ==========  ==========================================

7.3 Settling run
~~~~~~~~~~~~~~~~

The reference buffer, PFD, pump, filter, bias and the last TSPC stage are
transistors. The QVCO and the first four divider stages are one testbench
model (``benches/behavioural/loop_vco.sp``) that integrates the excess phase
over 6.4 GHz on a node and draws only the 400 MHz clock. Its clock has the
10 to 90 % rise time measured on ck400 in the transistor run (67.5 ps at
tt) and drives the TSPC stage through 50 Ohm. The model carries the
measured feed branch and the gain counted on the transistor QVCO at its
own lock point. The run starts there with the reference 250 ps ahead and
lasts 1.0 us, with a time step set by the detector and divider edges
(20 ps at most).

7.4 Transistor run
~~~~~~~~~~~~~~~~~~

A held oscillator keeps drifting after it starts. With vctrl held at
0.504 V at tt the counted frequency fell from 6.4063 GHz at 4 ns to
6.4016 GHz at 38 ns, with a time constant of about 28 ns. The transistor
run therefore counts the oscillator over the same ten reference cycles in
which it later steps it. Two held runs 30 mV apart give the gain (over
their first two cycles, where the drift is common to both) and the first
correction (over the whole window), and a third run at the corrected vctrl
must leave a residual under 2 mV. The +30 ps and -30 ps runs then start
from that run's feedback edges at the static offset plus and minus the
step, with vctrl held until 1 ns before the stepped edge. Half their
difference is the step response and half their sum the start drift. The
drift still carries the curvature of the oscillator's own drift over the
window, which the difference cancels.

7.5 Early cycles of the first transistor lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From 250 ps at tt the first transistor lock was at 223 ps after 4 reference
cycles, 180 ps after 8 and 53 ps after 20, against 213, 158 and 63 ps from
its block gains with the 33.7 mV start error. Two causes account for it,
and neither is in the pump.

The varactor feed branch (section 7.2) was not in the calculation. It
delays the oscillator's answer to each pump pulse by about 4 ns, close to a
reference period, and near the crossover it about doubles C2. With it the
model gives 220 ps after 4 cycles from a pure 250 ps step, against 197 ps
without it.

The start error was smaller than 33.7 mV in the first cycles. The band
table's points settled for only 6 ns, while the held oscillator keeps
falling in frequency for tens of nanoseconds (section 7.4). The table read
about 6 MHz high, which is where the 33.7 mV came from, and in the first
cycles of the lock run the oscillator was still above its settled
frequency. With the feed branch the model gives 240, 197 and 67 ps after 4,
8 and 20 cycles for the whole 33.7 mV, and 230, 180 and 39 ps for half of
it, which bracket the 223, 180 and 53 ps seen.

The pump's charge per picosecond in the loop is close to what its bench
gives. The detector and pump deck gives 1.04 times the mean pump current at
tt, and the settling run, with the transistor PFD, pump and filter,
follows the model within 3.95 % of the start error over 1.0 us.

7.6 Results
~~~~~~~~~~~

The loop bench results are given in the following table. Every figure is
a schematic simulation with no mismatch seed, from ``signoff sim
signoff/ricq.toml loop --corner CORNER``. At ss the bench stops before any
run (section 7.8).

=================================  =============  =============  =================
Figure                             tt             ff             Limit
=================================  =============  =============  =================
Settling run: phase_error_ps       -17.52         -14.29         -20 to 20
Settling run: phase_wander_ps      1.32           1.43           at most 10
settling_model_error_pct (model)   3.95           4.98           at most 20
Transistor run: correction_pct     45.96          37.90          at least 20
Model: model_correction_pct        50.24          41.30
model_error_pct (model)            4.28           3.41           at most 20
Transistor run: count_error        0              0              0
Transistor run: iq_phase_deg       89.20          88.51          80 to 100
Transistor run: power_mw           19.03          26.38          at most 36 at tt
settling_offset_ps                 -17.52         -14.29
transistor_offset_ps               -13.39         -8.42
Start drift after 10 cycles (ps)   +0.23          +1.58
Static offset, detector deck (ps)  -7.77          -6.12
Lock vctrl (V)                     0.4888         0.7476
vctrl residual (mV)                +0.37          -0.41          under 2
Gain at lock (MHz/V)               192.3          136.4
UP, DN (uA)                        314.3, 313.3   357.4, 371.9
pfd_gain                           1.042          1.017
CPU (s)                            1384           1402           1500
=================================  =============  =============  =================

transistor_offset_ps is the mean of both step runs over their ten cycles,
which carries the oscillator's own start-up drift (section 7.7). The
settling run is still in its slow tail at 1.0 us (section 7.9), so its
offset is not its settled value.

7.7 Design failures of the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The first transistor steps were placed about zero offset. The loop then
  pulled each run towards its own static offset, and the run with no step
  moved -3.20 ps in ten cycles against the 3 ps allowed, with a vctrl
  residual of 0.37 mV (0.55 ps in ten cycles). The steps now start at the
  static offset measured by the detector and pump deck (-7.77 ps at tt),
  and the run with no step moves +0.37 ps in ten cycles. On the way it
  still dips to -17.2 ps at the fourth cycle and comes back, because the
  held oscillator runs about 10 MHz fast in the first cycle after its
  start and slower later (section 7.4). Its mean over the window is
  corrected, its shape is not, and the step response cancels it.
- The first admittance deck used the top level, whose DN source is on at
  the operating point. Section 7.2 gives the deck used now.
- The pump deck first read UP and DN with the wrong sign, and the bench
  stopped on its own check that both are positive.
- At ss the bench stops in the held runs, because the QVCO does not
  oscillate there (section 7.8). The held counts now refuse a clock that
  swings less than 0.1 V in any reference period, so the bench says so in
  place of asking for an impossible vctrl.
- The first ff run with one ngspice at a time did not finish within the
  25 minute guard of the bench on the loaded machine, although its CPU
  time was within budget. The guard is 40 minutes of wall time now.

7.8 Loop at ss
~~~~~~~~~~~~~~

At ss the loop bench ends without a figure. In a held run of the top level
at ss (band 7, vctrl 0.57 V held, trim 16, reference running, a probe
script in ``build/``, not kept) each block did the following.

==============  ================================================================
Block           At ss, 15 to 25 ns after the start
==============  ================================================================
QVCO            kicked tank rings at 7.5 GHz and dies within 5 ns, then all
                four tank nodes sit at 0.611 V
Buffers         clk_ip and clk_in at 0.995 V, under 1 mV apart
Divider         CML stages run free at 3.1, 3.1 and 3.5 GHz with 90 to 150 mV
                single-ended swing, ck800 and ck400 full swing at 0.96 and
                0.20 GHz, fb at about 100 MHz
Bias            vbn_cml 0.588 V, vvar 1.032 V, vmid 0.561 V, steady
PFD             UP high most of the time, because ref comes twice as often as fb
Supply          8.2 mA at 1.14 V with the oscillator dead
==============  ================================================================

These are the open findings T7 (QVCO start at ss) and T1 (divider at ss).

7.9 Settling run tail
~~~~~~~~~~~~~~~~~~~~~

The settling run undershoots to -44 ps at 0.2 us at tt and returns with the
time constant of R and C1, so at 1.0 us it is still at -17.5 ps, about
10 ps from the static offset of -7.77 ps that the detector and pump deck
gives. The model, which carries that offset, follows the same tail (3.95 %
of the start error at its worst edge). The row's mean over the last 20
cycles is therefore partly the tail, and a corner with a slower tail or a
larger static offset leaves the lock row little margin.

7.10 A halved C1 and model_agreement_settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A copy with C1 halved cannot fail model_agreement_settling. The model takes
C1 from the admittance at vctrl of the same netlist, so it follows the
fault: the recorded copy read 28.03 pF and agreed within 4.19 % at tt
(``make loop-checks``). Even against the planned 56 pF, the model's largest gap over 1.0 us
from 250 ps is 7.8 % of the start error at tt (an undershoot of 53 ps
against 34 ps, from the model alone). A halved C1 shows in the model's
bandwidth and peaking rows instead.

8. Phase-domain model
---------------------

The model in ``ricq/model/`` is a linear phase-domain loop. The detector
and pump deliver the measured charge per second of offset, divided by 2 pi
per radian. The control node is R in series with C1, C2, and the QVCO's
varactor feed branch, a resistor in series with a capacitor, all in
parallel and fitted to the admittance at vctrl at each lock point (section
7.2). The oscillator is Kvco/s on the voltage of the branch's capacitor,
and the divider 1/N. The detector samples once a
reference period, which is taken as half a period of delay, and the
measured divider delay is added to it. Bandwidth is the highest -3 dB
frequency of the closed loop and peaking its maximum. Phase noise is
summed by source (oscillator, pump, reference buffer, divider and the
filter resistor) through the closed-loop and error transfers, and jitter is
integrated from 10 kHz to 100 MHz. The reference spur is the narrow-band FM
sideband of the ripple behind the feed at the reference frequency, times
the oscillator gain at the locked vctrl.

The ``model`` bench measures everything the model takes at its own corner.
The band table comes from a bank fit of 1/f^2 over bands 0, 1, 2, 4, 8 and
15 at vmid, and the bands that the sequencer's search would choose for 196,
200 and 204 MHz are measured at 0.30 V, vmid and VDD - 0.30 V. A quadratic
through those three points gives the locked vctrl and the gain there. The
same table is measured at the other end of the temperature range for the
drift case (125 C for tt and ff, -40 C for ss).

The oscillator's noise is estimated from its impulse sensitivity and from
``.noise`` at twelve frozen points of its cycle. Twenty kicks of 10 fC
(12 ps triangles between ip and in, about 1 % of the tank charge swing,
alternating in sign) step through the cycle by 1/16 of a period in one
transient. All rising crossings are fitted at once with a fourth-order
drift and one time step for each kick. The tank nodes are held by
sources at each frozen point, and the coupling nodes are held through 1 H.
The noise at the carrier is weighted by the ISF squared, and the excess at
each offset by the ISF mean. The pump's on-state noise is folded through
its switching window, and the reference buffer's and converter's edge
noise is referred to their inputs and divided by the input slew.

8.1 Measurement failures met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A start of 1.0 V and 0.2 V on the I tank stopped ngspice with "timestep too
small" within 100 ps on band 10 at vctrl 0.3 V at tt. A start of 0.9 V and
0.3 V did the same on band 15 at tt, and on band 8 at ff so did 0.8 V and
0.4 V. The cause is numerical, at the release of the initial condition. A
stopped run is repeated from the next smaller of four starts (0.6, 0.4, 0.2
and 0.1 V differential). At ff the tank reaches its amplitude within 1 ns
even from 0.1 V, and the frequency after 2.5 ns moves by about 1 MHz with
the start.

The detector and pump run stopped with "timestep too small" on the sense
source in series with the filter at a 2 ps maximum step. It runs at 1 ps,
as the PFD bench does, for 40 to 60 CPU s.

The ripple was first read from vctrl over one cycle at each offset. The
filter's time constant with C2 (10.8 ns) spans two reference periods, so
the waveform carried the earlier offsets and did not return to its start
(0.8 mV short over 5 ns). The pump current at the balance offset, taken
through the measured filter impedance, gives the ripple instead.

The edge noise of the reference buffer and converter was first taken at
their outputs, frozen at the trip point, over the output slew. The static
gain of the chain at its trip point exceeds the gain an edge sees, so this
gave 0.97 ps and 2.46 ps per edge. Referred to the input and divided by the
input slew it gives 29 fs and 220 fs. The converter is AC-coupled, so its
low-frequency noise is referred through its gain at 800 MHz.

The first ISF read each kick from two straight lines, through the
crossings before it and after its recovery. The tank frequency still
drifts after 2.5 ns (6.3996 GHz then, 6.3960 GHz after 6 ns at the tt lock
point), and the two lines read that drift as a phase step of about 2 mrad
after every kick. With 10 fC kicks the ISF mean came out at 0.214 rad/pC
and with 5 fC at 0.425 rad/pC, which showed the error. The tank also ran
8 MHz below the planned 6.4 GHz during the run, so steps of 1/20 of a
period covered only 0.8 of a cycle. The kicks now alternate in sign, step
by 1/16, and are fitted together with the drift. 10 fC and 5 fC kicks
then give an ISF rms of 0.641 and 0.649 rad/pC and a mean of -0.002 and
0.002 rad/pC. The false mean had weighted the devices' flicker noise into
the oscillator, which read -109.4 dBc/Hz at 1 MHz and now reads -115.5.

The first tank noise runs showed 4e-21 A^2/Hz from 10 MHz down. That is
4kT over the 3.97 Ohm coil resistance, a loop current through the held tank
nodes that never reaches the devices. The slow noise is now taken from a
second run without the coils. With the first ISF the free-running noise
at 1 MHz moved from -107.8 to -109.4 dBc/Hz.

The pump's on-state noise was first scaled by its duty (0.032). That is
right for white noise but overstates slow noise by the inverse of the
duty, and the pump then gave 0.24 ps of the 0.27 ps jitter at tt. Folded
through the window it gives 0.08 ps of 0.14 ps.

8.2 Findings for the blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the oscillator gain at the locked vctrl is 159 MHz/V at 196 MHz and
189.6 MHz/V at 200 MHz, a spread of 19 %, against the plan's 15 % over the
window. The loop budget Icp x R x Kvco is 0.98 to 1.16 of nominal, inside
0.65 to 1.35. The 200 MHz lock sits at 0.435 V, below vmid, on band 8. At
ff the gain is 122.9 to 150.1 MHz/V and the budget 0.78 to 0.95, with
1.14 dB of peaking at 196 MHz.

9. Sequencer logic
------------------

The sequencer (``rtl/ricq_logic.sv``) runs on the reference divided by
two. After reset it raises ``en`` and ``preset`` together and waits 1 us,
which brings the bias currents back but not vmid, vvar and vctrl, which are
still charging a discharged filter through preset (datasheet, section 7.1).
It then runs a binary search on the band code with vctrl tied to vmid, comparing the count of both fb edges
in 400 reference cycles with 800. Frequency rises with the band code, so a
slow count keeps the trial bit. A fifth window measures the neighbour of the
last trial, and the nearer of the two codes is taken. A search that ends at
code 0 or 15 fails only if its error exceeds the band reach (``BAND`` bits
19 to 16, reset value 4 counts, 0.7 of a 0.8 % step). The preset is then
released and lock is declared after two consecutive windows of 256
reference cycles within one count of 512. The windows continue without a
gap, and their errors are summed, so a slip of four counts raises loss of
lock. Two interleaved successive-approximation searches on the trim code
follow, one on straight and one on swapped comparator decisions, and the
mean of their codes is loaded. The swapped search also chops the detector,
so the mean cancels the detector's offset as well as the comparator's. With
``CTRL.chop`` set, four searches run instead (straight and swapped, each
with and without ``det_chop``) and the mean of four is loaded. A search
that ends at code 0 or 31 has not converged. It raises the trim failure,
the mean is loaded all the same, and every search code stays readable in
``SEARCH`` (section 14.4).

9.1 Ports
~~~~~~~~~

The ports of ``ricq_logic`` are listed in the following table.

=============  =====  =====  ===================================================
Port           Dir    Width  Function
=============  =====  =====  ===================================================
clk            in         1  logic clock, 100 MHz (reference divided by two)
rst_n          in         1  asynchronous reset, released through two flops
fb             in         1  divider output, both edges counted
comp_dec       in         1  comparator decision, synchronised by two flops
reg_addr       in         3  register address
reg_write      in         1  write strobe, taken on the rising edge of clk
reg_wdata      in        32  write data
reg_rdata      out       32  read data of reg_addr, combinational
en             out        1  bias enable
preset         out        1  vctrl held at vmid, pump off
band           out        4  band code (override or search result)
trim           out        5  trim code (override, trial or loaded mean)
comp_clk       out        1  comparator clock, high for two cycles a decision
comp_swap      out        1  comparator input swap
det_chop       out        1  detector chop
=============  =====  =====  ===================================================

9.2 Registers
~~~~~~~~~~~~~

The registers are listed in the following table. A write is refused, and
``register_error`` is set, when it sets a reserved or read-only bit, puts
zero into ``settle``, or goes to a read-only or unmapped address. Registers
are held for two clock cycles after rst_n rises. CTRL.retrim (w1s) is set
by writing 1, left as it is by writing 0, and cleared by the sequencer when
a trim starts, so it reads 1 while a re-trim waits (section 16.2).

=======  ======  =======  ==============================================  ======  =====
Address  Name    Bits     Field                                           Access  Reset
=======  ======  =======  ==============================================  ======  =====
0        CTRL    0        start (low holds the sequencer idle, bias off)  rw      1
0        CTRL    1        mode (0 run, 1 trim-hold)                       rw      0
0        CTRL    2        relock enable                                   rw      1
0        CTRL    3        band override enable                            rw      0
0        CTRL    4        trim override enable                            rw      0
0        CTRL    5        chop (four trim searches)                       rw      0
0        CTRL    6        power_down (en low, idle, codes kept)           rw      0
0        CTRL    7        retrim request, cleared as a trim starts        w1s     0
0        CTRL    15:8     settle, detector cycles before each decision    rw      6
1        STATUS  3:0      state (table below)                             ro      0
1        STATUS  4        locked                                          ro      0
1        STATUS  5        loss of lock, sticky                            w1c     0
1        STATUS  6        band failure                                    ro      0
1        STATUS  7        trim failure, a search ended at code 0 or 31    ro      0
1        STATUS  8        lock failure (12 windows without lock)          ro      0
1        STATUS  9        register error, sticky                          w1c     0
1        STATUS  10       trim done                                       ro      0
2        BAND     3:0     override code                                   rw      8
2        BAND     11:8    band code in use                                ro      8
2        BAND     19:16   band reach at the end codes, in counts of 800   rw      4
3        TRIM     4:0     override code                                   rw      16
3        TRIM     12:8    trim code in use                                ro      16
4        COUNT    15:0    count of the last window                        ro      0
4        COUNT    23:16   slip since lock, signed                         ro      0
5        SEARCH   4:0     code of search 0 (straight)                     ro      16
5        SEARCH   12:8    code of search 1 (swapped)                      ro      16
5        SEARCH   20:16   code of search 2 (chopped)                      ro      16
5        SEARCH   28:24   code of search 3 (swapped and chopped)          ro      16
=======  ======  =======  ==============================================  ======  =====

The search codes are cleared when a trim starts and keep their final values
after it, a trim failure included. With CTRL.chop clear, searches 2 and 3
therefore read 0 after a trim.

The state field takes the values in the following table.

=====  =======  ==================================================
Value  State    Meaning
=====  =======  ==================================================
0      idle     CTRL.start low or CTRL.power_down set
1      bias     en and preset raised, 1 us wait
2      settle   band code applied, 100 ns (500 ns before a relock)
3      measure  one count window of the band search
4      lock     loop closed, waiting for two good windows
5      trim     interleaved trim decisions
6      load     mean of the search codes loaded
7      run      locked and trimmed, slip watched
8      fail     band or lock failure, codes left as they ended
9      confirm  fast wake, one count window at the stored band
=====  =======  ==================================================

Loss of lock restarts the band search when CTRL.mode is run and relock is
enabled. In trim-hold mode, or with relock disabled, it only clears
``locked`` and sets the sticky flag. A failed sequence is restarted by
writing start low and then high.

9.3 Feedback count
~~~~~~~~~~~~~~~~~~

Each edge of fb drives its own free-running 16-bit counter in the fb
domain. A toggle of a request, synchronised into each edge domain by two
flops, captures the counter and is returned as an acknowledge through two
more flops into the clk domain, where the two snapshots are added once both
acknowledges match. Every window boundary takes one snapshot, so a window
count is the difference of two snapshots and the running slip loses no edge.
A snapshot not answered within 15 cycles counts the window as zero, so a
stopped oscillator reads as slow and the search ends at band 15 with the
band failure.

9.4 Trim decisions
~~~~~~~~~~~~~~~~~~

The trim code, ``comp_swap`` and ``det_chop`` change together at the start
of a decision. ``comp_clk`` rises ``settle`` cycles later and stays high for
two cycles, and ``comp_dec`` is read three cycles after it rose. A decision
therefore takes settle + 4 cycles, 100 ns at the reset value, and the ten
decisions of the two searches take 1.0 us. The logic reads ``comp_dec``
high (after undoing the swap) as a positive detector output, and raises the
trim code for it, because the I/Q error falls as the code rises (-0.391 deg a
code in the tt qvco bench). With ``comp_swap`` high the comparator inverts
its decision and the logic inverts it back. ``det_chop`` is taken to invert
the detector's own offset while its signal keeps its sign, so the logic does
not invert the decision for it. It follows ``comp_swap`` in the two
searches, is high only on searches 2 and 3 with CTRL.chop set, and is low at
every other time.

9.5 Verification
~~~~~~~~~~~~~~~~

``benches/logic_bench.py`` synthesises the RTL with yosys (``read_slang``,
``synth``, no latch allowed), runs the cocotb cases of
``tests/logic/sequencer_cases.py`` on Icarus around the plant, and runs the
Icarus reset test ``tests/logic/reset_test.sv``, which counts the outputs
(every port and every register address of reg_rdata) that hold an unknown
or floating bit after reset. The cases and their outcomes in the run of
tree 952cbf3 (``signoff sim signoff/ricq.toml logic``, doc/results/logic.txt)
are given in the following table.

==============================  ================================================  ====================================
Case                            Expected outcome                                  Result
==============================  ================================================  ====================================
cold_start_nominal              locked and trimmed within 20 us, band 7           16.81 us, band 7, trim 18
comparator_offset_over_signal   +-12 mV against 2.2 mV of signal, within a step   codes 24 and 10, 0.10 deg left
one_band_off_never_locks        band 9 forced, never locked, lock failure         lock failure, never locked
drift_after_lock_caught         0.1 % beyond the rail caught within 12 us         7.59 us
end_codes                       bands 0 and 15 reachable lock, short ones fail    as expected in all five runs
reference_and_bank_sweep        196 to 204 MHz, bank x 0.958 to 1.042 all lock    nine locks, vctrl 0.465 to 0.717 V
relock_in_run_mode              every band 1.5 % down, relock on band 9           lost after 5.36 us, relocked band 9
flag_in_trim_hold               same drift, flag only, codes held                 flagged, band 7 and trim 18 held
trim_search_at_end              null at 28, 10 steps of offset, mean and failure  codes 31 and 17, trim 24, failure
trim_offset_beyond_range        +-34.4 mV (20 steps), two and four searches       codes at 31 and 0, trim 16, failure
worst_error_and_offset          +1.5 and -1.9 deg, +-7.9 mV at 3.17 mV/deg        codes 4 to 26, 0.10 deg left
chopped_detector_offset         8 mV of detector offset removed by chopping       codes 24, 18, 15, 9, 0.10 deg left
calibration_cannot_succeed      bands 10 % slow, and no oscillation               band failure at 15, preset held
reset_mid_sequence              reset outputs at once, then a full cold start     outputs at reset values, locked
register_write_out_of_range     nine bad writes refused and flagged               all refused, sequence unharmed
synthesis_without_latches       yosys synth with no latch                         1884 generic cells
==============================  ================================================  ====================================

The planted fault ``tests/faults/search_direction.patch`` inverts the
keep decision of the band search. Applied with ``patch -p1`` to a copy, it
makes 14 of the 16 cases fail.

The trim searches are also held to the iq bench's testbench searcher by
``tests/test_trim_search.py``, which feeds both the same decisions in
Icarus and compares every code (section 14.4). The cases of power-down,
fast wake and re-trim, and the bench's present figures, are given in
section 16.2.

9.6 Design failures
~~~~~~~~~~~~~~~~~~~

- The first bench drove the logic clock at twice its frequency, because
  the reference period was taken as half of 1/f. The band search then
  counted 417 in place of 800 and failed. The bench now derives the
  reference period from 1/f and the clock from twice that.
- Register writes made in the first two cycles after rst_n rose were lost,
  because the reset synchroniser holds the registers that long. Three cases
  lost their override, mode and chop settings this way. The bench now waits
  three cycles after the release, and the datasheet gives the rule.
- The reset test first reported 13 unknown outputs. rst_n was initialised
  to 0 in its declaration, which Icarus does not treat as an edge, so no
  asynchronous reset fired. The test now drives rst_n from unknown to low at
  1 ns.
- A band 0.3 % short of the target, accepted at an end code with a widened
  reach, passed the lock check (counts of 510 and 511 in 512) and was then
  caught by the slip monitor, so run mode went round the relock again and
  again. The slip monitor works as intended here, and the reach register
  must be set from the measured end steps to avoid the cycle. The end-code
  case was moved to 1.6 steps short, where the lock check refuses it.

10. Duty cycle
--------------

The duty bench starts the QVCO at band 8, trim 16 and mid-window vctrl with
a 100 mV kick, and drives both buffers into their real loads: 60 fF of
cap_cmim on every output, the first divider stage (with its second stage) on
the I buffer, the dummy stage on the Q buffer, and the I/Q detector on both.
Duty is taken at the crossings of each output with its complement over about
77 cycles after 20 ns, and the worse buffer is printed. On 8 mismatch
samples it gives 50.12 to 50.51 % at tt and 50.14 to 50.41 % at ff. At ss
the oscillator does not start, so the row has no figure there.

11. Merging the parts
---------------------

The oscillator, divider, I/Q chain, logic, model and loop were designed side
by side, each in its own tree, and then merged. Figures in sections 3 and 7
to 10 come from those trees, before the merge, unless a line says otherwise.
The merge itself needed the changes below.

- ricq_top still built the divider from three copies of the first CML
  stage, which run free at ss. Its second and third stages now take
  ratio=2 and ratio=4, as ricq_divider does, and the behavioural stage
  declares the parameter.
- ricq_iqdet and ricq_top gained the det_chop port. Every bench that loads
  the buffers with the detector ties it low, and the loop decks drive it
  low.
- The sequencer drove det_chop low in its two trim searches, so only the
  comparator's offset cancelled. It now chops the detector on the swapped
  search, as the iq bench's searcher does, and the mean of the two codes
  cancels both offsets. The logic bench passes all 15 cases with it.

11.1 Runs of the merged design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench was run on the merged design at each corner with
``signoff sim signoff/ricq.toml loop --corner X`` (commit 6726f32,
schematic). Every loop row is met at tt, ss and ff, as the following table
gives.

==========================  ==========  ==========  ==========  ================
Figure                      tt          ss          ff          Limit
==========================  ==========  ==========  ==========  ================
Settling run offset (ps)    -13.78      -17.66      -5.29       -20 to 20
Settling run wander (ps)    1.21        0.86        0.70        10
Settling run vs model (%)   4.08        3.54        4.74        20
Step removed (%)            37.08       28.47       38.93       20 or more
Transistor vs model (%)     0.73        3.36        3.96        20
Count error                 0           0           0           0
Q after I (deg)             87.73       88.03       87.61       80 to 100
Power (mW)                  20.79       16.19       25.58       36 at tt
==========================  ==========  ==========  ==========  ================

The whole loop on transistors was run once at ss (``make loop-corners
CORNER=ss``, doc/results/loop_corners_ss.txt) on the merged design before
the I/Q part's changes (chopped detector, larger comparator, 10 kOhm trim
plate bias) were taken in. From band 8 and 0.578 V with a 250.3 ps start
error it settled within 20 ps in 0.53 us, and over the last 20 reference
cycles of 1.0 us the feedback was 4.94 ps late on average with 2.35 ps peak
to peak, at 0.621 V, 6.4001 GHz, Q 86.65 deg behind I and 16.21 mW, in
4717 CPU s. The settling run at ss reads -17.66 ps, 22.6 ps away from the
full lock, against the 2 ps that finding V4 of the design review aims at.
The settling run is still recovering from its undershoot at 1.0 us (section
7.9), and its settled offset at tt was put near -7.8 ps by the detector and
pump deck, so part of the gap is that slow tail. The rest is not explained
yet, and the full lock had not yet been run at tt or ff (section 13.6).

11.2 I/Q trim on the present core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The iq bench in the clean-clone CI run of commit 17170a5 (8 samples at each
corner, schematic) met the duty, band and start-up rows at every corner but
missed iq_error. The worst trimmed errors are 2.18 deg at tt, -2.04 deg at ss
and 2.55 deg at ff, against 2.0 deg. No search ended at an end code. Almost
every sample loads code 15 or 16, and on tt sample 8 the error is -2.23 deg
at code 16 and +2.18 deg at code 15, so the trim moves the quadrature by
about 4.4 deg between those two codes. The step from code 15 to 16 was
already 1.22 deg on the first core, because each bit has one pair of plate
resistors and one switch whatever its weight (section 3.6), and the present
core, whose coupling is about five times weaker (section 3.1, quadrature
trim step), multiplies every trim step by about 3.6. The attempts so far are
listed below.

1. First core, first trim, chopped detector and the larger comparator: met
   on 8 seeds at tt (-0.26 to +0.83 deg), not run at ss or ff.
2. Present core with the same trim: missed at every corner, as above.

3. Drawn core, every bit built from 2^k units with their own switch and
   plate resistors, minimum code inverters (extracted): the step from 15 to
   16 at the tanks fell from 7.48 to 0.74 deg, but the trim settled 3.9 ns
   after a code change. Six of 8 samples at tt gave trimmed errors of -1.35
   to +2.81 deg, the worst read while its loaded code was still settling
   (doc/results/iq_tt_trim_units.txt). The run was stopped there.
4. As attempt 3, with code inverters of one finger a unit (extracted): met
   at tt on 8 seeds, -0.63 to +1.08 deg (untrimmed -2.34 to +2.11 deg),
   loaded codes 14 to 18, no search at an end code
   (doc/results/iq_tt_trim.txt, 4380 CPU s).

The slope is -0.90 deg a code on the extracted core, so the quantisation
leaves at most 0.45 deg, and the rest of the trimmed error is the detector
and comparator offsets that the chop does not cancel (section 3.6).

In the clean-clone CI run of commit 5d1f6f9 (attempt 4 with the core
header of section 13.4) the worst trimmed errors of 8 seeds were 1.30 deg
at tt, 2.20 deg at ss and 0.96 deg at ff. The row is met at tt and ff and
missed at ss by one seed. On ss sample 6 the comparator's decisions bound
its straight offset between +3.5 and +6.1 mV and its swapped offset
between -7.2 and -4.6 mV. The swap should turn one offset into the other
with the sign changed, but the swap path's own mismatch makes the two
nearly equal and opposite, so both searches stopped at code 12, where the
detector reads 5.2 mV (2.2 deg at 2.40 mV/deg). The mend left is the
comparator's swap path and its offset (iq_comparator_offset), which the
trim cannot reach.

11.3 Bench records
~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit 17170a5 was recorded in
doc/results/ci_run.txt and doc/results/signoff_ci.md, which now hold the
run of commit e9dfb2a on the drawn core (section 12.7).
It failed only because iq_error was not yet on the pending list. The planted
faults were all caught: the swapped bank bits gave an overlap of -1.25 to
-1.35 step, and the quarter pump mirror and the reversed band search failed
their rows. In that run an iq sample took at most 9.0 CPU minutes, under the
11 planned, where the I/Q part's tree had taken 13 to 15.

The other records in doc/results/ were written in each part's own tree
before the merge, and their first line names the command. The divider,
bias, pump, PFD, buffer, detector and comparator records hold for the
merged blocks, because the merge changed none of those circuits but the
detector's tied det_chop. The QVCO records at tt, ss and ff (qvco_tt.txt,
qvco_ss.txt, qvco_ff.txt) were made again on the extracted core as it
stands (section 13.3). The duty records at tt and ff, the model
record at ff, iq_tt.txt and the loop records (loop_*.txt, loop_checks.txt)
were made on the first QVCO core and are superseded by the CI run. The duty
record at ss and the model record at ss (commit c84d0b6) were made on the
merged oscillator and divider.

12. QVCO core layout
--------------------

The core (ricq_qvco_core) is drawn by layout/ricq_qvco_core.py from the
kit's PCells: sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd, ptap1 and ntap1.
`make layout` writes build/gds/ricq_qvco_core.gds and `make layout-plot`
draws doc/qvco_core_layout.png. The cell is 898.9 um by 268.0 um
(240 905 um2) with the wider bank and the shared varactor ladder (sections
14.3 and 14.5; clean-clone CI run of commit 7cdd51c), 880.9 um by 268.0 um
after the trim was built from units (section 13.3), and 576.4 um by
268.0 um before. It passes the kit's KLayout DRC deck and
netgen LVS (536 devices and 17 ports) through
`signoff run signoff/ricq_qvco_core.toml`.
The coils stay pi models outside the cell.

12.1 Floorplan
~~~~~~~~~~~~~~

Core A (I) is drawn to the left of a 60 um spine and core B (Q) as its
mirror image to the right. Each core is a row of columns between two tank
rails. The upper rail (ip or qp) is TopMetal1 and takes the top plates of
the upper capacitor row. The lower rail (in or qn) is TopMetal1 and takes
the lower row. Every column holds one unit between its two capacitors: a
bank unit (switch, two 52 kOhm bias resistors, two 4.5 um capacitors), a
trim bit (switch, two 10 kOhm resistors, 2^k pairs of 1.5 um capacitors on
one shared bottom plate), or a varactor section (varactor, gate and
channel feeds, two 15.3 um capacitors). One more column holds the varactor
gate ladder. The bottom plates reach their unit on Metal5 strips, the
gates and resistor ends reach Metal3 buses between the resistor field and
the upper capacitor row, and a substrate tie row runs under the switches.

The cross-coupled pairs, the self-switched source transistors and the DC
paths sit in one row above the upper rail, under six Metal3 lines (ip, in,
sa1, sa2, vdd, vss). The lower tank node reaches this row on a TopMetal2
strip at the spine side, and the coil connects at the outer edge (ip and
qp on TopMetal1, in and qn on TopMetal2).

The spine holds the band and trim code inverters, the crossing of the trim
codes (core A's switches take trimK and core B's take its inverse), and the
four coupling capacitors stacked one per level. Each level joins one core's
source node on a Metal5 line to the other core's tank strip on TopMetal1 or
TopMetal2, so the I and Q sides see mirror-image wiring of equal length.

12.2 Where the capacitance went
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracted 3974 fF of wiring capacitance in 2679 capacitors. Each
upper tank node (ip, qp) carries 140 fF: 63 fF to the substrate, 25 fF to
vdd (the core's Metal3 lines run side by side), 17 fF to the other tank
node and 12 fF to the source nodes. Each lower tank node (in, qn) carries
156 fF, the extra 16 fF on its two TopMetal2 strips. The source nodes carry
50 to 59 fF. The schematic's estimates were 12 fF on each tank node and 4
fF on each source node, and they leave the schematic now that the drawing
exists.

The kit's transistor model adds overlap and fringe capacitance as a layout
estimate when pre_layout is 1, which the schematic uses. The extraction
runs with pre_layout 0 and its own wiring. The two come out close at the
bottom of the band and apart at the top. With the 0.885 nH coil, band 0 at
0.30 V moved from 6.0026 GHz (schematic) to 5.9908 GHz (extracted) at tt,
and band 15 at 0.90 V from 6.9021 to 6.7361 GHz, because the fixed wiring
is a larger share of the tank when the bank is open. The oscillator gain
over the control window fell from 179.1 to 160.2 MHz/V.

12.3 Extracted netlist for simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic writes every finger as a transistor of its own: 472 PSP instances
against the schematic's 80. One band point at tt (band 0, 0.30 V, 5 ns)
took 18.4 CPU seconds on the schematic and 103.5 s on Magic's netlist, and
ran at 5.7514 GHz against 6.0026 GHz. The kit's model gives a 60 um NMOS of
20 fingers 50.7 fF of gate capacitance at 0.6 V and 1 MHz as one device
with ng=20, 73.4 fF as twenty 3 um devices and 74.8 fF as one 60 um finger.
The model card scales its fringe term with 1/ng, and its notes say that the
extractor must make the finger adjustment when it passes junction areas, so
the fingers are simulated as one device, as the schematic has them. The
per-finger form is the pessimistic reading: on Magic's own netlist the core
bench put band 15 at 6.416 GHz at tt with the 0.885 nH coil
(doc/results/core_tt_extracted.txt), below the 6.528 GHz of band_high.

`make extract` runs `signoff extract` and ricq/extraction.py, which merges
fingers that share every terminal into one device with ng fingers and the
summed width, areas and perimeters, and moves couplings under 1 fF (2240
of the 2679 capacitors, 250 fF in all) to ground at both ends. Magic's
floating pieces of resistor poly go, and their capacitance goes to ground
at the other end. The same band point then took 22.4 s and ran at 5.9914
GHz (5.9986 GHz merged but not reduced, 63 s). The signed-off netlist holds
3214 fF of wiring, and signoff's pex check compares it with the schematic.

12.4 Re-centring
~~~~~~~~~~~~~~~~

The band was re-centred on the measured extracted figures by the coil,
0.885 to 0.875 nH at the same port Q of 10. The qvco bench on the extracted
core then gave these figures (`signoff sim signoff/ricq.toml qvco`, commit
after the coil change, one run a corner).

=====================  ============  ============  ============  ===========
Figure                 tt            ss            ff            Limit
=====================  ============  ============  ============  ===========
band_low (GHz)         6.0259        5.9572        6.0678        <= 6.272
band_high (GHz)        6.7757        6.7770        6.7397        >= 6.528
band_overlap (step)    1.119         0.802         1.582         >= 0.3334
Gain, window (MHz/V)   161.1         170.7         155.2
qvco_start (ns)        1.278         2.295         0.820         <= 10
reverse start (deg)    86.56         86.71         86.68         80 to 100
Core current (mA)      8.51          7.46          10.14
CPU (s)                777           750           782
=====================  ============  ============  ============  ===========

On the schematic with the old coil the same bench took 640 CPU s at tt, so
the extracted core costs about a fifth more in every bench that holds it.

12.5 Design failures
~~~~~~~~~~~~~~~~~~~~

1. DRC M2.b, 1628 notches. The drain Metal2 over each odd finger was a
   0.3 um strip under 0.42 um via pads 0.6 um apart, which left 0.18 um
   notches. The strip is now 0.42 um wide.
2. DRC M2.b, four notches on the least significant trim column, where a
   0.3 um resistor lead ran 0.14 um between two 0.42 um pads. The leads
   are now 0.42 um wide.
3. Extraction cost: Magic's netlist ran a band point 5.6 times slower than
   the schematic, which would have put the loop bench far past its 40
   minute guard. Cause and mend as in section 12.3.

4. Loop bench at ff, operating point. In the first clean-clone CI run on
   the extracted core (commit 7951308) the whole loop's band point for band
   11 at 0.63 V failed its operating point at ff: gmin stepping, source
   stepping and the transient start all failed, and the bench stopped. The
   same deck converged with a 1 TOhm shunt on every node (rshunt), and with
   none of a larger gmin, gear integration or more stepping. The shunt is
   now in the spice options of both configurations and in the header that
   the benches write outside signoff. It draws at most about 1 pA a node.

5. iq_error, worse on the drawn core. In the same run the trim moved the
   quadrature by 7.4 to 7.7 deg between codes 15 and 16 at tt and ff and by
   6.9 to 7.1 deg at ss, where the other codes move it by 1.0 to 2.2 deg
   each and the schematic before the layout moved it by about 4.4 deg. The
   binary search loads the lower of the two codes around the null, so a
   sample that nulls there keeps up to the whole step: the worst trimmed
   errors were 5.64 deg at tt, 4.72 deg at ss and 5.46 deg at ff (untrimmed
   -1.83, -2.08 and -2.13 deg on those samples). The row was already
   pending, and it stays so. The mend is the finer binary trim of section
   11.2 with the largest bit built from the same units as the others.

LVS matched on the first drawing. The planted fault
tests/faults/trim_one_core.patch leaves the least significant trim unit
out of core B and must fail LVS.

12.6 Oscillator gain on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of commit e9dfb2a the model bench measured the oscillator gain
at the locked vctrl for the 196, 200 and 204 MHz references at 140.6 to
156.7 MHz/V at tt, 142.3 to 155.3 at ss and 137.4 to 154.6 at ff. All of it
lies within 15 % of the nominal 160 MHz/V, which the schematic's 159 to 190
MHz/V did not, and the loop budget (pump current times R times gain) is 0.79
to 0.98 of nominal. The wiring's share of the tank lowered the gain, so the
pending row on the gain's spread is closed.

12.7 CI run on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clean clone of commit e9dfb2a ran `.ci/run` (CI=true, empty HOME) in
5063 s of wall time. signoff/ricq.toml ended SIGNOFF OPEN: 24 of its 29 rows
were met on the extracted core at every corner, and iq_error and the four
flow rows failed under their pending rows. Its three planted faults were
caught (810 s). signoff/ricq_qvco_core.toml ended SIGNOFF PASS: DRC, LVS,
pex, core_band_overlap at 1.119, 0.802 and 1.582 step at tt, ss and ff, and
the planted trim unit on one core, which failed LVS. The records are
doc/results/ci_run.txt and doc/results/signoff_ci.md. The first CI run on
the drawn core (commit 7951308) stopped at the loop bench's ff operating
point (section 12.5).

13. Closing the specification
-----------------------------

The last step routed the sequencer, ran every block at the crossings of the
specification's ranges, rebuilt the trim from units, switched the cores off
with en, ran the whole loop on transistors at tt, ss and ff on the drawn
core, and wrote the datasheet. Each part was made in its own tree and then
merged.

13.1 Logic through the stock flow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

flow/run.sh takes rtl/ through the kit's stock OpenROAD flow for
ihp-sg13g2 under ``$FLOW_HOME`` (flow/config.mk, flow/constraint.sdc), from
yosys with ``read_slang`` to detailed routing on one core, and then times
the routed block with its extracted parasitics at the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) library corners, one corner an OpenROAD
session (flow/timing.tcl). The SDC derates cells and nets by 5 % early and
late. ``make flow`` ran it on the committed settings (benches/flow_bench.py,
1025 CPU s): worst setup slack +1.625 ns at slow,
worst hold slack +0.108 ns at fast, no detailed-routing violation, 2519
cells in 38 157 um2 on a core of 98 790 um2 (38.6 %). The flow bench in
signoff/ricq.toml prints the same four figures for flow_setup, flow_hold,
flow_routing and flow_derate, and a missing report or an unread line fails
it (tests/test_flow_bench.py). doc/results/flow.txt now holds the run
of the sequencer as changed in section 14.4.

The following failures were met on the way.

1. The stock flow repairs timing at one corner, and the synchroniser
   inputs (rst_n, comp_dec) would be timed as paths of one clock cycle.
   The flow takes the slow and fast libraries together (CORNERS), each
   corner is timed alone after routing, and the synchroniser inputs carry a
   2 ns bound with no hold check (design review, finding F1).
2. At 40 % utilisation and a placement density of 0.60, detailed routing
   took most of the run. At 35 % and 0.45 it takes about half as long.
3. abc stopped making progress under CI's long TMPDIR with TERM unset, so
   run.sh sets TMPDIR to /tmp.
4. Run from an outer make (``make flow``, ``make test``), the flow's make
   inherits the outer make's flags and job server. run.sh clears
   MAKEFLAGS, MAKEOVERRIDES, MAKELEVEL and MFLAGS before it starts.

13.2 Crossings
~~~~~~~~~~~~~~

``make crossings`` runs each block's shortest bench once at ss devices at
-40 C and 1.14 V (ss_cold), ff devices at 125 C and 1.14 V (ff_hot_low), ss
devices with bcs passives (ss_bcs, 125 C, 1.14 V) and ff devices with wcs
passives (ff_wcs, -40 C, 1.26 V), and benches/crossing_table.py gathers the
records into doc/results/crossings.txt against the specification's rows,
or, where a bench has no row of its own, against the plan's figure or a
bench check that the table names. The QVCO runs on the extracted core, and
every other block on its schematic with nominal devices. The table holds
60 rows, and one is missed.

- ss_cold, bias. The bias block's reference loop saturated, and vvar fell
  from 1.1 V to 0.61 V with no current in its replica, which would have
  left the varactors far off their bias and the band low. The varactor
  feed now mirrors a 12 uA copy of the CML reference instead of the loop's
  tap, and vvar is 1.068 V there (doc/results/bias_ss_cold.txt). The bias
  bench at tt, ss and ff in signoff covers the same branch.
- ss_cold, QVCO. The tank settles late there (start 9.143 ns from a 1 mV
  kick against 10 ns), so the band-end points are measured after 6 ns.
- PFD. The pump and PFD's balance point is judged with the loop's own
  drivers against the lock row: -11.25 to +8.10 ps over the four
  crossings.
- ff_wcs, QVCO, band_high. Band 15 at 0.96 V reaches 6.422 GHz against at
  least 6.528 GHz. The corners pair ss devices with wcs passives and ff
  devices with bcs passives, so that the device shift and the MIM spread
  partly cancel; here they add. ss_bcs, the other such crossing, put
  band 0 above 6.272 GHz on the core before the unit trim and is met now
  at 6.204 GHz. Holding both would take about 0.6 % more tuning range
  from the bank. One run was made on the final core, and the miss is
  listed (pending row crossing_band_high), not mended.

The QVCO part of the table was run again on the core as it is now (unit
trim, mended varactor feed, extracted): band 0 at 0.30 V and band 15 at the
top of the window were 5.885 and 6.671 GHz at ss_cold, 6.067 and 6.725 GHz
at ff_hot_low, 6.204 and 6.906 GHz at ss_bcs and 5.699 and 6.422 GHz at
ff_wcs, and it started within 9.143, 1.052, 2.075 and 0.947 ns. The
detector, comparator, duty, iq, model and loop benches were not run at the
crossings: the detector's gain and the comparator's decisions were, on
nominal devices.

13.3 Trim from units
~~~~~~~~~~~~~~~~~~~~

On the drawn core each trim bit had one switch, one pair of plate
resistors and one riser whatever its weight. The switch's off-state
capacitance and the riser's wiring do not scale with the bit, so the bits
were not binary: on the extracted core bit 4 switched 2.40 fF a unit and
bit 0 0.84 fF (doc/results/core_trim_units.txt), and the step from code 15
to 16 was 7.48 deg against about 1 deg elsewhere
(doc/results/core_trim_tt.txt). Every bit is now 2^k identical units, each
with its own switch, plate resistors and column, and the extracted units
switch 0.84 to 0.96 fF each. The step from 15 to 16 fell to 0.74 deg, and
the slope is -0.90 deg a code extracted (-1.48 on the schematic).

The first drawing kept the minimum code inverters. Bit 4's plate bias line
then fed 32 resistors and 415 fF of wiring, took 4 ns to swing, and the
quadrature settled 3.9 ns after a code step, so the iq search decided
before the detector had settled (attempt 3 of section 11.2). The code
inverters now have one finger a unit, the line swings in 0.5 ns and the
quadrature settles within 5 % in about 2 ns
(doc/results/core_trim_settle_tt.txt). The core is 880.9 um by 268.0 um
with 536 devices, and passes DRC and LVS. The planted fault
trim_one_core was written again for the unit columns.

``make bench-qvco`` now runs on the extracted core. On commit 2f4b6dd it
swept the trim from code 0 to 31 at band 8 and mid control: the quadrature
moved from 104.65 to 76.11 deg at tt, 105.31 to 75.44 deg at ss and
102.68 to 78.08 deg at ff, about 12 to 15 deg either side of code 16, at
-0.92, -0.96 and -0.79 deg a code (doc/results/qvco_CORNER.txt). The same
runs put band 0 at 0.30 V at 5.953, 5.883 and 5.997 GHz and band 15 at
the top of the window at 6.675, 6.670 and 6.645 GHz, with a smallest
overlap of 1.131, 0.814 and 1.586 step. The unit trim, with its switches
and wiring, lowered band 15 at ss by 0.106 GHz from the core before it
with the same varactor feed (6.776 GHz, doc/results/qvco_band_ends_ss.txt),
and band 0 by 0.074 GHz.

13.4 Power-down
~~~~~~~~~~~~~~~

With en low the cores kept oscillating and drew 8.5 mA, because en only
switched the bias and each core biases itself through its coupling
capacitors. ricq_top now supplies both cores through a PMOS header of
2400 um (0.85 Ohm, 7 mV at the 8.4 mA of tt), switched by an inverter on
en, with 4 pF of MIM decoupling at the cores' supply (ripple 7.0 mV peak
to peak against 8.6 mV without). The header drops 8.5, 7.2 and
6.0 mV at ss, tt and ff and raises band 8 at 0.6 V by 3.875 MHz at tt
(doc/results/power_band_point.txt). The decoupling and the supply pushing
were checked in copies of the tree at tt
(doc/results/power_header_checks_tt.txt). With en low the cores' path draws
0.067 uA at tt and 20.6 uA at ff, 125 C and 1.14 V, and the whole top
level 0.31 mA at tt and 0.52 mA at ff, 125 C and 1.14 V, most of it in
bias dividers and self-biased stages that en does not reach (the converter
from CML to CMOS, the detector, the divider's CML stages and the buffers).
That current has no row in the specification and stands as pending row
power_down_total. When en rises the cores reach 90 % of their amplitude in
1.90 ns at tt and 9.77 ns at ss, -40 C and 1.14 V (doc/results/power_*.txt,
``make power`` and ``make power-corners``).

13.5 Datasheet
~~~~~~~~~~~~~~

doc/datasheet.rst gives the design, ports, registers, modes, start-up
sequence, every row at tt, ss and ff with its limit, figure, margin and
source, the crossings, the full transistor lock at each corner, power by
block, the disabled current, the routed logic and the model's use. Its row
tables (doc/datasheet_rows.rst) are written by ``make datasheet`` from a
signoff run folder (ricq/datasheet.py, tests/test_datasheet.py), and its
band-end plot by ``make datasheet-plots``.

13.6 Full transistor lock at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make loop-corners CORNER=x`` ran the whole loop on transistors with the
extracted core at tt, ss and ff, one ngspice thread each, on commit
a8732ef (doc/results/loop_corners_CORNER.txt, plots
doc/loop_corners_CORNER.png). Each run finds the band and vctrl for
6.4 GHz with vctrl held, starts 250 ps late and runs 1.0 us. The model
runs from the same start with the pump, filter and detector measured at
the start point. The figures are given in the following table.

==========================================  ==========  ==========  ==========  ==============
Figure                                      tt          ss          ff          Limit
==========================================  ==========  ==========  ==========  ==============
Start band and vctrl (V)                    10, 0.6158  11, 0.4731  10, 0.6601
Start error (ps)                            249.98      250.47      249.94
Settled within 20 ps after (us)             0.165       0.530       0.155
Mean feedback offset, last 20 cycles (ps)   0.43        4.85        -2.59       -20 to 20
Peak to peak, same cycles (ps)              1.07        2.04        0.45        at most 10
vctrl at the end (V)                        0.6526      0.5125      0.6912
Output (GHz)                                6.4001      6.4001      6.4001
Q after I (deg)                             89.94       89.87       90.03       80 to 100
Power (mW)                                  20.71       16.00       25.50       36 at tt
Model: settled within 20 ps after (us)      0.375       0.395       0.395
Model: offset at the end (ps)               -9.06       -14.63      -5.71
Largest gap to the model (% of start)       26.5        31.4        21.6        20
CPU (s)                                     2685        2483        2699
==========================================  ==========  ==========  ==========  ==============

The loop locks at every corner. It reaches its end offset with about
10 ps of undershoot at ff and almost none at tt and ss, against the
model's 47 to 70 ps, and at each corner it ends 31 to
39 mV above the vctrl that gave 6.4 GHz with vctrl held. The held run that
finds the start lasts 15 ns from power-up. With vctrl held at the locked
0.5125 V at ss for 60 ns, the oscillator ran at 6.4070 GHz at 5 to 15 ns
and fell steadily to 6.4037 GHz at 55 to 60 ns while vvar rose from
1.020 to 1.032 V, and the same vctrl gave 6.4001 GHz at the end of the
lock (doc/results/loop_drift_ss.txt). The oscillator therefore drifts down
by about 7 MHz over the first few hundred nanoseconds, which the loop
tracks and the model, started at rest, does not have. The current into the
core's vctrl pin falls from 2.8 uA to 19 nA over the same 60 ns, so the
core does not load the filter once settled. That drift explains the shape
of the trajectory but not the end offsets, 9.5, 19.5 and 3.1 ps later than
the model's, because vctrl is flat to 0.1 mV over the last 0.25 us at ss.
Both stand as pending rows (loop_corners_model, settling_full_gap). The
loop bench's own comparisons in CI, the settling run from the model's
lock point and the 30 ps step on transistors from lock, have no such
start-up drift in them.

Each run took 41 to 45 CPU minutes for 1.0 us, against the 69 CPU minutes
a microsecond of section 6 and the 4717 CPU s of the earlier run at ss on
the schematic (section 11.1).

Design failure of the records: the three records first said "tree at
a8732ef-dirty", because the recipe read the tree after it had opened the
record for writing, and the full QVCO records the same after the bench had
drawn its plot. The long-run targets (loop-corners, bench-qvco, power and
power-corners) now read the tree before the run and tag each record with
it and the core netlist's md5; the records made before say so on their
second line.

13.7 CI run of the closed design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clean clone of commit 7b7152d ran `.ci/run` (CI=true, empty HOME) in
3137 s of wall time and exited 0 (doc/results/ci_run.txt,
doc/results/signoff_ci.md). signoff/ricq.toml ended SIGNOFF OPEN: 28 of its
29 rows were met at every corner, with the QVCO core from its extracted
layout, and iq_error failed under its pending row, at ss sample 6 only
(2.20 deg; 1.30 deg worst at tt and 0.96 deg at ff). The four flow rows
were met: setup slack +1.625 ns, hold slack +0.108 ns, no routing
violation, 5 % derate. Its three planted faults were caught in 953 s.
signoff/ricq_qvco_core.toml ended SIGNOFF PASS: DRC, LVS (536 devices),
pex, core_band_overlap at 1.131, 0.814 and 1.586 step, and the trim unit
left out of one core, which failed LVS.

Three figures that stood open were met in that run.

1. Loop bench CPU time: 13.9, 12.6 and 15.0 CPU minutes at tt, ss and ff,
   under the 20 planned a corner and the 25 that no run may pass. Every
   bench took about half the CPU time of the CI run of commit e9dfb2a,
   where the loop bench took 26.9 to 28.2 minutes, and the cause of the
   difference was not examined.
2. Drift case in trim-hold mode at ss (locked at 125 C, drifted to
   -40 C): the model bench's control margin is +0.090 V (+0.260 V at tt and
   +0.118 V at ff), where the CI run of commit e9dfb2a, before the
   varactor feed was mended (section 13.2), railed at -0.30 V. The two
   changes were not run apart, so the mend is the likely cause, not a
   shown one.
3. Trim range. The plan asks the trim to reach the worst untrimmed error
   plus the worst comparator offset, in degrees through the lowest detector
   gain, with a margin of 1.5. The worst untrimmed error of the 24 samples
   was 2.17 deg (ff sample 8), the worst comparator offset of the
   comparator bench 9.92 mV at ss, and the lowest detector gain 2.31 mV/deg
   (ss sample 5), which asks (2.17 + 4.30) x 1.5 = 9.7 deg. The trim sweep
   of ``make bench-qvco`` reaches at least 12.0 deg either side of code 16
   at every corner (section 13.3), on nominal devices at band 8, and no
   search of the 24 samples ended at an end code (codes 8 to 20).

The rows and figures still open are on the pending list, each with its
best figure: iq_error at ss (four attempts, section 11.2), the crossing at
ff devices with wcs passives (one run), the full lock against the model
(one run a corner), the trim step (four attempts), the QVCO current (two
attempts), the comparator offset (two attempts), the recorded C1 check,
the CI time, the per-finger extraction and the disabled current. The rows
other than iq_error are the plan's or the project's own figures, and
fewer than three attempts stand behind some of them, as each row says.

``signoff run --release`` was run once on each configuration in the same
clean clone. signoff/ricq_qvco_core.toml ended SIGNOFF PASS (exit 0), and
signoff/ricq.toml ended SIGNOFF FAIL (exit 1), because the release bars
allow nothing open: its spec check failed on iq_error at ss sample 6
(2.20 deg) with 28 of 29 rows met in 2585 s, and its three faults were
caught in 996 s.

14. Margin on the I/Q path and the tank
---------------------------------------

14.1 Comparator with matched swap and preamplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator swaps its inputs through four identical transmission gates,
each a 0.5 um NMOS and a 1 um PMOS whose well sits on its own input, so
either level of comp_swap puts the same devices between the detector and
the amplifier. Swap's inverse is made inside the cell. Two NMOS source
followers (10 um by 1 um, 9 uA each into 30 kOhm) take the 0.6 V input down
to about 0.28 V, where PMOS stages have headroom at 1.14 V. The first stage
is a pair of 24 um by 0.5 um with PMOS cascodes whose gates sit at vss, a
40 uA tail and 16 kOhm loads. The second is a pair of 8 um by 0.5 um with a
40 uA tail and 20 kOhm loads. A StrongARM latch with PMOS inputs decides on
the second stage's outputs and sets the held output dec as before, so dec is
valid 2.5 ns after comp_clk rises. Every tail mirrors a 10 uA copy of
vbn_cml. With en low the tails and the followers' loads are open, so with
the clock low only leakage flows. The cell holds 45 MOS devices and 6 rppd.

The ports are given in the following table.

==========  =========  ==========================================================
Port        Direction  Use
==========  =========  ==========================================================
vdd, vss    supply
en          input      high biases the preamplifier, low leaves no bias current
vbn_cml     input      CML bias from ricq_bias, sets every tail
clk         input      comp_clk, decides on its rising edge and resets while low
swap        input      comp_swap, high crosses the inputs
in_p, in_n  input      detector output (det_p, det_n)
dec         output     held decision, high for in_p above in_n with swap low
==========  =========  ==========================================================

A trip point is the input difference (in_p - in_n) at which the decision
flips. The comparator bench ramps the input up and back down over +-12 mV
through 7.5 kOhm a side with 35 fF across, deciding straight and swapped in
turn, so that each level decides every 0.25 mV. Swap changes when a
decision has been read, 2.5 ns after comp_clk rises, as the logic does.
The residual is half the sum of the straight and swapped trip points and
the offset half their difference. A seed also counts the decisions made at
least 0.5 mV away from its trip points that disagree with the input.

The figures of ``make bench-comp-CORNER`` on 16 seeds (doc/results/comp_tt.txt,
comp_ss.txt and comp_ff.txt, circuit of commit cc1a32e, schematic) are given
in the following table. The input capacitance is across the inputs, from
the current of a 2 mV sine at 30 MHz with the clock held, and the kickback
is the largest movement of the input difference after a decision.

==============================  ==========  ==========  ==========  ==============
Figure                          tt          ss          ff          Budget
==============================  ==========  ==========  ==========  ==============
Residual, worst of 16 (mV)      -0.063      -0.063      +0.063      0.5
Offset, worst of 16 (mV)        +4.125      +4.751      +3.813      5.8
Misjudged near a trip point     0           0           0           0
Wrong at +-0.5 mV, nominal      0           0           0           0
Hysteresis (mV)                 -0.14 to    -0.14 to    -0.14 to
                                +0.11       +0.11       +0.11
Resolve time (ps)               755         1098        532
Clock to dec (ps)               1114        1588        794         2500
Input capacitance (fF)          14.19       14.73       14.05
Kickback at the input (mV)      0.002       0.002       0.004
Current at 100 MHz (uA)         109.4       91.1        129.5
Current, clock low (uA)         98.4        80.2        117.4
Current, en low (nA)            153.7       208.7       125.3
CPU of the run (s)              1238        1226        1219
==============================  ==========  ==========  ==========  ==============

The trip points are read on a 0.125 mV grid, so the residual is at the
resolution of the bench and the hysteresis is within one decision step.
At the four crossings, on nominal devices (``make crossing-comp-CROSSING``),
no decision at +-0.5 mV was wrong, dec was valid 1.35, 1.16, 1.57 and
0.81 ns after the clock at ss_cold, ff_hot_low, ss_bcs and ff_wcs, the input
capacitance was 13.47, 15.48, 15.16 and 13.72 fF and the current with en
low 117, 290, 209 and 125 nA. The bench keeps vbn_cml alive from an enabled
bias block while en is low, so those currents are the cell's own leakage.

The previous cell, run on the same bench at ss with its ports widened and
en and vbn_cml left unused (doc/results/comp_previous_ss.txt), left a
residual of up to 4.37 mV and offsets of up to 9.83 mV, and kicked the
input by 13.2 mV at each decision. Its input capacitance was 9.38 fF with
the clock low and 14.55 fF with it high. The new cell presents 13.47 to
15.48 fF in either phase at every corner and crossing, more than the previous cell while reset and about
as much while deciding, and no kick. The followers set that figure and the
offset together. The kit's threshold mismatch of 3.9 mV um gives the
10 um2 followers 1.74 mV (one sigma) between them. Their capacitance grows
with their area and their offset falls with its square root, so followers
with half the capacitance would leave about 1.4 times the offset. With the
new cell as its load the detector settles in 6.2 ns at tt (``make
bench-iqdet-tt``, doc/results/iqdet_tt.txt), where the record made with the
previous cell gave 6.3 ns. That bench holds the comparator's clock low.

The iq bench ran at ss on 8 samples with the new cell (``signoff sim
signoff/ricq.toml iq --corner ss --samples 8 -j 2``, extracted core,
doc/results/iq_ss_comp.txt). The trimmed errors were -0.67 to +0.87 deg
against -1.56 to +1.54 deg untrimmed, the loaded codes 14 to 17, and no
search ended at an end code, so both iq_error and iq_error_stretch were met
there. Sample 6, which left 2.20 deg in the CI run of commit 7b7152d, gave
-0.67 deg with its searches ending at codes 14 and 15. A sample took 252 to
290 CPU s. The iq bench was not run at tt or ff, and it does not print the
duty cycle yet.

The attempts on the way are listed below. They ran on versions of the cell
that were not committed, with the comparator bench and, for the gains and
the latch's share, with DC sweeps and ramps of the same decks.

1. NMOS pair preamplifier, 16 um by 0.5 um with NMOS cascodes and 60 kOhm
   loads, ahead of the NMOS StrongARM: 26.2 fF at the input at tt, and
   offsets of 7.4 and 4.6 mV on the first two seeds. A pair's gate sees its
   gate-source and gate-bulk capacitance and, through the cascode node,
   twice its gate-drain overlap, where a follower bootstraps its
   gate-source part. The latch's own mismatch also reached the input
   through a gain of only 5.6. Fixed by the followers and PMOS stages.
2. Loads of 120 kOhm for 2.5 uA a side: the amplifier had not settled
   5 ns after the swap, which scales both trip points up by the missing
   part (a gain of 4.1 in the ramp against 6.7 at DC), so offsets grew
   while the residual stayed at the bench's resolution. Fixed with
   20 uA a side and 16 to 20 kOhm loads.
3. One PMOS stage behind the followers (gain 3.3 at ss) with a StrongARM of
   0.13 um devices: with mismatch in the latch alone, 8 seeds at ss gave a
   spread of 2.3 mV (one sigma) at the input. Fixed with a slower latch
   tail, input and cross-coupled devices of 0.26 and 0.5 um, and the second
   stage, which leave 0.53 mV.
4. With swap changing at the clock's falling edge, 5 ns before the next
   decision, the offsets were magnified by 1.1 to 1.3. The logic changes
   comp_swap six 100 MHz cycles before comp_clk rises (ctrl_settle at its
   reset value), and the iq bench's searcher 7 ns before, so the bench now
   changes it once the decision has been read.

The offset budget of 5.8 mV (2.5 deg at the lowest detector gain) was
missed twice before (section 13.7 and the pending row
iq_comparator_offset), and this cell meets it at tt, ss and ff on 16 seeds.

14.2 Settled decisions in the iq bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The iq bench runs the trim search of the product on the extracted core, its
buffers with their serializer and divider loads, the detector and the
comparator. It first runs the deck for 10 ns with the trim idle to find the
tanks' running common mode, and then starts the main run with its 100 mV kick
about that level. The searcher made the first decision at 100 ns and the
rest 38 ns apart, at every corner, and holds the loaded code for 20 ns; on
the shared varactor ladder of section 14.5 it decides from 50 ns every 16 ns. The
trimmed phase and the duty cycle are read over the last 6 ns, and the duty
is taken at the crossings of each buffer output with its complement, where
the serializer switches. The bench prints the worse buffer as duty_pct with
both buffers beside it.

At every decision the bench prints the detector's distance from its settled
value (residual_N_mv and residual_worst_mv). The ripple period is half the
clock period measured at the I buffer before the decision, and the detector
is averaged over eight windows of 24 ripple periods (about 15 ns) that end
0.1 ns before the comp_clk edge. A settled value and a tail with a 45 ns
time constant are fitted to the window means by least squares, and the
residual is the tail left at the edge (ricq/iq_measure.py). The 45 ns is a
little above the slowest tail measured below (41.4 ns at ss).
The row iq_settled_decisions of signoff/ricq.toml judges residual_worst_mv
against 0.1 mV. It stands apart from the bench's own checks (the searcher's
codes against the decisions, the quadrature order and the failure flag), so
that a miss leaves iq_error and duty_cycle standing.

Settling
""""""""

``make iq-settling CORNER=x SEED=n ORDER=o`` runs benches/iq_settling.py,
the same deck with the searcher replaced by sources that clock the
comparator as the searcher does and step the trim from code 16 to 24 at
150 ns (chop unchanged) and from 24 to 8 at 300 ns with the chop and swap
flipped, each held 150 ns. A settled value and one tail are fitted from
30 ns after each change (40 ns after power-up for the start). The runs were
made on the extracted core at commits 676b5cc (tt), 6110213 (ff) and
0426b45 (ss) (doc/results/iq_settling_CORNER.txt) and gave the figures in
the following table, times counted from the code change. The time constant
to 1 mV at ss is that of the run at commit 676b5cc
(doc/results/iq_settling_ss_676b5cc.txt), whose windows were half as long
and gave the same tails within 4 %.

========================================  ==============  ==============  ==============
Figure                                    tt, seed 1      ss, seed 6      ff, seed 2
========================================  ==============  ==============  ==============
Start                                     natural         forced          forced
8 codes up: time constant to 1 mV (ns)    1.36            1.82            1.08
16 codes down: within 1 mV (ns)           7.44            5.55            5.75
16 codes down: tail (mV)                  -0.295          -0.329          -0.204
16 codes down: tail time constant (ns)    33.9            41.4            29.5
16 codes down: within 0.1 mV (ns)         36.0            47.7            21.9
8 codes up, chop held: tail (mV)          +0.075          +0.137          -0.009
8 codes up: within 0.1 mV (ns)            10.3            13.3            7.7
Power-up: tail (mV), time constant (ns)   +1.36, 27.5     +1.00, 27.4     +1.62, 22.7
Power-up: within 0.1 mV (ns)              70.9            61.8            62.5
CPU of the run (s)                        921             959             1046
========================================  ==============  ==============  ==============

The fast time constant is the detector's two poles and the trim. What is
left after about 10 ns is the quadrature itself still moving, by the tail
over the detector gain, 0.04 to 0.14 deg at the change. A code change moves
the tanks' common mode, the varactor gates follow it through their 350 fF
coupling capacitors, and they recover through the 50 kOhm gate feeds and
the 100 kOhm ladder. The tail scales with the jump (about 0.02 mV a code at
ss). In an exploratory run with steps from 150 ns, not recorded, a flip of
the chop alone left under 0.02 mV after 20 ns. The start is the same mechanism on a larger scale:
at ss the tanks run about 36 mV below their operating point, which an
exploratory run that was not recorded put at 0.581 V against 0.5447 V
running, so the gates began about 100 mV low.

The bench's residual, applied to the waveforms of these runs at its own
decision instant (35.4 ns after the jump of 16 codes), read -0.143, -0.103
and -0.112 mV at tt, ss and ff, where the fitted deviation was -0.106,
-0.140 and -0.062 mV. It reads high where a faster part of the tail is
still in its span, and a quarter low at ss, where that part has the
opposite sign. The records at tt and ff print their residual lines with
the shorter fit of design failure 5, and the ss record with the bench's.

The product decides every 100 ns, where the tail is below 0.03 mV at every
corner. In the bench the criterion of 0.1 mV after a jump of 16 codes needs
a spacing of about 50 ns at ss (47.7 ns plus the 2.5 ns read), and the
decisions of a real search, which alternate between the two searches, need
about as much.

Design failures
"""""""""""""""

1. Decisions 9.5 ns (tt, ff) and 11.5 ns (ss) apart, from a corner
   dictionary in the bench, read the detector before its fast part had
   settled, and the first decision at 16 ns read it while the varactor bias
   was still recovering from the start. The spacing is now one for every
   corner, and the first decision waits for the start.
2. The residual was the slope between two 0.5 ns windows times the spacing
   over ln 100, so ripple leaked into it and its time constant was assumed.
   It is now fitted to window means over whole ripple periods of the
   measured clock, with the slowest measured tail.
3. The first characterisation stepped the code from 30 ns, while the start
   was still recovering, and put a flip of the chop alone at 23 ns to
   0.1 mV at ss. The steps now begin at 150 ns.
4. A kick about 0.60 V left the tanks 36 to 55 mV above their running
   common mode, and the detector drifted 1.2 mV after the first 10 ns at
   ss (within 0.1 mV at about 100 ns, exploratory run, not recorded). The kick is
   now about the running common mode from the 10 ns run (0.544 V at ss,
   0.581 V at tt, 0.623 V at ff), and the start is within 0.1 mV by 62 to
   71 ns.
5. Residuals fitted over four windows of 12 ripple periods (3.8 ns) read
   up to 0.23 mV at single decisions, because numerical wiggles of a few
   microvolts in one window were multiplied by the 45 ns tail. The fit now spans 15 ns. On the waveforms of the three
   runs at 55 ns below it reads 0.062, 0.117 and 0.080 mV at ss, tt and ff,
   where the shorter fit had printed 0.063, 0.124 and 0.233 mV.
6. The loaded code's residual was printed from the same 15 ns fit, which
   20 ns after the load reaches back into the fast settling, and it read
   -4.25 mV at ss. The loaded code's phase settles within about 2 ns, so
   the figure is no longer printed. The records of tree d7b6d4c still
   carry it as residual_loaded_mv.

Attempts at the settled decisions
"""""""""""""""""""""""""""""""""

The row iq_settled_decisions and the CPU limit of 25 minutes a sample
cannot both be met on the present core. Each attempt after the first ran one
sample a corner straight from the bench (``make iq-sample CORNER=x SEED=n``,
extracted core), as the following table records.

======================  ========  ==========================  ==========================  =====================
Spacing, first          Tree      Worst residual (mV)         CPU a sample (s)            Record
======================  ========  ==========================  ==========================  =====================
9.5 or 11.5 ns, 16 ns   7b7152d   about 1 after 16 codes      at most 282, 258, 312       CI run
55 ns, 100 ns           6110213   ss 0.062, tt 0.117,         ss 1306, tt 1591, ff 1797   iq_CORNER_seedN_55ns
                                  ff 0.080 (15 ns fit)
38 ns, 100 ns           d7b6d4c   ss -0.074, tt -0.232,       ss 953, tt 1256, ff 1391    iq_CORNER_seedN
                                  ff -0.142
======================  ========  ==========================  ==========================  =====================

The first line is read from the settling runs, which put the detector about
1 mV from its settled value 7 ns after a jump of 16 codes, and its CPU is
that of the clean-clone CI run of commit 7b7152d at tt, ss and ff. The
residuals of the 55 ns line are the 15 ns fit applied afterwards to the
waveforms of those runs, whose records print the shorter fit. The samples
were tt seed 1, ss seed 6 and ff seed 2.

At 55 ns the samples at tt and ff took 26.5 and 30.0 CPU minutes, over the
25 that no run may pass, and one decision at tt still read 0.117 mV. At
38 ns they took 15.9, 20.9 and 23.2 CPU minutes at ss, tt and ff, the last
with 7 % to spare on a machine less loaded than for the 55 ns runs, and the
residual read 0.142 mV at ff and 0.232 mV at tt. Each simulated nanosecond
cost 2.0 CPU s at ss, 2.7 at tt and 2.9 at ff in these runs. The mend is in
the core: a tail of about half the amplitude, or a time constant nearer
20 ns, would let a spacing under 40 ns meet 0.1 mV. A lower resistance in
the varactor gate feeds and ladder shortens the tail at some cost in tank
Q, and a trim that moves the tanks' common mode less shrinks it. Either
needs the core bench and the band rows run again. A comparator with more
devices will also raise the cost of a sample at ff past 25 minutes unless
the spacing falls.

The three samples at 38 ns gave the trim and duty figures in the following
table.

==============================  ==============  ==============  ==============
Figure                          tt, seed 1      ss, seed 6      ff, seed 2
==============================  ==============  ==============  ==============
Straight and swapped codes      16, 15          12, 12          14, 16
Loaded code                     16              12              15
Untrimmed error (deg)           +0.093          -1.446          -0.471
Trimmed error (deg)             +0.103          +2.168          +0.198
Duty, I and Q buffers (%)       50.200, 50.169  49.922, 50.163  50.100, 49.989
duty_pct (%)                    50.200          50.163          50.100
Detector gain (mV/deg)          4.020           2.409           4.903
==============================  ==============  ==============  ==============

Signoff's sample N carries ``.option seed=N`` with the corner's mismatch
libraries (the header of a signoff run started and stopped for the
purpose), and the bench forces the start on even seeds from SIGNOFF_SEED as
from --seed. A run with ``--seed 6`` is therefore signoff's sample 6 on the
same devices, and the bench's own header leaves out only the libraries of
devices that the deck does not use.

On ss sample 6 both searches still end at code 12 and the trimmed error is
2.168 deg at 38 ns and 2.193 deg at 55 ns, against 2.20 deg in the CI run,
so the longer settling does not mend iq_error there. The comparator's
straight and swapped offsets (+3.43 to +5.91 mV and -6.85 to -4.39 mV) are
the cause, as section 11.2 gives.

14.3 Bank and varactor over the passive corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock judges the band rows at ss devices with bcs passives (ss_bcs,
125 C, 1.14 V) and at ff devices with wcs passives (ff_wcs, -40 C, 1.26 V)
as well as at tt, ss and ff. On the extracted core of commit d2719f7 band
15 reached only 6.422 GHz at ff_wcs, and band 0 sat at 6.204 GHz at ss_bcs
(section 13.2). The bank now has about 1.5 % more range, and the coil
centres it so that every one of the five corners keeps at least half a
step beyond each end of the window. Band 0 at 0.30 V must lie at or below
6.272 GHz less half a step, and band 15 at VDD - 0.30 V at or above
6.528 GHz plus half a step. A step here is the spacing of the centres of
the two end bands (0 and 1 at the bottom, 14 and 15 at the top) in the
same band table.

A larger unit alone would have raised the step by about a fifth while the
varactor's span over the window stayed put, so the varactor grew with the
unit. The smaller coil and the larger bank lower the tank's parallel
resistance, so the NMOS pairs grew to keep the start-up at ss, -40 C and
1.14 V. The sizes that changed are given in the following table. The
trim, the PMOS pairs, the coupling capacitors, the self-switched and DC
path devices and every resistor are as before.

====================  ==================  ==================  ==================================================
Device                Before              Now                 Reason
====================  ==================  ==================  ==================================================
Bank unit capacitors  4.5 um, 30 fF       5.1 um, 39 fF       15.3 fF a unit between the states, against 11.5 fF
Bank unit switch      10 um, 2 fingers    12 um, 2 fingers    unit Q near 24 at 6.4 GHz with the larger plates
Varactor sections     5.1 um              6.9 um              span of about two of the larger steps at tt
NMOS pairs            60 um, 20 fingers   78 um, 26 fingers   start-up at ss, -40 C and 1.14 V, band 0 included
Coil                  0.875 nH, 3.47 Ohm  0.770 nH, 3.05 Ohm  centres the wider bank, port Q of 10 at 6.4 GHz
====================  ==================  ==================  ==================================================

The unit's figures come from an AC analysis at 6.4 GHz of one unit between
two ideal differential ports at tt, on schematic devices, with the switch
on (gate at 1.2 V, plates at 0 V) and off (gate at 0 V, plates at 1.2 V).
It was run by hand and not recorded. The old unit gave 15.5 and 4.0 fF
(Q 25 on), the new one 19.9 and 4.6 fF (Q 24 on). The same kind of run
gave the 6.9 um varactor 43 fF at its largest (1.0 V from gate to
channel), an eighth of its 350 fF coupling capacitors.

The drawn core is 898.9 um by 268.0 um (240 900 um2). The resistor row
moved up by 1 um to clear the 6 um fingers of the bank switches. DRC, LVS
(536 devices and 17 ports) and extraction pass, the extracted wiring is
5453 fF, and the planted trim unit on one core fails LVS
(``make core-checks``, doc/results/core_checks.txt).

Band coverage at the five corners
"""""""""""""""""""""""""""""""""

``make sim-qvco CORNER=X`` runs ``signoff sim signoff/ricq.toml qvco`` on
the extracted core (netlist md5 7be1f2b7, commit eb50140 and the records
after it, doc/results/signoff_qvco_X.txt). Every row of the qvco bench is
met at every corner, with the figures of the following table.

==================================  ==========  ==========  ==========  ==========  ==========  ==============
Figure                              tt          ss          ff          ss_bcs      ff_wcs      Limit or aim
==================================  ==========  ==========  ==========  ==========  ==========  ==============
band_low, band 0 at 0.30 V (GHz)    5.9691      5.8899      6.0272      6.2209      5.7185      at most 6.272
Below 6.272 GHz (step of 0 to 1)    7.06        8.22        6.38        1.22        12.92       at least 0.5
band_high, band 15 at top (GHz)     6.8580      6.8548      6.8295      7.0845      6.6102      at least 6.528
Above 6.528 GHz (step of 14 to 15)  5.45        4.80        5.77        9.64        1.34        at least 0.5
band_overlap (step)                 1.058       0.761       1.484       1.177       0.990       at least 1/3
span_min_steps                      2.034       1.740       2.459       2.154       1.964       1.9 at tt, 1.5
Step, smallest and largest (%)      0.71, 0.92  0.78, 1.03  0.63, 0.80  0.67, 0.85  0.74, 0.96
Gain at lock (MHz/V), band          184.7, 8    179.5, 8    183.9, 8    196.5, 3    190.9, 13
qvco_start (ns)                     1.353       2.376       0.817       2.047       0.934       at most 10
quadrature_start (deg)              90.00       89.95       90.08       90.07       89.96       80 to 100
Core current, oscillating (mA)      9.37        8.18        11.17       7.53        11.97
CPU of the run (s)                  508         455         420         449         517
==================================  ==========  ==========  ==========  ==========  ==========  ==============

The worst overlap is between bands 13 and 14 at every corner. At tt the
full bench on commit 2f4b6dd gave band 0 at 5.953 GHz, band 15 at
6.675 GHz, steps of 0.59 to 0.74 %, a span of 2.11 steps and 159.6 MHz/V
at lock (doc/results/qvco_tt.txt before this change), so the gain at lock
rose by about 16 % at tt.

``make bench-qvco CORNER=X`` repeats the table with the mid-window points
and sweeps the trim at band 8 and mid control. Its records are
doc/results/qvco_X.txt at tt, ss and ff and doc/results/qvco_full_X.txt at
ss_bcs and ff_wcs, where qvco_X.txt holds the crossing record, and its
tuning plots doc/qvco_tuning_X.png. Its band figures equal the signoff
runs', and its own figures are given in the following table.

=============================  ======  ======  ======  ======  ======
Figure                         tt      ss      ff      ss_bcs  ff_wcs
=============================  ======  ======  ======  ======  ======
Gain of band 8 at mid (MHz/V)  186.7   198.5   178.8   213.5   163.8
Quadrature at code 0 (deg)     103.01  103.66  101.39  102.29  102.92
Quadrature at code 16 (deg)    90.00   89.96   90.06   90.07   89.95
Quadrature at code 31 (deg)    77.66   76.99   79.30   78.50   77.65
Trim step (deg a code)         -0.816  -0.858  -0.712  -0.765  -0.814
CPU of its simulations (s)     759     768     824     686     781
=============================  ======  ======  ======  ======  ======

The trim is unchanged. The larger tank takes a smaller share of each trim
unit, so its step fell from -0.92, -0.96 and -0.79 deg a code at tt, ss
and ff, and its reach from code 16 fell to 10.8 to 13.7 deg. The 9.7 deg
that section 13.7 asks of it is still reached at every corner, with
1.1 deg to spare at ff.

At the crossings (``make crossing-qvco-CROSSING``, doc/results/qvco_*.txt,
``make crossings-table``) band 0 at 0.30 V and band 15 at the top of the
window are 5.8936 and 6.8582 GHz at ss, -40 C and 1.14 V and 6.0910 and
6.9026 GHz at ff, 125 C and 1.14 V, and the core starts in 7.692 and
1.037 ns (9.143 and 1.052 ns before). The records at ss_bcs and ff_wcs
agree with the corner runs, and the crossing table holds 60 rows with none
missed.

Loop model and drawn core
"""""""""""""""""""""""""

``make model CORNER=X`` now runs the model bench on the extracted core,
and ``make model-corners`` takes its corners from the limits file
(doc/results/model_X.txt). The larger varactor raises the loop budget
(pump current times R times gain) to 0.89 to 1.13 of nominal. Bandwidth
and peaking stay inside their limits, as the following table gives for
the 196, 200 and 204 MHz references. The loop is not re-centred here.

=====================  ===================  ===================  ===================  ===================  ===================
Figure                 tt                   ss                   ff                   ss_bcs               ff_wcs
=====================  ===================  ===================  ===================  ===================  ===================
Gain at lock (MHz/V)   160.2, 173.9, 179.1  160.3, 181.6, 188.4  155.5, 164.7, 177.9  170.6, 179.5, 178.0  160.1, 166.9, 175.0
bandwidth (MHz)        3.306, 3.624, 3.748  2.900, 3.337, 3.487  3.190, 3.393, 3.691  3.001, 3.164, 3.123  2.933, 3.070, 3.232
peaking (dB)           0.78, 0.74, 0.72     0.73, 0.67, 0.65     0.94, 0.90, 0.85     0.97, 0.93, 0.94     0.74, 0.72, 0.69
ref_spur, worst (dBc)  -71.2                -68.7                -72.7                -66.0                -75.4
cold_start (us)        15.53                16.8                 15.53                16.8                 15.53
CPU of the run (s)     336                  289                  310                  289                  351
=====================  ===================  ===================  ===================  ===================  ===================

The jitter estimate at ss is 0.926, 0.971 and 1.006 ps (at most 1.5),
against 0.974 ps at worst in the CI run of commit 7b7152d, and 0.969 to
1.029 ps at ss_bcs.

``make core CORNER=X CORE_VIEW=extracted`` runs the drawn core's own bench
(doc/results/core_X_extracted.txt), whose band figures equal the qvco
bench's because both run the same deck around the core. core_band_overlap
is met at every corner, as the following table gives.

=============================  =====  =====  =====  ======  ======
Figure                         tt     ss     ff     ss_bcs  ff_wcs
=============================  =====  =====  =====  ======  ======
core_band_overlap (step)       1.058  0.762  1.484  1.177   0.990
Settled amplitude, I tank (V)  1.266  1.122  1.370  1.148   1.361
Start from a 1 mV kick (ns)    1.353  2.376  0.817  2.047   0.934
CPU of the run (s)             369    376    422    324     377
=============================  =====  =====  =====  ======  ======

The planted bank fault, band2 and band3 swapped at the core's ports, still
applies to the new schematic. In a scratch copy through the qvco bench at
tt it put bands 4 to 7 above bands 8 to 11 and band_overlap at -1.308 step
(``make fault-bank``, doc/results/fault_bank_bits_swapped_tt.txt). The trim
fault was regenerated for the moved lines of the layout script.

Design failures
"""""""""""""""

1. LVS at the first extraction with the 12 um switch. Its 6 um fingers
   brought the switch's drain bar on Metal2 under the lower pad of the
   left bias resistor, which shorted the switch's source to its drain, so
   the unit's two bias resistors merged (30 rppd fewer in the layout). The
   resistor row now starts 1 um higher.
2. Start-up at ss, -40 C and 1.14 V. The first sizing (unit 4.9 um with
   the 10 um switch, varactor 6.5 um, NMOS 60 um, coil 0.815 nH) took
   12.28 ns from a 1 mV kick at band 8 against 10. The smaller coil lowers
   the tank's parallel resistance and the larger plates lower the unit's
   Q. Widening the switch to 12 um gave 11.69 ns. With that switch, PMOS
   pairs of 132 um gave 9.59 ns and NMOS pairs of 66 and 72 um 9.32 and
   7.88 ns, each before the coil was re-centred. The 66 um NMOS pairs
   started faster than the 132 um PMOS pairs while lowering the frequency
   less (0.5 % against 0.9 %) and drawing less current there (7.15
   against 7.19 mA), so the NMOS pairs grew. These start times are the
   qvco bench's (``--start-only`` at that crossing) on each extracted
   sizing before it was committed, and were not recorded.
3. Band 0 at ss, -40 C and 1.14 V. With NMOS pairs of 72 um and a
   0.778 nH coil (commit ce5b918) every row was met at the five corners
   (doc/results/signoff_qvco_*.txt at commits 2a7f9c4 to c62727f), but
   the crossing run found no steady oscillation in band 0 at 0.30 V after
   the bench's 6 ns (doc/results/qvco_ss_cold.txt at commit 7437dfa).
   Band 0 has all fifteen units switched in, through their switches'
   resistance, at the lowest frequency of the bank. From a 1 mV kick it
   started in 26.0 ns, against 20.4 ns on the core of commit d2719f7.
   NMOS pairs of 78 um with the coil at 0.770 nH start it in 18.4 ns, and
   the crossing now settles. These three start times came from the qvco
   bench's start-up run (ricq.qvco.start_run at band 0 and 0.30 V, 40 ns,
   settled from 30 ns) called by hand on each extracted core, and were not
   recorded.

Attempts at band_high at ff_wcs
"""""""""""""""""""""""""""""""

1. The core of commit d2719f7, one run at the crossing: 6.422 GHz
   (section 13.2), no mend.
2. Unit 4.9 um, 10 um switch, varactor 6.1 um, NMOS 60 um, coil 0.82 nH,
   from band points run by hand at the window ends. Band 15 reached
   6.5903 GHz at ff_wcs and band 0 6.2208 GHz at ss_bcs, 1.03 and 1.24
   steps inside, with a span of 1.98 steps at tt. It was not kept, because
   the span sat close to 1.9 steps and the next sizing of the same kind
   (varactor 6.5 um, coil 0.815 nH) missed the start-up at ss and -40 C
   (failure 2).
3. Unit 5.1 um, 12 um switch, varactor 6.9 um, NMOS 72 um, coil 0.778 nH
   (commit ce5b918). Band 15 reached 6.6153 GHz at ff_wcs and every row
   was met at the five corners in recorded runs, but band 0 did not
   settle at ss and -40 C (failure 3).
4. As attempt 3 with NMOS 78 um and a 0.770 nH coil (commit eb50140).
   Band 15 reaches 6.6102 GHz at ff_wcs, and every row is met at every
   corner and crossing, as above.

The two cores draw 9.37 mA at tt while oscillating on the qvco bench, where
the core of commit 2f4b6dd drew 8.59 mA, so the current moves further from
the budget's 6.0 mA (pending row qvco_current). The behavioural oscillator
of ``benches/behavioural/`` still holds the older table's band 0, step and
gain, and the loop and iq benches were not run on this core.

14.4 Trim failure and the testbench searcher
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When either trim search ends at code 0 or 31 it has not converged. The
sequencer now loads the mean of the search codes in that case too, with the
same rounding as after a converged trim (halves up), raises the trim failure
(``STATUS`` bit 7) and keeps every search code in ``SEARCH``. Before, it
loaded the end code, which sits 15.5 codes from the middle of the range,
12 to 15 deg at the 0.79 to 0.96 deg a code of the extracted core. The
register map is unchanged, because ``SEARCH`` (address 5) already held all
four codes, read-only, with reset value 16 in each field.

The mean is not always the nearer of the two. With the true null at code
28 and ten steps of comparator offset (case trim_search_at_end) the
searches end at 31 and 17, and the mean, 24, lies four codes from the null
where the end code lay three. The straight search would need code 38
there, outside the trim range, and the flag is raised either way.

The iq bench decides its trim with a testbench searcher
(``benches/logic/iq_trim_search.v``) in Icarus under d_cosim. The searcher
gained the parameter ``SEARCHES``. Its default of 2 leaves it as the iq
bench uses it, and 4 runs the sequencer's mode with CTRL.chop set (straight,
swapped, chopped, both, mean of four). With ``CHOP`` set, its default, it
runs as the sequencer with CTRL.chop clear. ``CHOP`` clear holds
``det_chop`` low, which no mode of the sequencer does, so it is not
compared.

``tests/test_trim_search.py`` compiles ``tests/logic/trim_search_compare.sv``
with the RTL and the searcher in Icarus. Both receive the same raw
``comp_dec`` bit at each decision. The sequencer runs its whole start-up
with fb at exactly 32 times the reference, so the band search and lock
always pass. At every rising edge of ``comp_clk`` the test compares the
trim code, ``comp_swap`` and ``det_chop``, and then the loaded code, the
failure flag, the swap and chop levels after the load, the search codes and
the count of decisions. The sequences are 11 listed with their known codes
and loaded code (both end codes, both signs, both searches at one end, one
search at an end with the other inside, and converged pairs, each with two
and four searches), and six pseudo-random ones in each mode (seeds 1 to 6).
The test also checks the known trial codes and levels of one sequence in
each mode, holds the searcher to the reading in ``ricq/iq_measure.py`` that
the iq bench uses, and applies three deliberate changes to a copy of the
RTL (``tests/faults/trim_*.patch``: the mean rounded down, the swapped
search first, the chop on searches 0 and 1), each of which it must see as a
difference.

The comparison found the differences in the following table
(doc/results/trim_search_compare.txt). Every trial code, swap and chop
level agreed in every run, and the only difference was the loaded code
after a failed trim.

===========================================  =========  ===================================================
Compared                                     Sequences  Differences
===========================================  =========  ===================================================
RTL before the change, CTRL.chop clear       13         4, searcher loaded 16, 16, 20, 12, the RTL 31 or 0
RTL before the change, CTRL.chop set         10         5, searcher loaded 16, 16, 21, 16, 10, the RTL 31 or 0
searcher before SEARCHES, changed RTL        13         none
changed RTL and searcher, both modes         23         none
===========================================  =========  ===================================================

The searcher had loaded the mean on a failure all along, so the iq bench
judged a code that the product did not load whenever a search ended at an
end code. None of the 24 samples of the CI run of 7b7152d did (codes 8 to
20, section 13.7), so no iq_error figure of that run is affected.

The runs of the changed sequencer are given in the following table, all on
tree 952cbf3.

===================================================  ===========================================================  =====
Run                                                  Result                                                       CPU s
===================================================  ===========================================================  =====
``signoff sim signoff/ricq.toml logic``              16 cases, no failure, reset_unknown_outputs 0, 1884 cells    26.2
search_direction.patch on a copy, logic bench        14 of 16 cases fail                                          13.1
``python3 -m pytest -q tests/test_trim_search.py``   63 passed                                                    2.4
``signoff sim signoff/ricq.toml flow``               setup +1.635 ns (slow), hold +0.114 ns (fast), 0 violations  394
``signoff sim signoff/ricq.toml model --corner tt``  cold_start_us 15.53                                          322
===================================================  ===========================================================  =====

The flow routed 2563 cells in 38 458 um2 on a core of 99 694 um2 (38.6 %)
with a 5 % derate (doc/results/flow.txt). The cold start runs the RTL
through cocotb around the model at tt, with the QVCO core from its extracted
layout and every other block from its schematic
(doc/results/model_tt_cold_start.txt). ``make logic-lint`` (Verilator 5.046,
-Wall) printed no warning. The logic bench record is doc/results/logic.txt.

The following failures were met.

1. On a trim failure the sequencer loaded the end code, 12 to 15 deg from
   quadrature, because its failure path took the failing search's code in
   place of the mean. The mean, the nearest bound that the searches give,
   is now loaded on both paths, and the flag alone marks the failure.
2. The iq bench's searcher loaded the mean on a trim failure while the
   sequencer loaded the end code, and no test tied the two. The sequencer
   change closes the difference, and the comparison test keeps them tied.
3. The case trim_search_at_end asserted that the end code was loaded. Its
   setting and its other checks are unchanged, and it now asserts that the
   mean of its two codes is loaded.

14.5 One varactor ladder for both cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slow tail of section 14.2 came from the varactor gates: each core had
its own ladder from vvar, a trim code change moves the two tanks' common
modes in opposite directions, and each core's gates recovered on their own
through 50 kOhm feeds and the 100 kOhm ladder, so the two cores' varactor
bias parted for 30 to 40 ns and the quadrature moved with it. Both cores
now hang on one ladder (ga2, ga3), drawn as two ladders in parallel, one in
each core's half, so that the opposite kicks cancel on the shared nodes, and
the gate feeds are 20 kOhm like the channel feeds, so that gate and channel
recover together (circuits/ricq_qvco_core.sp, commit 10824f9). The drawn
core passes DRC, LVS (536 devices, 17 ports) and extraction at commit
fcf7583 (doc/results/core_checks.txt).

Settling runs on the extracted core at commit b615ee2
(doc/results/iq_settling_CORNER.txt, same steps as section 14.2):

========================================  ==============  ==============  ==============
Figure                                    tt, seed 1      ss, seed 6      ff, seed 2
========================================  ==============  ==============  ==============
16 codes down: within 0.1 mV (ns)         9.56            10.43           7.19
16 codes down: deviation at 15.4 ns (mV)  -0.0113         -0.0089         -0.0071
8 codes up: within 0.1 mV (ns)            8.65            9.52            6.28
Power-up: within 0.1 mV (ns)              30.9            30.0            26.6
Power-up: deviation at 49.9 ns (mV)       +0.0102         +0.0137         +0.0038
CPU of the run (s)                        898             868             939
========================================  ==============  ==============  ==============

At 16 codes down the slow tail fell from -0.30, -0.33 and -0.20 mV to
-0.04, -0.03 and 0.00 mV. The iq bench now decides first at 50 ns and then
every 16 ns, and fits its residual over six windows of 12 ripple periods
with the detector's own 2 ns time constant; a slow tail of the varactor
bias is read only in part there, so the settling runs are what bound it.
At ff the fit of the 8-code step found no slow tail and printed a
meaningless amplitude (+37671 mV with 1.8 ns, extrapolated to the code
change from a decay fitted from 30 ns). benches/iq_settling.py now gives
the tail where its fit starts and refuses a fitted tail within the 5 uV
flat bound there, so that the level of the window means stands for the
settled value; the run at ff again at tree 07bb49a (same netlist, 1046 CPU
s) prints no slow tail at either code step, a start tail of +0.016 mV, and
the same settling times as the table.

One sample a corner straight from the bench (``make iq-sample``, extracted
core, tree b615ee2): tt seed 1 residual_worst 0.0071 mV, codes 16 and 20,
loaded 18, 626 CPU s; ss seed 6 -0.0184 mV, codes 14 and 15, loaded 15,
520 CPU s (the sample that missed iq_error in the CI run of 7b7152d); ff
seed 2 0.0028 mV, codes 13 and 16, loaded 15, 660 CPU s
(doc/results/iq_CORNER_seedN.txt). The cost a sample is about half that of
the 38 ns spacing.

The change moved the bank little (extracted core, signoff sim, records
doc/results/signoff_qvco_CORNER.txt at tree b615ee2): band_low 5.9735,
5.8944, 6.0315, 6.2258 and 5.7224 GHz and band_high 6.8650, 6.8622, 6.8363,
7.0922 and 6.6167 GHz at tt, ss, ff, ss_bcs and ff_wcs; overlap 1.066,
0.770, 1.497, 1.188 and 0.994 steps; start 1.353, 2.373, 0.817, 2.044 and
0.931 ns. The full qvco bench at tt reads a trim step of -0.815 deg a code
and a core current of 9.39 mA (doc/results/qvco_tt.txt).

Design failure
""""""""""""""

1. A ladder for each core let a trim code change part the two cores'
   varactor bias for 30 to 40 ns, so a bench that decided within 0.1 mV of
   settled needed 38 to 50 ns between decisions and up to 23 CPU minutes a
   sample at ff. Cause: the opposite common-mode kicks of the two tanks
   recovered separately through 50 kOhm. Fix: one shared ladder and
   20 kOhm gate feeds.
2. The settling script printed a tail of +37671 mV at ff. Cause: the
   amplitude of the fitted tail was given at the code change, 30 ns before
   the data that it was fitted to, and a fast decay fitted there has no
   meaning at that instant. Fix: the tail is given at the fit's start, and
   a tail within the flat bound there falls back to the level of the
   means (tests/test_iq_bench.py, the fast decay in both signs).

14.6 The iq bench on 16 samples at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once, outside CI, the iq bench ran on 16 mismatch samples at ss through
signoff (``signoff sim signoff/ricq.toml iq --corner ss --samples 16``,
extracted core, tree 07bb49a, record doc/results/iq_ss_16samples.txt, 21
minutes on 8 cores, 537 to 595 CPU s a sample). Samples 9 to 16 are seeds
beyond the 8 of CI, on which nothing was sized. The trimmed error lies
within -0.831 to +0.986 deg (worst sample 3, codes 20 and 14, loaded 17),
inside the 2.0 deg of iq_error and the 1.0 deg of iq_error_stretch; the
untrimmed error within -2.196 to +1.873 deg; the duty cycle within 50.054
to 50.469 %; and the bench's worst residual at a decision within -0.0285
to +0.0315 mV. No search ended at code 0 or 31; the straight codes span 11
to 20 and the swapped codes 10 to 21. Sample 6, which missed at 2.20 deg
in the CI run of 7b7152d, read codes 14 and 15 and -0.514 deg.

14.7 Clean-clone CI run of commit 7cdd51c
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bash .ci/run`` in a clean clone of commit 7cdd51c with an empty HOME
(record doc/results/ci_run.txt) took 4007 s of wall time on 8 cores, and
both configurations ended SIGNOFF PASS: the 30 rows of signoff/ricq.toml at
every corner that they name, its three planted faults, and the drawn
core's DRC, LVS (536 devices, 17 ports), extraction, core bench at five
corners and planted fault. The model's rows on the shared ladder, over the
196, 200 and 204 MHz references:

==============================  ===========  ===========  ===========  ===========  ===========
Figure                          tt           ss           ff           ss_bcs       ff_wcs
==============================  ===========  ===========  ===========  ===========  ===========
Bandwidth (MHz)                 3.38..3.82   2.87..3.41   3.30..3.80   3.04..3.21   3.04..3.38
Peaking, worst (dB)             0.77         0.74         0.92         0.96         0.72
Reference spur, worst (dBc)     -71.07       -68.02       -72.63       -65.88       -75.39
Cold start (us)                 16.80        15.53        16.80        15.53        15.53
Figure of merit (dB)            181.4        182.1        180.9        181.4        181.1
==============================  ===========  ===========  ===========  ===========  ===========

The peaking stays under 1.5 dB at every corner with the larger oscillator
gain of the wider bank, and under the 1.2 dB of peaking_stretch; the
bandwidth lies inside the 2.5 to 4.0 MHz of bandwidth_centred at every
reference and corner. The jitter at ss is
1.004 ps against 1.5 (jitter_stretch 1.0 is missed by 0.004 ps). The
settling run's lock offset reads -13.37, -17.92 and -9.22 ps at tt, ss
and ff, within the lock row and outside lock_stretch at tt and ss.

After the run the full qvco bench ran at ss, ff, ss_bcs and ff_wcs on the
same netlist (``make bench-qvco CORNER=x`` at tree 7cdd51c, 734 to 834
CPU s): trim slope -0.860, -0.710, -0.767 and -0.813 deg a code and core
current 8.19, 11.19, 7.54 and 11.99 mA (pending qvco_trim_step and
qvco_current), smallest span 1.748, 2.469, 2.166 and 1.968 steps.

Design failure
""""""""""""""

1. ``make datasheet`` refused the run folder of this CI run: "row
   'iq_settled_decisions' is not in the limits". Cause: ricq/datasheet.py
   read its rows from the limits files only, and iq_settled_decisions is a
   row of signoff/ricq.toml itself. Fix: it reads each configuration's own
   [[spec]] rows beside the limits' rows and refuses a name that is in both
   (tests/test_datasheet.py, with cases in tests/cases/datasheet/).

15. The loop to margin
----------------------

The loop's rows were taken to margin at every corner, and its three
readings were set side by side: the model, the settling run of the loop
bench and the whole loop on transistors (``make loop-corners``).

15.1 Bandwidth and peaking
~~~~~~~~~~~~~~~~~~~~~~~~~~

The larger varactor of the wider bank (section 14.3) carried the
re-centring that the plan asked of Icp x R x Kvco. The pump, R, C1 and C2
were left as they were, so R x C1 and the ratio of C1 to C2 are those of
the first loop, and the filter's area is unchanged (four 96.6 um squares
of cap_cmim for C1, 37 300 um2, and one 27.0 um square for C2). In the
clean-clone CI run of commit 9436a09 the model gave the following figures
over the 196, 200 and 204 MHz references.

==============================  ============  ============  ============  ============  ============
Figure                          tt            ss            ff            ss_bcs        ff_wcs
==============================  ============  ============  ============  ============  ============
Bandwidth (MHz)                 3.36..3.79    2.86..3.39    3.28..3.77    3.02..3.18    3.01..3.35
Peaking, worst (dB)             0.78          0.74          0.93          0.97          0.73
Reference spur, worst (dBc)     -71.64        -68.45        -73.18        -66.39        -76.16
Jitter, worst reference (ps)    0.372         1.003         0.198         1.032         0.217
==============================  ============  ============  ============  ============  ============

Every reference at every corner lies inside the 2.5 to 4.0 MHz of
bandwidth_centred, and the peaking under the 1.2 dB of peaking_stretch.
The reference spur stays at least 11 dB under the -55 dBc
design target of the plan, and the planted fault pump_mirror_quarter still
fails bandwidth in the same run. The jitter at ss is that of section 15.4.

15.2 Full transistor lock from a settled start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The full lock of commit a8732ef started 15 ns after power-up, while vvar
still rose and the oscillator drifted down by about 7 MHz (section 13.6).
Two held runs at ss, band 9, vctrl 0.476 V on the extracted core found the
cause (doc/results/settled_start_ss.txt). The balanced operating point
puts the I tank at 0.65 and 0.55 V, a common mode of 0.600 V, and the
running tanks settle at 0.529 V within 10 ns. The step, and the growth of
the swing, which moves the mean of every varactor's floating gate and
channel node, reach vvar through the 350 fF coupling capacitors. vvar
fell from its operating point of 1.0406 V to 1.011 V and was still
recovering at 1.025 V after 35 ns. Kicked by the same 100 mV about the
running common mode instead, vvar dipped by 7 mV and then recovered with
a time constant of about 40 ns (0.96, 0.57 and 0.36 mV in successive
20 ns from 60 ns on). Why vvar recovers that slowly was not run apart.

``make loop-corners`` therefore starts as follows (benches/loop_bench.py,
full_lock, and ricq/loop.py).

1. The band table finds the band and vctrl for 6.4 GHz as before.
2. A 40 ns held run from the balanced start gives the tanks' running
   common mode.
3. A held run of 320 ns more three reference cycles starts from the same
   100 mV kick across the I tank, placed about that common mode. vvar must
   move by less than 0.1 mV between its 5 ns means 100 ns apart at the end
   of the hold, or the run stops. The oscillator is counted over the last
   ten reference cycles, and vctrl is corrected by that count and the
   band table's gain.
4. The lock run repeats the hold at the corrected vctrl and lets the loop
   go 250 ps late at the first feedback edge after it. Its reference
   train is placed from the held run's feedback edges, moved in time by
   the ratio of the target to the counted frequency.
5. The model runs from the run's own first offset and from the frequency
   counted over the four reference cycles before the release, with its
   blocks measured at the corrected vctrl.

Every lock deck now keeps only the vectors that it writes (a .save line).
The first runs kept every node, and the lock run at ss of commit e6890bf
was stopped by the kernel's out-of-memory killer at 8.3 GB while tt and ff
ran beside it (doc/results/loop_corners_e6890bf_ss.txt).

The first runs of this start, on commit e6890bf (the detector before the
mend of section 15.3), locked at tt and ff (doc/results/loop_corners_e6890bf_*.txt).
vvar moved by 0.014 and 0.010 mV over the last 100 ns of the hold, and by
0.023 and -0.018 mV over the whole lock, against the 1.020 to 1.032 V
rise of the old start. The count put the start within 0.09 and 0.14 MHz
of 6.4 GHz, and the loop now undershoots as the model does. At 1.0 us
the feedback ended -9.54 and -9.35 ps from the reference against the
model's -7.77 and -6.05 ps from the same start, and the largest gap to
the model was 6.6 and 6.4 % of the start error, against 26.5 and 21.6 %
from the old start. The settling run of the clean-clone CI run of commit
7cdd51c, the same detector, read -13.37 and -9.22 ps at 1.0 us, 3.8 and
0.1 ps from the full lock. Each run took 5152 and 5357 CPU s.

On the tree of commit 9436a09, the design that CI signed, the full lock ran
at tt, ss and ff (doc/results/loop_corners_CORNER.txt). vvar moved by +0.0132,
+0.0490, +0.0088 mV over the last 100 ns of the hold. At 1.0 us the
feedback ended -2.96, -4.59, -4.21 ps from the reference, +0.60, +2.68,
+0.02 ps from the settling run's mean over the 20 cycles to 1.0 us in the
CI run of the same commit, and the largest gap to the model from the same
start was 6.29, 6.89, 6.01 % of the start error. Each run took 4800, 4618,
5064 CPU s.

Both figures that the plan set are met at tt, ss and ff: the trajectory
lies within 20 % of the model's and the end offset within 5 ps of the
settling run's, so pending loop_corners_model and settling_full_gap leave
the list. The datasheet, section 9, sets the three readings side by side.
The detector and pump deck, which holds vctrl, still reads 2.3 to 3.2 ps
above the settling run's settled offset (section 15.3).




15.3 Static offset of the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gap between the settling run's end offset and the static offset was
found by the experiments below. Each sub-subsection names its records.

Length of the settling run
""""""""""""""""""""""""""

The loop bench's settling run starts 250 ps late from the model's lock
point and ran 2.5 us (SETTLING_STOP) with a maximum time step of 10 ps.
It now runs 3.5 us, for the slower tail of the larger C1 (section 18).
The lock rows read the mean offset over its last 20 reference cycles.
Beside that figure the bench prints the mean over the 20 cycles that end
at 1.0 us (settling_offset_1us_ps), the model's value over the
same cycles (settling_model_1us_ps), the run's length (settling_us) and
the model's distance from its own static offset over the last 20 cycles
(settling_model_tail_ps). The bench fails if that distance is 1 ps or
more, because the run would then end before its phase error has settled.
settling_model_error_pct is taken over the whole run.

The length comes from the model's slow tail, which returns with about the
time constant of R and C1. With the figures of the clean-clone CI run of
commit 7cdd51c the model's tail from 250 ps fell as given in the following
table (doc/results/offset_tail.txt).

======  ===========  ============  ==============  ==============  ==============
Corner  Decay (ns)   R C1 (ns)     At 1.0 us (ps)  At 2.0 us (ps)  At 3.0 us (ps)
======  ===========  ============  ==============  ==============  ==============
tt      506          560           -4.62           -0.64           -0.09
ss      636          690           -5.42           -1.12           -0.23
ff      387          450           -4.09           -0.31           -0.02
======  ===========  ============  ==============  ==============  ==============

At ss, the slowest corner, every edge of the model is within 1 ps of the
static offset after 2.03 us and within 0.5 ps after 2.47 us, so 2.5 us
leaves the tail at about half the 1 ps bound. From 0 ps the model stays within
0.17 ps of its static offset at every corner.

The three readings
""""""""""""""""""

In the CI run of 7cdd51c the settling run ended at -13.37, -17.92 and
-9.22 ps at tt, ss and ff, the detector and pump deck read -2.78, -8.07
and -1.87 ps, and the transistor run's mean -4.54, -15.10 and -4.96 ps.
The run's own decks, re-run to 4.0 us, settle at -6.57, -12.57 and
-2.24 ps, so at 1.0 us about 6.8, 5.3 and 7.0 ps of each end offset was
the tail. The rest is no tail, and the experiments in
doc/results/offset_variants.txt split it as given in the following table.

==============================================  =======  =======  =======
Reading (ps)                                    tt       ss       ff
==============================================  =======  =======  =======
Detector and pump deck, CI                      -2.78    -8.07    -1.87
Same, plan centred on the zero                  -2.88    -8.47    -1.88
Settled loop, 5 ps step                         -4.88    -11.21   -5.46
Settled loop, 10 ps step                        -5.21    -11.38   -5.17
Settled loop, 20 ps step (old bench)            -6.40    -12.53   -2.26
CI decks at 4.0 us, 20 ps step                  -6.57    -12.57   -2.24
==============================================  =======  =======  =======

Three causes remain once the tail is gone.

1. The vctrl ripple. The DN switch closes about 45 ps before the UP switch
   and opens about as much earlier at reset, because dn is one inverter
   from pulse_dn and up_b is two from pulse_up. Each cycle therefore
   carries about 15 fC of DN charge alone and then about 14 fC of UP
   charge alone, which moves vctrl by 11 to 15 mV on C2 and back. The
   switches then close and open at a vctrl that differs from the dummy
   node, and the charge shared with the pump nodes is not the same as
   with vctrl held. The settled loop lies 2.0, 2.7 and 3.6 ps below the
   held deck at tt, ss and ff, and the deck with the filter and feed on
   vctrl behind an ammeter reads -5.02, -11.36 and -5.21 ps.
2. The time step. With 20 ps the settling run read 1.5 and 1.3 ps low at
   tt and ss and 3.2 ps high at ff against 5 ps. With 10 ps the error is
   -0.33, -0.17 and +0.29 ps. The held deck moves by 0.07 ps from 5 ps to
   0.5 ps and by 0.02 ps from 2 ps.
3. The deck's plan. OFFSET_LEAD puts the plan's zero at +10.4, +28.3 and
   -0.5 ps, so at ss the static offset is extrapolated from points at
   -1.7 ps and above. Centred, the deck reads up to 0.4 ps lower.

The transistor run's mean is no static offset. The half sum of its two
runs starts at the planned offset (-2.72, -7.66 and -1.83 ps) and moves
by -2.1, -11.6 and -2.0 ps on the first edge in both runs alike before it
drifts back. A move common to both runs is a frequency error, most likely
the oscillator's own drift after power-up, since the lock point is
counted over ten cycles while it drifts.

The other candidates
""""""""""""""""""""

The pump's balance over vctrl was measured with vctrl held, every 50 mV
from 0.40 to 0.80 V (doc/results/offset_pump.txt). The range of each
figure is given in the following table.

======  =================  ====================  =========================
Corner  UP less DN (%)     Static offset (ps)    At the CI lock vctrl (ps)
======  =================  ====================  =========================
tt      +1.88 to -3.21     -2.3 to -4.5          -2.78 at 0.571 V
ss      +2.01 to -2.38     -3.9 to -11.2         -8.07 at 0.476 V
ff      +1.45 to -4.53     +0.29 to -1.86        -1.87 at 0.756 V
======  =================  ====================  =========================

Between the CI lock vctrl and 40 mV above it the static offset moves by
less than 0.6 ps at every corner, so the 30 to 40 mV by
which the full transistor lock of a8732ef ends above its held start does
not explain its end offsets (+0.43, +4.85 and -2.59 ps).

The last TSPC stage sees a behavioural clock in the settling run and the
converter's in the transistor run. The two are compared in the following
table, from the re-run settling decks (last 0.2 us) and the CI run's held
transistor decks.

======  =====================  ===================  ====================
Corner  ck400 rise (ps)        fb rise (ps)         ck400 to fb (ps)
======  =====================  ===================  ====================
tt      58.96 and 56.09        57.89 and 54.44      95.10 and 99.65
ss      78.73 and 76.93        74.98 and 73.49      136.19 and 139.15
ff      47.87 and 42.81        43.84 and 41.59      73.99 and 74.94
======  =====================  ===================  ====================

The fb edge at the detector is at most 3.5 ps slower in the settling run,
and both offsets are read at the detector's inputs, so the stage's delay
does not enter them.

With real edges on both inputs, UP and DN overlap for 92.5, 127.5 and
71.8 ps in the settled loop and 92.7, 127.7 and 70.5 ps in the centred
deck. The CI deck's 99.1, 147.0 and 71.2 ps come from its later plan.
The model takes the overlap only for the current mismatch, where the
difference is worth less than 0.1 ps.

Detector mend
"""""""""""""

With the tail gone the settled loop reads -11.2 ps at ss, beyond the
stretch limit. xmn12, which pulls dn down at reset, is narrowed from 3 um
to 2 um (two fingers). The DN switch then opens later, which adds DN
charge and shortens the UP charge alone at the end of each cycle. The
change grows with the gate delays, as the offset does. The held deck
(plan centred) and the settled loop (5 ps step, CI lock point) read as
given in the following table for each width tried.

========================================  =======  =======  =======
Detector (ps)                             tt       ss       ff
========================================  =======  =======  =======
xmn12 3 um, held deck                     -2.88    -8.47    -1.88
xmn12 3 um, settled loop                  -4.88    -11.21   -5.46
xmn12 2.5 um, held deck                            -4.36
xmn12 2 um, held deck                     +3.44    +0.91    +2.89
xmn12 2 um, settled loop                  +1.58    -1.55    -0.22
xmn12 1.5 um, held deck                            +8.52
========================================  =======  =======  =======

A copy that drove the DN switch through two more inverters, to close and
open it as late as the UP switch, moved the held deck by only +0.9 ps at
ss and stretched the overlap to 197 ps, so it was not kept.

The mended loop bench
"""""""""""""""""""""

The loop bench with the 2.5 us settling run and the mended detector was
run at tt, ss and ff with the extracted core (``benches/loop_bench.py
--corner x --jobs 1``, RICQ_CORE_NETLIST set, on the tree of commit
fec1000 before its converter change, doc/results/offset_loop.txt). Its
figures are given in the following table.

===================================  =======  =======  =======  ==========
Figure                               tt       ss       ff       Limit
===================================  =======  =======  =======  ==========
Detector and pump deck (ps)          +3.43    +1.08    +2.89
Lock, last 20 cycles (ps)            +1.14    -2.12    -0.35    -10 to 10
Peak to peak, same cycles (ps)       0.04     0.10     0.02     at most 10
Run length (us)                      2.49     2.49     2.50
Model's tail at the end (ps)         -0.24    -0.50    -0.09    under 1
Offset, 20 cycles to 1.0 us (ps)     -3.56    -7.27    -4.17
Model, same cycles (ps)              -1.19    -4.24    -1.21
Largest gap to the model (%)         2.62     3.15     3.40     20
Settled within 20 ps after (us)      0.305    0.325    0.375
Transistor run's mean (ps)           +1.69    -5.89    -3.46
Correction after 10 cycles (%)       37.0     28.3     38.5     at least 20
Settling run CPU (s)                 234      243      205
Bench CPU (s)                        1181     1085     1129     1500
===================================  =======  =======  =======  ==========

The settled loop still reads 2.3 to 3.2 ps below the held deck, which is
the ripple described under the three readings, so the model (which takes the held deck's
static offset) ends that far from the run. The settling run now costs
160 to 195 CPU s more than at 1.0 us with 20 ps steps, and the bench
stays under 20 CPU minutes at every corner on a machine that ran the CI
run's other parts 10 to 40 % slower.

The detector bench moved as given in the following table
(``make corner-pfd-x``, doc/results/pfd_x.txt). The DN widths grow by 8 to
15 ps and skew_dn_fall_ps by 2.4 to 5.3 ps, while the UP widths, the reset
delay and the gains stay within 0.3 % and the detector's current falls by
about 1.2 %.

=====================================  ================  ================  ================
Figure                                 tt                ss                ff
=====================================  ================  ================  ================
balance_offset_ps                      89.29 to 99.56    123.4 to 138.1    64.95 to 72.81
transition_dn_ps                       45.12 to 57.35    60.41 to 80.59    33.75 to 46.15
pump_balance_ps[0.60]                  1.11 to 7.29      -2.59 to 6.33     3.30 to 8.10
loop_drivers_pump_balance_ps[0.50]     -2.37 to 4.04     -7.56 to 1.48     0.35 to 5.47
=====================================  ================  ================  ================

The held readings now sit 1 to 5.5 ps positive, and the closed loop's
ripple takes 2.3 to 3.2 ps of that back, which is the intent of the mend.

The detector bench's crossings were run again as well (``make
crossing-pfd-x``). loop_drivers_pump_balance_ps[0.50], the held reading
that the crossing table sets against the lock row, moved as given in the
following table.

==========  ==============  ==============
Crossing    xmn12 3 um      xmn12 2 um
==========  ==============  ==============
ss_cold     -11.25          -4.05
ff_hot_low  -3.98           +3.45
ss_bcs      -8.68           +0.47
ff_wcs      +8.10           +13.25
==========  ==============  ==============

The loop bench does not run at the crossings. If the ripple takes 2 to
4 ps there as at the process corners, ff_wcs would settle near +10 ps and
ss_cold near -7 ps, so one width of xmn12 cannot take both much closer to
zero.

Design failures
"""""""""""""""

1. The settling run ended at 1.0 us, in its slow tail, so the lock row
   read 5 to 7 ps of tail with the static offset. It now runs 2.5 us.
2. Its 20 ps maximum step moved the end offset by -1.5 to +3.2 ps. The
   step is now 10 ps.
3. With the tail and the step error gone the loop settled at -11.2 ps at
   ss, beyond the stretch limit, because the staggered UP and DN windows
   ripple vctrl. xmn12 was narrowed from 3 um to 2 um. A 2.5 um device
   left -4.4 ps in the held deck at ss, about -7 ps in the loop, and
   1.5 um overshot to +8.5 ps held.
4. Driving the DN switch two inverters later, to remove the stagger
   itself, barely moved the offset and lengthened the overlap to 197 ps,
   so it was dropped.

The planted loop faults
"""""""""""""""""""""""

``make loop-checks LOOP_JOBS=1`` was run again at tt on the schematic
core, because its c1_halved check reads the settling run and every check
runs the mended detector (doc/results/loop_checks.txt). The results are
given in the following table.

=============  ===================================  ==============  ==============
Check          Figure                               xmn12 3 um      xmn12 2 um
=============  ===================================  ==============  ==============
no_step        transistor_nostep_move_ps            0.37            2.47
pump_tied_off  correction_pct                       -0.06           0.56
up_dn_crossed  correction_pct                       -59.69          -46.17
c1_halved      settling_model_error_pct             4.19            4.16
=============  ===================================  ==============  ==============

The two pump faults still fail lock_correction by far. With C1 halved the
settling run now lasts 2.49 us and ends at +1.12 ps, and the model still
follows the fault, as section 7.10 says, because it takes C1 from the
same netlist. The no_step run, started at the held deck's +3.17 ps, moved
by 2.47 ps over ten cycles against 0.37 ps before, and the cause of the
difference was not examined.

Open items
""""""""""

1. The detector and pump deck holds vctrl, so it misses the ripple, and
   the model's end offset lies 2.3 to 3.2 ps above the settling run's.
   A deck with the filter on vctrl read within 0.3 ps of the settled loop
   at every corner but let vctrl wander by 20 mV, so it was not taken
   into the bench.
2. The stagger of the UP and DN windows itself remains, and with it a
   vctrl ripple of 11 to 15 mV each reference cycle.
3. The about text of the locked row model_agreement_settling still
   speaks of 1.0 us, and sections 7.9 and 7.10 describe the run of that
   length. The row is now taken over the whole 2.5 us.
4. The effect of the stagger's ripple on the reference spur was not run
   apart. The spur row is read from the pump bench's ripple, as before.


15.4 Jitter of the divider's CML-to-CMOS converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of commit 7b7152d the model gave 0.93 ps of random jitter at
ss, 0.92 ps of it from the divider, and the converter's edge jitter of
1.64 ps rms had been estimated only from ``.noise`` at its frozen trip
point. The converter's edge jitter has now been measured in a transient
with seeded device noise. Its fast noise agrees with the estimate, and its
slow noise is 6.4 times smaller than the estimate, so the divider's share
of the jitter figure was read mostly from slow noise that moves the edges
far less than the frozen gain suggests.

Transient with seeded device noise
""""""""""""""""""""""""""""""""""

``make converter-jitter CORNER=ss`` (benches/converter_jitter.py, schematic)
writes doc/results/converter_jitter_ss.txt. The bench first runs the
noiseless divider chain of the model bench and takes one settled period of
d2, which is rebuilt from 16 harmonics (0.64 mV worst error) and drives the
third CML stage through 150 Ohm. d3 is therefore made by the real stage,
loaded by the converter, and the converter drives both TSPC stages and the
PFD as in ricq_top. A sampled PWL of d2 set a breakpoint every sample and
cut the time step to 0.3 ps, so the harmonic sum replaced it.

Every transistor and resistor of the converter gets a current source
across it. The source is a Gaussian trrandom held for 5 ps, so its density
is 2 sigma^2 times 5 ps and stays flat within 1 % to 10 GHz. Each device is
simulated alone at the converter's trip-point voltages, its noise current
read through a 1 Ohm CCVS, and its density at 2 GHz sizes the source. A
kT/C run of a 1 kOhm and 1 pF pair gave 63.6 and 65.0 uV against 64.4 uV
for two seeds, which checks the sizing. The seed is set by ``setseed``
before the run, because the header's ``.option seed`` wins over a second
one. The first record used two seeds that gave identical runs for that
reason, and was discarded.

The rising ck800 edges of each seeded run are paired with those of a
noiseless twin of the same deck, which removes the start-up and the 5.3 ps
alternation that the first TSPC stage's two states put on ck800. Noise
below 100 MHz is taken separately, because a transient of a few hundred
edges cannot hold it. A current step of +-0.5 uA in each device gives the
response of the edges, and its transform weights the device's full density
(flicker included) from 1 kHz to 100 MHz. ricq/jitter_measure.py pairs
the edges and gives the rms, its error (rms over the square root of twice
the edge count, the count reduced for neighbour correlation) and the step
transfer. Its tests are in tests/test_jitter_measure.py.

Result on the self-biased converter
"""""""""""""""""""""""""""""""""""

The following table compares the measurement with the estimate at ss
(1.14 V, 125 C, schematic). The estimate is split where the model splits
it, at half the reference frequency.

==================================  =================  ======================
Part of the edge jitter             Model (fs rms)     Measured (fs rms)
==================================  =================  ======================
Above 100 MHz (white)               965                921 +- 28
1 kHz to 100 MHz                    1361               214
Total                               1668               946 +- 28
==================================  =================  ======================

The white figure pools 602 rising ck800 edges from seeds 11 (948 +- 41 fs)
and 12 (894 +- 40 fs). The lag-one correlation of the edges was 0.05 and
0.08. Its 18 transients took 2925 CPU s, the longest about 400 CPU s.

The step responses show why the slow part is over-estimated. A step into
the gain stage's output (xna, xpa) moves the next edge by 4.80 ps/uA, but
the 25 kOhm self-bias resistor pulls the input back towards the trip point
and the shift settles at 2.07 ps/uA. A step in the first restoring inverter
(xnb, xpb) moves the edges by 2.31 ps/uA and the output stage's by
0.29 ps/uA. The frozen ``.noise`` refers the slow output noise at ck800
through the converter's small-signal gain at 800 MHz (60), which takes
neither the tracking of the bias nor the full-swing edges at y and z into
account. Its slow part corresponds to about 15 ps/uA at y.

The converter draws 44.3 uA at ss while it switches. Its inputs load
d3_p with 6.9 fF (the dummy capacitor) and d3_n with 1.3 fF at 800 MHz.

Differential converter
""""""""""""""""""""""

A converter that uses both inputs was designed: an NMOS pair DC-coupled to
d3_p and d3_n, a tail of w=8u l=0.5u from vbn_cml, a PMOS mirror load whose
output device is 5u against 4u, and the two restoring inverters unchanged.
It has no bias loop, so its frozen ``.noise`` represents the slow noise as
the edges see it. The wider mirror device puts ck800 high while the inputs
are balanced, which leaves the TSPC stages driven rather than floating at
the operating point.

In a copy of the tree the model bench gave the following figures at ss
(extracted core, other blocks schematic), with the divider deck changed as the
subsection on the divider deck below describes.

=====================================  ============  ============  ============
Figure at ss                           196 MHz       200 MHz       204 MHz
=====================================  ============  ============  ============
jitter_estimate_ps                     0.2026        0.2015        0.2077
jitter_divider_ps                      0.1453        0.1453        0.1509
jitter_pump_ps                         0.1143        0.1134        0.1176
converter_edge_jitter_fs               623.3         624.2         623.1
=====================================  ============  ============  ============

Its converter delay in the model's divider deck is 244.3 ps at ss (279.2 ps
before) and the divider delay 715.3 ps (689.9 ps before). The transient of
the first subsection on this converter (200 edges a seed, same copy of the tree) is
compared with the estimate in the following table.

==================================  =================  ======================
Part of the edge jitter             Model (fs rms)     Measured (fs rms)
==================================  =================  ======================
Above 100 MHz (white)               610                468 +- 17
1 kHz to 100 MHz                    130                172
Total                               624                499 +- 17
==================================  =================  ======================

Seeds 11 and 12 gave 465 +- 23 and 471 +- 24 fs. Here the estimate of the
fast part is 30 % high and that of the slow part 25 % low, both near
enough for the model, because the frozen point of a stage without a bias
loop is the point the edges pass through. The edge response to a step in
the pair or the mirror grows over the 40 edges after it (to 0.9 to
1.3 ps/uA), while the first edge moves by under 0.04 ps/uA.

The divider bench (benches/divider_bench.py, schematic) divided by 32 at
5970, 6530 and 6860 MHz at tt, ss, ff, ss_bcs, ff_wcs, ss_cold and
ff_hot_low with the differential converter, and its first stage still
divided to 9.0 GHz or more. The delays at 6400 MHz (``--no-sweep --mhz
6400``) before and after the change are given in the following table,
together with the divider's supply current.

======  ==================  ==================  ===================  ===================
Corner  Converter (ps)      Divider (ps)        Supply before (mA)   Supply after (mA)
        before / after      before / after
======  ==================  ==================  ===================  ===================
tt      167.1 / 161.7       533.2 / 527.0       1.703                1.861
ss      280.1 / 221.2       683.7 / 764.2       1.252                1.384
ff      97.7 / 132.8        393.1 / 451.4       2.029                2.205
======  ==================  ==================  ===================  ===================

The loop's divider delay therefore moves by -6, +81 and +58 ps at tt, ss
and ff. The converter draws 175.8 uA at ss while it switches (44.3 uA
before), of which its tail carries about 113 uA (8 um at the third CML
tail's 70.6 uA for 5 um).

Divider deck of the model bench
"""""""""""""""""""""""""""""""

The model bench's divider deck ran to 11.5 ns and required 32 input
cycles between every pair of fb edges from 1 ns on, so it counted the
first fb cycle, which holds the third CML stage's start-up. With the
differential converter that cycle spanned 33 input cycles at ss, because
the stage's first d3 period is 1.334 ns against 1.250 ns and fb rises at
the first ck800 edge once ck800 starts high. The sizes tried on the way
are listed below.

1. Tail 4u, mirror 4u and 4u. Model edge jitter 761 fs at ss, converter
   delay 280 ps. ck800 starts low.
2. Tail 8u, mirror 4u and 4u. 632 fs and 222 ps at ss, and the divider deck
   passed at tt and ss. At ff fb started at 0.54 V from a floating TSPC
   node, hovered at the 0.63 V threshold and was counted four times before
   its first edge, so the deck failed.
3. Tail 8u, mirror 5u against 4u (the design above). ck800 starts high and
   no node floats. The deck passed at tt, ss_bcs and ff and failed at ss
   with 33 input cycles.
4. As 3 with tails of 6u and 10u. The fb edges moved by under 6 ps and the
   count stayed 33 at ss.

The divider itself divides correctly, and only the start-up fell inside
the counted window. With the deck run to 16.5 ns and counted from 3.5 ns,
after the start-up, the differential converter went into the tree in
commit fec1000.

Converter in the tree and out again
"""""""""""""""""""""""""""""""""""

On commit fec1000 the divider bench divided by 32 at 5970, 6530 and
6860 MHz at tt, ss, ff, ss_bcs, ff_wcs, ss_cold and ff_hot_low, the
transient of the first subsection gave 510 +- 14 fs at ss (480 +- 14 fs
white from 602 edges, seeds 11 and 12, and 172 fs slow) against the
model's 624 fs in 3311 CPU s (doc/results/converter_jitter_ss_differential.txt),
and ``make model CORNER=x`` gave the following jitter over the three
references (model estimate, extracted core; the records were set back
with the converter).

======  ======================  ==========================
Corner  jitter_estimate_ps      Largest source (ps)
======  ======================  ==========================
tt      0.146 to 0.147          0.106 (divider)
ss      0.202 to 0.208          0.151 (divider)
ff      0.118 to 0.119          0.086 (divider)
ss_bcs  0.204 to 0.207          0.162 (divider)
ff_wcs  0.139                   0.103 (divider)
======  ======================  ==========================

The whole loop on transistors then stalled in its band table. At tt,
band 8 with vctrl held at 0.35 V, ngspice failed dynamic gmin, true gmin
and source stepping at the top level's operating point and spent more than
15 CPU minutes in its transient operating point before the run was
stopped. The
same deck with the self-biased converter found its operating point by
dynamic gmin stepping, and so did the differential converter
with its mirror at 4u and 4u (size 2 above, which fails at ff). A first
guess for the converter's three internal nodes (.nodeset) let band 8
converge at 0.35, 0.6 and 0.85 V at ss and ff and at 0.35 and 0.85 V at
tt, but then 0.6 V at tt failed in the same way (operating-point runs
outside the tree). A block whose
operating point the simulator cannot find from every start does not go
into the loop, so commit efdd4d1 returned to the self-biased converter and
to the divider deck as it was, and the jitter target of the plan stays
open (pending converter_jitter). The measured transient says that the
model over-states the present converter's slow noise, so the 1.004 ps at
ss errs on the safe side, but the model was not mended.

Open items
""""""""""

The next converter needs a well-defined operating point as well as both
inputs: for example the differential pair with a resistive or
diode-connected load that sets y at the inverter's trip point, or the
present converter's slow noise taken from the measured step response in
the model bench. The differential design also loaded d3_n with 22.6 fF
and d3_p with 6.4 fF at 800 MHz, which a cascode on the pair would
balance.


15.5 Extraction of fingered devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core's cross-coupled NMOS (xna1, w=78u l=0.13u ng=26, fingers of 3 um)
is drawn alone by layout/finger_check.py, with the core's own device
routine and a substrate tie row below it. `make finger-reading` extracts
it with Magic through `signoff extract` and with the kit's KLayout LVS
deck, simulates every reading beside the schematic instance in one ngspice
deck at tt and writes doc/results/finger_reading.txt. Both extractions
matched the schematic, and the merged Magic device has the sizes, areas
and perimeters of xna1 in the core's signed-off netlist. The wiring that
Magic extracts (6.49 fF on the gate) is left out of every reading, because
it is the same in all of them.

The extractors write the device as follows.

==============================  =======  ======  ====  ==========  ==========  ==========
Netlist                         Devices  w (um)  ng    as (um2)    ad (um2)    pre_layout
==============================  =======  ======  ====  ==========  ==========  ==========
Magic, signoff extract          26       3       none  0.57 each   0.57 each   0
Magic, ricq/extraction.py       1        78      26    15.72       14.82       0
KLayout LVS deck                1        78      none  15.27       15.27       none
==============================  =======  ======  ====  ==========  ==========  ==========

Magic halves each shared strip between its two fingers, and gives the two
outer strips 1.02 um2 each. ricq/extraction.py sums the areas on the nodes
they belong to, while the KLayout deck sums them whichever way round a
finger lies.

The KLayout deck extracts one device a finger, with Magic's widths and
areas (run_lvs.py with --no_simplify --net_only), and merges parallel
fingers before it compares. It compares the total w and l only: a
schematic with ng=1 matched the drawn 26 fingers, and one with w=39u did
not. Its netlist therefore serves the comparison, not simulation. Read
by the model card as written, it is one finger 78 um wide, which draws
3.10 mA where the drawn device draws 1.48 mA.

The readings were compared at the core's operating point at tt, taken from
the schematic ricq_qvco with its bias block (tank nodes 0.606 V, NMOS
sources 21.5 mV, bulk 0 V). The capacitances are read from an AC run at
1 MHz.

=============================  =======  =======  ========  ========  ========  ========
Reading                        Devices  Id (mA)  Cgg (fF)  Cgd (fF)  Cdb (fF)  Csb (fF)
=============================  =======  =======  ========  ========  ========  ========
Schematic (pre_layout 1)       1        1.4772   94.62     32.44     14.33     20.67
Schematic with pre_layout 0    1        1.4772   64.85     22.70     14.31     19.86
Magic merged (signed off)      1        1.4772   64.85     22.70     14.31     19.86
Magic per finger               26       1.4772   94.75     37.65     14.31     19.86
KLayout netlist as written     1        3.0952   127.60    47.47     14.76     19.93
=============================  =======  =======  ========  ========  ========  ========

The merged and the per-finger readings draw the same current and have the
same junctions at every bias point of the record. The per-finger reading
adds 29.90 fF of gate capacitance at the core's bias (46 %), and all of it
is the model's outer fringe. The kit's card sets cfrw to 2e-16/ng, and
PSP 103 scales cfrw with the width of one finger and multiplies it by nf.
A device of 26 fingers therefore carries the fringe of one 3 um finger,
0.598 fF on each side, while 26 one-finger devices carry 15.55 fF on each
side. The lp_cfr that ngspice reports for each reading confirms both
figures, and 2 x (15.55 - 0.598) fF is the whole difference.

The kit's model card describes a fingered device as one instance with ng.
It passes ng to PSP as nf, divides the fringe by ng, computes the shared
diffusion from ng, and notes that an extractor which passes junction areas
must make the finger adjustment itself. The merged Magic netlist does
exactly that: its areas equal the card's own, and it agrees with the
schematic instance at pre_layout 0 to 0.01 fF and 0.1 uA at every bias
point. The kit's LVS deck agrees that the 26 fingers are one device of
78 um. The card and the kit's extraction therefore support the merged
reading, which the signed-off runs already use, and ricq/extraction.py is
unchanged. Nothing in the core changes.

Neither reading is backed by a measurement. The kit's maintainers state
that the finger scaling follows the original Spectre model and that their
measurements hold no multi-finger devices (IHP-Open-PDK pull request 58),
and a change that modelled fingers as parallel one-finger devices was
closed without merging (pull request 984). No foundry extractor for the
kit is installed here.

One difference between the schematic and the drawn core remains open. The
schematic instance carries 94.62 fF at the core's bias, and the merged
reading 64.85 fF plus 6.49 fF of Magic's wiring on the gate, so the drawn
device has 23.3 fF less. This is the kit's pre-layout estimate (9 nm more
overlap and 20 nm more dlq when pre_layout is 1), which Magic's wiring does
not replace, as section 12.2 found for the whole tank. The per-finger
reading comes within 0.13 fF of the schematic at this bias, but it adds a
fringe, not the overlap: it is 9.0 fF above the schematic with the gate
off and 5.8 fF below it at 1.2 V. The PMOS pair (120 um in 40 fingers)
has cfrw = 1e-16/ng in the card and was not run.

The following failures were met while building the bench.

1. The first KLayout comparison read no schematic circuit, because the
   deck's reader takes CDL transistor lines (M) and not subcircuit
   instances (X). The layout script now writes the schematic in CDL.
2. The next comparison failed on the bulk. The deck extracts the ptap1 tie
   as a device between the pin and the substrate, and compares its area
   and perimeter (a 1 um2 tie failed). The CDL now holds the drawn tie.
3. The first readout of lp_cfr named the kit's wrapper and not the PSP
   device inside it, and ngspice printed an empty value. The parser refused
   the result line, and the deck now names the device.


15.6 CI run of commit 9436a09
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clean clone of commit 9436a09 ran ``.ci/run`` (CI=true, empty HOME) in
5496 s of wall time and exited 0 (doc/results/ci_run.txt). Three runs of
``make loop-corners`` shared the eight cores with it throughout, so the
time is longer than a run alone would take, and it lies beyond the 75
minutes that CI aims at and inside the 120 minute limit. Both
configurations ended SIGNOFF PASS: signoff/ricq.toml with 30 of 30 rows in
4294 s and its three planted faults in 846 s, and the drawn core's
configuration with DRC, LVS, extraction, the core bench at five corners
and its fault. The loop bench took 1062, 967 and 1082 CPU s at tt, ss and
ff, under the 25 CPU minutes that no run may pass.

The lock row reads +1.14, -2.12 and -0.35 ps at tt, ss and ff (lock_stretch
met), the settling run follows the model within 2.62, 3.15 and 3.76 % of
its start error over 2.5 us, and the transistor run's step within 1.49,
4.87 and 0.73 %. jitter_stretch misses by 0.003 ps at ss (1.003 ps) and
qvco_fom (180.9 dB at ff against 185); neither gates anything.


16. Power-down and modes
------------------------

16.1 Enable of every block
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every analog block now obeys en. The cells that gained the port take it
right after vss, as ricq_bias and ricq_comp already did. With en low every
bias divider is open, every CML tail is off and every clock node from the
converter to the PFD rests at vss, so no node of the top level floats and
none sits between the rails. The changes are listed in the following
table.

==============  ==================================================================================
Cell            With en low
==============  ==================================================================================
ricq_bias       xmn_hold, gated by the divider foot, ties vbn_cml to vss (it rested at 10 mV at tt on the diode alone)
ricq_buf        an NMOS foot opens the gate-bias divider, and both gates rise to vdd together
ricq_div2_cml   an NMOS foot opens the clock-bias divider, and vb rises to vdd
ricq_iqdet      one foot opens the lower-pair bias divider and one, common to both sides, the output dividers
ricq_cml2cmos   a 32 um PMOS header opens the gain stage's pull-up and xclr holds a at vss, so y follows a through the feedback resistor with no current and out rests at vss
ricq_div2_tspc  xclr holds q at vss while the clock rests low, so every node is driven
ricq_refbuf     the input stage is a NAND with en, so a reference left running stops at the buffer and ref rests at vss
ricq_comp       xmclr lifts dec_b, so the output latch holds dec low
==============  ==================================================================================

Each foot switch carries its divider's current with en high. At tt it
drops 9 mV in the buffer (the gates move 1.5 mV), 8 mV in a CML stage (vb
moves 2 mV), 10 mV under the detector's lower-pair divider (its bias moves
3 mV) and 6.5 mV under the output dividers (both outputs move 1.6 mV).
A foot shared by the two halves of a block keeps its drop and its mismatch
common-mode.

The converter sets the loop's jitter, so nothing is switched in its signal
path but the pull-up of the gain stage. The header is 65 Ohm at tt, 1.4 mV
at the 22 uA of the trip point, and it costs 1.4 % of xpa's gm there.
With every enable in place the converter's delay in the divider bench rose
from 162.0 to 164.2 ps at 5.97 GHz at tt, and fb's rise from 51.9 to
52.3 ps (doc/results/divider_tt_e3d5197.txt, a scratch copy of commit
e3d5197, against doc/results/divider_tt.txt).

The cores' header was kept at 2400 um by 0.13 um. A longer header leaks
less at ff, 125 C and 1.14 V, but it must be wider to keep 0.85 Ohm, and at
ss, 125 C, a corner of the lock, it then leaks more. The figures below come
from one PMOS at 7 mV (on) and at 0.86 V with its gate at its source (off),
scaled to 0.85 Ohm at tt (doc/results/enable_checks.txt).

=======  ==========  ===========  ===========  ======================
Length   Width (um)  Off at tt    Off at ss    Off at ff, 125 C, 1.14 V
=======  ==========  ===========  ===========  ======================
0.13 um  2406        0.060 uA     0.727 uA     20.72 uA
0.15 um  2849        0.045 uA     0.825 uA     14.80 uA
0.18 um  3442        0.037 uA     0.946 uA     11.68 uA
0.25 um  4697        0.032 uA     1.157 uA     9.89 uA
=======  ==========  ===========  ===========  ======================

The row power_down holds at the lock's five corners with the present
header, and the hot ff crossing is recorded beside it.

Current with en low
"""""""""""""""""""

The row power_down is the supply current of the whole top level at its
operating point with en, preset and every logic input at a rail and the
reference held low through 50 Ohm (benches/power_down.sp, a plain deck of
ricq_top with the serializer loads). ``signoff sim signoff/ricq.toml
power_down --corner C`` gave 0.2377, 2.920, 0.0593, 2.920 and 0.0593 uA
at tt, ss, ff, ss_bcs and ff_wcs on a clean copy of commit 1d88006,
against 10 uA, in 5.6 to 6.5 s of wall time a corner
(doc/results/signoff_power_down.txt). The passive corners move it by
under 0.1 %. The power bench's disabled case is the same operating point with a probe
in every block's supply and gives the same totals (``make power-off``,
doc/results/power_*_off.txt), 41.33 uA at ff, 125 C and 1.14 V, of which
the cores' header leaks 20.70 uA, the two buffers 4.42 uA each and the
pump 4.26 uA. Before, the top level drew 312 uA at tt and 518 uA at ff,
125 C and 1.14 V (section 13.4). The planted fault cml_bias_unswitched,
every CML stage's divider returned straight to vss, gave 98.13 uA at tt in
a scratch copy (``make fault-power-down``,
doc/results/fault_cml_bias_unswitched_tt.txt).

With the 200 MHz reference running and en low, the power bench's
reference case at tt (a 20 ns transient from the disabled operating point,
averaged over its last two periods) gave 7.42 uA in the former inverter
input stage and 0.008 uA with the NAND, and 0.005 and 0.002 uA in the PFD
(doc/results/power_tt_reference_inverter.txt, a copy with the former
buffer, and doc/results/power_tt_reference.txt from ``make
power-tt_reference``). The whole top level then draws 0.246 uA, so the
buffer obeys en. Its delay in the PFD bench at tt moved from
65.81 to 63.66 ps, its edge from 35.35 to 35.15 ps and its duty cycle from
50.02 to 50.16 %, with 7.09 uA against 6.68 uA of supply
(doc/results/pfd_tt.txt against doc/results/pfd_tt_e3d5197.txt).
The PFD's balance offset follows the buffer, 97.46 ps against 99.56 ps.

Wake from en
""""""""""""

The power bench's start case begins at the disabled operating point, with
en rising at 2 ns, vctrl held at the tt lock point (0.6471 V), band 8,
trim 16 and the reference low, and runs 500 ns. It takes the bias nodes'
targets from an operating point with en high and otherwise the same
inputs. A bias node is back once its mean over every 1 ns window stays
within 2 mV of its target, a tank once its envelope stays at 90 % of its
settled amplitude, and the divider from the fb edge after which every
period holds 32 tank cycles, at least four of them, to the end. A block
that is not back by the end fails the run, and so does a top level back
later than the sequencer's 1 us. ``make -j3 power-wake`` ran tt, ss and ff
side by side on tree 8161b68 with the extracted core
(doc/results/power_CORNER_wake.txt, 1437, 1371 and 1470 CPU s).

================  ==========  ==========  ==========
Block             tt (ns)     ss (ns)     ff (ns)
================  ==========  ==========  ==========
vbn_cml           39          56          27
ibias_cp          76          69          57
vvar              235         289         200
vmid              194         238         167
I and Q tanks     1.96        4.17        1.22
Divider (fb)      33.4        48.2        22.8
Whole top level   235         289         200
================  ==========  ==========  ==========

The tanks at the end of the runs are 1.255, 1.108 and 1.361 V, and every
bias node ends within 1 mV of its target. vvar is last at every corner.
It starts once vbn_cml is up, and xmp_var then charges six varactor gates
(design failure 5 below), so the wake is 235 ns at tt and 289 ns at ss,
under a third of the sequencer's wait.

Block benches with every block enabled
""""""""""""""""""""""""""""""""""""""

Each block bench ran at tt on the present tree and on commit e3d5197 in a
scratch copy (doc/results/BENCH_tt_e3d5197.txt). The buffer bench
(doc/results/buf_tt.txt) moved by under 0.2 % (buffer tails 2149.9
against 2146.2 uA, detector tails 219.1 against 218.0 uA, current 4.706
against 4.703 mA). The divider counts 32 at every
input frequency with 1.705 mA. The comparator on nominal devices
(doc/results/comp_tt_nominal.txt) decides as before and reaches dec
1144 ps after the clock against 1114 ps, since xmclr loads dec_b. The
detector bench (doc/results/iqdet_tt.txt) gives 3.343 mV/deg and 0.526 mA,
and on its 8 seeds an offset of at most 7.95 mV and 0.40 mV chopped.
Note that the added devices take their own draws from the mismatch
libraries, so a seed no longer gives the same draw to a device as before,
and the seeds are compared as sets.

Through signoff at tt the loop bench gave a lock of +1.04 ps against
+1.14 ps in the clean-clone CI run of 9436a09, a correction of 36.98 %
against 37.01 %, model agreement of 1.58 and 2.64 % against 1.49 and
2.62 % and 21.81 mW against 21.8 mW (doc/results/signoff_loop_tt.txt).
The iq bench gave a trimmed error of -0.432 deg and a duty cycle of
50.21 % on sample 1, and -0.349 deg and 50.08 % on sample 2, against a
worst of 0.753 deg and 50.31 % over the CI run's 8 samples
(doc/results/signoff_iq_tt.txt). signoff refuses --samples 1, so two
samples ran. The model bench at ss gave 0.893 ps of jitter against 1.003 ps
in the CI run and a cold start of 15.53 us, as before
(doc/results/signoff_model_ss.txt). Its converter figure fell from 1695 to
1590 fs at 204 MHz. That figure is the frozen ``.noise`` estimate of
section 15.4 (pending converter_jitter), and make converter-jitter was not
run again, so the fall is not read as a gain.

Design failures
"""""""""""""""

1. The first operating point of the top level with en low gave 4.93 uA in
   the comparator at tt (doc/results/power_tt_off_no_latch_clear.txt, a
   copy without xmclr). Cause: with the clock stopped the output latch
   has no forcing input, and the operating point left it balanced and
   conducting. Fix: xmclr, a 2 um PMOS gated by en, lifts dec_b. It must
   overpower xminv_n, so that no state with dec high survives.
2. The reference buffer drew 7.42 uA at tt with the reference running and
   en low, and every edge reached the PFD. Fix: the NAND input stage.
3. A feedback gate in the converter's self-bias loop would have opened the
   loop with en low and left the signal path alone, but at the 0.6 V trip
   point a gate of 1 um and 2 um measured 5.1 kOhm at tt and 51.5 kOhm at
   ss, -40 C and 1.14 V, twice the 25 kOhm of the loop
   (doc/results/enable_checks.txt). Fix: the
   header in the gain stage's pull-up, which is on at full gate drive.
4. The converter's clear on y slowed it by 3.8 ps at tt and the 16 um
   header by 3.0 ps (the divider bench at 5.97 GHz in scratch copies, one
   without the clear, not recorded). Fix: the clear moved to a, where 100 fF of coupling
   swamps it, and the header widened to 32 um. The converter is 2.2 ps
   slower than before at tt.
5. The first wake run, 80 ns at tt, failed with vvar never back: 0.854 V
   at the end against 1.101 V enabled. Cause: vvar charges six varactor
   gates, each with 350 fF of coupling behind 20 kOhm, from xmp_var, which
   starts only once vbn_cml is up. A deck of the bias with the core's
   varactor network and the tanks held at vdd/2 put vvar within 2 mV of its
   final value 227, 293, 188 and 308 ns after en at tt, ss, ff and ss,
   -40 C and 1.14 V (doc/results/enable_checks.txt). Fix: the wake case
   runs 500 ns.

16.2 Sequencer modes
~~~~~~~~~~~~~~~~~~~~

The sequencer gains three modes: power-down, fast wake and re-trim. Before
them, as item W11 of the ricq design review has it, en forced low alone
left the count windows running with fb stopped, so the slip limit
tripped, the relock counted zero at every band and failed at band 15, and
the wake ran open loop at band 15 and vmid (6.62 GHz at tt) with loss of
lock and band failure raised.

CTRL.power_down (bit 6) takes the same branch as CTRL.start low. It holds
en, preset, comp_clk, comp_swap and det_chop low, stops the count windows,
clears ``locked`` and puts the sequencer in idle. The band and trim codes
stay on their outputs, and ``trim_done`` and the flags keep their values.
The two differ only in what the wake may reuse. CTRL.start low forgets the
last lock, and power-down keeps it.

The fb side of ``ricq_fb_count`` takes its reset from a flop (count_run)
that is low in idle and rises on the way out of idle, one cycle before en.
The clk side clears its request while en is low. A power-down that falls
just after a window boundary leaves the request toggled and unanswered,
because fb stops before its synchroniser has passed the toggle on. With
both sides reset, the first window after the wake starts from the
handshake's reset state wherever the power-down fell. The reset is
released while fb is still stopped, so it has no recovery hazard in the fb
domain. The confirm window counts right only if fb runs by its first
boundary, which comes 1.1 us after en, the same margin that the cold
start's first band window has. A scratch copy of the tree ran the case
power_down_mid_window with the plant's fb restarting 1.15 us after en,
beyond that margin. With the counter reset every confirm window read 784
or 785 against 798.4 and the wake fell back to the band search. Without
it the eight windows read 799, 785, 791, 1299, 784, 784, 784 and 1283,
because a toggle lost while fb was stopped let the window start from a
snapshot taken before the power-down. Neither copy is part of the tree.

A fast wake is allowed when a lock has been reached since the last cold
start and no band search has begun since. The flag that holds this
(wake_ready) is set when lock is declared and cleared by CTRL.start low, by
the start of every band search (the cold start's after its bias wait, a
relock and the fall-back of a wake) and by a lock failure. Leaving idle
copies it into ``waking``, which makes the bias wait keep the band code and
the settle state go to confirm instead of measure. The confirm state counts
one window of 400 reference cycles with the preset held. A count error
within BAND.reach goes on to lock exactly as the band search does, with the
windows running on. A larger error starts the band search from its first
trial with ``trim_done`` cleared, as a relock does, so the trim follows
the new band.

The lock state skips the trim when ``trim_done`` is still set and no
re-trim is asked. ``trim_done`` is cleared when any trim starts and set
when its mean is loaded, so a power-down in the middle of a trim leaves it
low and the wake runs the trim again.

CTRL.retrim (bit 7) is set by a write of 1 and cleared by the sequencer
when any trim starts. A write in the same cycle as the clear wins, so a
request made as a trim starts is kept for the next one. The run state
takes it while locked with the trim override off, and enters the trim as
lock does (trim code 16, search codes cleared). The band code, the preset
and the count windows are not touched, so the slip watch runs through the
trim. With the trim override on, the request waits.

The cold start's path is unchanged. The case cold_start_nominal still
locks and trims in 16.81 us, as on tree 952cbf3, and the model bench's
cold start at tt read 16.8 us (``signoff sim signoff/ricq.toml model
--corner tt`` on tree 66cecf1, doc/results/model_tt_cold_start_66cecf1.txt)
against 16.80 us in the clean-clone CI run of commit 9436a09. Synthesis
gives 1950 generic cells against 1884. The stock flow on tree 7a0256e
(``make flow``, doc/results/flow.txt) closed with a worst setup slack of
+1.635 ns at the slow corner, a worst hold slack of +0.100 ns at the fast
corner, no routing violation and the 5 % derate, in 2627 cells and
322 CPU s.

The new cases of the logic bench, each run with the RTL in Icarus around
the plant model, are given in the following table with the results of
``signoff sim signoff/ricq.toml logic`` on tree d205736
(doc/results/logic.txt). Times are counted from the write that ends the
power-down or asks for the re-trim. Every poll while powered down reads
every flag, the state, en, preset, the comparator lines, the band and trim
outputs and the handshake, and every rising edge of a flag is recorded.

==============================  ================================================  ====================================
Case                            Expected outcome                                  Result
==============================  ================================================  ====================================
power_down_and_wake             run and trim-hold mode, 50 us down: idle, no      lock 7.74 and 7.75 us, band 7 and
                                flag, en low, codes kept, lock within 10 us, no   trim 18 kept
                                band search and no trim
wake_trims_when_asked           re-trim asked while down after 1.6 deg of drift,  lock 7.74 and 7.75 us, trims of
                                and a power-down in mid-trim: no band search,     1.01 us, 0.10 and 0.20 deg left
                                then a trim within one step
power_down_mid_window           en falls from 3 cycles after to 4 before a        3 of 8 requests left unanswered,
                                window boundary: handshake at reset while down,   counts 798 and 799, lock 7.74 to
                                confirm count within 1 of 798.4                   7.75 us
wake_after_band_drift           every band 1.2 steps up and down while down:      bands 6 and 8, locked 16.66 us
                                confirm refused, band search, nearest band        after the wake
retrim_after_iq_drift           2.5 deg of offset at 3.17 mV/deg, drift of        1.40 to 1.60 deg before, 0.00 to
                                1.5 deg in both signs, run and trim-hold: locked  0.20 deg after, 1.02 us
                                throughout, band and preset untouched, one step
power_down_mid_search           power-down in the band search: no flag, then a    five band windows, band 7, trim
                                cold start                                        done 15.51 us after the wake
mode_register_bits              reset value, read-back, w1s, a refused write,     as expected, 20 decisions in all
                                the request met by the cold start's trim and
                                held under the trim override
reset_register_values           CTRL at 0x605 after reset, power-down read-back,  no wrong value, no unknown output
                                confirm state reached in the reset test
==============================  ================================================  ====================================

All 24 cases passed in 32.4 CPU s, with no unknown output in the reset
test. The planted fault ``tests/faults/power_down_windows_run.patch``
stops the count windows only when CTRL.start is low. Applied with
``patch -p1`` to a copy of tree d205736, it makes five cases fail
(power_down_and_wake, wake_trims_when_asked, power_down_mid_window,
wake_after_band_drift and power_down_mid_search), and
``tests/faults/search_direction.patch`` still makes 21 of the 24 fail.

No transistor-level run covers the sequencer's modes. The plant restarts
fb 1.0 us after en, and on transistors fb runs with 32 tank cycles a
period 22.8 to 48.2 ns after en at ff, tt and ss (section 16.1), inside the
1.1 us by which the confirm window needs it. How often a link must
re-trim follows from the drift of section 16.3.

The design failures met are listed below.

1. The lock state's counters (good_windows, lock_tries) were cleared only
   on the band override's way into lock, so a relock started from the
   values of the last lock. It then needed four good windows in place of
   two, because the 2-bit count wrapped, and had fewer tries left. This
   was found on reading the lock state for the wake, which would have
   entered it the same way. The settle state now clears both on every way
   into lock. The relock of relock_in_run_mode took 16.44 us from the loss
   of lock with the sequencer of tree e3d5197 and 13.88 us after the
   change, and the cold start, which starts from the reset values, did not
   change.
2. Verilator's lint (``make logic-lint``) refused the first cut with
   SYNCASYNCNET, because the request was cleared on count_run, the flop
   that resets the fb side. The clear now uses en, which is low whenever
   count_run is.

16.3 I/Q drift with temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

How often a link must command a re-trim follows from the drift of the I/Q
error with temperature at a fixed trim code. ``make iq-drift`` measures it
at tt devices and 1.2 V on the extracted core. For each mismatch seed the
iq bench first runs both interleaved searches at -40 C, as signoff runs
it. Two more runs then hold the code that the searches loaded, with no
search, at -40 C and at 125 C. The drift is the error at 125 C less the
trimmed error at -40 C, and the drift in steps divides it by the trim step
that the seed's own -40 C run gives. Even seeds start forced into the
other order in all three runs, as they do in signoff.

Method
""""""

The bench options that the target uses are listed in the following table.
Without them the bench writes the same decks and prints the same lines as
before, so its signoff rows are unchanged.

==================  ==========================================================
Option              Effect
==================  ==========================================================
``--temp``          temperature of the bench's own header (refused under
                    signoff, which gives its corner's)
``--vdd``           supply of the same header
``--hold-code N``   sources in place of the searcher hold the trim at N, with
                    comp_clk, comp_swap, det_chop and trim_fail low
``--lock-vctrl``    band 8 and the vctrl at which it runs at 6.4 GHz at the
                    run's temperature
``--folder``        run folder outside signoff
==================  ==========================================================

A held run has the start, the 214 ns stop and the reading windows of the
trim run, so the held code is read exactly as the loaded code is read:
delay and duty over the 6 ns that end 0.5 ns before the stop. With any of
these options the bench also prints the temperature, supply, core view,
its search for vctrl, the held vctrl and the frequency over the reading
window, and a trim run prints the trim step. The step is the least-squares
slope of the delay over the ten codes that the searches tried.

The locked loop keeps 6.4 GHz while the temperature moves, with the band
held and vctrl moving, so every run looks for its own vctrl with its own
controls (the held code, or the idle searcher at code 16). A 10 ns natural
start at 0.6 V gives the tanks' running common mode and a first frequency
over 6 to 10 ns. A run of 60 ns from that common mode, at the vctrl that
this point gives through 188 MHz/V (the gain at lock of band 8 at tt), is
read over 53.5 to 59.5 ns, and one more step of the same gain gives the
held vctrl. The frequency still falls by about 1 MHz after 60 ns, so the
main runs end slightly below 6.4 GHz. The drift script refuses a run more
than 0.2 % away.

The kit draws its mismatch with agauss while ngspice expands the netlist,
so the same seed must give the same draws at both temperatures. The
script checks this on the decks that ran. Each deck is listed by ngspice
(``listing e``, written to a file) with its control block removed, and the
expanded instance lines of every device must agree one for one between the
trim deck and both held decks. Those lines carry the threshold and
mobility shifts and the geometry of every transistor, the rppd draws and
the MIM scale, and a transistor line without its threshold or mobility
shift is refused. In the tests, seed 3 gives the same lines at -40 C and
125 C and seed 4 gives others.

Runs go two at a time (JOBS), each in its own folder, and each time-out is
three times the wall time of the same kind of run in the first test of
the target on tree 4fb229f, rounded up (775 s for a trim and 575 s for a
held run). That test gave the same figures as the record below.

Eight seeds
"""""""""""

``make iq-drift JOBS=8`` on tree b066fe1, with every block's enable and
the extracted core, gave the figures in the following table
(doc/results/iq_drift.txt). Errors are degrees of Q after I at the buffer
outputs less 90. The check is the held error at -40 C less the trimmed
one, at the same code and temperature.

====  ====  ==========  =============  ==========  ==========  =======  ======  ======
Seed  Code  Step (deg)  Trimmed -40 C  Held -40 C  Held 125 C    Drift   Steps   Check
====  ====  ==========  =============  ==========  ==========  =======  ======  ======
1     15    -0.8464     -0.492         -0.496      -0.392       +0.100   +0.12  -0.004
2     15    -0.8443     +0.312         +0.304      +0.309       -0.003   -0.00  -0.008
3     15    -0.8456     -0.138         -0.132      +0.072       +0.210   +0.25  +0.006
4     19    -0.8476     -0.380         -0.378      -0.319       +0.061   +0.07  +0.002
5     15    -0.8504     +0.221         +0.209      +0.375       +0.154   +0.18  -0.012
6     16    -0.8402     +0.456         +0.452      +0.600       +0.144   +0.17  -0.004
7     15    -0.8422     -0.129         -0.139      -0.307       -0.178   -0.21  -0.010
8     14    -0.8446     -0.629         -0.616      -0.270       +0.359   +0.43  +0.013
====  ====  ==========  =============  ==========  ==========  =======  ======  ======

The worst drift over the whole temperature range is +0.359 deg (seed 8,
0.43 of a step), the mean +0.106 deg and the mean of its size 0.151 deg,
about 0.0022 deg a degree C at worst. The worst error at 125 C is
+0.600 deg (seed 6), inside the specification's 2.0 deg and its 1.0 deg
stretch. The check stays within 0.013 deg, so the reading method adds
little to the drift. Every run read 6.3989 to 6.3994 GHz over its reading
window, and the held vctrl fell by 36 to 41 mV from -40 C to 125 C. The
duty cycle moved by under 0.09 %. The 24 runs took 16 650 CPU s, 8 at a
time. Only tt devices at 1.2 V were run, not ss, ff or another supply.

The first test of the target, on seeds 1 and 2 at tree eba57d7 before the
enables (doc/results/iq_drift_seeds_1_2.txt), gave drifts of -0.006 and
-0.030 deg at codes 19 and 15. The enables added devices, and the kit
draws mismatch for each device in netlist order, so the same seed is
another die after them and the two records are compared as sets.

Design failures
"""""""""""""""

1. The first search for vctrl used three 10 ns runs and stopped within
   1 MHz of 6.4 GHz over 6 to 10 ns. On seed 1 at -40 C, in a run made
   before the options were committed (its trim output is the test case
   tests/cases/iq_drift/trim_cold_seed1.txt of commit 4fb229f), the trim
   and held runs then read 6.3939 and 6.3938 GHz over their reading windows,
   0.09 % low, because the frequency falls by about 6 MHz over 200 ns
   while the varactor bias recovers. Fix: the correction comes from the
   60 ns run, and the main runs now end about 1 MHz low.
2. ngspice cuts long lines of a listing that it prints. In the printed
   listing of the seed 1 trim deck, 3 of the 260 transistor lines were
   missing and 24 of the others ended before their threshold shift, so
   a check on them would have compared nothing there. Fix: the listing
   is written to a file, where every transistor line is whole, and a
   transistor line without both shifts fails the check.


17. Jitter for the link
-----------------------

The link's clock needs the random jitter of the loop set by the
oscillator and the pump, not by the divider. The divider's last CML
stage and its converter were redesigned for a steeper, quieter edge
(section 17.1), and ``make model-stages`` takes the model's divider source
from every stage between the oscillator and the PFD (section 17.2). The
model bench in CI still takes the converter alone, because the step run
of every stage does not fit the CPU that a corner of CI may use.

17.1 Divider edge
~~~~~~~~~~~~~~~~~

The converter's white jitter was kT/C noise at its 1 um and 2 um gain
stage over the 0.9 V/ns that the third CML stage gave it at ss. Both ends
were changed, and the devices are given in the following table.

==================  ========================  ==========================  ===================================================
Device              Before                    Now                         Reason
==================  ========================  ==========================  ===================================================
xconv.xna, xpa      1 um and 2 um             4 um and 8 um               80 uA at the trip point, four times the node charge
xconv.xhead         32 um                     128 um                      keeps 1.4 % of xpa's gm at the trip point
xconv.xnb, xpb      1 um and 2 um             2 um and 4 um               twice this left the jitter as it was
xconv.xcd           6 fF                      28 fF                       loads in_p as the gain stage loads in_n
xdiv3               ratio 4                   ratio 2, hold pairs 2x      twice the tail current, so twice the input slew
==================  ========================  ==========================  ===================================================

A 200 fF coupling capacitor gave no lower jitter than 100 fF and was not
kept. The third stage at ratio 2 with the hold pairs of the other stages
(gm R 1.6 at half the tail) stayed balanced and never divided at ff,
125 C and 1.14 V (ff_hot_low), so its cross-coupled pairs take twice the
width (``hold=2``) and it divides at every corner and crossing.

``make bench-divider`` at the five corners and the two crossings (records
doc/results/divider_CORNER.txt, schematic, tree c21a14f, which holds the
circuits as they stand) gave the following figures at 6.53 GHz.

============  ===========  =============  ==================  =================
Corner        Ratio        Supply (mA)    Third tail (uA)     Delay (ps)
============  ===========  =============  ==================  =================
tt            32.000       1.982          206.5               436.2
ss            32.000       1.464          151.5               675.7
ff            32.000       2.378          246.8               351.9
ss_bcs        32.000       1.630          169.9               568.3
ff_wcs        32.000       1.982          201.6               407.8
ss_cold       31.999       1.595          159.1               675.6
ff_hot_low    32.000       1.830          183.9               407.0
============  ===========  =============  ==================  =================

Every count window held 32 cycles. The ratio of the mean periods reads
31.999 at ss_cold, as it did before the change. In the power bench at ss
(doc/results/power_ss.txt, tree 121b954 with the records not yet
committed) the third stage draws 0.339 mA and the converter 0.084 mA,
against 0.170 and 0.044 mA before, so the change costs 0.21 mA. With en
low at tt (doc/results/power_tt_off.txt) the third stage leaks 5.6 nA and
the converter 4.1 nA, and the whole macro 0.2438 uA.

17.2 Divider noise in the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``--divider-stages`` (``make model-stages``), the model bench
(benches/model_bench.py, ricq/divider_noise.py) reads the divider's stages from its parent subcircuit and each stage's devices from
the run's own netlist, so a changed cell is measured as it is drawn in
circuits/. The chain holds the three CML stages, the converter, the two
TSPC stages and the gate of the PFD that fb drives. That gate is found
from the netlist as the shortest path of gate-to-drain steps from fb to
dn, with every device whose channel reaches a net of the path (the
precharged gate on pulse_dn with its stack and keeper, and the dn
driver). Each stage's noise has a white part above half the reference
and a slow part below it, and the stages add in power.

White part
""""""""""

Noise above half the reference moves each edge on its own, and the fb
edges sample it once a period into a white floor. Each stage is read at
its own crossing with ``.noise``, its nets held through 1 H at their
voltages in a noiseless run of the chain, as the oscillator's bias points
are. The crossing depends on the stage, as the following table shows.

==============  ==================================================  ==========================================
Stage           Frozen point                                        Noise taken
==============  ==================================================  ==========================================
CML (three)     as the clock pair's differential input crosses      referred to the clock through the gain, over the clock slew, up to unity gain
Converter       its own self-biased trip point (unchanged)          referred to in_n through the gain, over the input slew
TSPC (two)      as the output crosses                               at the output, over the output slew
PFD fb gate     as dn crosses                                       at dn, over its slew
==============  ==================================================  ==========================================

The TSPC stages and the PFD have no static trip point, and by the time
their output moves the input has reached its rail, so their gain from
the input at the input's crossing is 0.03 to 0.22 and their noise cannot
be referred to it. Their output noise at the output's crossing
over-states the jitter wherever the output's own time constant is longer
than its edge, and they are taken as a rough bound (see the results). Held at the
output's crossing, the converter gave 2181 fs at ss against 921 +- 28 fs
from its seeded transient (section 15.4), which is why the converter
keeps its trip point.

Slow part
"""""""""

Each device's noise current comes from ``.noise`` of the device alone
at its terminal voltages, read through a 1 Ohm CCVS as in the converter's
seeded bench, at eight points of its stage's output cycle. Because the
device's bias moves over the cycle, its slow density is taken as the
square of the mean root density over the eight points. Flicker noise is
included.

The response of the edges to a slow current comes from one transient of
the whole chain, driven at 6.4 GHz as in the divider deck and with the
reference clock at the fb edges, so that the PFD resets every cycle as
at lock. A current between two nets is a current into one less a
current into the other, so a step of 1 uA into each net that a device's
noise reaches gives every device's response as the difference of its
two nets', with a supply taken as ground. The steps follow one another,
each net switched on as the one before is switched off, and each is
held for four fb periods where resistors or capacitors set the stage's
bias (the CML stages and the converter) and for two otherwise. The shift
of the rising fb edges (of dn for the PFD's own gate) against a straight
fit of the clean edges before the first step and after the last is each
net's step response. The previous net's tail at the same edge is added
back, taken from its hold as measured, and the transform of the
response's increments gives the transfer up to half the reference, as
in the converter's step runs. A hold has settled when its last two edges
agree within 2 % of the shift, or when what still moves, times the slow
noise current of the devices on that net, is at most 5 fs. A hold that
meets neither stops the bench.

Attempts on the way
"""""""""""""""""""

The following attempts at ss (schematic divider, run outside the bench
from working copies of commits 16e2db5 and bacaeec with the code of
each attempt) set the method.

1. A step across every distinct device pair (101 steps) with six fb
   periods each. A run with 24 of the steps took 696 CPU s, so all of
   them would take about 2900 CPU s. Fix: steps into nets, 65 of them.
2. Three fb periods for every biased stage. The clock and bias nets of
   the second CML stage still moved by 15 % (xdiv2.cg_p: 1.77, 1.29 and
   1.09 ps/uA at the three edges), because a change of d2 moves the
   converter's self-bias, whose loop settles over about 5 ns. Fix: four
   periods and the settling rule above.
3. The previous net's tail taken from its corrected response. An error
   at one edge then ran on through every later step, and every TSPC step
   showed the same 14 fs between its two edges. Fix: the tail is taken
   from the previous hold as measured.
4. The clean fb edges settle to within 3 fs only 25 ns after the start,
   and the first clean window began at 20 ns, where the edges were still
   11 fs off. Fix: the clean window begins at 25 ns.
5. The reference was aligned from fb edges between 6 and 11.5 ns of the
   divider deck, which hold one edge. Fix: its edges from 1 ns on.
6. The step run split in two at the second CML stage's output, the
   front read at its own crossings and the back driven by the pair
   rebuilt from 16 harmonics (commit fef6696), to cut its CPU. On the
   tree of section 17.1 (``make model-stages`` at aa3b858, records
   doc/results/model-stages_split_ss.txt and _tt.txt) the fourth step
   did not settle, its edges still moving by 116.9 fs at ss and 154.1 fs
   at tt at the end of the hold, and the bench stopped. Fix: back to one
   run of the whole chain (5481eae). The split's front run took 73 CPU s.
7. ``make model-stages`` at ss and tt, run side by side in one checkout,
   ended their cold starts within seconds of each other, and the ss run
   read a figures file without its cold-start state and stopped. The
   cold-start bench wrote to build/cold_start unless signoff named a run
   folder, so both runs shared it. Fix: the model bench gives it a folder
   beside its own parameters. The ss stage run was repeated.

Results
"""""""

The method was first run as part of the model bench, before the divider
of section 17.1. ``make model CORNER=ss`` and ``make model CORNER=tt``
(extracted core, other blocks schematic, tree 950974f, the records
doc/results/model_ss.txt and model_tt.txt as committed in ac46e0f) gave the following model estimates of the jitter from
10 kHz to 100 MHz, in ps, at the three references. Before the change
the same bench at ss (tree 16e2db5, a run outside the records) gave
0.825, 0.851 and 0.893 ps, 0.813, 0.839 and 0.882 ps of it from the
divider.

==========================  =========================  =========================
Figure (ps)                 ss: 196 / 200 / 204 MHz    tt: 196 / 200 / 204 MHz
==========================  =========================  =========================
jitter_estimate_ps          0.320 / 0.320 / 0.332      0.298 / 0.304 / 0.305
jitter_divider_ps           0.288 / 0.288 / 0.300      0.279 / 0.286 / 0.287
jitter_pump_ps              0.114 / 0.113 / 0.118      0.076 / 0.077 / 0.077
jitter_oscillator_ps        0.058 / 0.056 / 0.052      0.052 / 0.049 / 0.048
jitter_filter_ps            0.058 / 0.058 / 0.061      0.044 / 0.045 / 0.045
jitter_reference_buffer_ps  0.008 / 0.008 / 0.008      0.007 / 0.007 / 0.007
==========================  =========================  =========================

The divider's edge jitter by stage (fs rms of one fb edge, model
estimate, 200 MHz reference) is given in the following table. The slow
part runs from 1 kHz to 100 MHz.

=========  ===============  ===============  ===============  ===============
Stage      White ss         Slow ss          White tt         Slow tt
=========  ===============  ===============  ===============  ===============
cml1       30.9             18.4             24.4             20.5
cml2       91.4             96.9             58.6             49.6
cml3       174.4            245.3            108.7            116.4
conv       971.1            235.8            606.5            93.2
tspc1      445.3 (bound)    195.5            275.6 (bound)    139.4
tspc2      365.1 (bound)    468.0            965.5 (bound)    348.0
pfd        75.1 (bound)     16.6             41.4 (bound)     8.2
Divider    1149             619              1180             407
=========  ===============  ===============  ===============  ===============

The converter's slow part fell from 1361 fs, its gain at 800 MHz, to
236 fs at ss, near the 214 fs that its own step runs gave before its
enable header (section 15.4). Its largest devices are the self-bias
resistor xrf (168 fs, 18.7 ps/uA) and the gain stage. The largest slow
term is now the second TSPC stage's clocked foot xn3 (450 fs at ss,
335 fs at tt, 17.9 ps/uA into its 1 um device), the foot of the first
TSPC stage follows (179 fs at ss), and the third CML stage's clock bias
resistors and clock pairs give 80 to 116 fs each at ss. The white part
of the two TSPC stages is not even a safe bound. At tt the second one's
is 965.5 fs against 365.1 fs at ss, and its frozen output noise peaks at
2 to 3 GHz (784 nV/rtHz at 3.16 GHz at tt, 160 nV/rtHz at 2.5 GHz at ss,
against 15 to 30 nV/rtHz at 1 GHz), because the frozen point closes the
stage's loop of three gates (q, a, b and back to q), which the clock
opens in operation. The sweep's ten points a decade do not resolve the
peak, so that figure must come from a seeded transient of those stages. Of the 65 holds,
21 at ss ended on the 5 fs rule, the largest remainder being 3.2 fs on
the second CML stage's foot. The clean fb edges fitted a straight line
within 2.5 fs at ss and 0.04 fs at tt.

The bench's CPU time per step is given in the following table, in CPU s
(the two corners ran side by side, one ngspice thread each).

=====================  ==========  ==========
Step                   ss          tt
=====================  ==========  ==========
oscillator             160.7       166.0
oscillator_hot         85.6        77.4
isf                    62.7        71.4
detector               40.5        35.8
noise                  12.3        11.8
divider                10.9        12.5
divider_noise          54.3        60.5
divider_steps          1063        1081
cold_start             12.4        12.6
Whole run              1507.2      1533.9
=====================  ==========  ==========

The bench therefore misses the 15 CPU minutes a corner (900 s) by 607
and 634 s and the 25 minutes allowed to one run by 7 and 34 s. The step
run simulates 1.198 us of the chain at ss, 0.89 CPU s a nanosecond at
6.4 GHz and 3.1 ps steps, and the 65 holds with their settling need 226
fb periods. Neither the holds nor the steps were shortened.

On the divider of section 17.1, with the pump of section 17.5 and the
varactor feeds of section 17.3, ``make model-stages`` gave the figures of
the following table (tree e565fb7 at ss and 5481eae at tt, records
doc/results/model-stages_ss.txt and model-stages_tt.txt, model estimates
at 200 MHz unless named).

==============================  ======================  ======================
Figure                          ss                      tt
==============================  ======================  ======================
jitter_estimate_ps, 196/200/204 0.309 / 0.306 / 0.307   0.325 / 0.327 / 0.325
jitter_divider_ps               0.229                   0.282
jitter_varactor_feeds_ps        0.157                   0.134
jitter_pump_ps                  0.100                   0.069
Edge white, cml1 to pfd (fs)    909                     1169
Edge slow, cml1 to pfd (fs)     535                     387
Converter white / slow (fs)     729 / 106               397 / 67
Second TSPC white / slow (fs)   364 / 462               1075 / 345
CPU of the run (s)              1256                    1447
Step run (CPU s)                827                     969
==============================  ======================  ======================

The converter's white part fell from 971 to 729 fs at ss. At tt the
second TSPC stage's frozen white part (1075 fs) now sets the divider and
makes tt the worst corner, which the transient of section 17.6 does not
confirm (386 fs white over the last four stages). The model bench in CI
gives 0.322 ps at ss and 0.208 ps at tt with the converter alone, and
neither method is yet confirmed by the transient.

Open items
""""""""""

1. CPU. The step run alone is 1063 s at ss. The white and slow parts
   have not yet been held to a transient with seeded noise of each
   device at ss and tt, so no cheaper method can yet be judged against
   this one.
2. The white part of the TSPC stages and the PFD is read at a frozen
   output, where the TSPC stage's own loop peaks, and it is not
   consistent between tt and ss. It needs its own transient with seeded
   noise before the divider's white total (1149 fs at ss, 1180 fs at tt)
   can be trusted.
3. The model's jitter is now 0.332 ps at ss and 0.305 ps at tt, still
   above the 0.3 ps of jitter_link, and the divider stays the largest
   source (0.300 ps at ss), above the pump (0.118 ps).

17.3 Varactor feeds
~~~~~~~~~~~~~~~~~~~

Every varactor section of both cores is fed through 20 kOhm on its gate,
from vvar or the ladder nodes ga2 and ga3, and through 20 kOhm on its
channel from vctrl, and vvar comes from the replica in the bias block with
no decoupling. Any noise voltage on these terminals moves the tank
capacitance and so the frequency, exactly as the filter resistor's noise
does through vctrl. The model now carries this as the source
``varactor feeds`` (kind ``frequency``). Its jitter is printed as
jitter_varactor_feeds_ps[196], [200] and [204] beside the other sources,
and it is part of jitter_estimate_ps.

The model bench measures the source at the 200 MHz lock point of its
corner, on the extracted core, in two steps.

1. Gains. Seven oscillator runs with vctrl held, each as the runs that give
   kvco (2.5 ns settling and 1.5 ns of measurement, the same start state).
   The first has no step. Each of the other six raises one terminal of one
   section (gate or channel of section 1, 2 or 3) in both cores by about
   25 mV, through a floating current source of 1.25 uA from the node that
   feeds it, so that no other terminal and no ladder node moves. The step
   is read from the terminals' means over whole cycles, and a run in which
   another terminal moved by more than a tenth of the step fails. The gain
   of a section is the frequency change over that step, and each core's
   terminal takes half of it. The two copies of a section share their
   gate's ladder level, so their common noise is counted exactly, and an
   unequal split of the gain between the cores would change their
   independent feed noise only to second order.
2. Noise. One ``.noise`` deck holds the tank nodes at their running mean,
   so that the tank's capacitance loads every terminal and the core's own
   devices (which the oscillator source already counts) are left out, and
   holds vctrl at the lock point, so that the filter's own noise stays in
   its own term. The bias block, the ladder and all twelve feeds are as in
   the core. The output is a linear sum of the twelve terminal voltages,
   each times its gain, so noise that several terminals share (vvar, ga2,
   ga3) adds in amplitude, with its sign.

The frequency noise S_F (Hz^2/Hz) of that sum gives the oscillator's
phase S_phi = S_F / f^2, which the loop's error transfer shapes as the
filter term is. The same density serves the loops at 196 and 204 MHz.
Tests in tests/test_varactor_feeds.py check a white density and gain
against the closed form K^2 S_v (1/f1 - 1/f2), the loop's high-pass,
the gains of known steps in both signs, a step that moved another
terminal or none, a missing step, and garbled densities and sweeps.

The gains and densities that the model bench measured (``make model
CORNER=...`` on the extracted core, trees 2ddf0a8 for tt and ss, 23cb4fc
for ff and ss_bcs, 9c692d4 for ff_wcs, doc/results/model_CORNER.txt; the
ff and ss_bcs records name 23cb4fc-dirty because the tt and ss records
were not yet committed) are given in the following table. Gains are for
the section in both cores, in MHz/V, and densities at 1 MHz. The sum of
the channel gains differs from kvco by up to 11 %, because kvco is the
slope of a quadratic through three points across the window and the step
is local. Steps of 12.5, 25 and 50 mV on section 1 at tt gave gate gains
of -58.5, -58.7 and -59.2 MHz/V and channel gains of 64.6, 63.3 and
64.5 MHz/V (doc/results/feed_step_check_tt.txt, tree bdda32c), so the
25 mV step reads the gain to within about 2 %.

=====================================  =======  =======  =======  =======  =======
Figure (model bench, extracted core)   tt       ss       ff       ss_bcs   ff_wcs
=====================================  =======  =======  =======  =======  =======
Band at 200 MHz                        8        8        7        3        12
Gate gain, sections 1, 2, 3            -58.7    -54.9    -55.8    -60.8    -58.5
                                       -58.2    -58.0    -53.3    -60.9    -55.3
                                       -52.1    -44.7    -49.2    -54.1    -50.4
Channel gain, sections 1, 2, 3         63.3     62.7     54.4     69.1     57.3
                                       65.1     67.2     51.2     71.7     56.7
                                       56.7     51.4     47.4     61.7     52.7
Channel gains over kvco                1.048    1.073    0.908    1.105    0.982
vvar noise (nV/rtHz)                   54.4     56.7     68.8     48.8     79.2
Gate 1 noise (nV/rtHz)                 57.2     60.7     70.3     52.6     80.8
Channel 1 noise (nV/rtHz)              17.9     21.9     14.9     19.8     16.5
Frequency noise (Hz/rtHz)              8.19     8.09     9.51     7.82     11.3
=====================================  =======  =======  =======  =======  =======

The jitter of each source at 200 MHz and the total over the three
references are given in the following table (model estimate, same runs).

=====================================  =======  =======  =======  =======  =======
Jitter, 10 kHz to 100 MHz (ps)         tt       ss       ff       ss_bcs   ff_wcs
=====================================  =======  =======  =======  =======  =======
Varactor feeds, 196 MHz                0.147    0.166    0.167    0.150    0.220
Varactor feeds, 200 MHz                0.137    0.160    0.157    0.142    0.208
Varactor feeds, 204 MHz                0.131    0.143    0.146    0.139    0.196
Pump, 200 MHz                          0.077    0.113    0.058    0.100    0.069
Filter, 200 MHz                        0.045    0.058    0.036    0.054    0.042
Oscillator, 200 MHz                    0.049    0.056    0.046    0.058    0.048
Divider, 200 MHz                       0.304    0.839    0.149    0.883    0.164
jitter_estimate_ps, worst reference    0.353    0.905    0.237    0.927    0.288
=====================================  =======  =======  =======  =======  =======

The feeds are the largest source at ff and ff_wcs and the second after the
divider at tt, ss and ss_bcs, above the pump at every corner. Most of it
is the bias block's noise on vvar, which reaches all six gates at once
(the gate gains sum to -158 to -176 MHz/V), directly or through the
ladder. That noise is flicker at low offsets (about 1.3 uV/rtHz at 1 kHz,
137 nV/rtHz at 100 kHz and 26 nV/rtHz at 10 MHz at tt) and comes from the
replica's mirror (xmn_vref, xmp_vref and xmp_var) through the output
resistance of the replica diode xmn_var, which carries 7 uA. The feed
resistors and the ladder alone give 0.044 ps at tt and 0.057 ps at ss.

The feeds step takes 70 to 114 CPU s a corner (cpu_feeds_s), and the
whole model bench 417 to 522 CPU s, within the 15 CPU minutes that a
corner may use. The machine was shared during these runs. The
oscillator runs of the same bench took 148.5 CPU s at tt against 101 s
in the earlier record on the same netlist, so the figures are upper
bounds. Under signoff at tt (``signoff sim signoff/ricq.toml model
--corner tt``, tree bdda32c, doc/results/signoff_model_tt.txt) the bench
printed the same feed jitter (0.147, 0.137 and 0.131 ps) and jitter rows
of 0.344 to 0.353 ps in 463 CPU s and 507 s of wall time, against the
bench's 45 minutes. jitter_link misses there, as it did before the source
was counted.

Attempts to quiet the source
""""""""""""""""""""""""""""

Each attempt reran the model bench's own feed noise deck, with the gains
that the bench had measured, in a scratch folder with one change to the
netlist, and took the jitter through the loop of the same record at
200 MHz (doc/results/feed_attempts.txt holds the script, the commands and
their output). None of them has been adopted, and the circuits are as
drawn. The results are given in the following table (model estimate,
extracted core).

=================================================  ========  ========  ==============
Change (scratch netlist only)                      tt (ps)   ss (ps)   vvar at tt (V)
=================================================  ========  ========  ==============
None                                               0.137     0.160     1.101
vvar held by 1 F, the bias block's noise removed   0.044     0.057     1.101
20 pF MIM from vvar to vss                         0.097     0.116     1.101
50 pF MIM from vvar to vss                         0.075     0.091     1.101
Gate and channel feeds 10 kOhm                     0.137                1.101
Feeds 10 kOhm and vvar held by 1 F                 0.037     0.047     1.101
xmn_vref 2 um by 2 um                              0.059               1.142
xmn_vref 1.5 um by 2 um                            0.084               1.120
xmn_vref 1.2 um by 2 um                            0.142               1.089
Mirror current doubled, xmn_var 3 um               0.060               1.145
=================================================  ========  ========  ==============

1. Decoupling vvar. A capacitor at vvar is the change outside the drawn
   core that the bias block can carry. It removes the noise above its
   pole but leaves the flicker below 1 MHz, which the loop only partly
   takes out, so 50 pF still leaves 0.075 ps at tt and 0.091 ps at ss.
   The capacitor also slows the bias. Charged by the whole 23 uA of
   xmp_var, 50 pF needs at least 2.4 us to reach 1.10 V, against the
   1 us that the sequencer waits for the bias, so it was not taken.
   ricq_qvco.sp is not a place for it, because ricq_top and the model
   bench instantiate the core and the bias block without that parent.
2. Lower feeds. Halving the twelve feed resistors leaves the jitter
   unchanged while vvar is noisy, and lowers the feeds' own part from
   0.044 to 0.037 ps at tt. It would change the drawn core and its layout
   script, and was not taken.
3. Larger or stronger replica. A larger xmn_vref lowered the noise only
   where it also raised the mirror current and with it vvar (2 um by
   2 um: 0.059 ps at 1.142 V). Near the present level (1.2 and 1.5 um by
   2 um, 0.142 ps at 1.089 V and 0.084 ps at 1.120 V) the noise follows
   the mirror current and vvar, not the device's area. A doubled mirror
   gave 0.060 ps but put vvar at 1.145 V, where xmp_var has 55 mV across
   it against the 0.1 V that it was sized for, so vvar moves off the
   level that the band plan was set on. Not taken.

4. A low-pass at the gate of xmp_var (2 MOhm of rppd and 2 pF of MIM to
   vdd, 40 kHz), where no DC current flows, with a PMOS switch that
   shorts the resistor until an RC delay from en (400 kOhm and 3.4 pF)
   trips an inverter, and a half-size dummy that takes back the switch's
   charge. ``make model CORNER=ss`` at tree 699e3e7 (old divider,
   doc/results/model_ss_bias_filter.txt) gave 0.110, 0.106 and 0.095 ps
   for the feeds at 196, 200 and 204 MHz against 0.166, 0.160 and 0.143 ps
   without it. It was not adopted, because its wake was not run on the
   top level at any corner, and the bias bench's start from the
   zero-current state, where en is already high and the switch open, was
   not run with it. It is reverted in 430e25c.

The source therefore stays at 0.13 to 0.22 ps over the corners, and the
cure is a quieter vvar with a lower output resistance at its present
level: a replica whose diode carries more current at the same current
density, with its mirror's headroom restored, or a filtered vvar whose
filter is bypassed while the bias starts. Either must keep the bias
wake within the sequencer's 1 us and the vvar level at every corner that
the band plan uses, and both are open.

17.4 Supply pushing
~~~~~~~~~~~~~~~~~~~

The cores hang on vdd through the PMOS header with 4 pF of MIM at their
supply and no regulator, and the bias block that makes vvar sits on vdd
as well, so supply noise moves the frequency directly. ``make pushing``
(benches/pushing_bench.py) measures the pushing on the extracted core at
the five corners of the lock. For each corner it reads the band and vctrl
of the 200 MHz lock from that corner's model bench record, runs the whole
top level with vctrl held at vdd - 20 mV and vdd + 20 mV (ricq.loop's band
point: 6 ns from the tank kick, then 3 ns counted), and takes the central
difference. Band 8 is run as well where another band locks. The loop of
the same record (the 200 MHz loop of the model bench, ricq.model.linear)
then shapes the frequency noise of 1 mV rms of white supply noise up to
100 MHz, (2 pi K)^2 S_v / (2 pi f)^2 times the error transfer squared,
and the jitter is integrated over 10 kHz to 100 MHz. The pushing is taken
as flat over the noise band. The header and its 4 pF have their pole far
above 100 MHz, and the bias block's own response to a fast supply step
was not measured. Tests in tests/test_pushing_bench.py check the central
difference in both signs, a known pushing and noise against the closed
form, the scaling with both, the loop built from a record, and garbled,
missing, repeated and non-finite inputs.

The figures of ``make pushing`` at tree a5a5f8f (doc/results/pushing.txt,
668 CPU s for the 16 runs, two at a time) are given in the following
table. The loops come from the model records of section 17.3.

========  ====  ==========  =========  ===========  ================  ==========
Corner    Band  vctrl (V)   f (GHz)    Pushing      Band 8 pushing    Jitter of
                                       (MHz/V)      (MHz/V)           1 mV (ps)
========  ====  ==========  =========  ===========  ================  ==========
tt        8     0.5218      6.3939     -483.4                         1.047
ss        8     0.7346      6.3974     -558.2                         1.340
ff        7     0.7143      6.3961     -601.3       -614.1            1.295
ss_bcs    3     0.4634      6.3924     -472.8       -516.7            1.062
ff_wcs    12    0.7271      6.3956     -608.1       -555.0            1.411
========  ====  ==========  =========  ===========  ================  ==========

A rising supply lowers the frequency by 2.6 to 3.6 times the oscillator
gain, and 1 mV rms of white supply noise adds 1.05 to 1.41 ps, 3.5 to
4.7 times the 0.3 ps that the link asks of the whole clock. The jitter
scales with the noise amplitude, so a supply share of 0.1 ps at every
corner needs the cores' supply quieter than 0.07 mV rms over that band.

Where the supply enters was split at tt in the model bench's oscillator
deck, which puts the cores on one source (without the header) and
everything else on another, with vvar held by an ideal source and the
frequency read from 40 ns, after the varactor bias has settled
(doc/results/pushing_split_tt.txt, tree d030422, scripts and output in the
record). The results are given in the following table.

=======================================================  ============
Path at tt, band 8, vctrl 0.5218 V                       MHz/V
=======================================================  ============
Core supply alone, vvar held                             -373.0
vvar alone                                               -144.6
vvar against the bias block's supply (DC sweep, V/V)     0.769
Bias block's supply through vvar (-144.6 x 0.769)        -111.2
Buffers, divider stage and detector, vvar held           -1.6
Sum                                                      -485.8
=======================================================  ============

The sum agrees with the top level's -483.4 MHz/V within 0.5 %, so at tt
the bench's reading at 6 ns, with the varactor bias still settling, agrees
with the settled one. Three quarters of the pushing come through the
cores' own supply, and a quarter through vvar, which follows vmid and so
the supply at 0.769 V/V.

Closing the supply share needs a regulator for the cores or a quieter
supply. Against 1 mV of white noise, 0.1 ps at every corner asks for
23 dB of rejection up to 100 MHz (1.411 ps at ff_wcs). A vvar that does
not follow the supply would remove the quarter through vvar, and it is
the same node that section 17.3 asks to quiet. Both are open.

17.5 Pump noise
~~~~~~~~~~~~~~~

The model folds the pump's noise with both sources on through a window of
the UP/DN overlap, so white noise enters at the duty times its density and
slow noise at the duty squared. The pump's share is lowered with the loop
left as it was: the DN mirror takes an 80 uA copy of the pump reference
instead of 40 uA, and the PFD's reset stacks are 1 um wide instead of
0.8 um. The changed devices are given in the following table.

========================  ====================  ====================  ==========================================================
Device                    Before                Now                   Reason
========================  ====================  ====================  ==========================================================
xmp_copy                  20 um, 2 fingers      40 um, 4 fingers      80 uA copy, so xmn_dn multiplies its noise by 4, not 8
xmn_ref                   20.55 um, 2 fingers   41.1 um, 4 fingers    same finger, same DN current
xmn_dn_stop               1 um                  2 um                  holds the mirror gate low against the 80 uA copy
xmn1, xmn2, xmn8, xmn9    0.8 um                1 um                  reset delay 139 to 124 ps at tt, 193 to 172 ps at ss
========================  ====================  ====================  ==========================================================

Sources of the pump noise
"""""""""""""""""""""""""

The model bench's own pump noise deck (both sources on, vctrl held at the
200 MHz lock point, 0.7345 V at ss) was run with the contribution of every
device written out, and each contribution was folded as the model folds
the whole. This was a scratch run outside the tree, on the schematic at
16e2db5. At 1 MHz offset the folded density was 6.49 pA^2/Hz, 30 % of it
slow noise (the duty squared times the density at the offset) and 70 %
folded white noise. The shares by device are given in the following
table, before and after the change.

==================  =========================  ===========================
Device              Share at 16e2db5 (%)       Share with the change (%)
==================  =========================  ===========================
xmp_up              23.2                       25.3
xmp_copy            19.3                       10.9
xmp_up_ctrl         15.3                       18.6
xmn_dn              14.8                       17.2
xmn_ref             8.4                        6.3
xmn_plus            7.0                        8.6
xmn_dn_ctrl         4.1                        5.1
xmp_up_stop         3.1                        3.8
==================  =========================  ===========================

Most of the shares of xmp_copy and xmn_ref (96 and 83 %) are slow,
because the reference branch's noise reaches the output multiplied by the
square of the mirror ratio but is filtered by the 160 um by 4 um gate of
xmn_dn well below the reference frequency, so little of it is folded. The switches (xmp_up_ctrl, xmn_dn_ctrl,
xmp_up_stop) and the dummy follower's input (xmn_plus, whose gate is
vctrl) add noise that rises with frequency, and 11 % of the folded total
at 16e2db5 came from harmonics above 5 GHz. Note that xmn_plus conducts
all the time, so its noise is not switched by the overlap.

The output devices already run at low gm/I: at the ss lock point xmp_up
gives 7.5 /V and xmn_dn 7.0 /V, with saturation voltages of 0.24 and
0.26 V (operating point of the same deck). UP already falls to 224.6 uA
at vctrl 0.90 V at ss against 254 uA at 0.30 V, so more overdrive in the
output devices would cost the top of the control window.

Results
"""""""

The model bench at tt, ss and ff on the extracted core (netlist md5
5a03535afa404b5af0e7a89a6c6e24f4), other blocks schematic, gave the
figures of the following table at 196, 200 and 204 MHz. The figures before
the change are from ``make model CORNER=ss`` at 16e2db5 and from
benches/model_bench.py run as that target runs it, at tt and ff, in a
scratch copy of 16e2db5 (git archive). The figures after the change are
from the same command in a scratch copy of 16e2db5 with the device sizes
of commit dc90906.

========  ====================  ========================  ========================
Corner    Figure                Before                    With the change
========  ====================  ========================  ========================
tt        jitter_pump_ps        0.0762, 0.0773, 0.0767    0.0684, 0.0694, 0.0689
tt        jitter_estimate_ps    0.3113, 0.3208, 0.3282    0.3108, 0.3204, 0.3279
tt        overlap_ps            162.2                     147.7
tt        bandwidth_mhz         3.371, 3.661, 3.805       3.472, 3.772, 3.921
tt        peaking_db            0.773, 0.732, 0.712       0.758, 0.717, 0.699
tt        ref_spur_dbc          -72.01, -71.70, -71.77    -73.10, -72.79, -72.86
ss        jitter_pump_ps        0.1143, 0.1134, 0.1176    0.1008, 0.1001, 0.1041
ss        jitter_estimate_ps    0.8252, 0.8505, 0.8931    0.8272, 0.8526, 0.8957
ss        overlap_ps            224.0                     203.6
ss        bandwidth_mhz         2.866, 2.930, 3.401       2.969, 3.036, 3.527
ss        peaking_db            0.741, 0.729, 0.661       0.724, 0.712, 0.646
ss        ref_spur_dbc          -69.21, -69.34, -68.57    -70.35, -70.49, -69.71
ff        jitter_pump_ps        0.0579, 0.0582, 0.0588    0.0522, 0.0525, 0.0531
ff        jitter_estimate_ps    0.1685, 0.1709, 0.1737    0.1676, 0.1700, 0.1729
ff        overlap_ps            122.0                     110.9
ff        bandwidth_mhz         3.287, 3.505, 3.783       3.404, 3.631, 3.922
ff        peaking_db            0.925, 0.884, 0.838       0.903, 0.863, 0.818
ff        ref_spur_dbc          -73.63, -73.46, -73.20    -74.62, -74.46, -74.19
========  ====================  ========================  ========================

``make model CORNER=ss`` at 5c1de53 gave the same figures to the last
digit. The pump's share falls by 10 to 12 % at every corner. The total at ss
rises by 0.002 to 0.003 ps, because the shorter overlap raises the
detector's charge per picosecond (0.2269 to 0.2341 fC/ps at ss, 0.3008 to
0.3087 at tt, 0.3444 to 0.3557 at ff), which widens the loop by 3 to 4 %
and lets more of the divider's noise through. The loop budget
(Icp x R x Kvco) and the filter are unchanged. Every bandwidth stays within
2.5 to 4.0 MHz (3.922 MHz at worst, ff at 204 MHz), every peaking under
1.2 dB and every spur under -69 dBc. At ff_wcs (``make model
CORNER=ff_wcs`` at 239f7a8) the overlap is 111.1 ps, the bandwidth 3.129,
3.283 and 3.480 MHz, the peaking 0.711, 0.688 and 0.661 dB, the spur
-77.09, -77.07 and -76.96 dBc and jitter_pump_ps 0.0622, 0.0622 and
0.0625. At ss_bcs (``make model CORNER=ss_bcs``, tree 4bd46db with two
records not yet committed) the overlap is 205.4 ps, the bandwidth 3.118,
3.285 and 3.281 MHz, the peaking 0.944, 0.909 and 0.909 dB, the spur
-67.83, -67.75 and -68.10 dBc and jitter_pump_ps 0.0876, 0.0878 and
0.0860. The lock offset of the detector and
pump deck moved from -1.59 to -0.62 ps at ss, 1.14 to 2.15 ps at tt and
0.04 to 0.41 ps at ff.

The pump and PFD benches (benches/cp_bench.py and benches/pfd_bench.py,
schematic) were run at tt, ss and ff in the scratch copy with the change
and compared with the records before it. The pump's UP and DN currents
and their mismatch over the window did not change in the fourth digit,
the pump draws 40.5, 32.7 and 46.4 uA more at vctrl 0.6 V (tt, ss, ff),
the DN mirror settles after preset in 35.8, 58.7 and 23.2 ns instead of
82.0, 122.6 and 55.8 ns, and the charge passed in preset moved by under
0.03 fC. In the PFD bench the reset delay fell from 138.8, 193.1 and
104.5 ps to 123.7, 171.8 and 93.0 ps, the gain near the balance point
reads 1.041, 1.017 and 1.021 ps/ps, so the dead zone stays closed, and
the pump's gain at +-20 ps rose by 1.6 to 2.6 %. The net charge at equal
arrival with the loop's own drivers moved from -4.01 to -5.10, -1.05 to
-2.26 and -6.45 to -7.24 ps x Icp. At ff the slow-feedback run now reads
an idle error of 67.6 mV on up_b (0.74 mV before). In its waveforms fb
arrives 330 ps before ref at 95.8 ns, the reset ends at 95.98 ns, and up_b
reaches 1.253 V 20 ps later, so the bench's moment 100 ps before the ref
edge falls on a normal reset and no output is left part way.

The model's detector deck was also run at ff, where the overlap is
shortest, with the feedback stepped every 5 to 10 ps through the balance
point (a scratch run outside the tree). Between -1 and +4 ps of offset at
the detector the net charge grew by 0.369 fC/ps (0.358 fC/ps before the
change), and the slope stayed between 0.317 and 0.372 fC/ps from -26 to
+34 ps, so no flat step appears at the balance point.

With en low the top level drew 0.2384, 2.9285, 0.0598, 2.9285 and
0.0598 uA at tt, ss, ff, ss_bcs and ff_wcs (``signoff sim
signoff/ricq.toml power_down --corner CORNER`` at dc90906, schematic),
against 0.238, 2.920, 0.059, 2.920 and 0.059 uA before.

Attempts
""""""""

Each attempt is given with its model figures at ss at 196, 200 and
204 MHz, from benches/model_bench.py run as ``make model CORNER=ss`` runs
it in a scratch copy of 16e2db5 with the change. The quick looks come from
the model's pump noise and detector decks alone, as the pump's folded
density at 1 MHz offset over the detector's charge per picosecond.

1. Reset stacks at 1.6 um. The overlap fell to 173.2 ps at ss and the
   detector's charge rose to 0.2605 fC/ps. jitter_pump_ps 0.0919, 0.0913
   and 0.0949, but jitter_estimate_ps rose to 0.8395, 0.8654 and 0.9100,
   because the bandwidth rose to 3.359, 3.436 and 4.002 MHz (peaking
   0.668, 0.657 and 0.596 dB, spur -72.44, -72.58 and -71.81 dBc). At
   204 MHz the bandwidth misses the 4.0 MHz of bandwidth_centred. At ff
   the overlap fell to 93.7 ps, under the 100 ps at which the model's
   folding still finds two harmonics per width of the window's main lobe
   below the end of its 20 GHz noise sweep. The model's folding refused
   the quick look at ff, and the model bench would stop there.
   The charge per picosecond near the balance point rose smoothly with
   the offset (0.246 to 0.273 fC/ps at ss, against 0.215 to 0.237), so
   the dead zone was closed. Not taken.
2. The 80 uA copy alone. jitter_pump_ps 0.1074, 0.1067 and 0.1108,
   jitter_estimate_ps 0.8244, 0.8497 and 0.8923, bandwidth 2.868, 2.932
   and 3.403 MHz, peaking 0.740, 0.729 and 0.661 dB, spur -69.22, -69.36
   and -68.59 dBc, overlap 224.0 ps. Taken, with attempt 3.
3. The 80 uA copy with reset stacks of 1 um, the design above. The ff
   overlap of 110.9 ps leaves 11 % above the model's 100 ps. Taken.
4. A 160 uA copy (DN mirror ratio 2) with reset stacks of 1 um. In the
   quick look at ss the pump's folded noise over the detector gain fell
   by 0.8 % against attempt 3, for 80 uA more supply current, because the
   slow part was already small. No model run. Not taken.
5. Icp 480 uA with the filter scaled (R 6.67 kOhm, C1 84 pF, C2 1.65 pF),
   every pump device 1.5 times wider, on top of attempt 3. The quick look
   at ss gave a 21 % lower ratio than attempt 3, the detector's charge
   rose to 0.3544 fC/ps and the overlap stayed at 203.8 ps. Its model
   figures are given below the list. Not taken: the filter's capacitors
   grow by half (about 19 000 um^2 more), the pump draws about 240 uA
   more, the loop's nominal values in the model's parameters and in the
   architecture's loop table would change, and the PFD, pump, loop and
   power rows were not run with it.

With attempt 5 the model gave jitter_pump_ps 0.0805, 0.0799 and 0.0831
and jitter_filter_ps 0.0467, 0.0464 and 0.0486 at ss (0.0574, 0.0571 and
0.0598 with attempt 3), jitter_estimate_ps 0.8257, 0.8513 and 0.8945,
bandwidth 3.011, 3.079 and 3.578 MHz, peaking 0.715, 0.704 and 0.638 dB
and spur -69.97, -70.11 and -69.33 dBc. It read R, C1 and C2 as 7.496 kOhm,
92.48 pF and 1.816 pF at ss and UP and DN as 373.8 and 381.7 uA at the
200 MHz lock point.

Open points
"""""""""""

- The loop bench, whose settling run holds the transistor PFD and pump,
  was not run with the change. The detector and pump deck moved its lock
  offset by +0.4 to +1.0 ps at the three corners.
- The PFD and pump benches were not run at the crossings (ss_cold,
  ff_hot_low, ss_bcs, ff_wcs).
- Two properties of the model limit what a shorter overlap can show. The
  folding needs the overlap above 100 ps at every corner for its 20 GHz
  noise sweep, and its rectangular window weights noise that rises with
  frequency out to the end of the sweep, although the real window's edges
  take 30 to 60 ps. The dummy follower's input noise is folded with the
  rest, although that device is never switched.

17.6 Independent check of the divider's edge jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make divider-jitter`` (benches/divider_jitter.py) runs the divider from
its third CML stage to the PFD's feedback input as a transient and shares
no step of the model's method. For the white part, every transistor
carries a seeded noise current (seeds 11 and 12) whose density is its own
``.noise`` density above half the reference, scaled with its drain current
where it conducts, and the jitter is read from the fb edges of two runs
against a noiseless twin. For the slow part, every device carries a sine
current at its own tones, the modulation of the fb edges at each tone is
fitted, and the transfer times the device's slow noise current is
integrated from 10 kHz to half the reference. The runs at ss and tt (tree
698341f, which holds the circuits of section 17.1, records
doc/results/divider_jitter_ss.txt and divider_jitter_tt.txt) took 3433 and
3423 CPU s. The following table sets them beside ``make model-stages``
over the same stages (the root sum of squares of cml3 to pfd, tree
5481eae at tt and e565fb7 at ss, fs rms of one fb edge).

============================  ==============  ==============  ==============  ==============
Part (fs rms)                 Transient ss    Model ss        Transient tt    Model tt
============================  ==============  ==============  ==============  ==============
White, cml3 to pfd            674 +- 50       904             386 +- 29       1167
Slow, cml3 to pfd             280             528             275             383
============================  ==============  ==============  ==============  ==============

Neither part agrees within 20 %. The model's white part is 34 % high at
ss and three times the transient at tt, where its frozen second TSPC stage
gives 1075 fs (section 17.2, open item 2). By stage the transient puts
625 fs at ss on the third CML stage, which the model gives 170 fs, and
153 and 180 fs on the TSPC stages against 345 and 364 fs, so the
model's frozen points are wrong in both directions. The transient stands
where they differ, and the model is not yet mended.

The transient's slow part is not yet a reference either. Its devices'
slow noise is taken at their largest current on 20 points 250 ps apart,
which misses the switching peaks of the converter and TSPC stages: at tt
xdiv4.xn3 reads 0.13 uA against 209 uA at its switch and xconv.xpc
1.7 uA against 542 uA, and xdiv4.xp2, which gives 125 of the 280 fs at
ss, has 3 to 11 times more slow noise at its switching instant. Only 16
of the 82 devices have their low tone below 10 MHz, because tones below
10 MHz for all of them would need 8.4 us records, about 7980 CPU s more a
corner. The first tone run at tt fitted with a residual of 13.3 fs
against 1.7 to 3.2 fs for the other three, for no reason yet found.

A trrandom source that fed a B source stopped ngspice at its first
sample with a timestep too small, even at zero amplitude. Fix: the
samples drive a 1 Ohm resistor and its current is used (commit 698341f,
where the white noise of a conducting transistor also scales with its
drain current at the switching instant).

18. Loop filter with the varactor feed
--------------------------------------

The QVCO's control port loads vctrl with the varactor feed branch of
section 7.2, about 3.0 to 3.8 kOhm in series with 2.0 to 2.5 pF, and the
oscillator follows the voltage on that branch's capacitor. Up to the
branch's pole (17 to 26 MHz) it acts as a second ripple capacitor in
parallel with C2, and with the 10 kOhm, 56 pF and 1.1 pF filter of the
first loop it took the phase margin from 71 to 48 to 54 deg. The filter is
therefore 9 kOhm, 84 pF (six plates of 14 pF) and 0.3 pF. The small C2
leaves the branch to do the ripple capacitor's work, the lower R keeps its
pole with R away from the crossover, and the larger C1 holds the zero a
decade below it. The bandwidth stays inside the centred 2.5 to 4.0 MHz.

The figures of the model bench with this filter are given in the
following table, as the worst over the three references (``make model``,
tree 15467b0, doc/results/model_CORNER.txt, extracted core, model
estimates).

===============================  ===========  ===========  ===========  ===========  ===========
Figure                           tt           ss           ff           ss_bcs       ff_wcs
===============================  ===========  ===========  ===========  ===========  ===========
Bandwidth (MHz)                  3.28-3.64    2.68-3.09    3.23-3.70    2.94-3.10    2.68-2.94
Peaking (dB)                     0.829        0.814        0.947        0.988        0.815
Phase margin, least (deg)        58.5         58.1         60.9         62.2         60.0
Crossover at 200 MHz (MHz)       2.09         1.64         2.10         1.90         1.69
Jitter, 10 kHz to 100 MHz (ps)   0.239        0.343        0.238        0.309        0.322
Reference spur (dBc)             -90.4        -88.6        -90.7        -84.9        -93.3
Cold start (us)                  16.80        15.53        16.80        15.53        15.53
===============================  ===========  ===========  ===========  ===========  ===========

The larger C1 slows the loop's last tail with the time constant of R and
C1 (756 ns at tt against 560 ns), so the loop bench's settling run lasts
3.5 us, which leaves its model's tail under 1 ps at ss. It also charges
more slowly through preset from vmid after power-up. The filter is a
schematic, so the core's layout is unchanged. R x C1 is 1.35 times the
plan's 560 ns, outside the plan's 0.81 to 1.21, so the crossing table's
loop budget check on the pump bench (``make crossings``) reads missed
until the plan's budget is revised for the feed branch.

The loop bench with this filter (records doc/results/loop_CORNER.txt,
tree 15467b0) gives the figures of the following table, beside those of
the clean-clone CI run of commit e565fb7 with the first filter.

========================================  ==============  ==============  ==============
Figure                                    tt              ss              ff
========================================  ==============  ==============  ==============
Lock row, settling run (ps)               -1.73 (+2.02)   -5.88 (-0.82)   -4.86 (+0.21)
Static offset, detector and pump (ps)     +4.06           +2.31           +2.86
Settling run against the model (%)        7.07 (3.29)     6.14 (3.62)     10.36 (4.42)
Transistor step against the model (%)     4.23            5.19            2.94
vctrl in the first 60 ns, highest (V)     0.733           0.614           0.937
Power (mW)                                22.20 (22.20)   17.17           27.51
========================================  ==============  ==============  ==============

Every row of the bench holds, with less margin than before. With 0.6 pF
at the node the first pulses of the 250 ps start lift vctrl by 138 to
180 mV, to 0.937 V at ff, above the 0.9 V top of the control window, and
the run's first descent is slower than the model's, which takes the pump
current as constant. At the end the run settles 5.8 to 8.2 ps below the
detector and pump deck's static offset, against 2.3 to 3.2 ps before, as
the deck holds vctrl and misses its larger ripple (section 15.3).

18.1 Design failure: the varactor feed outside the linear loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's linear loop held R, C1, C2, the pump, the gain and the delay
but not the feed branch, which only the time-domain model carried. With
the wider bank of section 14.3 the branch's capacitance doubled from the
1.1 pF of the first fit, and the bandwidth and peaking rows went on
reading 0.71 to 0.94 dB. Fix: the model bench fits the node at the lock
point of each reference and the linear loop takes all five elements
(``ricq.model.linear.Loop`` with feed_ohm and feed_f). Filter noise and
the spur then see the branch too, and the row control_node_fit holds the
fit's misfit within 2 % up to 100 MHz.

With the first filter the corrected loop gave the following peaking (dB),
worst of the three references (``make model MODEL_NAME=model-feed``, tree
63c8c51, doc/results/model-feed_CORNER.txt).

====================  =====  =====  =====  ======  ======
Filter                tt     ss     ff     ss_bcs  ff_wcs
====================  =====  =====  =====  ======  ======
10 kOhm, 56 pF, 1.1   1.74   1.90   1.48   1.43    1.74
9 kOhm, 84 pF, 0.3    0.83   0.81   0.95   0.99    0.82
====================  =====  =====  =====  ======  ======

One attempt is recorded, the filter above. Against the first filter in
the corrected loop it moves the jitter from 0.241, 0.353, 0.231, 0.316 and
0.300 ps to 0.239, 0.343, 0.238, 0.309 and 0.322 ps at tt, ss, ff, ss_bcs
and ff_wcs, because the lower bandwidth leaves more of the varactor feeds'
noise (0.281 ps at ff_wcs against 0.255, at 200 MHz). No figure of a listed miss
worsens by a tenth. The rise against the 0.208 to 0.322 ps of earlier
records is the model's correction, not the circuit.

With C2 at 0.3 pF the branch dominates the admittance at the top of the
300 MHz sweep, where a single branch missed by 2.9 % at tt and the first
run of the bench stopped on its 2 % bound. The fit is now made and judged
up to 100 MHz, the top of the jitter band, where it misses by at most
1.64 %, and its misfit over the whole sweep (2.7 to 4.3 %) is printed. The
spur at the reference is read from the branch beyond the fitted band.

18.2 Full lock at ff
~~~~~~~~~~~~~~~~~~~~

``make loop-corners`` at tree 54531fe locked at tt and ss (datasheet,
section 9). The whole loop on transistors undershoots to -38.0 and
-46.1 ps from its 250 ps start and follows the model within 9.16 and
8.41 % of the start error. At ff the run stopped before the lock: the
first run of the settled start, which finds the tanks' running common mode
with vctrl held at 0.737 V on band 7, failed its operating point in
ngspice (gmin and source stepping failed, then "timestep too small" at the
initial timepoint, doc/results/loop_corners_ff.txt). vctrl is held by a
source in that run, so the filter takes no part in it. The target last ran
at tree 9436a09, on band 10 at 0.660 V before the wider bank. The case is
not mended and stays open (pending loop_corners_ff).

