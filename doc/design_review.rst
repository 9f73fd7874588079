.. ==============================================================================
.. design_review.rst    findings against the ricq plan and their fixes
.. ==============================================================================

ricq design review
==================

1. Findings of the first review
-------------------------------

The plan was read against the specification before any circuit was drawn.
Each finding below was worked through as a concrete case. The last column
names the test or run that covers it, or says that the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With two straight and two swapped decisions per trim bit, a detector
       signal below the comparator offset splits the votes and the search
       stops up to the offset away (4 to 6 deg on the worst of 8 seeds).
     - high
     - Two interleaved searches, one on straight and one on swapped
       decisions, with the mean of their codes loaded.
     - iq bench at 8 seeds and three corners (both search codes printed),
       and the logic bench case comparator_offset_over_signal.
   * - R2
     - Lock declared within one count of 64 misses a loop railed one band
       off or drifting 0.1 %, so trim runs and relock never starts.
     - high
     - Lock after two windows of 256 reference cycles within one count of
       512, then a running slip count that flags loss of lock at four.
     - Logic bench cases one_band_off_never_locks and
       drift_after_lock_caught (caught after 7.59 us).
   * - R3
     - At ss the bank step grows and the control window shrinks, so a
       1.5-step span falls below 4/3 step and the top of the range misses
       6.528 GHz.
     - high
     - Span of 1.9 steps or more at tt over a 5.97 to 6.86 GHz bank with a
       0.8 % step.
     - qvco bench at tt, ss and ff in signoff (band_low, band_high,
       band_overlap). The bank is now built from unit cells and spans 1.98
       steps at tt and 1.68 at ss. ``make crossings`` runs the band ends at
       the four crossings (doc/results/crossings.txt), where the passive
       crossings miss by about 0.2 % (finding C1).
   * - R4
     - At ff with 196 MHz only band 0 reaches, and at ss with 204 MHz only
       band 15, yet a search that ended at either end was failed.
     - high
     - An end code fails only if its count error is beyond the band's reach
       (0.7 step).
     - Logic bench case end_codes (bands 0 and 15, reachable and not). The
       model bench runs its cold start at 200 MHz only, so the cold start at
       ff 196 MHz and ss 204 MHz is not run.
   * - R5
     - A lock 0.67 step off the band centre on a single varactor gives 0.6
       of nominal gain, so bandwidth and peaking leave their limits.
     - high
     - Varactor in three staggered sections, C1 56 pF, C2 1.1 pF, Icp
       320 uA, gain budget 0.65 to 1.35 at the locked vctrl.
     - model bench at 196, 200 and 204 MHz at every corner, which reads
       the gain at the locked vctrl and prints bandwidth and peaking for
       each reference.
   * - R6
     - A lock at -40 C high in its band cannot follow warming to 125 C,
       because the varactor's C-V curve moves with threshold.
     - high
     - Varactor gates biased from vvar, a replica that tracks threshold,
       and a span sized for the drift.
     - model bench drift case (drift_margin_run_v, drift_margin_hold_v),
       run through the RTL with the band table at both ends of the range,
       and the logic bench cases relock_in_run_mode and flag_in_trim_hold.
   * - R7
     - A head current source has no headroom above the stacked NMOS and
       PMOS gate-source voltages at 1.14 V.
     - medium
     - No head or tail source. The pair widths set the current, and
       start-up is checked at ss and 1.14 V.
     - qvco bench start_ns and settled amplitude at tt, ss and ff, and the
       start-up runs at the four crossings (``make crossings``).
   * - R8
     - The loop, iq and model benches together need 350 to 560 CPU minutes.
     - medium
     - Loop run of 1.0 us from a 250 ps error measuring only what it needs,
       iq decisions spaced by the detector's settling, 250 CPU minutes in
       all.
     - CPU seconds printed by every bench and recorded in the README. The
       whole transistor loop is now a make target, and CI runs the two loop
       runs of finding T2 instead.

2. Findings of the second review
--------------------------------

