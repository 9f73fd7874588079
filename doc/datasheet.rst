.. ==============================================================================
.. datasheet.rst    ricq quadrature clock PLL datasheet
.. ==============================================================================

ricq datasheet
==============

1. Design
---------

ricq is a 6.4 GHz integer-N PLL for the transmitter of a 25.6 Gb/s
quarter-rate serial link, on IHP SG13G2 at 1.2 V. It multiplies a 196 to
204 MHz reference by 32 and takes its four clock phases straight from a
capacitor-coupled quadrature oscillator biased with sinusoidal current, as
in "A X-Band Capacitor-Coupled QVCO Using Sinusoidal Current Bias
Technique", Section II. Two complementary LC cores bias each other through
coupling capacitors and self-switched source transistors, so each tank
runs at resonance and no coupling transistor adds noise. Each core has a
4-bit capacitor bank for the band, and a 5-bit differential trim between
the cores sets the I/Q skew.

The IP contains the analog top level (ricq_top, transistor-level
subcircuits on sg13_lv devices, rppd and cap_cmim), the SystemVerilog
sequencer and register block (ricq_logic, clocked at 100 MHz from the
reference divided by two) and a NumPy/SciPy phase-domain model for the link
team. The QVCO core (ricq_qvco_core) is drawn and simulated from its
extraction. The coils are pi models of 0.770 nH with a Q of 10 and are
placed outside the drawn cell.

The block diagram is given below.

::

   ref_in -> refbuf -> PFD -> CP -> LF --vctrl--> QVCO core A (I) -> buf_i -> clk_ip, clk_in
                        ^                band, trim   |                  |-> iqdet -> comp -> comp_dec
                        |                      QVCO core B (Q) -> buf_q -> clk_qp, clk_qn
                        |                                            '-> dummy divider stage
                        '-- fb <- TSPC /2 <- TSPC /2 <- CML to CMOS <- CML /2 x3 <- buf_i

   bias: ibias_cp to the pump, vbn_cml to every CML tail, vvar to the varactors, vmid to the preset
   ricq_logic (100 MHz): en, preset, band[3:0], trim[4:0], comp_clk, comp_swap, det_chop <- comp_dec, fb

The drawn core is 898.9 um by 268.0 um (240 905 um2), as ``make layout``
drew it in the clean-clone CI run of commit 7cdd51c. It passes the kit's
KLayout DRC deck and netgen LVS (536 devices, 17 ports). The top level
feeds it through a PMOS header that en switches, so that en low stops the
oscillator.

.. figure:: qvco_core_layout.png

   QVCO core layout (``make layout-plot``). Core A (I) is left of the
   spine and core B (Q) is its mirror image on the right.

2. Ports
--------

2.1 Analog top level
~~~~~~~~~~~~~~~~~~~~

The ports of ricq_top are listed in the following table. Logic levels are
vss and vdd.

=======================  ======  ==============================================================
Port                     Dir     Function
=======================  ======  ==============================================================
vdd, vss                 supply  1.2 V +-5 %, one supply for every block
ref_in                   in      reference, 196 to 204 MHz, CMOS levels
en                       in      bias enable
preset                   in      holds vctrl at vmid and stops the pump
band0 to band3           in      band code, band3 the most significant bit
trim0 to trim4           in      trim code, t units on core A and 31 - t on core B
comp_clk                 in      comparator clock
comp_swap                in      comparator input swap
det_chop                 in      I/Q detector chop
comp_dec                 out     comparator decision
fb                       out     feedback clock, output divided by 32
vctrl                    inout   control voltage, the loop filter node
clk_ip, clk_in           out     I clock pair to the serializer, CML, 60 fF load each
clk_qp, clk_qn           out     Q clock pair to the serializer, CML, 60 fF load each
=======================  ======  ==============================================================

2.2 Logic
~~~~~~~~~

The ports of ricq_logic are listed in the following table. Its outputs
from en to det_chop drive the top-level inputs of the same names.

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

3. Registers and modes
----------------------

The registers are listed in the following table. A write is refused, and
the register error is set, when it sets a reserved or read-only bit, puts
zero into ``settle``, or goes to a read-only or unmapped address. Registers
are held for two clock cycles after rst_n rises. A w1s bit is set by
writing 1, is left as it is by writing 0, and is cleared by the sequencer.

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
1        STATUS  7        trim failure                                    ro      0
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

In run mode a loss of lock (a slip of four feedback counts against the
reference) restarts the band search, if relock is enabled. In trim-hold
mode, or with relock disabled, it only clears ``locked`` and sets the
sticky flag, and the band and trim codes are held. A failed sequence is
restarted by writing start low and then high. The band and trim override
enables put the override codes on the outputs in place of the search
results.

Power-down. Setting CTRL.power_down holds en low, as reset does, and puts
the sequencer in idle two clock cycles after the write. The count windows
stop, the fb side of the feedback counter is held in reset, ``locked`` is
cleared, and preset, comp_clk, comp_swap and det_chop are held low, so no
flag rises while fb is stopped. The band and trim codes stay on their
outputs. CTRL.start low does the same but forgets the last lock, so the
next start is a cold start.

