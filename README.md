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

The datasheet, `doc/datasheet.rst`, gives every row of the specification at
the five corners of the lock with its limit, worst figure, margin and
source, and the ports, registers, start-up sequence, power by block and the
model's use. Its row tables (`doc/datasheet_rows.rst`) are written by
`make datasheet` from a signoff run folder. The figures below come from
the clean-clone CI run of commit 57b1150 (`bash .ci/run` with an empty
HOME, which runs `signoff run` on signoff/ricq.toml and
signoff/ricq_qvco_core.toml; record doc/results/ci_run.txt) in ngspice with
the kit's mismatch libraries, at tt (27 C, 1.2 V), ss (125 C, 1.14 V, wcs
passives), ff (-40 C, 1.26 V, bcs passives), ss_bcs (ss devices, 125 C,
1.14 V, bcs passives) and ff_wcs (ff devices, -40 C, 1.26 V, wcs
passives). signoff/ricq.toml ended SIGNOFF PASS. The QVCO core is
simulated from its extracted layout (capacitance only, fingers merged) in
every bench that holds it, and every other block from its schematic.
signoff's own table calls every row of signoff/ricq.toml "met on the
schematic", because that configuration is of kind models. Rows with
samples give the worst of 8 mismatch seeds, and the model's rows the worst
of the 196, 200 and 204 MHz references. Jitter is a model estimate from
`.noise` and the impulse sensitivity function, not from a noisy
transient. The loop bench's rows are judged at tt, ss and ff only, as the
lock says.

| Row | Bench and source | tt | ss | ff | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|---|---|
| band_low: band 0 at the bottom of the window (GHz) | qvco, extracted core | 5.973 | 5.894 | 6.032 | 6.226 | 5.722 | at most 6.272 |
| band_high: band 15 at the top of the window (GHz) | qvco, extracted core | 6.865 | 6.862 | 6.836 | 7.092 | 6.617 | at least 6.528 |
| band_overlap: smallest overlap (step) | qvco, extracted core | 1.066 | 0.770 | 1.497 | 1.188 | 0.994 | at least 1/3 |
| qvco_start: start from a 1 mV kick (ns) | qvco, extracted core | 1.353 | 2.373 | 0.817 | 2.044 | 0.931 | at most 10 |
| iq_error: trimmed I/Q error, worst of 8 (deg) | iq, extracted core | 0.681 | 0.750 | 0.921 | | | -2.0 to 2.0 (stretch -1.0 to 1.0) |
| duty_cycle: worst buffer at the loaded code, worst of 8 (%) | iq, extracted core | 50.37 | 50.33 | 50.40 | | | 48 to 52 |
| iq_settled_decisions: detector at the worst decision (mV) | iq, extracted core | 0.014 | 0.032 | 0.004 | | | -0.1 to 0.1 |
| power_down: top level with en low (uA) | power_down, extracted core | 0.244 | 3.002 | 0.061 | 3.002 | 0.061 | at most 10 |
| bandwidth: closed loop, over the references (MHz) | model, estimate | 3.28 to 3.64 | 2.68 to 3.09 | 3.23 to 3.70 | 2.94 to 3.10 | 2.68 to 2.94 | 2 to 5 (stretch 2.5 to 4.0) |
| peaking (dB) | model, estimate | 0.83 | 0.81 | 0.95 | 0.99 | 0.82 | at most 1.5 (stretch 1.2) |
| ref_spur (dBc) | model, estimate | -90.40 | -88.60 | -90.73 | -84.87 | -93.30 | at most -42 |
| jitter: 10 kHz to 100 MHz, worst reference (ps) | model, estimate | | 0.343 | | | | at most 1.5 at ss |
| jitter_link (stretch): the same at every corner (ps) | model, estimate | 0.239 | 0.343 | 0.238 | 0.309 | 0.322 | at most 0.3 |
| cold_start (us) | model with the RTL | 16.80 | 15.53 | 16.80 | 15.53 | 15.53 | at most 20 |
| control_node_fit: model's control node against the admittance at vctrl (%) | model bench | 1.10 | 1.64 | 0.88 | 1.09 | 1.01 | at most 2 |
| lock: mean feedback offset (ps) | loop, settling run | -1.73 | -5.88 | -4.86 | | | -20 to 20 |
| model_agreement_settling: settling run against the model (%) | loop, settling run | 7.07 | 6.14 | 10.36 | | | at most 20 |
| power (mW) | loop, transistor run | 22.20 | | | | | at most 36 at tt |
| logic_cases: sequencer cases passed | logic, RTL | 24 of 24 | | | | | no failure |
| flow_setup, flow_hold: worst slack with a 5 % derate (ns) | flow, routed block | setup +1.635, hold +0.100 | | | | | at least 0 |