A second reading of the plan raised the cases below. S1 was checked by
simulation of the oscillator at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Identical cores at resonance could run with Q leading or lagging I,
       and an unsigned quadrature figure would pass either way, so the
       serializer would get its phases out of order and the trim would
       search the wrong way.
     - high
     - None needed in the circuit. Each NMOS source is fed by its coupling
       capacitor only while its self-switched transistor is off, so the
       wiring of the coupling capacitors fixes the order (Q lags I). Forced
       into the other order, the oscillation collapses and restarts at
       +90 deg. The figures are signed.
     - qvco bench reverse_start_deg (quadrature_start) at every corner,
       the loop bench's signed iq_phase_deg (quadrature_order), and the iq
       bench, which forces the other order on even seeds and exits non-zero
       on a wrong signed order.
   * - S2
     - A true null at code 28 with a comparator offset worth ten steps sends
       the straight search to 31 and the swapped one to 18, and their mean
       (24.5) is 2.1 deg from the null.
     - high
     - The trim range covers the worst untrimmed error plus the worst
       comparator offset, and a search that ends at 0 or 31 raises the trim
       failure.
     - The RTL raises the trim failure (logic bench case
       trim_search_at_end), and the iq bench prints both search codes and
       trim_failed at every seed. With every bit built from units the
       trim reaches at least 12.0 deg either side of code 16 against the
       9.7 deg that the CI run of commit 7b7152d asks (design notes,
       section 13.7), and its step is still coarser than the plan's
       (pending row qvco_trim_step).
   * - S3
     - Near-sine outputs of 300 mV peak to peak with 20 mV between p and n
       give 52.1 % at the differential crossings, where the serializer
       switches, but 50.0 % about each output's own midpoint.
     - medium
     - Duty cycle is measured at the crossings of each output with its
       complement.
     - duty bench at 8 seeds and three corners, and its measurement test
       on two sine waves 20 mV apart (52.1 %).

3. Findings of the review of the first loop
-------------------------------------------

The first loop was read as it had landed, and short runs were made on its
blocks at ss, ff and on mismatch seeds. The findings below were fixed in the
blocks and benches, and each names what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ss the second and third CML divider stages, copies of the first,
       ran free at 2.5 and 3.4 GHz and the loop could not lock.
     - high
     - Stages 2 and 3 take 1/2 and 1/4 of the tail current into loads 2
       and 4 times larger. The chain counts 32 from 5.97 to 6.86 GHz at
       every corner and crossing, fed from the bias block and a buffer.
     - divider bench at tt, ss, ff and four crossings
       (doc/results/divider_*.txt), and the transistor run's count_error.
   * - T2
     - The whole loop on transistors costs 69 CPU minutes a simulated
       microsecond, so it cannot run at three corners in CI.
     - high
     - Two runs per corner (settling run with a behavioural oscillator and
       prescaler, transistor run of ten reference cycles from its own lock
       point), and the full lock as the make target loop-corners.
     - loop bench at every corner, and ``make loop-corners``, recorded at
       tt, ss and ff on the extracted core (41 to 45 CPU minutes each,
       doc/results/loop_corners_*.txt).
   * - T3
     - The first transistor lock was slower in its first cycles than the
       block gains predicted.
     - medium
     - Cause found: the varactor feed branch (about 3.4 kOhm and 1.1 pF seen
       from vctrl) delays the oscillator and adds to C2, and the held
       oscillator drifts for tens of ns after start-up, so short band points
       read about 6 MHz high. Both are in the time-domain model.
     - model_agreement and model_agreement_settling at every corner.
   * - T4
     - The pump's dummy follower drew 118 uA at ss and 143 uA at ff with the
       bias disabled.
     - medium
     - The follower's tail switches off when the pump's reference dies with
       en. The disabled current is 57 nA at tt, 786 nA at ss and 14 nA at
       ff, mostly leakage at 125 C.
     - bias bench at tt, ss and ff (doc/results/bias_*.txt).
   * - T5
     - Block benches ran at tt only and with ideal neighbours, which hid T1.
     - medium
     - Every block bench takes a corner and runs from the bias block with
       its real neighbours.
     - doc/results/NAME_CORNER.txt for the divider, bias, pump, PFD,
       buffers, detector and comparator, and every block's shortest bench at
       the four crossings (``make crossings``, doc/results/crossings.txt).
   * - T6
     - The detector's own offset reached 1.9 deg with ideal inputs and about
       3.7 deg in the oscillator.
     - high
     - The detector is chopped on the swapped trim search (input pair and
       output inverted together), so the mean of the two searches cancels
       its offset and the comparator's.
     - detector bench at 8 seeds (0.22 deg left with ideal inputs), and the
       iq bench, which prints the detector output and the true phase at the
       loaded code.
   * - T7
     - At ss and 1.14 V the QVCO did not start from any kick.
     - high
     - An always-on NMOS returns each NMOS source to vss at DC, and the
       pairs are twice as wide. The core starts from a 1 mV kick within
       2.3 ns at ss and 7.1 ns at ss, -40 C and 1.14 V.
     - qvco_start at every corner, and the QVCO runs of ``make crossings``
       (9.1 ns at ss, -40 C and 1.14 V on the drawn core with the unit trim).