Fast wake. Clearing CTRL.power_down starts a fast wake when a lock has been
reached since the last cold start and no band search has begun since. The
sequencer runs the bias wait, counts one window of 400 reference cycles at
the stored band with vctrl held at vmid (state confirm), and closes the
loop if the count error is within BAND.reach, the reach that the end codes
of the band search use. Lock is declared as after a cold start, and the
trim is skipped unless CTRL.retrim is set or the power-down cut the last
trim short. A count error beyond the reach starts the band search from its
first trial, followed by the trim, as a relock does. A power-down before
the first lock, during a band search or after a lock failure wakes into a
cold start. The confirm window counts right only if fb runs by its first
boundary, 1.1 us after en rises. A later restart reads the window short,
and the wake falls back to the band search.

Re-trim. Writing 1 to CTRL.retrim asks for the trim searches (two, or four
with CTRL.chop) to run again. The request is taken in the run state while
locked, with the trim override off. The band code, the loop and the slip
watch are left running, ``trim_done`` is cleared when the searches start
and set when the mean is loaded. The bit reads 1 from the write until a
trim starts. A request written while powered down is taken after the
wake's lock, and one written before the first lock is met by the cold
start's own trim. A background tracker was not built, because at the
running code a one-bit comparator cannot see a drift smaller than its
combined offset with the detector, while a commanded re-trim cancels that
offset as the first trim does.

4. Start-up sequence
--------------------

After reset, with CTRL.start at its reset value, the sequencer raises en
and preset together and waits 1 us. The bias currents are back within
that wait, but from a discharged filter vmid, vvar and vctrl are still
charging the filter through preset when the band search begins (section
7.1). It then searches the band with vctrl tied to vmid, counting both fb
edges against the reference, releases the preset, declares lock and trims
the I/Q skew. The steps are given in the following table, with their
durations from the logic's parameters at a 200 MHz reference.

==================  ============================================================  ==============
Step                Action                                                        Duration
==================  ============================================================  ==============
Bias                en and preset high, bias currents back, the filter charging   1.0 us
Band search         four binary trials and one neighbour window, each 100 ns      10.5 us
                    of settling and a count of 400 reference cycles against 800
Lock                preset released, two consecutive windows of 256 reference     2.56 us or more
                    cycles within one count of 512
Trim                two interleaved searches of five decisions, 100 ns each       1.0 us
Load and run        mean of the two codes loaded, slip watched from then on       one state
==================  ============================================================  ==============

Lock is declared at the end of the first two consecutive good windows, so
the lock step lasts longer while the loop is still settling. The whole
cold start, with the RTL in Icarus around the model of each corner, took
16.80, 15.53, 16.80, 15.53 and 15.53 us at tt, ss, ff, ss_bcs and ff_wcs in
the clean-clone CI runs of commits 864b660, e565fb7 and 57b1150 (cold_start row, section 5). The specification's limit
is 20 us.

A fast wake takes the steps in the following table, with durations from
the logic's parameters at a 200 MHz reference and times counted from the
write that clears CTRL.power_down.

==================  ============================================================  ==============
Step                Action                                                        Duration
==================  ============================================================  ==============
Bias                en and preset high, stored band and trim codes kept           1.0 us
Settle              stored band code held                                         100 ns
Confirm             one count of 400 reference cycles at the stored band          2.0 us
                    against 800, within BAND.reach
Lock                preset released, the window after the confirm window, then    4.56 us or more
                    two consecutive windows of 256 reference cycles within one
                    count of 512
Run                 trim kept, or both searches run (CTRL.retrim set, or the      one state, or
                    last trim cut short)                                          1.0 us
==================  ============================================================  ==============

The times of the modes in the following table come from the logic bench,
with the RTL in Icarus around the plant model of the analog blocks, not
from a simulation of the blocks (the logic bench of the clean-clone CI run
of commit 864b660, which gave the same times as ``signoff sim
signoff/ricq.toml logic`` on tree d205736, doc/results/logic.txt). Each
time is counted from the write that ends the power-down or asks for the
re-trim.

===========================================================  =======================================  ======================
Event                                                        Time                                     Case
===========================================================  =======================================  ======================
Fast wake after 50 us of power-down, run mode                lock 7.74 us                             power_down_and_wake
Fast wake after 50 us of power-down, trim-hold mode          lock 7.75 us                             power_down_and_wake
Fast wake with CTRL.retrim set while powered down            lock 7.74 us, trim done 1.01 us later    wake_trims_when_asked
Fast wake after a power-down in the middle of the trim       lock 7.75 us, trim done 1.01 us later    wake_trims_when_asked
Wake with every band moved 1.2 steps while powered down      lock 16.66 us after the band search      wake_after_band_drift
Wake from a power-down in the band search (cold start)       trim done 15.51 us                       power_down_mid_search
Re-trim in run and trim-hold mode, lock held                 trim done 1.02 us                        retrim_after_iq_drift
===========================================================  =======================================  ======================