Every binding row of the specification is met at every corner that it
names, the five planted faults of signoff/ricq.toml are caught, and the
stretch rows print the margins still to win. jitter_stretch is met
(0.343 ps against 1.0 at ss), as are lock_stretch, peaking_stretch and
bandwidth_centred. jitter_link (0.3 ps at every corner) misses at ss,
ss_bcs and ff_wcs, with up to 0.343 ps, and qvco_fom (180.9 to 182.1 dB
against 185) misses. Neither gates. The clock's eye closure at
25.6 Gb/s, the worst slot narrowing of the iq samples plus 14.07 times
the jitter, is given in the datasheet, section 5.2. The settling run lasts
3.5 us, until the model's tail at its end is under 1 ps. On the same run's 24 samples the trim searches' codes lie
within 9 to 20 and no search ended at code 0 or 31. Once, outside CI,
the iq bench ran on 16 samples at ss (doc/results/iq_ss_16samples.txt,
extracted core, tree 07bb49a): the trimmed error lies within -0.831 to
+0.986 deg and the duty cycle within 50.05 to 50.47 %, on 8 seeds beyond
those of CI. The whole loop on transistors, started from a settled bias,
is set beside the settling run and the model in the datasheet, section 9
(`make loop-corners`).
In the clean-clone CI run of commit 864b660 the model's jitter at ss
came almost all from the divider's CML-to-CMOS converter (0.882 of the
0.893 ps). The converter now runs at
four times its width behind a third CML stage at twice its current, for
0.21 mA more at ss, and the pump's DN mirror takes an 80 uA copy with
shorter reset stacks (design notes, sections 17.1 and 17.5). The model
also carries the noise of the varactor sections' bias feeds (section
17.3), and its loop carries the QVCO's control port, the varactor feed
branch on vctrl (about 3.3 kOhm and 2.3 pF), as fitted at each lock point.
That branch cost the first filter (10 kOhm, 56 pF and 1.1 pF) its phase
margin, with 1.43 to 1.90 dB of peaking, so the filter is now 9 kOhm,
84 pF and 0.3 pF (design notes, section 18). On the extracted core `make
model` (tree 15467b0, doc/results/model_CORNER.txt) gives 0.239, 0.343,
0.238, 0.309 and 0.322 ps at tt, ss, ff, ss_bcs and ff_wcs, and at ss the
divider (0.234 ps) stays above the varactor feeds (0.208 ps) and the pump
(0.100 ps). `make model-stages`, which takes the divider from every stage
through measured step sensitivities, gave 0.309 ps at ss and 0.327 ps at
tt in 1256 and 1447 CPU s (trees e565fb7 and 5481eae, before the feed
branch entered the loop), over the CPU of a CI corner, and an independent transient of the last four stages with
seeded device noise (`make divider-jitter`) agrees with neither part
within 20 % (pending converter_jitter, jitter_link, divider_share,
divider_check and divider_noise_cpu). The eye closure at 25.6 Gb/s is in
the datasheet, section 5.2, and the supply pushing in section 5.3.

The sequencer has three modes beyond the cold start, set in CTRL and
described in the datasheet, section 3. Power-down holds en low and the
sequencer idle with the band and trim codes kept, and no flag rises while
the clocks are stopped. A fast wake confirms the stored band in one count
window and relocks in 7.74 us in run mode and 7.75 us in trim-hold mode,
and falls back to the band search (16.66 us) when the bands have moved
beyond the band's reach. A commanded re-trim runs both trim searches
again in 1.02 us with the band and the loop left running. These times
come from the logic bench of the same CI run, with the RTL in Icarus
around the model. A trim at -40 C held to within 0.359 deg at 125 C on
eight seeds at tt (`make iq-drift`, doc/results/iq_drift.txt), so a link
needs a re-trim only after a large temperature move (datasheet,
section 4.1).