4. Findings of the review of the revised plan
---------------------------------------------

The plan revised after the first loop was read once more. Its findings were
taken into the loop bench, the iq bench and the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Started at the settling run's vctrl, the transistor run would drift
       48 ps in ten cycles, and a loop with its pump tied off or its UP and
       DN crossed would pass.
     - high
     - The transistor run first corrects its held vctrl by counting
       oscillator cycles, then runs steps of +30 and -30 ps. Half their
       difference is the step response and half their sum the start drift.
     - lock_correction and model_agreement at every corner, and the
       recorded runs in doc/results/loop_checks.txt (no step, pump tied
       off, UP and DN crossed).
   * - V2
     - The CI budget could not hold the runs it listed.
     - high
     - The budget is taken from the measured cost, the settling run
       integrates phase, and the iq decisions are spaced by the detector's
       settling at the corner.
     - the CPU time printed by every bench, and the detector residual
       printed at each iq decision. In the clean-clone CI run of commit
       7b7152d an iq sample took at most 5.2 CPU minutes against 11, and
       the whole run 52 minutes of wall time against the 30 aimed at
       (pending row ci_time).
   * - V3
     - A comparator offset of 4.6 to 5.6 deg would send one trim search to
       an end code.
     - high
     - The comparator's pair, tail and latch were made four times larger.
     - comparator bench at 8 seeds, and the logic bench case
       worst_error_and_offset. The comparator offset is still 4.4 deg at ss
       (pending row iq_comparator_offset).
   * - V4
     - A behavioural fb edge would put the settling run's offset several
       picoseconds away from the transistor loop's.
     - medium
     - The settling run keeps the last TSPC stage on transistors, and the
       stage is twice as wide, so fb rises in 52 ps at tt.
     - the settling and transistor offsets printed side by side, and
       ``make loop-corners``.
   * - V5
     - Ten cycles after a step test only the proportional path.
     - medium
     - The model is also compared with the settling run over 1.0 us from
       250 ps (model_agreement_settling).
     - model_agreement_settling at every corner. The recorded copy with C1
       halved does not fail it, because the model reads C1 from the same
       netlist (doc/results/loop_checks.txt); a halved C1 shows in the
       model's bandwidth and peaking instead.

5. Findings of the drawn core
-----------------------------

The drawn QVCO core was read against its schematic once it passed DRC and
LVS. The findings below came from its extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Magic's netlist holds every finger as a transistor of its own, 472
       against 80, and ran a band point 5.6 times slower than the schematic
       and 4 % lower in frequency, because the kit's model gives separate
       fingers about 45 % more gate capacitance than one device with ng
       fingers.
     - high
     - ``make extract`` merges fingers that share every terminal and
       grounds couplings under 1 fF at both ends. A band point then costs
       1.2 times the schematic's.
     - signoff's lvs and pex checks on the simulated netlist, and the unit
       tests of ricq/extraction.py.
   * - L2
     - The extracted wiring took band 15 from 6.90 to 6.74 GHz at tt, which
       left band_high 3 % of margin at ff.
     - medium
     - Coil 0.885 to 0.875 nH at the same Q, from the measured band ends.
     - band_low, band_high, band_overlap and core_band_overlap at every
       corner on the extracted core.

6. Findings of the last step
----------------------------