In the fast wake of run mode the sequencer entered the confirm state
1.12 us after the write and left it for the lock state at 3.18 us.

4.1 When to re-trim
~~~~~~~~~~~~~~~~~~~

A trim holds over the whole temperature range at tt. On eight mismatch
seeds at tt devices and 1.2 V, trimmed at -40 C through both searches and
then read at 125 C at the same code with band 8 held and vctrl at
6.4 GHz, the I/Q error moved by at most 0.359 deg (0.43 of a trim step)
and by 0.151 deg on average, and the worst error at 125 C was 0.600 deg
(``make iq-drift``, doc/results/iq_drift.txt, tree b066fe1, extracted
core). That is about 0.0022 deg a degree C at worst. A link therefore
needs no periodic re-trim for temperature alone. The cold start's own
trim serves from power-up, and a fast wake keeps it. A re-trim is worth
its 1.0 us and its phase steps once the die has moved by more than about
80 C from its temperature at the last trim, which costs up to 0.17 deg, or
after any change that moves the buffers or the detector (a supply step,
a relock onto another band). A link that cannot tell its temperature can
re-trim at each wake from a long power-down, by setting CTRL.retrim
before it clears CTRL.power_down. The drift was not measured at ss, ff or
another supply, so at those corners this advice rests on tt alone.

5. Specification rows
---------------------

Every row of the specification is given below at tt (27 C, 1.2 V), ss
(125 C, 1.14 V, wcs passives), ff (-40 C, 1.26 V, bcs passives), ss_bcs
(ss devices, 125 C, 1.14 V, bcs passives) and ff_wcs (ff devices, -40 C,
1.26 V, wcs passives). The loop bench's rows are judged at tt, ss and ff
only, as the lock says. The
figure is the worst over the run's values at that corner: over the 8
mismatch samples where a row has samples, and over the three references
(196, 200 and 204 MHz) where the model bench prints one value each. The
margin is the distance to the nearer limit, positive when the limit is
met. A row that the specification sets at one corner only is marked not
required at the others. A row that the run did not measure is printed as
not measured.

The source column gives the view. On the extracted core, the QVCO core is
simulated from its extracted layout (capacitance only, fingers merged) and
every other block from its schematic. The loop bench's settling run keeps
the reference buffer, PFD, pump, filter, bias and the last TSPC stage on
transistors, with the QVCO and the first four divider stages as testbench
models fitted at the same corner to the extracted core. Its transistor run
has every block on transistors. Rows from the model are estimates from the
phase-domain model fed by the corner's block benches, and jitter, phase
noise and the figure of merit come from ``.noise`` and the impulse
sensitivity function, not from a noisy transient. The logic rows come from
the RTL in Icarus. The flow rows come from the routed block.

.. include:: datasheet_rows.rst

The logic and flow benches simulate no analog corner, and their rows have
one line, with corner none. Each flow row is the worse of the slow and
fast library corners of the routed block (section 10).

Every binding row is met at every corner that it names, and both
configurations ended SIGNOFF PASS in that run. The lock row reads -1.73,
-5.88 and -4.86 ps at tt, ss and ff, within lock_stretch, from a settling
run of 3.5 us that ends with the model's tail under 1 ps (section 9).
The model's loop holds the QVCO's varactor feed branch as fitted at vctrl
at each lock point, and control_node_fit holds that fit within 2 % up to
100 MHz (design notes, sections 7.2 and 18). jitter_stretch is met with
0.343 ps at ss. The stretch row jitter_link (0.3 ps at every corner)
misses at ss, ss_bcs and ff_wcs, with up to 0.343 ps, and qvco_fom
(180.9 dB at ff against 185) misses at every corner. Neither gates. On
16 samples at ss outside CI (doc/results/iq_ss_16samples.txt, tree 07bb49a) the trimmed
error lies within -0.831 to +0.986 deg and the duty cycle within 50.05 to
50.47 %. The comparator's residual after the two searches is at most
0.063 mV and its offset at most 4.751 mV at tt, ss and ff on 16 seeds, on
its schematic (``make iq-blocks``, doc/results/comp_CORNER.txt).

5.1 Jitter by source
~~~~~~~~~~~~~~~~~~~~

The model bench integrates each source's phase noise at the output from
10 kHz to 100 MHz, shaped by the loop of its corner, with the varactor
feed branch in the loop (section 11). The divider's source in that bench
is the CML-to-CMOS converter alone, its frozen noise referred through its
gain at 800 MHz, and the varactor feeds are the thermal noise of the
sections' 20 kOhm feeds with the bias block's noise on vvar. The
following table gives each source at the 200 MHz reference and the total
at the worst reference, from ``make model`` on the extracted core (tree
15467b0, records doc/results/model_CORNER.txt), as model estimates in
ps rms.