The power by block is in the datasheet (`make power`,
doc/results/power_tt.txt, commit 6a4f92c, before the wider bank). The two
cores draw 9.39 mA at tt on the present core, extracted (`make
bench-qvco`, doc/results/qvco_tt.txt), against 6.0 mA in the plan
(pending qvco_current). Every analog block obeys en: a PMOS header opens
the cores' supply, every bias divider is switched, every CML tail is off,
and the clock nodes from the converter to fb rest at vss. With en low the
whole top level draws the currents of the row power_down in the table
above, at its operating point, and 41.3 uA at ff, 125 C and 1.14 V, half
of it leakage of the cores' header (`make power-off`,
doc/results/power_*_off.txt, tree 75320cc, extracted core). It drew
0.31 mA at tt before. From en rising, with vctrl held by a source, the
bias, cores and divider are back within 235, 289 and 200 ns at tt, ss
and ff (`make -j3 power-wake`, doc/results/power_CORNER_wake.txt,
extracted core), against the 1 us that the sequencer waits. From a
discharged filter, vmid, vvar and vctrl are still charging it through
preset when the band search begins (datasheet, section 7.1).

The drawn core is 898.9 um by 268.0 um (240 905 um2) and passes DRC and LVS
(536 devices, 17 ports) in the same run, where its own configuration,
signoff/ricq_qvco_core.toml, runs the core bench at the five corners. Before the trim was built from
units, when the core was 576.4 um by 268.0 um with 380 devices, side by
side with its schematic and the same 0.875 nH coil, the qvco bench gave
these figures (`signoff sim signoff/ricq.toml qvco`, with and without
`--schematic`; doc/results/core_compare_tt.txt at tt). They were not run
again on the present core.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| band 0 at 0.30 V (GHz) | 6.038 | 6.026 | 5.995 | 5.957 | 6.050 | 6.068 |
| band 15 at VDD - 0.30 V (GHz) | 6.943 | 6.776 | 6.992 | 6.777 | 6.854 | 6.740 |
| smallest overlap (step) | 1.005 | 1.119 | 0.705 | 0.802 | 1.427 | 1.582 |
| step from band 7 to 8 (% of centre) | 0.815 | 0.692 | 0.912 | 0.772 | 0.713 | 0.603 |
| gain at the locked vctrl (MHz/V) | 181.3 (band 7) | 159.3 | 192.7 (band 7) | 156.1 | 179.9 | 154.3 |
| start-up from a 1 mV kick (ns) | 1.26 | 1.28 | 2.25 | 2.30 | 0.81 | 0.82 |
| settled amplitude, I tank (V) | 1.271 | 1.275 | 1.132 | 1.135 | 1.370 | 1.375 |
| untrimmed I/Q error, seed 1 (deg) | -0.59 | -1.83 | not run | -1.46 | not run | -2.13 |

![QVCO core layout, drawn by make layout-plot](doc/qvco_core_layout.png)

![QVCO band ends at the five corners on the extracted core, CI run of commit 57b1150](doc/qvco_bands.png)

![Lock at tt in the CI run of commit 57b1150: settling run and transistor run against the model](doc/lock_tt.png)

![Full transistor lock at ss from a settled bias and a 250 ps error, make loop-corners at tree 54531fe, extracted core](doc/loop_corners_ss.png)

The band plot is drawn by `make datasheet-plots` from the CI run's qvco
bench, and the lock and phase-noise plots (doc/lock_CORNER.png,
doc/phase_noise_CORNER.png) are the ones that the loop and model benches
wrote in that run, copied by the same target. Their legends name the core's view. The full-lock plots
(doc/loop_corners_CORNER.png) are those of `make loop-corners`, and the
tuning curves (doc/qvco_tuning_CORNER.png) those of `make bench-qvco`, both
on the extracted core. The design notes (`doc/design_notes.rst`) give the
sizes, every design failure met, the attempts on each missed figure, and
which bench records in `doc/results/` predate the merge.

## 3. Use

Two commands do all the set-up on a fresh machine and run the work.

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages into `build/venv` and runs the loop bench at `CORNER` (tt by default): the settling run, the transistor run and the model comparison, with the lock plot in `build/loop/CORNER/lock.png` |
| `make test` | Installs the same packages, runs the unit tests (pytest) and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

Further targets run one bench and record its output in `doc/results/`, as
listed below. Each takes `CORNER=tt|ss|ff|ss_bcs|ff_wcs` where it says so.

