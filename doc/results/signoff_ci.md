# Written by signoff run signoff/ricq.toml (spec/table.md of its run folder) in the clean-clone CI run of commit e9dfb2a, QVCO core extracted, other blocks schematic; copied unchanged below this line.
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of band 0 at the bottom of the control window | at most 6.272 | 6.0678 | GHz | ff | 5.9572 | 6.0678 | met on the schematic |
| highest frequency of band 15 at the top of the control window | at least 6.528 | 6.7397 | GHz | ff | 6.7397 | 6.777 | met on the schematic |
| smallest overlap of two adjacent bands, as a share of their centre spacing | at least 0.3334 | 0.802 | step | ss | 0.802 | 1.5816 | met on the schematic |
| quadrature error at the buffer outputs at the trim code that the detector and comparator select, through both interleaved searches, in the run | at least -2, at most 2 | 5.643 | deg | tt sample 1 | -3.494 | 5.643 | missed on the schematic |
| iq_error_stretch | at least -1, at most 1 | 5.643 | deg | tt sample 1 | -3.494 | 5.643 | missed on the schematic (stretch) |
| quadrature error at the middle trim code, printed only | no limit | -1.829 | deg | tt sample 1 | -5.005 | -0.675 | measured on the schematic (stretch) |
| worst of the two buffers, at the crossings of each output with its complement | at least 48, at most 52 | 50.318 | % | tt sample 5 | 49.9 | 50.318 | met on the schematic |
| integrated 10 kHz to 100 MHz, a model estimate | at most 1.5 | 0.977 | ps | ss | 0.9114 | 0.977 | met on the schematic |
| jitter_stretch | at most 1 | 0.977 | ps | ss | 0.9114 | 0.977 | met on the schematic (stretch) |
| pump bench ripple times the oscillator gain | at most -42 | -69.97 | dBc | ss | -74.62 | -69.97 | met on the schematic |
| closed-loop -3 dB bandwidth at 196, 200 and 204 MHz reference | at least 2, at most 5 | 2.56 | MHz | ss | 2.56 | 3.244 | met on the schematic |
| peaking | at most 1.5 | 1.018 | dB | ff | 0.7496 | 1.018 | met on the schematic |
| bias, band search, lock and trim, with the logic in the run | at most 20 | 16.8 | us | tt | 15.53 | 16.8 | met on the schematic |
| oscillator figure of merit at 1 MHz offset, a model estimate | at least 185 | 180.4 | dB | ff | 180.4 | 181.3 | missed on the schematic (stretch) |
| supply power of the whole loop on transistors, locked | at most 36 | 20.82 | mW | tt | 20.82 | 20.82 | met on the schematic |
| mean reference to feedback edge offset over the last 20 reference cycles of the settling run | at least -20, at most 20 | -16.094 | ps | tt | -16.094 | -16.094 | met on the schematic |
| peak to peak of that offset over the same cycles | at most 10 | 2.6871 | ps | tt | 2.6871 | 2.6871 | met on the schematic |
| transistor run started in lock: largest difference from 32 of the oscillator cycles in any feedback period | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| transistor run from its own lock point: share of a 30 ps phase step removed after ten reference cycles, from half the difference of the +30 and -30 ps runs, negative for the wrong sign | at least 20 | 25.163 | % | ss | 25.163 | 36.353 | met on the schematic |
| transistor run: delay of the Q clock after the I clock at the buffer outputs, signed | at least 80, at most 100 | 86.473 | deg | tt | 86.473 | 86.761 | met on the schematic |
| time from a 1 mV differential kick on the I tank to 90 % of the settled amplitude, band 8 at mid control | at most 10 | 2.295 | ns | ss | 0.82 | 2.295 | met on the schematic |
| delay of Q after I at the buffer outputs 20 ns after a force into the other order is released | at least 80, at most 100 | 86.56 | deg | tt | 86.56 | 86.71 | met on the schematic |
| lock | at least -20, at most 20 | -18.276 | ps | ss | -18.276 | -5.4856 | met on the schematic |
| lock_hold | at most 10 | 2.6871 | ps | tt | 1.0291 | 2.6871 | met on the schematic |
| largest gap between the model and the transistor run after a phase step, at every reference edge, as a share of the step | at most 20 | 3.2652 | % | ss | 0.75884 | 3.2652 | met on the schematic |
| largest gap between the model and the settling run from a 250 ps error over 1.0 us, at every reference edge, as a share of the start error | at most 20 | 4.1903 | % | tt | 3.1845 | 4.1903 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| self-checking cases run, one of them a calibration that cannot succeed | at least 6 | 15 |  | tt | 15 | 15 | met |
| logic_reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| flow_hold | at least 0 |  | ns |  |  |  | not measured |
| flow_routing | at most 0 |  |  |  |  |  | not measured |
| flow_derate | at least 5 |  | % |  |  |  | not measured |

# signoff run signoff/ricq_qvco_core.toml, spec/table.md of the same run
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest overlap of two adjacent bands of the extracted core with its coils and loads, as a share of their centre spacing | at least 0.3334 | 0.802 | step | ss | 0.802 | 1.5816 | met |
