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
ngspice subcircuits in `circuits/`, a SystemVerilog sequencer in `rtl/`, and
a NumPy/SciPy phase-domain model in `ricq/model/` for the link team.

## 1. Block diagram

The reference is squared, compared with the divided clock in a tri-state
PFD, and the charge pump's current is filtered into vctrl, which tunes both
oscillator cores. Each core drives a CML buffer. The I buffer also drives the
divider by 32 and the Q buffer an identical dummy stage, and both drive the
I/Q error detector and its comparator. The sequencer settles the bias,
searches the band, watches lock and trims the I/Q skew through the
comparator.

```
ref_in -> refbuf -> PFD -> CP -> LF --vctrl--> QVCO core A (I) -> buf_i -> clk_i (serializer)
                    ^                     band, trim  |                |-> iqdet -> comp -> comp_dec
                    |                          QVCO core B (Q) -> buf_q -> clk_q (serializer)
                    |                                              '-> dummy divider stage
                    '-- fb <- TSPC /2 <- TSPC /2 <- CML to CMOS <- CML /2 x3 <- buf_i
bias: ibias_cp to the pump, vbn_cml to every CML tail, vvar to the varactors, vmid to the preset
logic (100 MHz): en, preset, band[3:0], trim[4:0], comp_clk, comp_swap, det_chop <- comp_dec, fb
```

## 2. Results

Every figure below comes from the clean-clone CI run of commit 17170a5
(`bash .ci/run`, which runs `signoff run signoff/ricq.toml`), on schematics
in ngspice with the kit's mismatch libraries, at the three corners of the
specification: tt (27 C, 1.2 V), ss (125 C, 1.14 V, wcs passives) and ff
(-40 C, 1.26 V, bcs passives). Rows with samples give the worst of 8
mismatch seeds. No figure comes from an extracted layout, since the QVCO core
is not drawn yet. Jitter, phase noise and the figure of merit are model
estimates from `.noise` and the impulse sensitivity function, not from a
noisy transient.

| Row | Bench and source | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| band_low: band 0 at the bottom of the window (GHz) | qvco, schematic | 5.980 | 5.938 | 5.991 | at most 6.272 |
| band_high: band 15 at the top of the window (GHz) | qvco, schematic | 6.867 | 6.916 | 6.780 | at least 6.528 |
| band_overlap: smallest overlap (step) | qvco, schematic | 1.004 | 0.705 | 1.429 | at least 1/3 |
| qvco_start: 1 mV kick to 90 % amplitude (ns) | qvco, schematic | 1.27 | 2.27 | 0.82 | at most 10 |
| quadrature_start: Q after I after a forced reverse start (deg) | qvco, schematic | 87.82 | 87.96 | 87.76 | 80 to 100 |
| iq_error: trimmed I/Q error, worst of 8 (deg) | iq, schematic | 2.18 | -2.04 | 2.55 | -2.0 to 2.0, **missed** (pending) |
| I/Q error at code 16, worst of 8 (deg) | iq, schematic | -4.15 | -4.05 | -4.24 | printed only |
| duty_cycle: worst buffer, worst of 8 (%) | duty, schematic | 50.36 | 50.35 | 50.39 | 48 to 52 |
| jitter: 10 kHz to 100 MHz, worst reference (ps) | model, estimate | | 1.00 | | at most 1.5 at ss |
| ref_spur: worst reference (dBc) | model | -71.8 | -69.2 | -73.1 | at most -42 |
| bandwidth at 196, 200 and 204 MHz (MHz) | model | 3.08 to 3.48 | 2.60 to 3.22 | 3.07 to 3.51 | 2 to 5 |
| peaking, worst reference (dB) | model | 0.82 | 0.79 | 0.97 | at most 1.5 |
| cold_start: RTL around the model (us) | model and RTL | 16.8 | 16.8 | 15.5 | at most 20 |
| qvco_fom at 1 MHz (dB) | model, estimate | 181.0 | 181.1 | 180.4 | 185, stretch, missed |
| lock and lock_typical: mean feedback offset (ps) | loop, settling run | -13.78 | -17.66 | -5.29 | -20 to 20 |
| lock_hold and lock_hold_typical: peak to peak (ps) | loop, settling run | 1.21 | 0.86 | 0.70 | at most 10 |
| model_agreement_settling (%) | loop, settling run and model | 4.08 | 3.54 | 4.74 | at most 20 |
| lock_correction: share of a 30 ps step removed (%) | loop, transistor run | 37.1 | 28.5 | 38.9 | at least 20 |
| model_agreement (%) | loop, transistor run and model | 0.73 | 3.36 | 3.96 | at most 20 |
| lock_count: count error | loop, transistor run | 0 | 0 | 0 | 0 |
| quadrature_order: Q after I (deg) | loop, transistor run | 87.73 | 88.03 | 87.61 | 80 to 100 |
| power (mW) | loop, transistor run | 20.79 | 16.19 | 25.58 | at most 36 at tt |
| logic_bench, logic_cases, logic_reset | logic, RTL in Icarus | 0, 15, 0 | | | 0, at least 6, 0 |