The flow, the crossings, the trim on the drawn core and the power-down were
read once they ran. Each finding names what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The corners pair ss devices with wcs passives and ff devices with bcs
       passives, so the device shift and the MIM spread partly cancel. At ss
       devices with bcs passives band 0 at the bottom of the window ran
       above 6.272 GHz on the core before the unit trim, and at ff devices
       with wcs passives band 15 at the top runs at 6.422 GHz, below
       6.528 GHz.
     - medium
     - Not mended. On the present core band 0 at ss devices with bcs
       passives is 6.204 GHz and met, and band 15 at ff devices with wcs
       passives still misses. Holding both needs about 0.6 % more range
       from the bank, and vvar is at its headroom at ss.
     - ``make crossing-qvco-ss_bcs`` and ``make crossing-qvco-ff_wcs``,
       recorded in doc/results/crossings.txt, and the pending row
       crossing_band_high.
   * - C2
     - At ss, -40 C and 1.14 V the bias block's reference loop saturates,
       and the varactor bias fell from 1.1 to 0.61 V with no current in its
       replica.
     - high
     - The varactor feed mirrors a 12 uA copy of the CML reference instead
       of the loop's tap. vvar is 1.068 V there.
     - ``make crossing-bias-ss_cold`` (vvar_replica_ua judged in
       doc/results/crossings.txt) and the bias bench at tt, ss and ff.
   * - C3
     - On the drawn core each trim bit had one switch, one resistor pair and
       one riser whatever its weight, and the step from code 15 to 16 was
       7.5 deg against about 1 deg elsewhere, so iq_error was missed at
       every corner.
     - high
     - Every bit is 2^k identical units with their own switch and plate
       resistors, and the code inverters have one finger a unit.
     - iq_error at every corner in signoff, the trim sweep of
       doc/results/core_trim_tt.txt, and the planted fault trim_one_core.
   * - C4
     - With en low the QVCO cores kept oscillating and drew 8.5 mA, because
       nothing that en controls reached them.
     - high
     - A PMOS header in the top level, switched by en, supplies the cores.
       Its drop is 6 to 8.5 mV over the corners.
     - ``make power`` and ``make power-corners`` (doc/results/power_*.txt).
       The other blocks still draw 0.31 mA at tt with en low (pending row
       power_down_total).
   * - F1
     - The stock flow repairs one corner, and the sequencer's reset and
       detector inputs enter synchronisers that a plain SDC would time as
       paths of one cycle.
     - medium
     - The flow is given the slow and fast libraries together, each corner
       is timed alone after routing, and the synchroniser inputs carry a
       2 ns bound with no hold check.
     - the flow bench in signoff (flow_setup, flow_hold, flow_routing,
       flow_derate) and its report-reading tests.

7. Findings of the fourth review
--------------------------------

