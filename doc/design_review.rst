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
     - iq bench at 8 seeds and three corners, and a logic bench case with an
       offset above the signal. Not built yet.
   * - R2
     - Lock declared within one count of 64 misses a loop railed one band
       off or drifting 0.1 %, so trim runs and relock never starts.
     - high
     - Lock after two windows of 256 reference cycles within one count of
       512, then a running slip count that flags loss of lock at four.
     - Logic bench cases for a loop one band off and a 0.1 % drift. Not
       built yet.
   * - R3
     - At ss the bank step grows and the control window shrinks, so a
       1.5-step span falls below 4/3 step and the top of the range misses
       6.528 GHz.
     - high
     - Span of 1.9 steps or more at tt over a 5.97 to 6.86 GHz bank with a
       0.8 % step.
     - qvco bench at tt (run here): the span is 1.44 steps at the widest
       step, between bands 7 and 8, below the 1.9 planned, with 0.46 step of
       overlap. The corners and crossing runs are not built yet.
   * - R4
     - At ff with 196 MHz only band 0 reaches, and at ss with 204 MHz only
       band 15, yet a search that ended at either end was failed.
     - high
     - An end code fails only if its count error is beyond the band's reach
       (0.7 step).
     - Logic bench cases at both end codes and the model's cold start at
       ff 196 MHz and ss 204 MHz. Not built yet.
   * - R5
     - A lock 0.67 step off the band centre on a single varactor gives 0.6
       of nominal gain, so bandwidth and peaking leave their limits.
     - high
     - Varactor in three staggered sections, C1 56 pF, C2 1.1 pF, Icp
       320 uA, gain budget 0.65 to 1.35 at the locked vctrl.
     - qvco bench tuning curve at tt (run here), then the model bench at
       196, 200 and 204 MHz at every corner. Model not built yet.
   * - R6
     - A lock at -40 C high in its band cannot follow warming to 125 C,
       because the varactor's C-V curve moves with threshold.
     - high
     - Varactor gates biased from vvar, a replica that tracks threshold,
       and a span sized for the drift.
     - Model case heating from -40 C to 125 C in both modes. Not built
       yet.
   * - R7
     - A head current source has no headroom above the stacked NMOS and
       PMOS gate-source voltages at 1.14 V.
     - medium
     - No head or tail source. The pair widths set the current, and
       start-up is checked at ss and 1.14 V.
     - qvco bench amplitude at tt (run here). The ss and crossing runs are
       not built yet.
   * - R8
     - The loop, iq and model benches together need 350 to 560 CPU minutes.
     - medium
     - Loop run of 1.0 us from a 250 ps error measuring only what it needs,
       iq decisions spaced by the detector's settling, 250 CPU minutes in
       all.
     - CPU seconds printed by every bench and recorded in the README. The
       loop run's own limit of 25 CPU minutes is not met (see the design
       notes).

2. Findings of the second review
--------------------------------

A second reading of the plan raised the case below. It was checked by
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
     - qvco bench (order forced both ways, run here) and the loop bench's
       signed iq_phase_deg with its own row. The iq bench, which must start
       from both orders at every corner and fail on the wrong sign, is not
       built yet and is listed as pending.