| Target | Bench |
|---|---|
| `make bench-qvco CORNER=x`, `make qvco-crossings` | full band table, trim sweep and tuning plot on the extracted core; start-up at the crossings |
| `make corner-NAME-x`, `make block-corners`, `make divider-crossings` | divider, bias, pump, PFD and buffers at one corner or all, and the divider at four crossings |
| `make bench-iq-x`, `make iq-sample CORNER=x SEED=n`, `make iq-settling CORNER=x SEED=n ORDER=forced`, `make iq-blocks` | the iq bench (trimmed I/Q error and duty cycle at the loaded code) on 8 mismatch samples through signoff, or on one seed; the detector's settling after a code step; detector and comparator on 16 seeds |
| `make iq-drift SEEDS="1 2 ..." JOBS=2` | drift of the I/Q error with temperature at tt and 1.2 V: both trim searches at -40 C, then the loaded code held at -40 and 125 C, with band 8 and the vctrl for 6.4 GHz found at each temperature, on seeds 1 to 8 unless named (doc/results/iq_drift.txt, or iq_drift_seeds_N_M.txt) |
| `make sim-qvco CORNER=x`, `make fault-bank` | the qvco bench through signoff at one corner, and the bank's planted fault in a scratch copy |
| `make model CORNER=x`, `make model-corners` | model bench with its phase-noise plot |
| `make model-stages CORNER=x` | the model bench with the divider's source taken from every stage through its step run (about 1450 CPU s a corner, outside CI), recorded in doc/results/model-stages_CORNER.txt |
| `make divider-jitter CORNER=x JOBS=n` | transient of the divider from its third CML stage to the PFD with seeded white noise and tones in every device, for the white and slow edge jitter (about 3400 CPU s a corner) |
| `make converter-jitter CORNER=x` | the converter's edge jitter from seeded transients and step runs |
| `make pushing` | the oscillator's frequency per volt of vdd at the lock point of each corner, and the jitter of 1 mV rms of white supply noise through the loop (doc/results/pushing.txt) |
| `make eye-closure RUN="name" SIGNOFF_RUN=folder`, `make bench-times SIGNOFF_RUN=folder` | the eye-closure table of the datasheet from a signoff run folder; every bench's longest run against its minutes |
| `make logic`, `make logic-lint` | sequencer cases, reset test and synthesis; Verilator lint |
| `make loop-corners CORNER=x` | the whole loop on transistors with the extracted core from a settled bias and a 250 ps error over 1.0 us (about 80 CPU minutes), beside the model from the same start |
| `make loop-checks` | the recorded loop checks at tt (no step, and the deliberate test bugs of `tests/faults/loop_*.patch`) |
| `make core-checks` | DRC, LVS, extraction and the planted layout fault of the drawn core, recorded in doc/results/core_checks.txt |
| `make layout`, `make layout-plot` | draws the QVCO core into `build/gds/` with KLayout's Python (`PYTHON_EXE`), and its picture `doc/qvco_core_layout.png` |
| `make extract` | Magic's extraction of the core through `signoff extract`, reduced by `ricq/extraction.py` into the netlist that every bench simulates |
| `make core CORNER=x CORE_VIEW=schematic\|extracted`, `make core-compare CORNER=x` | the drawn core's bench on one view; qvco and iq figures of the extracted core beside its schematic |
| `make datasheet RUN="name" SIGNOFF_RUN=folder`, `make datasheet-plots`, `make power` | the datasheet's row tables from a signoff run folder; band-end, lock and phase-noise plots of that run; supply current of each block at tt, enabled and with en low, on the extracted core |
| `make power-corners`, `make power-off`, `make -j3 power-wake`, `make power-tt_reference` | the same supply currents and header drop at ss and ff and at crossings; the current with en low at the operating point at the five corners and at ff, 125 C and 1.14 V; the wake of the bias, cores and divider from en at tt, ss and ff; the reference left running with en low |
| `make fault-power-down` | the planted fault cml_bias_unswitched in a scratch copy through signoff's power_down bench at tt |
| `make crossings`, `make crossings-table` | each block's shortest bench at the four crossings of the specification's ranges, one record a block and crossing, and the table doc/results/crossings.txt |
| `make flow`, `make flow-plot` | the sequencer through the stock OpenROAD flow for ihp-sg13g2 (flow/run.sh) and its timing at the slow and fast corners, recorded in doc/results/flow.txt; the routed block's picture |

The machine must have ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 with venv, Icarus Verilog, yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (by default /opt/orfs/flow), KLayout's
Python module in `$PYTHON_EXE`, Magic and netgen, and `signoff`, the
sign-off command that the project needs. Its last line is the verdict,
and only SIGNOFF PASS is signed off. In the clean-clone CI run of commit
57b1150 both configurations ended SIGNOFF PASS: every row that the benches
measure is met at every corner that it names. `signoff/pending` holds the
project's own open items (none of them a row of the specification), each
with its best figure and reason, and CI prints it.

## 4. Verification time

