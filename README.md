<!-- ============================================================================
README.md    ricq quadrature clock PLL
============================================================================= -->

# ricq

ricq is a 6.4 GHz integer-N PLL for the transmitter of a 25.6 Gb/s
quarter-rate serial link, on IHP SG13G2 at 1.2 V. It multiplies a 200 MHz
reference by 32 and takes its four clock phases straight from a
capacitor-coupled quadrature oscillator biased with sinusoidal current, so no
divide-by-two stage sits between the oscillator and the serializer. It ships
as hard IP: transistor-level blocks on sg13_lv devices, hand-written as
ngspice subcircuits in `circuits/`.

## 1. Block diagram

The reference is squared, compared with the divided clock in a tri-state
PFD, and the charge pump's current is filtered into vctrl, which tunes both
oscillator cores. Each core drives a CML buffer. The I buffer also drives the
divider by 32 and the Q buffer an identical dummy stage, and both drive the
I/Q error detector and its comparator.

```
ref_in -> refbuf -> PFD -> CP -> LF --vctrl--> QVCO core A (I) -> buf_i -> clk_i (serializer)
                    ^                     band, trim  |                |-> iqdet -> comp -> comp_dec
                    |                          QVCO core B (Q) -> buf_q -> clk_q (serializer)
                    |                                              '-> dummy divider stage
                    '-- fb <- TSPC /2 <- TSPC /2 <- CML to CMOS <- CML /2 x3 <- buf_i
bias: ibias_cp to the pump, vbn_cml to every CML tail, vvar to the varactors, vmid to the preset
```

## 2. Results

The table below holds the figures of this first cut. All come from
schematic simulations in ngspice at the typical corner (tt, 27 C, 1.2 V);
none comes from the model, which is not built yet, or from an extracted
layout.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Lock: mean feedback offset over the last 20 reference cycles | -5.2 ps | -20 to 20 ps | `make loop` | schematic |
| Lock held: peak to peak of that offset | 0.90 ps | at most 10 ps | `make loop` | schematic |
| 250 ps start error within 20 ps after | 0.13 us | 0.35 us planned | `make loop` | schematic |
| Power, locked | 19.0 mW | at most 36 mW | `make loop` | schematic |
| Settled vctrl | 0.504 V | 0.30 to 0.90 V | `make loop` | schematic |
| Q clock delay after I clock | 89.2 deg | 80 to 100 deg (project row) | `make loop` | schematic |
| Loop start: band and vctrl from the band table | band 8, 0.472 V, 250.0 ps error | | `make loop` | schematic |
| Loop run CPU time | 4128 s (69 min), 4505 s with the band table | 25 min planned, not met | `make loop` | schematic |
| QVCO band 0 bottom and band 15 top | 5.974 and 6.890 GHz | 6.272 and 6.528 GHz | `make bench-qvco` | schematic |
| Smallest band overlap | 0.46 step | at least 1/3 step | `make bench-qvco` | schematic |

At the other corners the same loop bench was run once each, on the
schematic: at ff it locks 6.1 ps early with 0.93 ps peak to peak
(`python3 benches/loop_bench.py --corner ff`), and at ss it does not lock,
because the second and third divider stages run free there (`signoff run
signoff/ricq.toml`). The design notes give the details; the all-corner
rows stay open.

![Lock transient at tt](doc/lock_tt.png)

![QVCO bands at tt](doc/qvco_tuning_tt.png)

The lock plot was made by `make loop` and the band plot by `make bench-qvco`,
both at tt on the schematic. Block bench results are kept in `doc/results/`,
and the design notes (`doc/design_notes.rst`) give the first-cut sizes, every
design failure met, and the loop's run time.

## 3. Use

Two commands do all the set-up on a fresh machine and run the work.

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages into `build/venv`, measures a band table at tt, closes the transistor loop from a 250 ps phase error for 1.0 us, prints its figures and writes `build/loop/tt/lock.png` |
| `make test` | Installs the same packages, runs the unit tests (pytest) and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make bench-NAME` runs one block bench (qvco, divider, pfd, cp, bias, buf,
iqdet, comp) at tt and records its output in `doc/results/NAME.txt`, and
`make loop-behavioural` closes the loop on the behavioural blocks.

The machine must have ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 with venv, and `signoff`, the sign-off command that the project
needs. Its last line is the verdict, and only SIGNOFF PASS is signed off.
This first cut ends SIGNOFF OPEN: lock_typical, lock_hold_typical, power and
the project's quadrature_order row are met at tt, and every other row, part
and planted fault stands in `signoff/pending` with its reason.

## 4. Verification time

The loop bench dominates the verification time. Under `signoff run
signoff/ricq.toml` it runs at tt, ss and ff in parallel, one ngspice thread
each. In the clean clone's `.ci/run` of this first cut the whole run took
4818 s of wall time (80 minutes), against the 30 minutes planned for CI,
and the tt loop took 4109 CPU s (68 minutes) for the lock run and 4409 CPU
s with its band table and held run, against the 25 CPU minutes planned.
Neither is met (design notes, section 6, and `loop_cpu` in
`signoff/pending`). The bench's time-out in `signoff/ricq.toml` is 105
minutes.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One leaf subcircuit per file, and the parents ricq_qvco, ricq_divider and ricq_top |
| `benches/` | Block benches, the loop bench, and the behavioural blocks (testbench only) |
| `ricq/` | Deck set-up and the measurements that turn waveforms into figures |
| `tests/` | Unit tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/` | Design notes, design review, block bench results and plots |
