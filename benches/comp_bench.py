#!/usr/bin/env python3
# ==============================================================================
# benches/comp_bench.py    comparator decisions, timing and idle current
# ==============================================================================

import argparse
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import bench  # noqa: E402
from ricq.iq_measure import decisions, first_crossing_after, ramp_threshold, worst  # noqa: E402
from ricq.measure import MeasureError, average, crossings, load_wrdata  # noqa: E402
from ricq.spice import ROOT, SimulationError, Setup  # noqa: E402

FOLDER = ROOT / "build" / "comp"
CELLS = ["ricq_comp"]

PERIOD = 10e-9                 # 100 MHz
EDGE = 50e-12
COMMON_MODE = 0.598            # detector output at 90 deg
SOURCE_OHMS = 7.5e3            # detector output resistance
CYCLES_EACH = 5
CONDITIONS = [(2.0, 0), (-2.0, 0), (0.5, 0), (-0.5, 0), (2.0, 1), (-2.0, 1), (0.5, 1), (-0.5, 1)]
TOGGLE_CYCLES = 16
IDLE = 40e-9                   # clock held low at the end
SAMPLE_DELAY = 4e-9            # dec is read this long after each rising edge
RAMP_SPAN = 12e-3              # offset ramp from -RAMP_SPAN to +RAMP_SPAN and back
RAMP_CYCLES = 96               # 0.25 mV a decision
SEEDS = tuple(range(1, 9))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(values, hold):
    """Steps at falling clock edges, each value held for hold cycles."""
    points = [(0.0, values[0])]
    for index, value in enumerate(values[1:], start=1):
        time = index * hold * PERIOD
        points += [(time, points[-1][1]), (time + EDGE, value)]
    return " ".join(f"{time:.6g} {value:.7g}" for time, value in points)