The CI command (`make setup`, `make extract`, then `make test`) runs the unit
tests and `signoff run` on both configurations, one ngspice thread a run.
signoff/ricq.toml runs every bench at every corner that its rows name, and
every sample, and then plants its five faults.
signoff/ricq_qvco_core.toml runs DRC, LVS, extraction, the core bench at
the five corners and its own fault. The CPU time of each bench in the
clean-clone CI run of commit 57b1150, on the extracted core, is given in
the following table, as each bench printed it, against the budget of the
plan (Architecture, section 4). Two `make loop-corners` runs (tt and ss)
ran beside that CI run for its first 110 minutes, so its CPU seconds are
higher than the machine gives alone: the iq samples, whose benches did not
change, took 620 to 882 CPU s against 565 to 791 in the CI run of commit
e565fb7.

| Bench | Runs | CPU seconds a run (tt / ss / ff / ss_bcs / ff_wcs) | CPU minutes in all | Budget a run (minutes) |
|---|---|---|---|---|
| qvco | 5 corners | 578 / 523 / 583 / 535 / 581 | 46.7 | 15 |
| iq | 3 corners x 8 samples | 846 to 882 / 620 to 677 / 817 to 859 | 313.9 | 25 at most |
| model | 5 corners | 442 / 420 / 460 / 450 / 503 | 37.9 | 15 |
| loop | 3 corners | 1720 / 1569 / 1617 | 81.8 | 20 (no run over 25) |
| power_down | 5 corners | not printed by the deck, 4 s of wall time at most | under 0.4 | none in the plan |
| logic | once | 50 | 0.8 | 15 |
| flow | once | 497 | 8.3 | none in the plan (45 minute guard) |
| core | 5 corners | 447 / 410 / 460 / 420 / 454 | 36.5 | 15 |
| faults of ricq.toml | 5 | bank_bits_swapped 2784 (qvco, 5 corners), pump_mirror_quarter 2251 (model, 5 corners), the three others about 52 together | 84.8 | none in the plan |

The spec stage of signoff/ricq.toml took 4959 s of wall time, its five
faults 2273 s, the core's configuration 322 s for its benches, and the
whole CI run 7617 s (127 minutes), over the 120 minute limit and the 75
minutes that CI aims at (pending ci_wall_time). Alone on the machine the
earlier clean-clone CI runs took 5224 s (commit 864b660) and 5642 s
(commit 4d01a71). The loop bench, the one bench whose work grew here,
took 1466 CPU s at tt when run alone after that CI run (`signoff sim
signoff/ricq.toml loop --corner tt`, 1189 s of wall time with its two
ngspice runs at once), under the plan's 25 CPU minutes by 34 s. The loop bench's settling run lasts 3.5 us, against
2.5 us before, for the slower tail of the filter's larger C1, and its
10 ps maximum step sets its cost (358 792 time points at tt). The faults
stage is set by pump_mirror_quarter, whose model bench runs its five
corners one after another, while bank_bits_swapped's qvco bench runs
beside it. The model bench measures the varactor feeds and the control
node at each lock point (3 CPU s for the three nodes) but not the
divider's stage step run, which would take about 830 to 970 CPU s more a
corner (pending divider_noise_cpu). Every bench's minutes are at least
3.5 times its longest run in that CI run (the iq bench, 1275 s against
75 minutes; `make bench-times`, doc/results/bench_times.txt). The iq bench
is the largest share: each sample decides first at 50 ns and then every
16 ns, so that the detector is within 0.1 mV of settled at every decision
(design notes, sections 14.2 and 14.5). The whole loop on transistors
from a settled start takes about 100 CPU minutes a corner (`make
loop-corners`), so it stays a make target.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One leaf subcircuit per file, and the parents ricq_qvco, ricq_divider and ricq_top |
| `rtl/` | The sequencer, its feedback counter and synchroniser |
| `benches/` | Block, signoff and loop benches, the cold start bench, and testbench-only models (`benches/behavioural/`, `benches/logic/`) |
| `ricq/` | Deck set-up, block measurements, and the model (`ricq/model/`: parameters, linear loop, noise, spur, time domain, sequencer plant) |
| `tests/` | Unit tests, the cocotb cases (`tests/logic/`), the planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `layout/` | The KLayout script that draws the QVCO core from the kit's PCells |
| `flow/` | The script and settings that take `rtl/` through the stock OpenROAD flow and time it per corner |
| `signoff/` | The locked limits, the configurations of the design and of the drawn core, and the pending list |
| `doc/` | Datasheet, design notes, design review, bench records and plots |