================================  =======  =======  =======  =======  =======
Source (ps rms)                   tt       ss       ff       ss_bcs   ff_wcs
================================  =======  =======  =======  =======  =======
Divider (converter alone)         0.113    0.234    0.076    0.218    0.083
Varactor feeds                    0.174    0.208    0.197    0.178    0.281
Pump                              0.068    0.100    0.051    0.086    0.064
Oscillator                        0.060    0.069    0.055    0.069    0.060
Filter                            0.046    0.060    0.037    0.056    0.045
Reference buffer                  0.007    0.008    0.006    0.008    0.006
Total, worst reference            0.239    0.343    0.238    0.309    0.322
================================  =======  =======  =======  =======  =======

The total meets the 0.3 ps of jitter_link at tt and ff and misses it at
ss, ss_bcs and ff_wcs. The divider is still above the pump at every
corner. ``make model-stages`` takes the divider from every stage between
the oscillator and the PFD instead (design notes, section 17.2), and the
varactor feeds are mostly the bias block's flicker noise on vvar (section
17.3).

5.2 Eye closure at 25.6 Gb/s
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A quarter-rate serializer launches one bit on each of the four clock
edges, so each bit slot lasts one unit interval of 39.06 ps. The
deterministic part of the closure is the narrowest of the four slots
between I rising, Q rising, I falling and Q falling, from the trimmed I/Q
error and both buffers' duty cycles of each iq sample with their signs.
At the corners where the iq bench does not run (ss_bcs and ff_wcs), the
worst sample of tt, ss and ff is taken. The table is written by ``make
eye-closure`` (ricq/eye.py).

.. include:: eye_closure.rst

5.3 Supply pushing
~~~~~~~~~~~~~~~~~~

The cores hang on vdd through the PMOS header with no regulator, so
supply noise moves the frequency. ``make pushing`` (benches/pushing_bench.py)
runs the top level with vctrl held at the 200 MHz lock point of each
corner at vdd - 20 mV and vdd + 20 mV, and takes the jitter that 1 mV rms
of white supply noise up to 100 MHz adds through the loop's error
transfer. The following table gives the figures of tree a5a5f8f (record
doc/results/pushing.txt, extracted core, before the pump change of
design notes section 17.5).

========  ====  ===============  ================  ==================
Corner    Band  Pushing (MHz/V)  Band 8 (MHz/V)    Jitter of 1 mV (ps)
========  ====  ===============  ================  ==================
tt        8     -483.4                             1.047
ss        8     -558.2                             1.340
ff        7     -601.3           -614.1            1.295
ss_bcs    3     -472.8           -516.7            1.062
ff_wcs    12    -608.1           -555.0            1.411
========  ====  ===============  ================  ==================

Three quarters of the pushing at tt come through the cores' own supply and
a quarter through vvar, which follows the supply at 0.769 V/V (design
notes, section 17.4). A supply share of 0.1 ps at every corner needs the
cores' supply quieter than 0.07 mV rms up to 100 MHz, or about 23 dB of
rejection against 1 mV. No regulator is part of this release.

6. Characteristic curves
------------------------

.. figure:: qvco_bands.png

   Band ends of the QVCO bench at 0.30 V and vdd - 0.30 V of vctrl, on the
   extracted core, at the five corners in the clean-clone CI run of commit
   57b1150. The lines
   join the two measured ends of each band. The grey band is 6.272 to
   6.528 GHz (``make datasheet-plots``).

The full tuning curves were drawn by ``make bench-qvco CORNER=x`` on the
extracted core as it stands, with the wider bank and the shared varactor
ladder (same reduced netlist, md5 5a03535a, in every run): at tt in the
run recorded in commit b2cd227, and at ss, ff, ss_bcs and ff_wcs at tree
7cdd51c (records doc/results/qvco_tt.txt, qvco_ss.txt, qvco_ff.txt,
qvco_full_ss_bcs.txt and qvco_full_ff_wcs.txt, 683 to 834 CPU s a corner).
Each band is measured at the two ends and the middle of the control
window, 0.30 V to vdd - 0.30 V. The figures of those runs are given in the
following table.

======================================  ========  ========  ========  ========  ========  ==============
Figure                                  tt        ss        ff        ss_bcs    ff_wcs    Limit
======================================  ========  ========  ========  ========  ========  ==============
Band 0 at 0.30 V (GHz)                  5.974     5.894     6.032     6.226     5.722     at most 6.272
Band 15 at vdd - 0.30 V (GHz)           6.865     6.862     6.836     7.092     6.617     at least 6.528
Smallest overlap (step)                 1.066     0.770     1.497     1.188     0.994     at least 1/3
Smallest span over the window (step)    2.042     1.748     2.469     2.166     1.968
Gain over the window (MHz/V)            186.8     198.2     180.0     213.4     164.7
Band at the lock point                  8         8         8         3         13
Gain at the lock point (MHz/V)          188.3     183.5     186.7     199.5     193.6
Trim, Q after I at code 0 (deg)         103.01    103.69    101.37    102.32    102.91
Trim, Q after I at code 16 (deg)        90.00     89.96     90.06     90.08     89.95
Trim, Q after I at code 31 (deg)        77.67     76.96     79.32     78.47     77.66
Trim slope (deg a code)                 -0.815    -0.860    -0.710    -0.767    -0.813
Start from a 1 mV kick (ns)             1.353     2.373     0.817     2.044     0.931     at most 10
Core current (mA)                       9.39      8.19      11.19     7.54      11.99
======================================  ========  ========  ========  ========  ========  ==============

