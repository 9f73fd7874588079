.. ==============================================================================
.. design_notes.rst    first-cut design of the ricq blocks and loop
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

The device count of the top level is given in the following table.

=================  =====  =====  =====  ========
Cell               PSP    rppd   MIM    Copies
=================  =====  =====  =====  ========
ricq_refbuf            4      0      0         1
ricq_pfd              24      0      0         1
ricq_cp               16      1      1         1
ricq_lf                0      1      5         1
ricq_bias             10      3      0         1
ricq_qvco_core        54     54    202         1
ricq_buf               3      6      3         2
ricq_div2_cml         14      8      3         4
ricq_cml2cmos          6      1      2         1
ricq_div2_tspc         9      0      0         2
ricq_iqdet            14     12      7         1
ricq_comp             19      0      0         1
=================  =====  =====  =====  ========

Six of the QVCO's devices are the rfmode=1 varactors. The fourth copy of
ricq_div2_cml is the dummy load on the Q buffer.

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
PFD             up and dn widths balance 89 ps after ref_in (65.8   ``make bench-pfd``
                ps of it the reference buffer), gain 1.005 ps/ps,
                reset delay 139 ps, net charge with the pump
                +2.8 to -4.2 ps x Icp over 0.35 to 0.85 V
Pump and filter UP 300 to 315 uA, DN 302 to 319 uA, worst          ``make bench-cp``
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
drain of that NMOS, and its own 400 fF coupling capacitor to the other core
(core A to qp and qn, core B to in and ip). While the self-switched
transistor is off, the NMOS current can only flow through the coupling
capacitor, which feeds the other tank, so the two cores bias each other as in
"A X-Band Capacitor-Coupled QVCO Using Sinusoidal Current Bias Technique",
Section II.

The coils are pi models of 1.0 nH with a port Q of 10 at 6.4 GHz. The tank
holds a 114 fF pad, a 4-bit bank of 3.9 um unit MIMs on 10 um switches, a
5-bit trim of 1.5 um unit MIMs on 2 um switches (t units on core A and
31 - t on core B), and three floating varactor sections of 2.6 um by 0.5 um
whose gates sit at vvar and two ladder steps below it and whose channels
sit at vctrl.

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
- At ss the loop did not lock (``signoff run`` of the loop bench): fb came
  once every two reference periods and vctrl rose to 1.1 V. A run of the
  divider chain alone at ss and 6.4 GHz (a script in ``build/``, not kept)
  showed the cause: the first stage divides, but its output swing falls to
  0.57 V differential, and the second and third stages run free at about
  2.5 and 3.4 GHz instead of following it. Alone, the same stage divides
  3.2 GHz at ss from the bench's 0.8 V differential clock. The stage needs
  more clock swing or less free-running gain at ss; this is corner work
  and is not done yet.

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
- The bias start-up device, gated from vmid, took 350 ns to start the core.
  It is gated from the divider foot and starts the core in 25 to 38 ns.
- vvar came out at 0.86 V because its feed PMOS ran in triode. It is 36 um
  wide now, for 1.10 V.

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
- The bank's step is 1.17 % between bands 7 and 8 against 0.65 to 0.9 %
  elsewhere, because the 8-unit bit removes more than eight units' worth of
  switch capacitance. The span there is 1.44 steps, below the 1.9 planned,
  although the overlap is still 0.46 step at tt.
- The QVCO sits 0.9 deg short of quadrature at trim code 16, of which half a
  unit (0.2 deg) is the odd split of 31 units.
- The loop run's CPU time is section 6.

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