The settling run keeps the reference buffer, PFD, pump, filter, bias and the
last TSPC stage on transistors, with the QVCO and the first four divider
stages as testbench models fitted at the same corner. The transistor run has
every block on transistors and starts from its own lock point. The whole loop
on transistors (`make loop-corners CORNER=ss`, doc/results/loop_corners_ss.txt)
locked at ss from a 250 ps error, 4.94 ps late with 2.35 ps peak to peak after
1.0 us, on the merged design less the I/Q chain's last changes. It has not
been run at tt or ff on this design. The model bench's drift case (lock at
one end of the temperature range, drift to the other) relocks in run mode at
every corner with 0.13 to 0.25 V of control margin left, but in trim-hold
mode at ss it rails (margin -0.30 V) and only flags.

![Lock at tt: settling run and transistor run against the model](doc/lock_tt.png)

![Phase noise by source at ss, a model estimate](doc/phase_noise_ss.png)

![QVCO bands at tt](doc/qvco_tuning_tt.png)

The lock plot was written by the loop bench at tt and the phase-noise plot by
the model bench at ss, both in `signoff sim` runs of commit 6726f32, which
has the same circuits as 17170a5 (doc/lock_ff.png and doc/phase_noise_tt.png
are the same benches at ff and tt). The band plots (doc/qvco_tuning_*.png)
come from `make bench-qvco` in the oscillator's own tree before the merge, on
the same core with the first trim plate bias. The design notes
(`doc/design_notes.rst`) give the sizes, every design failure met, the
attempts on each missed figure, and which bench records in `doc/results/`
predate the merge.

## 3. Use

Two commands do all the set-up on a fresh machine and run the work.

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages into `build/venv` and runs the loop bench at `CORNER` (tt by default): the settling run, the transistor run and the model comparison, with the lock plot in `build/loop/CORNER/lock.png` |
| `make test` | Installs the same packages, runs the unit tests (pytest) and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

Further targets run one bench and record its output in `doc/results/`, as
listed below. Each takes `CORNER=tt|ss|ff` where it says so.

| Target | Bench |
|---|---|
| `make bench-qvco CORNER=x`, `make qvco-crossings` | full band table, trim sweep and tuning plot; start-up at the crossings |
| `make corner-NAME-x`, `make block-corners`, `make divider-crossings` | divider, bias, pump, PFD and buffers at one corner or all, and the divider at four crossings |
| `make duty CORNER=x`, `make bench-iq-x`, `make iq-blocks` | duty and iq benches on 8 mismatch samples, detector and comparator on 8 seeds |
| `make model CORNER=x`, `make model-corners` | model bench with its phase-noise plot |
| `make logic`, `make logic-lint` | sequencer cases, reset test and synthesis; Verilator lint |
| `make loop-corners CORNER=x` | the whole loop on transistors from a 250 ps error over 1.0 us (about 70 CPU minutes) |
| `make loop-checks` | the recorded loop checks at tt (no step, and the deliberate test bugs of `tests/faults/loop_*.patch`) |

The machine must have ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 with venv, Icarus Verilog, yosys with read_slang, and `signoff`,
the sign-off command that the project needs. Its last line is the verdict,
and only SIGNOFF PASS is signed off. The design ends SIGNOFF OPEN today:
every row that the benches measure is met at every corner except iq_error,
and that row, the flow rows and every part not built or figure not met stand
in `signoff/pending` with their reasons.

## 4. Verification time

The CI command (`make setup`, then `make test`) runs the unit tests and
`signoff run signoff/ricq.toml`, which runs every bench at every corner and
sample, one ngspice thread each, and then plants the three faults. The CPU
time of each bench in the clean-clone CI run of commit 17170a5 is given in
the following table, against the budget of the plan.

| Bench | Runs | CPU minutes a run (tt / ss / ff) | CPU minutes in all | Budget a run |
|---|---|---|---|---|
| qvco | 3 corners | 12.2 / 11.7 / 12.6 | 36.5 | 15 |
| iq | 3 corners x 8 samples | at most 8.7 / 7.1 / 9.0 | 187.5 | 11 |
| duty | 3 corners x 8 samples | at most 1.9 / 1.8 / 2.0 | 42.5 | 3 |
| model | 3 corners | 7.1 / 7.2 / 7.1 | 21.4 | 10 |
| loop | 3 corners | 24.4 / 22.5 / 24.5 | 71.4 | 20 (no run over 25) |
| logic | once | 0.8 | 0.8 | 15 |

The benches took 360 CPU minutes in all, and the spec stage of signoff took
3538 s of wall time on 8 cores. The whole CI run, with the three planted
faults, took 4605 s (77 minutes), with 1003 s of it for the faults, inside the 120 minute limit but
against the 30 minutes that the specification aims at (pending row ci_time).
The loop bench runs over its 20 minute budget at every corner but under the
25 minutes that no run may pass. The whole loop on transistors takes about
70 CPU minutes a simulated microsecond (4717 CPU s for the 1.0 us lock at
ss), so it stays the make target loop-corners.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One leaf subcircuit per file, and the parents ricq_qvco, ricq_divider and ricq_top |
| `rtl/` | The sequencer, its feedback counter and synchroniser |
| `benches/` | Block, signoff and loop benches, the cold start bench, and testbench-only models (`benches/behavioural/`, `benches/logic/`) |
| `ricq/` | Deck set-up, block measurements, and the model (`ricq/model/`: parameters, linear loop, noise, spur, time domain, sequencer plant) |
| `tests/` | Unit tests, the cocotb cases (`tests/logic/`), the planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/` | Design notes, design review, bench records and plots |