The span keeps at least 1.9 steps at tt and 1.5 at every other corner, and
the overlap at least 0.5 step everywhere, as the wider bank was sized to.
The trim slope is above the plan's 0.6 deg a code and the core current
above its 6.0 mA (pending qvco_trim_step and qvco_current); the iq_error
row holds with that slope.

.. figure:: qvco_tuning_tt.png

   Tuning curves of bands 0 to 15 at tt on the extracted core, from
   ``make bench-qvco CORNER=tt`` (doc/qvco_tuning_CORNER.png are the same
   target at the other four corners, at tree 7cdd51c). The grey band is
   6.272 to 6.528 GHz.

.. figure:: lock_ss.png

   Lock at ss, written by the loop bench in the clean-clone CI run of commit
   57b1150 (doc/lock_tt.png and doc/lock_ff.png are the same run at tt and
   ff). Top, the settling run from a 250 ps error against the model, with
   the behavioural QVCO fitted to the extracted core. Bottom, the transistor
   run's response to a 30 ps step against the model, with the extracted
   core.

.. figure:: phase_noise_ss.png

   Phase noise by source at ss, a model estimate, written by the model bench
   in the clean-clone CI run of commit 57b1150 (doc/phase_noise_tt.png and
   doc/phase_noise_ff.png are the same run at tt and ff), with the extracted
   core. The shaded span is the jitter band, 10 kHz to 100 MHz.

7. Power
--------

The supply current of each block at tt is given in the following table.
It was measured by ``make power`` (benches/power_bench.py, record
doc/results/power_tt.txt) on commit 6a4f92c, before the wider bank and
the shared varactor ladder, with
a 0 V probe in the supply of every block of ricq_top and the QVCO core
from its extracted layout. The loop runs at band 8 and trim code 16 with
vctrl held at 0.6471 V, the lock point that the loop bench found at tt in
the clean-clone CI run of commit e9dfb2a, and with the 200 MHz reference
running. The currents are averaged over 10 to 20 ns, after a 100 mV tank
kick, with 60 fF on every clock output. It was not run again on the
present core, whose two cores draw 9.39 mA at tt while oscillating in the
qvco bench (doc/results/qvco_tt.txt, tree b2cd227), against 8.48 mA on
the core of the table's run and 6.0 mA in the plan's budget
(qvco_current, open).

===================================================  ============  ==========
Block                                                Current (mA)  Power (mW)
===================================================  ============  ==========
QVCO cores, through the header                              8.479       10.17
Quadrature buffers, two                                     4.846        5.82
Divider: three CML stages, converter, two TSPC              1.707        2.05
Dummy divider stage on the Q buffer                         0.943        1.13
I/Q detector                                                0.537        0.64
Charge pump                                                 0.417        0.50
Bias                                                        0.199        0.24
PFD                                                         0.062        0.07
Reference buffer                                            0.007        0.01
Comparator, idle with comp_clk low                          0.000        0.00
Total                                                       17.20       20.64
===================================================  ============  ==========

The power row of section 5 is measured by the loop bench's transistor run
over its own window. The specification's limit is 36 mW at tt. The header
drops 7.2 mV at tt (the run above), and 8.5 mV at ss and 6.0 mV at ff on
the core before the unit trim (``make power-corners``,
doc/results/power_*.txt), which raises the oscillator by 3.9 MHz at band 8
and 0.6 V at tt. The supply pushing of the cores is about -0.54 GHz/V, 3.4
times the tuning gain, from that one pair of points (section 5.3 gives
the pushing at every corner).

The divider's third CML stage and converter were redesigned after the
table's run for a quieter feedback edge (design notes, section 17.1). At
ss they draw 0.339 and 0.084 mA against 0.170 and 0.044 mA before, 0.21 mA
more (``make power-ss``, doc/results/power_ss.txt, tree 121b954 with
records not yet committed), and with en low at tt they leak 5.6 and
4.1 nA (doc/results/power_tt_off.txt).

7.1 Disabled current
~~~~~~~~~~~~~~~~~~~~

Every block obeys en. With en low the header opens and the cores stop,
every bias divider is open, vbn_cml is held at vss so that every CML tail
is off, and the converter output, both TSPC outputs and fb rest at vss.
The reference buffer's input stage is a NAND with en, so ref rests at vss
even with the reference running. The current with en low is the row
power_down, at most 10 uA at every corner of the lock, measured at the
operating point of the whole top level with en, preset and every logic
input at a rail, the reference held low through 50 Ohm and the serializer
loads in place (benches/power_down.sp). In the clean-clone CI run of
commit 864b660 it gave 0.2377 uA at tt, 2.920 uA at ss and ss_bcs and
0.0593 uA at ff and ff_wcs, the same figures as ``signoff sim
signoff/ricq.toml power_down`` on a clean copy of commit 1d88006
(doc/results/signoff_power_down.txt). With the divider of design notes
section 17.1, the clean-clone CI run of commit e565fb7 gave 0.2445 uA at
tt, 3.002 uA at ss and ss_bcs and 0.0613 uA at ff and ff_wcs.

