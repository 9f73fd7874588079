# Written by signoff run signoff/ricq.toml (spec/table.md of its run folder) in the clean-clone CI run of commit 7b7152d, QVCO core extracted, other blocks schematic; copied unchanged below this line.
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of band 0 at the bottom of the control window | at most 6.272 | 5.9972 | GHz | ff | 5.8831 | 5.9972 | met on the schematic |
| highest frequency of band 15 at the top of the control window | at least 6.528 | 6.6446 | GHz | ff | 6.6446 | 6.6745 | met on the schematic |
| smallest overlap of two adjacent bands, as a share of their centre spacing | at least 0.3334 | 0.8143 | step | ss | 0.8143 | 1.5858 | met on the schematic |
| quadrature error at the buffer outputs at the trim code that the detector and comparator select, through both interleaved searches, in the run | at least -2, at most 2 | 2.2 | deg | ss sample 6 | -1.167 | 2.2 | missed on the schematic |
| iq_error_stretch | at least -1, at most 1 | 2.2 | deg | ss sample 6 | -1.167 | 2.2 | missed on the schematic (stretch) |
| quadrature error at the middle trim code, printed only | no limit | 0.111 | deg | tt sample 1 | -2.166 | 1.541 | measured on the schematic (stretch) |
| worst of the two buffers, at the crossings of each output with its complement | at least 48, at most 52 | 50.262 | % | tt sample 5 | 49.873 | 50.262 | met on the schematic |
| integrated 10 kHz to 100 MHz, a model estimate | at most 1.5 | 0.9735 | ps | ss | 0.9081 | 0.9735 | met on the schematic |
| jitter_stretch | at most 1 | 0.9735 | ps | ss | 0.9081 | 0.9735 | met on the schematic (stretch) |
| pump bench ripple times the oscillator gain | at most -42 | -69.76 | dBc | ss | -74.57 | -69.76 | met on the schematic |
| closed-loop -3 dB bandwidth at 196, 200 and 204 MHz reference | at least 2, at most 5 | 2.356 | MHz | ss | 2.356 | 3.229 | met on the schematic |
| peaking | at most 1.5 | 1.024 | dB | ff | 0.7726 | 1.024 | met on the schematic |
| bias, band search, lock and trim, with the logic in the run | at most 20 | 15.53 | us | tt | 15.53 | 15.53 | met on the schematic |
| oscillator figure of merit at 1 MHz offset, a model estimate | at least 185 | 180.3 | dB | ff | 180.3 | 181.2 | missed on the schematic (stretch) |
| supply power of the whole loop on transistors, locked | at most 36 | 20.71 | mW | tt | 20.71 | 20.71 | met on the schematic |
| mean reference to feedback edge offset over the last 20 reference cycles of the settling run | at least -20, at most 20 | -15.557 | ps | tt | -15.557 | -15.557 | met on the schematic |
| peak to peak of that offset over the same cycles | at most 10 | 1.152 | ps | tt | 1.152 | 1.152 | met on the schematic |
| transistor run started in lock: largest difference from 32 of the oscillator cycles in any feedback period | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| transistor run from its own lock point: share of a 30 ps phase step removed after ten reference cycles, from half the difference of the +30 and -30 ps runs, negative for the wrong sign | at least 20 | 24.978 | % | ss | 24.978 | 36.206 | met on the schematic |
| transistor run: delay of the Q clock after the I clock at the buffer outputs, signed | at least 80, at most 100 | 89.924 | deg | tt | 89.924 | 90.035 | met on the schematic |
| time from a 1 mV differential kick on the I tank to 90 % of the settled amplitude, band 8 at mid control | at most 10 | 2.487 | ns | ss | 0.829 | 2.487 | met on the schematic |
| delay of Q after I at the buffer outputs 20 ns after a force into the other order is released | at least 80, at most 100 | 90.07 | deg | ff | 89.96 | 90.07 | met on the schematic |
| lock | at least -20, at most 20 | -18.795 | ps | ss | -18.795 | -6.358 | met on the schematic |
| lock_hold | at most 10 | 2.7771 | ps | ff | 0.89875 | 2.7771 | met on the schematic |
| largest gap between the model and the transistor run after a phase step, at every reference edge, as a share of the step | at most 20 | 3.8284 | % | ss | 0.79372 | 3.8284 | met on the schematic |
| largest gap between the model and the settling run from a 250 ps error over 1.0 us, at every reference edge, as a share of the start error | at most 20 | 3.9297 | % | tt | 3.4963 | 3.9297 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| self-checking cases run, one of them a calibration that cannot succeed | at least 6 | 15 |  | tt | 15 | 15 | met |
| logic_reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic at the slow and fast corners | at least 0 | 1.6251 | ns | tt | 1.6251 | 1.6251 | met |
| flow_hold | at least 0 | 0.1076 | ns | tt | 0.1076 | 0.1076 | met |
| flow_routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| flow_derate | at least 5 | 5 | % | tt | 5 | 5 | met |

# signoff run signoff/ricq_qvco_core.toml, spec/table.md of the same run
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest overlap of two adjacent bands of the extracted core with its coils and loads, as a share of their centre spacing | at least 0.3334 | 0.8143 | step | ss | 0.8143 | 1.5858 | met |
