# Written by signoff run signoff/ricq.toml (spec/table.md of its run folder) in the clean-clone CI run of commit 17170a5, schematic; copied unchanged below this line.
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of band 0 at the bottom of the control window | at most 6.272 | 5.9913 | GHz | ff | 5.9376 | 5.9913 | met on the schematic |
| highest frequency of band 15 at the top of the control window | at least 6.528 | 6.7798 | GHz | ff | 6.7798 | 6.9158 | met on the schematic |
| smallest overlap of two adjacent bands, as a share of their centre spacing | at least 0.3334 | 0.7051 | step | ss | 0.7051 | 1.4291 | met on the schematic |
| quadrature error at the buffer outputs at the trim code that the detector and comparator select, through both interleaved searches, in the run | at least -2, at most 2 | 2.551 | deg | ff sample 7 | -2.038 | 2.551 | missed on the schematic |
| iq_error_stretch | at least -1, at most 1 | 2.551 | deg | ff sample 7 | -2.038 | 2.551 | missed on the schematic (stretch) |
| quadrature error at the middle trim code, printed only | no limit | -0.671 | deg | tt sample 1 | -4.239 | -0.468 | measured on the schematic (stretch) |
| worst of the two buffers, at the crossings of each output with its complement | at least 48, at most 52 | 50.385 | % | ff sample 2 | 50.118 | 50.385 | met on the schematic |
| integrated 10 kHz to 100 MHz, a model estimate | at most 1.5 | 0.9959 | ps | ss | 0.9134 | 0.9959 | met on the schematic |
| jitter_stretch | at most 1 | 0.9959 | ps | ss | 0.9134 | 0.9959 | met on the schematic (stretch) |
| pump bench ripple times the oscillator gain | at most -42 | -69.22 | dBc | ss | -73.52 | -69.22 | met on the schematic |
| closed-loop -3 dB bandwidth at 196, 200 and 204 MHz reference | at least 2, at most 5 | 2.601 | MHz | ss | 2.601 | 3.508 | met on the schematic |
| peaking | at most 1.5 | 0.9709 | dB | ff | 0.684 | 0.9709 | met on the schematic |
| bias, band search, lock and trim, with the logic in the run | at most 20 | 16.8 | us | tt | 15.53 | 16.8 | met on the schematic |
| oscillator figure of merit at 1 MHz offset, a model estimate | at least 185 | 180.4 | dB | ff | 180.4 | 181.1 | missed on the schematic (stretch) |
| supply power of the whole loop on transistors, locked | at most 36 | 20.787 | mW | tt | 20.787 | 20.787 | met on the schematic |
| mean reference to feedback edge offset over the last 20 reference cycles of the settling run | at least -20, at most 20 | -13.779 | ps | tt | -13.779 | -13.779 | met on the schematic |
| peak to peak of that offset over the same cycles | at most 10 | 1.2056 | ps | tt | 1.2056 | 1.2056 | met on the schematic |
| transistor run started in lock: largest difference from 32 of the oscillator cycles in any feedback period | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| transistor run from its own lock point: share of a 30 ps phase step removed after ten reference cycles, from half the difference of the +30 and -30 ps runs, negative for the wrong sign | at least 20 | 28.47 | % | ss | 28.47 | 38.931 | met on the schematic |
| transistor run: delay of the Q clock after the I clock at the buffer outputs, signed | at least 80, at most 100 | 87.613 | deg | ff | 87.613 | 88.034 | met on the schematic |
| time from a 1 mV differential kick on the I tank to 90 % of the settled amplitude, band 8 at mid control | at most 10 | 2.274 | ns | ss | 0.82 | 2.274 | met on the schematic |
| delay of Q after I at the buffer outputs 20 ns after a force into the other order is released | at least 80, at most 100 | 87.76 | deg | ff | 87.76 | 87.96 | met on the schematic |
| lock | at least -20, at most 20 | -17.656 | ps | ss | -17.656 | -5.2909 | met on the schematic |
| lock_hold | at most 10 | 1.2056 | ps | tt | 0.69672 | 1.2056 | met on the schematic |
| largest gap between the model and the transistor run after a phase step, at every reference edge, as a share of the step | at most 20 | 3.9621 | % | ff | 0.7318 | 3.9621 | met on the schematic |
| largest gap between the model and the settling run from a 250 ps error over 1.0 us, at every reference edge, as a share of the start error | at most 20 | 4.7352 | % | ff | 3.5391 | 4.7352 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| self-checking cases run, one of them a calibration that cannot succeed | at least 6 | 15 |  | tt | 15 | 15 | met |
| logic_reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| flow_hold | at least 0 |  | ns |  |  |  | not measured |
| flow_routing | at most 0 |  |  |  |  |  | not measured |
| flow_derate | at least 5 |  | % |  |  |  | not measured |