The current of each block with en low is given in the following table,
in uA. It was measured by the power bench's disabled case, the same
operating point with a 0 V probe in the supply of every block of ricq_top
and the QVCO core from its extracted layout (``make power-off``, records
doc/results/power_CORNER_off.txt, tree 75320cc). The last column is the
crossing of ff devices at 125 C and 1.14 V, where leakage is largest and
which is recorded beside the row.

================================  =======  =======  =======  =======  =======  ============
Block                                  tt       ss       ff   ss_bcs   ff_wcs     ff, 125 C
================================  =======  =======  =======  =======  =======  ============
Reference buffer                    0.000    0.002    0.000    0.002    0.000         0.052
PFD                                 0.002    0.009    0.004    0.009    0.004         0.283
Charge pump                         0.053    0.727    0.013    0.727    0.013         4.255
Bias                                0.001    0.024    0.001    0.024    0.001         0.258
QVCO cores, through the header      0.066    0.730    0.021    0.730    0.021        20.703
Header driver                       0.002    0.003    0.004    0.003    0.004         0.067
I buffer                            0.032    0.410    0.004    0.410    0.004         4.418
Q buffer                            0.032    0.410    0.004    0.410    0.004         4.418
Divider, CML stage 1                0.015    0.190    0.002    0.190    0.002         2.008
Divider, CML stage 2                0.006    0.072    0.001    0.072    0.001         0.826
Divider, CML stage 3                0.002    0.029    0.000    0.029    0.000         0.389
Divider, CML to CMOS                0.001    0.012    0.001    0.012    0.001         0.348
Divider, TSPC stage 1               0.000    0.002    0.001    0.002    0.001         0.061
Divider, TSPC stage 2               0.000    0.002    0.001    0.002    0.001         0.061
Dummy divider stage                 0.015    0.190    0.002    0.190    0.002         2.008
I/Q detector                        0.008    0.097    0.002    0.097    0.002         1.066
Comparator                          0.001    0.010    0.001    0.010    0.001         0.105
================================  =======  =======  =======  =======  =======  ============
Total                               0.238    2.920    0.059    2.920    0.059        41.325
================================  =======  =======  =======  =======  =======  ============

The cores' header (2400 um by 0.13 um) leaks most at ff, 125 C and
1.14 V. It is kept, because a longer header must be wider to keep its
0.85 Ohm, and at ss, 125 C, a corner of the lock, it then leaks more
(design notes, section 16.1). With the reference left running and en low
the top level draws 0.246 uA at tt (``make power-tt_reference``,
doc/results/power_tt_reference.txt).

When en rises, the bias currents, the cores and the divider are back
within the 1 us that the sequencer waits. The time from en to each
block's return is given in the following table. It was measured by the power bench's start
case (``make -j3 power-wake``, records doc/results/power_CORNER_wake.txt,
tree 8161b68, extracted core) over 500 ns from the disabled operating
point, with vctrl held at 0.6471 V, band 8, trim 16 and the reference low.
A bias node is back once its mean over every 1 ns window stays within
2 mV of its operating point with en high, a tank once its envelope stays
at 90 % of its settled amplitude, and the divider from the fb edge after
which every period holds 32 tank cycles to the end of the run. vvar comes
last, because it charges the varactor gates from xmp_var once vbn_cml is
up. The times of vmid and vvar hold only with vctrl held by a source. In
ricq_top the preset ties vctrl and the loop filter to vmid, so after
power-up, with the filter discharged, vmid, vvar (one replica threshold
above vmid) and vctrl are still charging the filter through preset when
the band search begins, and are not back within the 1 us wait.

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

When en falls the cores drop under 10 % of their amplitude in 3.3 ns at
tt (doc/results/power_tt.txt, commit 6a4f92c).

8. Crossings
------------

Each block's shortest bench runs once at four crossings of the
specification's ranges (``make crossings``, table doc/results/crossings.txt,
one record a block and crossing in doc/results): ss devices at -40 C and
1.14 V (ss_cold), ff devices at 125 C and 1.14 V (ff_hot_low), ss devices
with bcs passives at 125 C and 1.14 V (ss_bcs) and ff devices with wcs
passives at -40 C and 1.26 V (ff_wcs). The last two are also corners of
the specification, where every row is judged in CI (section 5). The QVCO
runs on the extracted core with the shared varactor ladder (records
doc/results/qvco_CROSSING.txt: ss_cold and ff_hot_low at tree b615ee2,
ss_bcs and ff_wcs at tree fcf7583 with uncommitted edits, marked
fcf7583-dirty in the records), and every other block on its schematic and nominal
devices. The QVCO's figures are given in the following table.

==========================  =============  ==============  ===========  ===================
Crossing                    Band 0 at      Band 15 at      Start from   Q after I after a
                            0.30 V (GHz)   0.84 or 0.96 V  1 mV (ns)    reverse start (deg)
                                           (GHz)
