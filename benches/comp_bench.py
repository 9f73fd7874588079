#!/usr/bin/env python3
# ==============================================================================
# benches/comp_bench.py    comparator decisions, swap residual, timing and current
# ==============================================================================

import argparse
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import bench  # noqa: E402
from ricq.iq_measure import (decisions, first_crossing_after, input_capacitance, kickback, level_at,  # noqa: E402
                             misjudged, swap_figures, swap_trip_points, worst)
from ricq.measure import MeasureError, average, crossings, load_wrdata  # noqa: E402
from ricq.spice import ROOT, SimulationError, Setup  # noqa: E402

FOLDER = ROOT / "build" / "comp"
CELLS = ["ricq_comp", "ricq_bias"]

PERIOD = 10e-9                 # 100 MHz
EDGE = 50e-12
COMMON_MODE = 0.598            # detector output at 90 deg
SOURCE_OHMS = 7.5e3            # detector output resistance
SOURCE_CAP = "cap_cmim w=4.8u l=4.8u"     # the detector's 35 fF across its output
LOGIC = "rppd w=1u l=0.75u b=0"           # about 200 Ohm of logic output resistance
READ = 2.5e-9                  # dec is read this long after each rising edge, as the logic does
CYCLES_EACH = 5
CONDITIONS = [(2.0, 0), (-2.0, 0), (0.5, 0), (-0.5, 0), (2.0, 1), (-2.0, 1), (0.5, 1), (-0.5, 1)]
TOGGLE_CYCLES = 16
IDLE = 40e-9                   # clock held low at the end, then en low as long
CAP_FREQUENCY = 30e6           # three whole cycles in CAP_WINDOW
CAP_AMPLITUDE = 2e-3
CAP_WINDOW = 100e-9
RAMP_SPAN = 12e-3              # ramp from -RAMP_SPAN to +RAMP_SPAN and back
RAMP_CYCLES = 192              # each way, straight and swapped in turn, 0.25 mV between decisions of one level
MARGIN = 0.5e-3                # decisions this far from a trip point must be right
SEEDS = tuple(range(1, 17))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def pwl(values, hold):
    """Steps at falling clock edges, each value held for hold cycles."""
    points = [(0.0, values[0])]
    for index, value in enumerate(values[1:], start=1):
        time = index * hold * PERIOD
        points += [(time, points[-1][1]), (time + EDGE, value)]
    return " ".join(f"{time:.6g} {value:.7g}" for time, value in points)


def logic_line(name, source):
    """A logic input driven through the logic's output resistance."""
    return f"v{name}_src {name}_src 0 {source}\nxr_{name} {name}_src {name} 0 {LOGIC}"


