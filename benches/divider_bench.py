#!/usr/bin/env python3
# ==============================================================================
# benches/divider_bench.py    divide-by-32 chain ratio, current and speed
# ==============================================================================

import pathlib
import sys

import numpy as np

from ricq.divider_measure import cycle_counts, division_ratio, highest_passing
from ricq.measure import MeasureError, average, crossings, load_wrdata, window
from ricq.spice import Setup, SimulationError, transient

ROOT = pathlib.Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "divider"
CELLS = ["ricq_div2_cml", "ricq_cml2cmos", "ricq_div2_tspc"]

RATIO = 32
CHAIN_MHZ = (6530, 5970, 6860)
# The sweep starts at the bottom of the required 5.5 to 7.3 GHz range
SWEEP_GHZ = np.arange(5.5, 13.01, 0.5)

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# While the clock coupling and the converter bias settle, the fb cycle that
# ends near 8 ns is 6 ps short and the next one 0.3 ps, so the window opens
# at 8 ns.
SETTLE = 8e-9
FEEDBACK_CYCLES = 4.2
STAGE_SETTLE = 1.5e-9
STAGE_STOP = 3.5e-9
MAX_STEP = "3.1p"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def clock_lines(frequency):
    """Buffer model: CML levels through 150 Ohm, edges a fifth of the period."""
    period = 1.0 / frequency
    edge = period / 5
    high = period / 2 - edge
    return f"""vclock_p clock_p 0 pulse(0.8 1.2 0 {edge:.4g} {edge:.4g} {high:.4g} {period:.6g})
vclock_n clock_n 0 pulse(1.2 0.8 0 {edge:.4g} {edge:.4g} {high:.4g} {period:.6g})
rsource_p clock_p in_p 150
rsource_n clock_n in_n 150
"""


def bias_lines():
    return """vdd    vdd   0 {vdd}
vbench bench 0 {vdd}
ibias  bench vbn_cml 100u
xref   vbn_cml vbn_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
"""


def chain_deck(setup, frequency, stop):
    # fb drives the PFD input, modelled as a kit inverter on the bench supply
    return (f"* ricq_divider at {frequency / 1e6:.0f} MHz\n" + setup.includes(parents=("ricq_divider",))
            + bias_lines() + clock_lines(frequency) + """
xdivider vdd 0 vbn_cml in_p in_n fb ricq_divider
xload_n  fb_b fb 0 0 sg13_lv_nmos w=1u l=0.13u
xload_p  fb_b fb bench bench sg13_lv_pmos w=2u l=0.13u

""" + transient("1p", stop, MAX_STEP, ["v(in_p)", "v(in_n)", "v(fb)", "i(vdd)"], "chain"))


def stage_deck(setup, frequency):
    # The first stage is loaded by the second, as in the chain
    return (f"* ricq_div2_cml at {frequency / 1e9:.2f} GHz\n" + setup.includes()
            + bias_lines() + clock_lines(frequency) + """
xfirst  vdd 0 vbn_cml in_p in_n q_p q_n ricq_div2_cml
xsecond vdd 0 vbn_cml q_p q_n r_p r_n ricq_div2_cml

""" + transient("1p", STAGE_STOP, MAX_STEP, ["v(in_p)", "v(in_n)", "v(q_p)", "v(q_n)"], "stage"))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_chain(frequency):
    setup = Setup(FOLDER / "chain", "tt", cells=CELLS)
    feedback_period = RATIO / frequency
    stop = SETTLE + FEEDBACK_CYCLES * feedback_period
    _, cpu = setup.run(chain_deck(setup, frequency, stop), "chain")
    data = load_wrdata(setup.folder / "chain.txt")
    time = data["time"]
    clock = data["v(in_p)"] - data["v(in_n)"]
    level = setup.vdd / 2
    # End the window early so that an fb edge near the end still has input edges after it
    end = stop - 2 / frequency
    ratio = division_ratio(time, clock, data["v(fb)"], SETTLE, end, output_level=level)
    counts = cycle_counts(time, clock, data["v(fb)"], SETTLE, end, output_level=level)
    edges = window(crossings(time, data["v(fb)"], level), SETTLE, end)
    current = -average(time, data["i(vdd)"], edges[0], edges[-1])
    return ratio, counts, current, cpu


def stage_divides(frequency):
    setup = Setup(FOLDER / "stage", "tt", cells=["ricq_div2_cml"])
    _, cpu = setup.run(stage_deck(setup, frequency), "stage")
    data = load_wrdata(setup.folder / "stage.txt")
    time = data["time"]
    clock = data["v(in_p)"] - data["v(in_n)"]
    output = data["v(q_p)"] - data["v(q_n)"]
    end = STAGE_STOP - 2 / frequency
    if len(window(crossings(time, output, 0.0), STAGE_SETTLE, end)) < 3:
        return False, cpu
    counts = cycle_counts(time, clock, output, STAGE_SETTLE, end)
    return bool(np.all(counts == 2)), cpu


def figure(name, value):
    print(f"{name:<22} = {value}")


def main():
    failures = []

    for mhz in CHAIN_MHZ:
        ratio, counts, current, cpu = run_chain(mhz * 1e6)
        figure(f"ratio_{mhz}_mhz", f"{ratio:.2f}")
        figure(f"supply_ma_{mhz}_mhz", f"{current * 1e3:.3f}")
        figure(f"cpu_s_{mhz}_mhz", f"{cpu:.1f}")
        if np.any(counts != RATIO) or abs(ratio - RATIO) > 0.01:
            failures.append(mhz)
            print(f"divider fails at {mhz} MHz, input cycles per fb cycle {counts.tolist()}", file=sys.stderr)

    results = {}
    sweep_cpu = 0.0
    for ghz in SWEEP_GHZ:
        passed, cpu = stage_divides(ghz * 1e9)
        sweep_cpu += cpu
        results[ghz] = passed
        if not passed:
            break
    figure("first_stage_max_ghz", f"{highest_passing(results):.1f}")
    figure("cpu_s_sweep", f"{sweep_cpu:.1f}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError) as error:
        print(f"divider_bench: {error}", file=sys.stderr)
        sys.exit(1)