The design as it stood when every row of the specification had been built
was read from its netlists, CI tables, full-lock plots, design notes and
pending list, with runs of the QVCO start-up at five conditions and of the
comparator's swap on eight seeds that no bench of the project uses. The plan
for the work beyond the specification was then read for faults in ordinary
operation, at limits and mode changes, and against the budgets. No limit was
eased. Findings W4 to W8, W10 and W11 belonged to later steps, and the last
column names the tests that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The comparator's straight path was a PMOS and its crossed path an
       NMOS, both near threshold at the detector's 0.6 V, so the swap did
       not turn the offset round. At ss sample 6 both searches stopped at
       code 12 (2.20 deg), and on eight other seeds the comparator alone
       left up to 2.56 mV at ss and 2.88 mV at ff after the mean.
     - high
     - Four identical transmission gates ahead of a preamplifier that keeps
       the latch's kickback off the gates and the detector's filter.
       Residual at most 0.5 mV on 16 seeds, offset at most 5.8 mV.
     - The comparator bench on 16 seeds at tt, ss and ff
       (doc/results/comp_*.txt), and iq_error and iq_error_stretch at 8
       samples and three corners.
   * - W2
     - The iq bench's trim searcher is a testbench copy of the search,
       written apart from the RTL, so a change to the RTL's order of chop,
       swap or rounding would leave iq_error judging another search.
     - medium
     - A unit test feeds both the same decision sequences and compares
       every code.
     - tests/test_trim_search.py in the unit tests (every trial code, swap and
       chop level, loaded code and flag, two and four searches).
   * - W3
     - With ff devices and wcs passives band 15 reached 6.422 GHz against
       6.528, and with ss devices and bcs passives band 0 sat 1.1 % inside
       its bound.
     - high
     - The two crossings are corners of the limits, and the bank has about
       1.5 % more range, re-centred.
     - band_low, band_high, band_overlap and core_band_overlap at five
       corners.
   * - W4
     - The bandwidth lay at 2.36 to 3.23 MHz, 18 % above its lower limit at
       ss.
     - medium
     - Icp x R x Kvco about 1.2 times larger, from the larger varactor of
       W9, with the pump and filter unchanged.
     - bandwidth_centred and peaking_stretch, met at every reference and
       corner in the CI runs of commits 7cdd51c and 9436a09; the
       pump-mirror fault still fails bandwidth.
   * - W5
     - The full transistor lock started 15 ns after power-up, while vvar
       still rose and the oscillator drifted down about 7 MHz.
     - medium
     - The tanks are kicked about their running common mode and held
       320 ns, until vvar moves less than 0.1 mV in 100 ns, and vctrl is
       corrected by the count before the loop is let go.
     - make loop-corners at tt, ss and ff (doc/results/loop_corners_*.txt),
       which stops when vvar has not settled; design notes, section 15.2.
   * - W6
     - The settling run, the full lock and the model read the static
       offset at -18.79, +4.85 and -14.63 ps at ss.
     - medium
     - The settling run ended in its slow tail at 1.0 us, with a 20 ps
       step. It now runs 2.5 us with a 10 ps step and stops when the
       model's tail at its end is 1 ps or more. The staggered UP and DN
       switches left about -11 ps at ss, and the DN driver's pull-down was
       narrowed to balance the closed loop's charge.
     - lock and lock_stretch at tt, ss and ff; the settling run's offset
       at 1.0 us beside the full lock's; design notes, section 15.3.
   * - W7
     - The model's jitter at ss came almost entirely from the CML-to-CMOS
       converter, by an estimate from .noise alone.
     - medium
     - Measured in a seeded transient: 946 fs against the estimate's
       1668 fs at ss, the slow part over-stated 6.4 times. A differential
       converter (model 0.20 ps) was taken out again, because ngspice
       found no operating point of the top level with it. Open.
     - make converter-jitter (doc/results/converter_jitter_ss*.txt) and
       pending converter_jitter; design notes, section 15.4.
   * - W8
     - With en low the top level drew 0.31 mA at tt and 0.52 mA at ff,
       125 C and 1.14 V, because en reached few blocks.
     - medium
     - Every block obeys en, and power-down comes before the I/Q path is
       drawn. The comparator gets its enable now.
     - The row power_down at five corners (benches/power_down.sp) and its
       planted fault cml_bias_unswitched; the power bench's disabled and
       wake cases (make power-off, make power-wake); design notes,
       section 16.1.
   * - W9
     - A larger bank unit alone would shrink the span below 1.9 steps at
       tt and 1.5 at ss.
     - medium
     - The varactor grows with the unit and the coil is re-centred.
     - span_min_steps of make bench-qvco at five corners, band_overlap,
       and qvco_start at ss, -40 C and 1.14 V.
   * - W10
     - A background tracker reading straight and swapped decisions at the
       running code cannot see a drift smaller than the combined offset.
     - high
     - Dropped. A commanded re-trim runs both searches again.
     - The logic bench case retrim_after_iq_drift, and make iq-drift
       (trim at -40 C, read at 125 C, 8 seeds); design notes, sections
       16.2 and 16.3.
   * - W11
     - With en alone forced low the sequencer would trip its slip limit,
       climb to band 15 and fail.
     - high
     - Power-down returns the sequencer to IDLE with its windows stopped.
     - The logic bench cases power_down_and_wake, power_down_mid_window,
       wake_after_band_drift and power_down_mid_search, and the planted
       fault power_down_windows_run; design notes, section 16.2.
   * - W12
     - A failed trim loaded the end code, 12 to 15 deg from quadrature.
     - medium
     - The mean of the two codes is loaded, both stay readable and the
       flag is raised.
     - The logic bench case trim_offset_beyond_range.
   * - W13
     - The iq bench decided every 9.5 to 11.5 ns while the detector still
       moved 0.6 to 1 mV a nanosecond, a third of a trim step short of its
       settled value.
     - high
     - Decisions spaced so that the detector is within 0.1 mV of its
       settled value, shown by a residual taken over whole ripple periods.
     - The iq bench's residual at every decision of every sample.

8. Findings of the review of jitter and the four edges
------------------------------------------------------