def deck(setup):
    active = len(CONDITIONS) * CYCLES_EACH * PERIOD
    stop = active + IDLE
    differential = [1e-3 * millivolts for millivolts, _ in CONDITIONS]
    swap = [setup.vdd * state for _, state in CONDITIONS]
    # Half the timing cycles run swapped, the wanted decision alternating throughout
    swapped = [index >= TOGGLE_CYCLES // 2 for index in range(TOGGLE_CYCLES)]
    toggle = [0.5e-3 * (1 if (index % 2 == 1) != state else -1) for index, state in enumerate(swapped)]
    toggle_swap = [setup.vdd * state for state in swapped]
    # The clock rises at PERIOD / 2 and stops after the last active cycle
    cycles = int(round(active / PERIOD))
    return f"""* comp_bench
{setup.includes()}
* Supplies and clock
vdd_dut     vdd_dut  0 {{vdd}}
vdd_time    vdd_time 0 {{vdd}}
vdd_load    vdd_load 0 {{vdd}}
vclk        clk      0 pulse(0 {{vdd}} {PERIOD / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g} {cycles})

* Decisions from the detector output resistance
vswap       swap     0 pwl({pwl(swap, CYCLES_EACH)})
vsource_p   source_p 0 pwl({pwl([COMMON_MODE + value / 2 for value in differential], CYCLES_EACH)})
vsource_n   source_n 0 pwl({pwl([COMMON_MODE - value / 2 for value in differential], CYCLES_EACH)})
rsource_p   source_p in_p {SOURCE_OHMS:g}
rsource_n   source_n in_n {SOURCE_OHMS:g}
xcsource    in_p     in_n cap_cmim w=12.9u l=12.9u
xdut        vdd_dut  0 clk swap in_p in_n dec ricq_comp

* Timing with a decision change on every edge
vswap_t     swap_t   0 pwl({pwl(toggle_swap, 1)})
vtoggle_p   time_p   0 pwl({pwl([COMMON_MODE + value / 2 for value in toggle], 1)})
vtoggle_n   time_n   0 pwl({pwl([COMMON_MODE - value / 2 for value in toggle], 1)})
xtime       vdd_time 0 clk swap_t time_p time_n dec_t ricq_comp

* Logic inputs on dec
xload_p     dec_in   dec   vdd_load vdd_load sg13_lv_pmos w=0.5u l=0.13u
xload_n     dec_in   dec   0        0        sg13_lv_nmos w=0.3u l=0.13u
xload_tp    dec_tin  dec_t vdd_load vdd_load sg13_lv_pmos w=0.5u l=0.13u
xload_tn    dec_tin  dec_t 0        0        sg13_lv_nmos w=0.3u l=0.13u

.tran 2p {stop:g} 0 10p

.control
set wr_singlescale
set wr_vecnames
run
wrdata comp_bench.dat v(clk) v(dec) v(dec_t) v(xtime.out_a) v(xtime.out_b) i(vdd_dut)
.endc
.end
"""


def ramp_deck(setup, name):
    """Slow differential ramp up and back down through the detector's source, swap low."""
    rise = RAMP_CYCLES * PERIOD
    stop = 2 * rise + PERIOD
    points = [(0.0, -RAMP_SPAN), (PERIOD / 2, -RAMP_SPAN), (PERIOD / 2 + rise, RAMP_SPAN),
              (PERIOD / 2 + 2 * rise, -RAMP_SPAN)]
    ramp_p = " ".join(f"{time:.6e} {COMMON_MODE + value / 2:.7g}" for time, value in points)
    ramp_n = " ".join(f"{time:.6e} {COMMON_MODE - value / 2:.7g}" for time, value in points)
    return f"""* comp_bench {name}
{setup.includes()}
vdd_dut     vdd_dut  0 {{vdd}}
vdd_load    vdd_load 0 {{vdd}}
vclk        clk      0 pulse(0 {{vdd}} {PERIOD:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
vswap       swap     0 0
vsource_p   source_p 0 pwl({ramp_p})
vsource_n   source_n 0 pwl({ramp_n})
rsource_p   source_p in_p {SOURCE_OHMS:g}
rsource_n   source_n in_n {SOURCE_OHMS:g}
xcsource    in_p     in_n cap_cmim w=12.9u l=12.9u
xdut        vdd_dut  0 clk swap in_p in_n dec ricq_comp
xload_p     dec_in   dec   vdd_load vdd_load sg13_lv_pmos w=0.5u l=0.13u
xload_n     dec_in   dec   0        0        sg13_lv_nmos w=0.3u l=0.13u

.tran 2p {stop:g} 0 10p

.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(clk) v(dec) v(in_p) v(in_n)
.endc
.end
"""


def ramp_offset(setup, name):
    """Mean of the rising and falling thresholds, and their difference (hysteresis)."""
    _, cpu = setup.run(ramp_deck(setup, name), name)
    data = load_wrdata(pathlib.Path(setup.folder) / f"{name}.dat")
    time = data["time"]
    if time[-1] < 2 * RAMP_CYCLES * PERIOD * (1 - 1e-6):
        raise MeasureError(f"{name} stopped at {time[-1]:g} s")
    edges, levels = decisions(time, data["v(clk)"], data["v(dec)"], setup.vdd / 2, SAMPLE_DELAY)
    # The input is read at the clock edge, where the comparator samples it
    inputs = np.interp(edges, time, data["v(in_p)"] - data["v(in_n)"])
    turn = PERIOD / 2 + RAMP_CYCLES * PERIOD
    up = ramp_threshold(inputs[edges < turn], levels[edges < turn])
    down = ramp_threshold(inputs[edges > turn], levels[edges > turn])
    return 0.5 * (up + down), up - down, cpu


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(data, vdd):
    time = data["time"]
    level = vdd / 2
    active = len(CONDITIONS) * CYCLES_EACH * PERIOD
    if time[-1] < (active + IDLE) * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {time[-1]:g} s")
    edges, levels = decisions(time, data["v(clk)"], data["v(dec)"], level, SAMPLE_DELAY)
    rows = []
    wrong = 0
    for index, (millivolts, state) in enumerate(CONDITIONS):
        start = index * CYCLES_EACH * PERIOD
        inside = levels[(edges > start) & (edges < start + CYCLES_EACH * PERIOD)]
        if len(inside) != CYCLES_EACH:
            raise MeasureError(f"{len(inside)} clock edges in condition {index}, {CYCLES_EACH} expected")
        expected = (millivolts > 0) != bool(state)
        # The first edge after a step finds the input still settling through the source
        judged = inside[1:]
        wrong += int(np.count_nonzero(judged != expected))
        rows.append((millivolts, state, "".join(str(int(value)) for value in judged)))

    # Timing cycles, each of which changes the decision
    toggle_edges = crossings(time, data["v(clk)"], level)[:TOGGLE_CYCLES]
    if len(toggle_edges) < TOGGLE_CYCLES:
        raise MeasureError(f"{len(toggle_edges)} clock edges for the timing cycles")
    judged = toggle_edges[1:]
    clock_to_dec = first_crossing_after(time, data["v(dec_t)"], level, judged, PERIOD / 2)
    split = np.abs(data["v(xtime.out_a)"] - data["v(xtime.out_b)"])
    resolve = first_crossing_after(time, split, level, judged, PERIOD / 2)

    idle = -average(time, data["i(vdd_dut)"], active + IDLE / 2, active + IDLE)
    running = -average(time, data["i(vdd_dut)"], PERIOD / 2, active)
    return rows, wrong, float(resolve.max()), float(clock_to_dec.max()), idle, running


def arguments():
    parser = argparse.ArgumentParser(description="comparator decisions, timing and offset at one corner")
    parser.add_argument("--corner", default="tt")
    bench.crossing_arguments(parser)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--nominal", action="store_true", help="nominal devices only, no mismatch seeds")
    return parser.parse_args()


def main():
    options = arguments()
    crossing, label = bench.crossing_of(options)
    folder = FOLDER / label
    seeds_run = () if options.nominal else SEEDS

    def seeded(seed):
        setup = Setup(folder / f"seed{seed}", options.corner, cells=CELLS, seed=seed, **crossing)
        return ramp_offset(setup, f"ramp{seed}")

    try:
        setup = Setup(folder / "nominal", options.corner, cells=CELLS, **crossing)
        with ThreadPoolExecutor(max_workers=max(1, min(2, options.workers))) as pool:
            nominal = pool.submit(setup.run, deck(setup), "comp_bench")
            offsets = list(pool.map(seeded, seeds_run))
            _, cpu = nominal.result()
        rows, wrong, resolve, clock_to_dec, idle, running = figures(
            load_wrdata(pathlib.Path(setup.folder) / "comp_bench.dat"), setup.vdd)
    except (SimulationError, MeasureError) as error:
        print(f"comp_bench failed: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':<20} = {options.corner}")
    for millivolts, state, seen in rows:
        name = f"dec_{'p' if millivolts > 0 else 'm'}{abs(millivolts):g}mv_swap{state}"
        print(f"{name:<20} = {seen}")
    print(f"{'wrong_decisions':<20} = {wrong}")
    print(f"{'resolve_ps':<20} = {1e12 * resolve:.0f}")
    print(f"{'clk_to_dec_ps':<20} = {1e12 * clock_to_dec:.0f}")
    print(f"{'current_clk_low_na':<20} = {1e9 * idle:.2f}")
    print(f"{'current_100mhz_ua':<20} = {1e6 * running:.2f}")
    for seed, (offset, hysteresis, seconds) in zip(seeds_run, offsets):
        print(f"seed {seed}: offset_mv = {1e3 * offset:+.2f}  hysteresis_mv = {1e3 * hysteresis:+.2f}")
        cpu += seconds
    if not options.nominal:
        print(f"{'offset_worst_mv':<20} = {1e3 * worst(offset for offset, _, _ in offsets):+.2f}")
    print(f"{'cpu_s':<20} = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