==========================  =============  ==============  ===========  ===================
ss, -40 C, 1.14 V                   5.898           6.865        7.764                89.94
ff, 125 C, 1.14 V                   6.095           6.909        1.037                90.07
ss, bcs passives, 125 C             6.226           7.092        2.044                90.07
ff, wcs passives, -40 C             5.723           6.617        0.931                89.97
Limit                            <= 6.272        >= 6.528        <= 10            80 to 100
==========================  =============  ==============  ===========  ===================

Every block works at every crossing, and every row is met. The divider
counts 32, the buffers' duty cycle lies within 49.99 to 50.00 %, the pump
and PFD balance point lies within -11.3 to +8.1 ps with the loop's
drivers, the comparator decides every 0.5 mV input right on nominal
devices, and the bias keeps its varactor replica conducting. The tightest
QVCO figures are band 0 at ss with bcs passives (0.046 GHz below the
window's bottom) and band 15 at ff with wcs passives
(0.089 GHz above its top), where the device shift and the MIM spread add;
the wider bank of the design notes, section 14.3, was sized for them. The
varactor bias was mended for the crossing at ss, -40 C and 1.14 V, where
the bias block's reference loop saturated and vvar fell to 0.61 V (design
notes, section 13.2).

9. Loop readings side by side
-----------------------------

The loop is read three ways at tt, ss and ff: the phase-domain model, the
loop bench's settling run (in CI, with the QVCO and the first four divider
stages as testbench models fitted at the corner), and the whole loop on
transistors with the extracted core (``make loop-corners CORNER=x``,
1.0 us from a 250 ps error, about 100 CPU minutes a corner, so outside CI).
The full lock starts from a settled bias: the tanks are kicked by 100 mV
about their running common mode and held 320 ns, vvar must then move less
than 0.1 mV in 100 ns, and vctrl is corrected by the oscillator count
before the loop is let go (design notes, section 15.2). The model runs
from each run's own start. The settling run lasts 3.5 us, until the
model's tail at its end is under 1 ps, and its lock row is the mean over
its last 20 reference cycles; the mean over the 20 cycles that end at
1.0 us is set beside the full lock's end. The figures are given in the
following table, from the clean-clone CI run of commit 57b1150 (settling
run, the same figures as doc/results/loop_CORNER.txt) and the loop-corners
runs at tree 54531fe (records doc/results/loop_corners_CORNER.txt), both
on the same netlists. At ff the full lock did not run: the operating
point of its first run, band 7 with vctrl held at 0.737 V, failed in
ngspice, so that column holds the settling run alone (design notes,
section 18.2).

============================================  ==========  ==========  ==========  ================
Figure                                        tt          ss          ff          Limit
============================================  ==========  ==========  ==========  ================
Settling run: lock row, last 20 cycles (ps)   -1.73       -5.88       -4.86       -20 to 20
Settling run: peak to peak, same cycles (ps)  0.03        0.04        0.01        at most 10
Settling run: 20 cycles to 1.0 us (ps)        -8.57       -12.85      -13.13
Model from its start: same cycles (ps)        -1.71       -3.72       -3.09
Settling run against the model (%)            7.07        6.14        10.36       at most 20
Detector and pump deck: static offset (ps)    +4.06       +2.31       +2.86
Full lock: vvar move before release (mV)      +0.0056     +0.0500     not run     under 0.1
Full lock: start error (ps)                   245.89      249.77      not run
Full lock: start frequency error (MHz)        +0.094      +0.018      not run
Full lock: deepest undershoot (ps)            -38.0       -46.1       not run
Full lock: 20 cycles to 1.0 us (ps)           -6.35       -7.89       not run     -20 to 20
Full lock: peak to peak, same cycles (ps)     0.87        0.71        not run     at most 10
Full lock: within 20 ps after (us)            0.320       0.325       not run
Full lock: vctrl at the end (V)               0.5919      0.5042      not run
Full lock: Q after I (deg)                    89.94       89.89       not run     80 to 100
Full lock: power (mW)                         22.19       17.17       not run     at most 36 at tt
Model from its start: end (ps)                -2.18       -3.53       not run
Full lock against the model (%)               9.16        8.41        not run     at most 20
Full lock CPU (s)                             6319        5932        not run
Full lock less settling run at 1.0 us (ps)    +2.22       +4.96       not run     within 5
============================================  ==========  ==========  ==========  ================

The readings agree at tt and ss. The full lock ends within 5.0 ps of the
settling run at 1.0 us, at ss by 4.96 ps, and follows the model within
9.2 % of its start error, and the settling run follows the model within
10.4 %. The deepest undershoot is read from the full lock's edges after
the start (``ricq.loop.edge_trajectory`` on its wave). Both runs fall more
slowly than the model at first, because the first pulses lift vctrl by up
to 180 mV on the small C2 (design notes, section 18). At 1.0 us all three
readings still carry the tail of the 250 ps start, which the settling
run's 3.5 us lets die. The detector and pump deck holds vctrl, so it
misses the ripple of the staggered UP and DN switches and reads 5.8 to
8.2 ps above the settled loop (design notes, section 15.3).