The converter, the CML and TSPC stages, the pump, the PFD, the varactor
feeds of the core, the model's noise code and bench, the converter's
transient records and the phase noise by source at ss were read once the
loop had been taken to margin. The iq bench was run on seeds 101 to 108 at
ss, which no bench of the project uses. Findings X1 to X6 and X8 belong to
later steps, which the last column names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The model refers the converter's slow noise through its gain at
       800 MHz (1361 fs at ss), while the self-bias loop follows a slow
       shift of the trip point. The seeded runs carry white sources only,
       so a check on the sum (946 fs) moves 7 % when the slow part doubles.
     - high
     - Slow noise through measured edge sensitivities for every divider
       stage, with the white and slow parts each held within 20 % of a
       transient with seeded white and 1/f noise, at ss and tt.
     - Partly. ``make model-stages`` takes every stage through measured
       sensitivities (design notes, section 17.2), outside CI for its CPU;
       the bench in CI keeps the converter's gain referral. Pending
       converter_jitter, divider_noise_cpu and divider_check.
   * - X2
     - At ss the divider gives 0.993 of the model's 1.003 ps, from a
       1/0.13 um self-biased converter of 44 uA.
     - high
     - A quiet divider output for at most 0.5 mA more, with its enable.
     - Partly. The converter at four times its width and a third CML
       stage at twice its current cost 0.21 mA at ss (design notes,
       section 17.1); the divider falls from 0.88 to 0.26 ps at ss in the
       model bench but stays above the pump at every corner. Pending
       divider_share.
   * - X3
     - Each picosecond rms takes 14.07 ps of the 39.06 ps unit interval at
       1e-12, so 1.003 ps with the worst I/Q and duty errors closes 39 %.
     - high
     - The clock's eye closure at most 15 % of the unit interval, and the
       stretch row jitter_link (0.3 ps at five corners).
     - jitter_link, printed at five corners from the model bench, and the
       eye closure table of the datasheet, section 5.2. Pending jitter_link
       at ss.
   * - X4
     - The varactor sections' 20 kOhm feeds frequency-modulate the
       oscillator as the filter resistor does, and the model omits them.
     - medium
     - A varactor-bias source from .noise at each section and its gain.
     - The model's source varactor feeds, 0.13 to 0.20 ps (design notes,
       section 17.3). Four attempts to quieten it are recorded, none
       adopted.
   * - X5
     - The pump's noise is mostly white (duty 0.044 at ss), so longer
       channels will not lower it.
     - medium
     - A shorter overlap, more overdrive or a larger Icp with the filter
       scaled, with Icp x R x Kvco and R x C1 kept.
     - An 80 uA DN copy and 1 um reset stacks, the pump 10 to 12 % lower
       at every corner (design notes, section 17.5).
   * - X6
     - The converter's step runs as first written took 22 CPU minutes at
       ss and would break the 25-minute cap in the model bench.
     - medium
     - Every device's step in one run, the model bench at most 15 CPU
       minutes a corner.
     - Not met with the stage run in (about 1450 CPU s a corner), so the
       stage run is ``make model-stages`` and the bench in CI takes 384 to
       456 CPU s. Pending divider_noise_cpu.
   * - X7
     - Independent checks of the comparator's swap and of the QVCO start
       with the widened bank, on seeds and conditions that no bench uses.
     - none
     - None needed: residual 0.00 mV at 0.25 mV resolution, and every
       condition starts.
     - The records of the review.
   * - X8
     - The XOR detector nulls the mean of the rising and falling skews,
       while iq_error reads the rising edges. At seed 104 (ss) the duty
       difference put the rising edge 0.97 deg from the null (+1.379 deg
       trimmed), and the slot from Q falling to I rising was short on all
       eight seeds (mean 89.15 deg).
     - high
     - A duty-cycle calibration of each buffer ahead of the I/Q trim, a
       finer trim step, and the four edges' offsets printed.
     - The step of the four edges (a row on the four edges at tt, ss and
       ff).
   * - X9
     - A clean-clone run beside other runs timed out the qvco bench at 15
       minutes, the iq bench at 25 and the loop bench at 40. Alone on a
       slower machine of the same kind the qvco bench needed 14.5 to 15 of
       its 15 minutes and an iq sample 20 to 25 of its 25.
     - high
     - Every bench's minutes at least three times its wall time on that
       machine: qvco 45, iq 75, loop 90, model 45, core 40.
     - The minutes of signoff/ricq.toml and signoff/ricq_qvco_core.toml,
       and the wall times of the CI record.
   * - X10
     - The linear loop omitted the varactor feed branch on vctrl: peaking
       1.43 to 1.90 dB.
     - high
     - Branch fitted into the model; filter 9 kOhm, 84 pF, 0.3 pF.
     - Rows peaking and control_node_fit.