def deck(setup):
    active = len(CONDITIONS) * CYCLES_EACH * PERIOD
    stop = active + 2 * IDLE
    differential = [1e-3 * millivolts for millivolts, _ in CONDITIONS]
    swap = [setup.vdd * state for _, state in CONDITIONS]
    # Half the timing cycles run swapped, the wanted decision alternating throughout
    swapped = [index >= TOGGLE_CYCLES // 2 for index in range(TOGGLE_CYCLES)]
    toggle = [0.5e-3 * (1 if (index % 2 == 1) != state else -1) for index, state in enumerate(swapped)]
    toggle_swap = [setup.vdd * state for state in swapped]
    # The clock rises at PERIOD / 2 and stops after the last active cycle, en falls after IDLE
    cycles = int(round(active / PERIOD))
    enable = f"pwl(0 {setup.vdd} {active + IDLE:.6e} {setup.vdd} {active + IDLE + EDGE:.6e} 0)"
    return f"""* comp_bench
{setup.includes()}
* Supplies, bias, clock and enable
vdd_dut     vdd_dut  0 {{vdd}}
vdd_time    vdd_time 0 {{vdd}}
vdd_load    vdd_load 0 {{vdd}}
vdd_bias    vdd_bias 0 {{vdd}}
{bench.bias_lines("vdd_bias")}{logic_line("clk", f"pulse(0 {{vdd}} {PERIOD / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g} {cycles})")}
{logic_line("en", enable)}
{logic_line("en_t", "{vdd}")}

* Decisions from the detector's source
{logic_line("swap", f"pwl({pwl(swap, CYCLES_EACH)})")}
vsource_p   source_p 0 pwl({pwl([COMMON_MODE + value / 2 for value in differential], CYCLES_EACH)})
vsource_n   source_n 0 pwl({pwl([COMMON_MODE - value / 2 for value in differential], CYCLES_EACH)})
rsource_p   source_p in_p {SOURCE_OHMS:g}
rsource_n   source_n in_n {SOURCE_OHMS:g}
xcsource    in_p     in_n {SOURCE_CAP}
xdut        vdd_dut  0 en vbn_cml clk swap in_p in_n dec ricq_comp

* Timing with a decision change on every edge
{logic_line("swap_t", f"pwl({pwl(toggle_swap, 1)})")}
vtoggle_p   toggle_p 0 pwl({pwl([COMMON_MODE + value / 2 for value in toggle], 1)})
vtoggle_n   toggle_n 0 pwl({pwl([COMMON_MODE - value / 2 for value in toggle], 1)})
rtoggle_p   toggle_p time_p {SOURCE_OHMS:g}
rtoggle_n   toggle_n time_n {SOURCE_OHMS:g}
xctoggle    time_p   time_n {SOURCE_CAP}
xtime       vdd_time 0 en_t vbn_cml clk swap_t time_p time_n dec_t ricq_comp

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
wrdata comp_bench.dat v(clk) v(dec) v(dec_t) v(xtime.out_a) v(xtime.out_b) v(in_p) v(in_n) i(vdd_dut)
.endc
.end
"""


def capacitance_deck(setup, name, clock):
    """Small differential sine straight at the inputs, with the clock held at one level."""
    stop = 1.0 / CAP_FREQUENCY + CAP_WINDOW + 5e-9
    half = CAP_AMPLITUDE / 2
    # Both inputs start away from balance, so that a held latch has decided
    return f"""* comp_bench {name}
{setup.includes()}
vdd_dut     vdd_dut  0 {{vdd}}
vdd_load    vdd_load 0 {{vdd}}
vdd_bias    vdd_bias 0 {{vdd}}
{bench.bias_lines("vdd_bias")}{logic_line("en", "{vdd}")}
{logic_line("clk", clock)}
{logic_line("swap", "0")}
vin_p       in_p     0 sin({COMMON_MODE:g} {half:g} {CAP_FREQUENCY:g} 0 0 90)
vin_n       in_n     0 sin({COMMON_MODE:g} {-half:g} {CAP_FREQUENCY:g} 0 0 90)
xdut        vdd_dut  0 en vbn_cml clk swap in_p in_n dec ricq_comp
xload_p     dec_in   dec   vdd_load vdd_load sg13_lv_pmos w=0.5u l=0.13u
xload_n     dec_in   dec   0        0        sg13_lv_nmos w=0.3u l=0.13u

.tran 10p {stop:g} 0 50p

.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(in_p) v(in_n) i(vin_p) i(vin_n)
.endc
.end
"""


def ramp_deck(setup, name):
    """Slow ramp up and back down through the detector's source, straight and swapped in turn."""
    rise = RAMP_CYCLES * PERIOD
    stop = 2 * rise + PERIOD
    points = [(0.0, -RAMP_SPAN), (PERIOD / 2, -RAMP_SPAN), (PERIOD / 2 + rise, RAMP_SPAN),
              (PERIOD / 2 + 2 * rise, -RAMP_SPAN)]
    ramp_p = " ".join(f"{time:.6e} {COMMON_MODE + value / 2:.7g}" for time, value in points)
    ramp_n = " ".join(f"{time:.6e} {COMMON_MODE - value / 2:.7g}" for time, value in points)
    # The clock rises at every whole PERIOD. Swap changes once each decision
    # has been read, as the logic does, low for the first decision and high
    # for the next.
    clock = f"pulse(0 {{vdd}} {PERIOD:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})"
    swap = f"pulse(0 {{vdd}} {PERIOD + READ:g} {EDGE:g} {EDGE:g} {PERIOD - EDGE:g} {2 * PERIOD:g})"
    return f"""* comp_bench {name}
{setup.includes()}
vdd_dut     vdd_dut  0 {{vdd}}
vdd_load    vdd_load 0 {{vdd}}
vdd_bias    vdd_bias 0 {{vdd}}
{bench.bias_lines("vdd_bias")}{logic_line("en", "{vdd}")}
{logic_line("clk", clock)}
{logic_line("swap", swap)}
vsource_p   source_p 0 pwl({ramp_p})
vsource_n   source_n 0 pwl({ramp_n})
rsource_p   source_p in_p {SOURCE_OHMS:g}
rsource_n   source_n in_n {SOURCE_OHMS:g}
xcsource    in_p     in_n {SOURCE_CAP}
xdut        vdd_dut  0 en vbn_cml clk swap in_p in_n dec ricq_comp
xload_p     dec_in   dec   vdd_load vdd_load sg13_lv_pmos w=0.5u l=0.13u
xload_n     dec_in   dec   0        0        sg13_lv_nmos w=0.3u l=0.13u

* 200 points a clock cycle; the preamplifier is slow against that
.tran 2p {stop:g} 0 50p

.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(clk) v(swap) v(dec) v(in_p) v(in_n)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def require(data, names):
    missing = [name for name in ("time",) + tuple(names) if name not in data]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the waveforms")


def figures(data, vdd):
    require(data, ("v(clk)", "v(dec)", "v(dec_t)", "v(xtime.out_a)", "v(xtime.out_b)", "v(in_p)", "v(in_n)",
                   "i(vdd_dut)"))
    time = data["time"]
    level = vdd / 2
    active = len(CONDITIONS) * CYCLES_EACH * PERIOD
    if time[-1] < (active + 2 * IDLE) * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {time[-1]:g} s")
    edges, levels = decisions(time, data["v(clk)"], data["v(dec)"], level, READ)
    rows = []
    wrong = 0
    judged_edges = []
    for index, (millivolts, state) in enumerate(CONDITIONS):
        start = index * CYCLES_EACH * PERIOD
        chosen = (edges > start) & (edges < start + CYCLES_EACH * PERIOD)
        inside = levels[chosen]
        if len(inside) != CYCLES_EACH:
            raise MeasureError(f"{len(inside)} clock edges in condition {index}, {CYCLES_EACH} expected")
        expected = (millivolts > 0) != bool(state)
        # The first edge after a step finds the input still settling through the source
        judged = inside[1:]
        judged_edges += list(edges[chosen][1:])
        wrong += int(np.count_nonzero(judged != expected))
        rows.append((millivolts, state, "".join(str(int(value)) for value in judged)))
    kick = kickback(time, data["v(in_p)"] - data["v(in_n)"], judged_edges, PERIOD / 2 - EDGE)

    # Timing cycles, each of which changes the decision
    toggle_edges = crossings(time, data["v(clk)"], level)[:TOGGLE_CYCLES]
    if len(toggle_edges) < TOGGLE_CYCLES:
        raise MeasureError(f"{len(toggle_edges)} clock edges for the timing cycles")
    judged = toggle_edges[1:]
    clock_to_dec = first_crossing_after(time, data["v(dec_t)"], level, judged, PERIOD / 2)
    split = np.abs(data["v(xtime.out_a)"] - data["v(xtime.out_b)"])
    resolve = first_crossing_after(time, split, level, judged, PERIOD / 2)

    supply = data["i(vdd_dut)"]
    running = -average(time, supply, PERIOD / 2, active)
    idle = -average(time, supply, active + IDLE / 2, active + IDLE)
    disabled = -average(time, supply, active + 1.5 * IDLE, active + 2 * IDLE)
    return {"rows": rows, "wrong": wrong, "resolve": float(resolve.max()),
            "clock_to_dec": float(clock_to_dec.max()), "kickback": kick,
            "running": running, "idle": idle, "disabled": disabled}


def capacitance(data):
    """Differential input capacitance, to compare with the capacitance across the inputs."""
    require(data, ("v(in_p)", "v(in_n)", "i(vin_p)", "i(vin_n)"))
    time = data["time"]
    start = 1.0 / CAP_FREQUENCY
    if time[-1] < start + CAP_WINDOW:
        raise MeasureError(f"the capacitance run stopped at {time[-1]:g} s")
    # A source's current is positive into its plus node, so the inputs draw minus it
    current = 0.5 * (data["i(vin_n)"] - data["i(vin_p)"])
    found, _ = input_capacitance(time, data["v(in_p)"] - data["v(in_n)"], current, CAP_FREQUENCY, start,
                                 round(CAP_WINDOW * CAP_FREQUENCY))
    if not np.isfinite(found):
        raise MeasureError("the input capacitance is not finite")
    return found


def ramp_figures(data, vdd):
    """Trip points of both swap levels, residual, offset, hysteresis and misjudged decisions."""
    require(data, ("v(clk)", "v(swap)", "v(dec)", "v(in_p)", "v(in_n)"))
    time = data["time"]
    if time[-1] < 2 * RAMP_CYCLES * PERIOD * (1 - 1e-6):
        raise MeasureError(f"the ramp stopped at {time[-1]:g} s")
    level = vdd / 2
    edges, levels = decisions(time, data["v(clk)"], data["v(dec)"], level, READ)
    swaps = np.array([level_at(time, data["v(swap)"], edge - 1e-9, level) for edge in edges])
    if len(edges) < 2 * RAMP_CYCLES or np.any(swaps[1:] == swaps[:-1]):
        raise MeasureError("the ramp's decisions do not alternate straight and swapped")
    # The input is read at the clock edge, where the comparator samples it
    inputs = np.interp(edges, time, data["v(in_p)"] - data["v(in_n)"])
    rising = edges < PERIOD / 2 + RAMP_CYCLES * PERIOD
    result = swap_figures(swap_trip_points(inputs, levels, swaps, rising))
    result["misjudged"] = sum(
        misjudged(inputs[swaps == state], levels[swaps == state] ^ state, result["swapped" if state else "straight"],
                  MARGIN)
        for state in (False, True))
    return result


def arguments():
    parser = argparse.ArgumentParser(description="comparator decisions, swap residual, timing and current at one corner")
    parser.add_argument("--corner", default="tt")
    bench.crossing_arguments(parser)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--nominal", action="store_true", help="nominal devices only, no mismatch seeds")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="mismatch seeds 1 to this")
    return parser.parse_args()


def main():
    options = arguments()
    crossing, label = bench.crossing_of(options)
    folder = FOLDER / label
    seeds_run = () if options.nominal else tuple(range(1, options.seeds + 1))
    if not options.nominal and options.seeds < 1:
        print("comp_bench failed: at least one seed is needed", file=sys.stderr)
        return 1

    def nominal(job):
        name, text = job
        setup = Setup(folder / name, options.corner, cells=CELLS, **crossing)
        setup.run(text(setup), name)
        return load_wrdata(setup.folder / f"{name}.dat"), setup.vdd

    def seeded(seed):
        setup = Setup(folder / f"seed{seed}", options.corner, cells=CELLS, seed=seed, **crossing)
        setup.run(ramp_deck(setup, f"ramp{seed}"), f"ramp{seed}")
        return ramp_figures(load_wrdata(setup.folder / f"ramp{seed}.dat"), setup.vdd)

    low = f"pulse(0 0 0 {EDGE:g} {EDGE:g} 1 2)"
    high = f"pulse(0 {{vdd}} 1n {EDGE:g} {EDGE:g} 1 2)"
    jobs = [("comp_bench", deck),
            ("cap_clk_low", lambda setup: capacitance_deck(setup, "cap_clk_low", low)),
            ("cap_clk_high", lambda setup: capacitance_deck(setup, "cap_clk_high", high))]
    before = os.times()
    try:
        with ThreadPoolExecutor(max_workers=max(1, min(2, options.workers))) as pool:
            runs = list(pool.map(nominal, jobs))
            seeds = list(pool.map(seeded, seeds_run))
        (data, vdd), (low_run, _), (high_run, _) = runs
        result = figures(data, vdd)
        cap_low = capacitance(low_run)
        cap_high = capacitance(high_run)
    except (SimulationError, MeasureError) as error:
        print(f"comp_bench failed: {error}", file=sys.stderr)
        return 1
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)

    print(f"{'corner':<22} = {options.corner}")
    for millivolts, state, seen in result["rows"]:
        name = f"dec_{'p' if millivolts > 0 else 'm'}{abs(millivolts):g}mv_swap{state}"
        print(f"{name:<22} = {seen}")
    print(f"{'wrong_decisions':<22} = {result['wrong']}")
    print(f"{'resolve_ps':<22} = {1e12 * result['resolve']:.0f}")
    print(f"{'clk_to_dec_ps':<22} = {1e12 * result['clock_to_dec']:.0f}")
    print(f"{'kickback_mv':<22} = {1e3 * result['kickback']:.3f}")
    print(f"{'input_cap_clk_low_ff':<22} = {1e15 * cap_low:.2f}")
    print(f"{'input_cap_clk_high_ff':<22} = {1e15 * cap_high:.2f}")
    print(f"{'current_100mhz_ua':<22} = {1e6 * result['running']:.2f}")
    print(f"{'current_clk_low_ua':<22} = {1e6 * result['idle']:.3f}")
    print(f"{'current_en_low_na':<22} = {1e9 * result['disabled']:.2f}")
    for seed, ramp in zip(seeds_run, seeds):
        print(f"seed {seed:2d}: straight_mv = {1e3 * ramp['straight']:+.3f}  swapped_mv = {1e3 * ramp['swapped']:+.3f}"
              f"  residual_mv = {1e3 * ramp['residual']:+.3f}  offset_mv = {1e3 * ramp['offset']:+.3f}"
              f"  hysteresis_mv = {1e3 * ramp['hysteresis_straight']:+.3f} {1e3 * ramp['hysteresis_swapped']:+.3f}"
              f"  misjudged = {ramp['misjudged']}")
    if seeds_run:
        print(f"{'residual_worst_mv':<22} = {1e3 * worst(ramp['residual'] for ramp in seeds):+.3f}")
        print(f"{'offset_worst_mv':<22} = {1e3 * worst(ramp['offset'] for ramp in seeds):+.3f}")
        print(f"{'misjudged_near_trip':<22} = {sum(ramp['misjudged'] for ramp in seeds)}")
    print(f"{'cpu_s':<22} = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