.. figure:: loop_corners_ss.png

   Full transistor lock at ss from a 250 ps error against the model from the
   same start, ``make loop-corners CORNER=ss`` at tree 54531fe, extracted core
   (doc/loop_corners_tt.png is the same target at tt; the run at ff did not
   start).

10. Logic implementation
------------------------

The sequencer is taken through the kit's stock OpenROAD flow for
ihp-sg13g2 by ``make flow`` (flow/run.sh, one core), from synthesis with
yosys' ``read_slang`` to detailed routing, and is then timed with its
extracted parasitics at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
library corners, one corner a session, with a derate of 5 % early and late
on cells and nets. clk runs at 100 MHz and fb at 200 MHz. The figures of
the run recorded in doc/results/flow.txt are given in the following table.

======================================  ============  ============  ==============
Figure                                  Slow          Fast          Limit
======================================  ============  ============  ==============
Worst setup slack (ns)                  +1.625        +1.849        0 or more
Worst hold slack (ns)                   +0.285        +0.108        0 or more
Detailed-routing violations             0                           0
Derate (%)                              5.0                         5 or more
======================================  ============  ============  ==============

The routed block holds 2519 cells (275 flip-flops) in 38 157 um2 of cell
area, on a core of 314.9 um by 313.7 um (98 790 um2, 38.6 % utilised) and
a die of 350.1 um by 350.1 um. Both corners are timed on the platform's one
RC corner. The flow takes about 14 CPU minutes, most of it in detailed
routing. The flow rows of section 5 are measured by the same bench under
signoff.

.. figure:: logic_layout.png

   The routed sequencer (``make flow-plot``, from the run of
   doc/results/flow.txt).

11. Using the model
-------------------

The phase-domain model is the Python package ``ricq.model`` (NumPy and
SciPy). ``ricq.model.parameters.LoopParameters`` holds the loop's figures
at one corner: pump currents (icp_up_a, icp_dn_a), filter (r_ohm, c1_f,
c2_f), oscillator gain (kvco_hz_per_v), locked vctrl, reference frequency,
division, reset delay, detector gain and delays. Every figure is in SI
units. The QVCO's control port is a further branch on vctrl, a resistor in
series with a capacitor whose voltage the oscillator follows, which both
the linear loop (feed_ohm, feed_f) and the time-domain model (feed) take.
Left out, it would raise the phase margin at tt and 200 MHz from 58.8 to
78.0 deg and the peaking from 0.82 to 0.58 dB in the example below
(design notes, section 18). ``ricq.model.linear.Loop`` gives the
small-signal loop and ``linear.figures`` its bandwidth, peaking, crossover
and phase margin. ``ricq.model.timedomain.response`` gives the feedback
offset at each reference edge after a phase or frequency error, event by
event through the tri-state detector, and ``timedomain.step_response`` the
response to a phase step. The model bench prints the figures of each
corner (``make model CORNER=x``), and the example below takes those of tt
at 200 MHz from the record of tree 15467b0 (doc/results/model_tt.txt),
with R, C1 and C2 as fitted at vctrl.

.. code-block:: python

   from ricq.model import linear, timedomain
   from ricq.model.parameters import LoopParameters

   # Model bench at tt, 200 MHz reference
   tt = LoopParameters(icp_up_a=314.1e-6, icp_dn_a=314.6e-6, r_ohm=9.008e3, c1_f=84.08e-12, c2_f=0.5907e-12,
                       kvco_hz_per_v=176.6e6, vctrl_lock_v=0.5218, divider_delay_s=438.2e-12)
   feed = (3.351e3, 2.285e-12)

   # Bandwidth and peaking of the linear loop
   charge_a = 293.6e-6
   small = linear.Loop.sampled(charge_a, tt.r_ohm, tt.c1_f, tt.c2_f, tt.kvco_hz_per_v, tt.division,
                               tt.reference_hz, tt.divider_delay_s, *feed)
   print({name: round(value, 3) for name, value in linear.figures(small).items()})

   # Feedback offset at reference edges 0, 10, 20 and 40 after a 30 ps phase error
   track = timedomain.response(tt, 30e-12, cycles=40, feed=feed)
   print((track.offsets[[0, 10, 20, 40]] * 1e12).round(2))

Run from the top of the tree with ``PYTHONPATH`` set to it, it prints the
following lines. The bandwidth and peaking are those that the model bench
printed at tt and 200 MHz, to the rounding of its figures.

::

   {'bandwidth_mhz': 3.516, 'peaking_db': 0.819, 'crossover_mhz': 2.088, 'phase_margin_deg': 58.805}
   [30.   19.1   5.34 -3.59]

charge_a is the detector and pump's charge per second of phase error
(the model bench's pump_charge_fc_per_ps), which the linear loop takes in
place of the pump current. The sequencer's plant, with the band table,
trim and comparator that the logic sees, is ``ricq.model.plant.Plant``
with ``parameters.PlantParameters``. Its filter is R, C1 and C2 of the
filter alone, without the feed branch. The logic bench and the cold start
run the RTL around it through cocotb.
