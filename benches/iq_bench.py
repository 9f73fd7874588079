#!/usr/bin/env python3
# ==============================================================================
# benches/iq_bench.py    quadrature trim closed by the comparator
# ==============================================================================

import argparse
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import duty_measure, iq_measure, measure  # noqa: E402
from ricq.measure import MeasureError, load_wrdata  # noqa: E402
from ricq.qvco import injection  # noqa: E402
from ricq.spice import ROOT, SimulationError, Setup, corners, transient  # noqa: E402

SEARCHER = ROOT / "benches" / "logic" / "iq_trim_search.v"

FREQUENCY = 6.4e9
BAND = 8
STEP = 3.1e-12
READ = 2.5e-9                  # comp_dec read after the comp_clk edge
HIGH = 4e-9                    # comp_clk high time
LOGIC_EDGE = 50e-12
SERIALIZER = "cap_cmim w=6.3u l=6.3u"     # 60 fF per clock output

# Decision timing, one for every corner
# The first decision waits for the varactor bias to recover from the start of
# the oscillation, within 0.1 mV of settled by about 30 ns. Each later one waits
# for the detector after a code jump of up to 16 codes, which is within
# 0.1 mV after 10 to 11 ns and 0.03 mV after 13 ns at ss.
START_UP = 50e-9
SPACING = 16e-9
FINAL = 20e-9

# Detector residual from window means over whole ripple periods, ending just
# before each comp_clk edge, for a tail with the detector's own slowest time
# constant (1.8 ns at ss). The windows start after the code change. A slow
# tail of the varactor bias, as the cores had on a ladder each, is read only
# in part here, so the settling runs are what bound it.
RESIDUAL_LIMIT = 0.1e-3
TAIL = 2e-9
WINDOW_PERIODS = 12
WINDOWS = 6
GUARD = 0.1e-9
PHASE_WINDOW = 6e-9            # true phase and duty, ending 0.5 ns before an edge or the stop

# Short run that finds the tanks' running common mode
COMMON_STOP = 10e-9
COMMON_WINDOW = 4e-9

# Control voltage for 6.4 GHz at a crossing, on band 8. After the start the
# frequency falls by about 6 MHz over 200 ns while the varactor bias recovers,
# so the correction comes from a longer run, read over its last phase window,
# which still ends about 1 MHz above the settled frequency.
LOCK_STOP = 60e-9
GAIN_GUESS = 188e6             # band 8 at tt, extracted core
CONTROL_MARGIN = 0.30          # control window, from each rail

TANK = ("v(ip)", "v(in)", "v(qp)", "v(qn)")
SAVED = TANK + ("v(clk_ip)", "v(clk_in)", "v(clk_qp)", "v(clk_qn)", "v(det_p)", "v(det_n)",
                "v(comp_clk)", "v(comp_swap)", "v(det_chop)", "v(comp_dec)",
                "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)", "v(trim4)", "v(trim_fail)")


# ------------------------------------------------------------------------------
# Searcher
# ------------------------------------------------------------------------------

def compile_searcher(folder, first, spacing, name="iq_trim_search"):
    target = pathlib.Path(folder) / f"{name}.vvp"
    parameters = {"FIRST": first, "SPACING": spacing, "READ": READ, "HIGH": HIGH}
    command = ["iverilog", "-o", str(target)]
    command += [f"-Piq_trim_search.{name}={round(value * 1e12)}" for name, value in parameters.items()]
    command.append(str(SEARCHER))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed on {SEARCHER}: {result.stderr.strip()}")
    return target


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The searcher's outputs, listed from the top bit down
CONTROLS = ("trim_fail", "trim4", "trim3", "trim2", "trim1", "trim0", "det_chop", "comp_swap", "comp_clk")


def searcher_controls(setup, searcher):
    """The searcher under d_cosim, driving the control lines' logic outputs (NAME_a)."""
    vdd = setup.vdd
    digital = " ".join(f"{name}_d" for name in CONTROLS)
    analog = " ".join(f"{name}_a" for name in CONTROLS)
    return f""".model searcher   d_cosim simulation="ivlng" sim_args=["{searcher}"] delay=1p
.model to_digital adc_bridge in_low={0.4 * vdd:.3f} in_high={0.6 * vdd:.3f} rise_delay=1p fall_delay=1p
.model to_analog  dac_bridge out_low=0 out_high={vdd} t_rise={LOGIC_EDGE:g} t_fall={LOGIC_EDGE:g}
adec     [comp_dec] [comp_dec_d] to_digital
asearch  [comp_dec_d] [{digital}] searcher
alogic   [{digital}] [{analog}] to_analog"""


def held_controls(vdd, code):
    """Sources in place of the searcher that hold the trim at code, with clock, swap, chop and flag low."""
    if not 0 <= code <= 31:
        raise SimulationError(f"trim code {code} is outside 0 to 31")
    levels = {name: 0.0 for name in CONTROLS}
    levels.update({f"trim{bit}": vdd if code >> bit & 1 else 0.0 for bit in range(5)})
    return "\n".join(f"vhold_{name} {name}_a 0 {level:g}" for name, level in levels.items())


def deck(setup, controls, stop, forced, vctrl, common=None, wave="wave"):
    vdd = setup.vdd
    loads = "\n".join(f"xser_{name} {name} 0 {SERIALIZER}" for name in ("clk_ip", "clk_in", "clk_qp", "clk_qn"))
    bands = "\n".join(f"vband{bit} band{bit} 0 {vdd if BAND >> bit & 1 else 0}" for bit in range(4))
    # About 200 Ohm of logic output resistance on every control line
    drive = "\n".join(f"xr_{name} {name}_a {name} 0 rppd w=1u l=0.75u b=0" for name in CONTROLS)
    kick = injection(-1, FREQUENCY).replace("xtop.", "") if forced else ""
    # 100 mV across the I tank, about the running common mode when it is known
    if common is None:
        initial = ".ic v(ip)=0.65 v(in)=0.55"
    else:
        initial = (f".ic v(ip)={common[0] + 0.05:.4f} v(in)={common[0] - 0.05:.4f}"
                   f" v(qp)={common[1]:.4f} v(qn)={common[1]:.4f}")
    return f"""* iq_bench {setup.corner}, {'forced into the other order' if forced else 'natural start'}
{setup.includes()}
vsup     vdd 0 {vdd}
ven      en  0 {vdd}
vforce   vctrl 0 {vctrl:.4f}
{bands}

* Bias, with the pump's reference mirror on ibias_cp
xbias    vdd 0 en ibias_cp vbn_cml vvar vmid ricq_bias
xcpref   ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* Oscillator
xcore    vdd 0 vctrl vvar band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ip in qp qn ricq_qvco_core
xcoila   ip in ricq_coil
xcoilb   qp qn ricq_coil

* Buffers and their loads
xbufi    vdd 0 en vbn_cml ip in clk_ip clk_in ricq_buf
xbufq    vdd 0 en vbn_cml qp qn clk_qp clk_qn ricq_buf
{loads}
xdiv1    vdd 0 en vbn_cml clk_ip clk_in div_p div_n ricq_div2_cml
xdummy   vdd 0 en vbn_cml clk_qp clk_qn dummy_p dummy_n ricq_div2_cml

* Detector and comparator
xiqdet   vdd 0 en vbn_cml det_chop clk_ip clk_in clk_qp clk_qn det_p det_n ricq_iqdet
xcomp    vdd 0 en vbn_cml comp_clk comp_swap det_p det_n comp_dec ricq_comp
xlogic_p dec_in comp_dec vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlogic_n dec_in comp_dec 0   0   sg13_lv_nmos w=0.3u l=0.13u

* Trim control
{controls}
{drive}

{kick}{initial}
{transient(f"{STEP:.4g}", stop, f"{STEP:.4g}", SAVED, wave)}"""


def idle_controls(setup):
    """The searcher with its first decision beyond a short run, so the trim stays at 16."""
    return searcher_controls(setup, compile_searcher(setup.folder, 1e-6, SPACING, "iq_trim_idle"))


def tank_run(setup, controls, vctrl, name="common"):
    """Common mode of each tank and the frequency at the end of a short natural start."""
    _, cpu = setup.run(deck(setup, controls, COMMON_STOP, False, vctrl, wave=name), name)
    wave = load_wrdata(setup.folder / f"{name}.txt")
    time = wave["time"]
    if time[-1] < COMMON_STOP * (1 - 1e-6):
        raise MeasureError(f"the common-mode run stopped at {time[-1]:g} s")
    period = 2 * iq_measure.ripple_period(time, wave["v(ip)"], wave["v(in)"], COMMON_STOP - COMMON_WINDOW,
                                          COMMON_STOP)
    cycles = int(COMMON_WINDOW / period)
    levels = []
    for positive, negative in (("v(ip)", "v(in)"), ("v(qp)", "v(qn)")):
        middle = (wave[positive] + wave[negative]) / 2
        levels.append(float(iq_measure.window_means(time, middle, COMMON_STOP, period, cycles * period, 1)[0]))
    return tuple(levels), 1.0 / period, cpu


def running_common(setup, vctrl):
    """Common mode of each tank once running, from a short natural start with the trim idle.

    The tanks settle about 36 mV below their operating point when they
    oscillate, and the varactor gates, which are coupled to them, take
    hundreds of nanoseconds to recover through their feeds. The main run
    starts from this common mode, so that its varactors begin near their
    running bias.
    """
    levels, _, cpu = tank_run(setup, idle_controls(setup), vctrl)
    return levels, cpu


def next_vctrl(vctrl, frequency_hz, target, low, high, gain=GAIN_GUESS):
    """Control voltage for target from one (V, Hz) point and the expected gain, inside low to high."""
    if not (math.isfinite(vctrl) and math.isfinite(frequency_hz) and frequency_hz > 0):
        raise MeasureError(f"frequency point ({vctrl}, {frequency_hz}) is not a positive number")
    chosen = vctrl + (target - frequency_hz) / gain
    if not low <= chosen <= high:
        raise MeasureError(f"{target / 1e9:.4f} GHz needs vctrl {chosen:.3f} V, outside {low:.2f} to {high:.2f} V")
    return chosen


def locked_vctrl(setup, controls, target=FREQUENCY):
    """vctrl that runs the held band at target, the tanks' running common mode, the points and CPU.

    A short natural start at vdd / 2 gives the common mode and a first
    estimate, and a run of LOCK_STOP from that common mode the correction.
    Each point is the vctrl, the frequency and the window it was read over.
    """
    low, high = CONTROL_MARGIN, setup.vdd - CONTROL_MARGIN
    vctrl = setup.vdd / 2
    common, early, cpu = tank_run(setup, controls, vctrl, name="lock_start")
    points = [(vctrl, early, COMMON_STOP - COMMON_WINDOW, COMMON_STOP)]
    vctrl = next_vctrl(vctrl, early, target, low, high)

    _, seconds = setup.run(deck(setup, controls, LOCK_STOP, False, vctrl, common, wave="lock"), "lock")
    cpu += seconds
    wave = load_wrdata(setup.folder / "lock.txt")
    if wave["time"][-1] < LOCK_STOP * (1 - 1e-6):
        raise MeasureError(f"the lock run stopped at {wave['time'][-1]:g} s")
    late = frequency_before(wave, LOCK_STOP)
    points.append((vctrl, late, LOCK_STOP - PHASE_WINDOW - 0.5e-9, LOCK_STOP - 0.5e-9))
    return next_vctrl(vctrl, late, target, low, high), common, points, cpu


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def code_at(wave, instant, level):
    return sum((1 << bit) for bit in range(5)
               if iq_measure.level_at(wave["time"], wave[f"v(trim{bit})"], instant, level))


def phase_before(wave, instant, window=PHASE_WINDOW):
    """Delay of Q after I at the buffer outputs, over a window ending 0.5 ns before instant."""
    return iq_measure.quadrature_delay(wave, instant - window - 0.5e-9, instant - 0.5e-9)


def residual_span():
    """Time that the residual's windows cover before an edge, with 5 % for a slow clock."""
    return 1.05 * WINDOWS * WINDOW_PERIODS / (2 * FREQUENCY)


def detector_before(wave, detector, instant):
    """Mean of the detector over the last window before instant, and its residual there.

    The ripple period is measured at the I buffer over the windows used.
    """
    time = wave["time"]
    end = instant - GUARD
    span = WINDOWS * WINDOW_PERIODS / (2 * FREQUENCY)
    period = iq_measure.ripple_period(time, wave["v(clk_ip)"], wave["v(clk_in)"], end - 1.2 * span, end)
    window = WINDOW_PERIODS * period
    mean = iq_measure.window_means(time, detector, end, period, window, 1)[0]
    left = iq_measure.settled_residual(time, detector, end, period, window, WINDOWS, TAIL)
    return float(mean), left, period


def duty_before(wave, instant):
    """Duty of each buffer at the crossings of its outputs, over the window before instant."""
    time = wave["time"]
    start, stop = instant - PHASE_WINDOW - 0.5e-9, instant - 0.5e-9
    return {side: duty_measure.crossing_duty(time, wave[f"v(clk_{side}p)"], wave[f"v(clk_{side}n)"], start, stop)
            for side in "iq"}


def frequency_before(wave, instant, window=PHASE_WINDOW):
    """Frequency of the I buffer output over the phase window before instant."""
    time = wave["time"]
    clock = wave["v(clk_ip)"] - wave["v(clk_in)"]
    return measure.frequency(time, clock, 0.0, instant - window - 0.5e-9, instant - 0.5e-9)


def trim_step(codes, phases):
    """Degrees of I/Q delay a code, the least-squares slope over the codes that the searches tried."""
    codes = np.asarray(codes, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if codes.size != phases.size or not np.all(np.isfinite(phases)):
        raise MeasureError("codes and phases do not match")
    if np.unique(codes).size < 3:
        raise MeasureError(f"the searches tried {np.unique(codes).size} codes, at least 3 are needed for a step")
    return float(np.polyfit(codes, phases, 1)[0])


def held_figures(wave, vdd, stop, code):
    """Delay, duty, detector and frequency at a held code, read as the bench reads its loaded code."""
    time = wave["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {time[-1]:g} s")
    level = vdd / 2
    iq_measure.clock_edges(time, wave["v(comp_clk)"], level, 0)
    applied = code_at(wave, stop - 0.5e-9, level)
    if applied != code:
        raise MeasureError(f"code {applied} was applied, not the held {code}")
    detector = wave["v(det_p)"] - wave["v(det_n)"]
    duties = duty_before(wave, stop)
    return {
        "held": phase_before(wave, stop), "detector": detector_before(wave, detector, stop)[0],
        "duties": duties, "duty": duty_measure.worst(duties.values()), "frequency": frequency_before(wave, stop),
    }


def figures(wave, vdd, stop):
    time = wave["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {time[-1]:g} s")
    level = vdd / 2
    edges = iq_measure.clock_edges(time, wave["v(comp_clk)"], level, 10)
    detector = wave["v(det_p)"] - wave["v(det_n)"]

    rows = []
    for edge in edges:
        mean, left, period = detector_before(wave, detector, edge)
        rows.append({
            "time": edge,
            "code": code_at(wave, edge - 0.5e-9, level),
            "swap": iq_measure.level_at(time, wave["v(comp_swap)"], edge - 0.5e-9, level),
            "chop": iq_measure.level_at(time, wave["v(det_chop)"], edge - 0.5e-9, level),
            "decision": iq_measure.level_at(time, wave["v(comp_dec)"], edge + READ - 0.2e-9, level),
            "detector": mean,
            "residual": left,
            "period": period,
            "phase": phase_before(wave, edge),
        })

    straight, swapped = iq_measure.trim_searches([row["decision"] for row in rows],
                                                 [row["swap"] for row in rows])
    loaded = iq_measure.loaded_code(straight, swapped)
    trials = iq_measure.trial_codes([row["decision"] for row in rows], [row["swap"] for row in rows])
    seen = [row["code"] for row in rows]
    if seen != trials:
        raise MeasureError(f"the searcher applied codes {seen}, the decisions give {trials}")
    final_code = code_at(wave, stop - 0.5e-9, level)
    if final_code != loaded:
        raise MeasureError(f"the searcher loaded code {final_code}, the decisions give {loaded}")
    failed = iq_measure.level_at(time, wave["v(trim_fail)"], stop - 0.5e-9, level)
    if failed != iq_measure.search_failed(straight, swapped):
        raise MeasureError("the searcher's failure flag disagrees with its codes")

    untrimmed = phase_before(wave, edges[1])
    trimmed = phase_before(wave, stop)
    loaded_detector = detector_before(wave, detector, stop)[0]
    duties = duty_before(wave, stop)
    gain, offsets = iq_measure.detector_fit([row["phase"] - 90.0 for row in rows],
                                            [row["detector"] for row in rows],
                                            [row["chop"] for row in rows])
    comparator = iq_measure.comparator_bounds([row["detector"] for row in rows],
                                              [row["swap"] for row in rows],
                                              [row["decision"] for row in rows])
    return {
        "rows": rows, "straight": straight, "swapped": swapped, "loaded": loaded, "failed": failed,
        "untrimmed": untrimmed, "trimmed": trimmed, "loaded_detector": loaded_detector,
        "duties": duties, "duty": duty_measure.worst(duties.values()),
        "residual_worst": iq_measure.worst(row["residual"] for row in rows),
        "gain": gain, "offsets": offsets, "comparator": comparator,
    }


def start_text(forced):
    return "start: " + ("forced into the other order (Q leading) by 12 mA across each tank for 4 ns" if forced
                        else "natural, 100 mV differential kick on the I tank")


def print_figures(results, cpu, forced, timing):
    print(start_text(forced))
    print(f"start_forced = {int(forced)}")
    first, spacing = timing
    print(f"first_decision_ns = {first * 1e9:.1f}")
    print(f"decision_spacing_ns = {spacing * 1e9:.1f}")
    for index, row in enumerate(results["rows"]):
        print(f"decision {index}: code {row['code']:2d}  swap {int(row['swap'])}  chop {int(row['chop'])}"
              f"  dec {int(row['decision'])}  det_mv {1e3 * row['detector']:+8.3f}"
              f"  residual_mv {1e3 * row['residual']:+7.3f}  iq_deg {row['phase']:8.3f}"
              f"  ripple_ps {1e12 * row['period']:6.2f}")
    for index, row in enumerate(results["rows"]):
        print(f"residual_{index}_mv = {1e3 * row['residual']:.4f}")
    print(f"residual_worst_mv = {1e3 * results['residual_worst']:.4f}")
    print(f"code_straight = {results['straight']}")
    print(f"code_swapped = {results['swapped']}")
    print(f"code_loaded = {results['loaded']}")
    print(f"trim_failed = {int(results['failed'])}")
    print(f"iq_untrimmed_deg = {results['untrimmed']:.3f}")
    print(f"iq_trimmed_deg = {results['trimmed']:.3f}")
    print(f"det_loaded_mv = {1e3 * results['loaded_detector']:.3f}")
    print(f"det_gain_mv_per_deg = {1e3 * results['gain']:.3f}")
    print(f"det_offset_chop0_mv = {1e3 * results['offsets'][0]:.3f}")
    print(f"det_offset_chop1_mv = {1e3 * results['offsets'][1]:.3f}")
    for state, name in ((False, "straight"), (True, "swapped")):
        low, high = results["comparator"][state]
        print(f"comparator offset {name}: between {1e3 * low:.3f} and {1e3 * high:.3f} mV, from its decisions")
    print(f"duty_i_pct = {results['duties']['i']:.3f}")
    print(f"duty_q_pct = {results['duties']['q']:.3f}")
    print(f"duty_pct = {results['duty']:.3f}")
    print(f"error_untrimmed_deg = {results['untrimmed'] - 90.0:.3f}")
    print(f"error_trimmed_deg = {results['trimmed'] - 90.0:.3f}")
    print(f"cpu_s = {cpu:.1f}")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="I/Q trim on transistors at one corner and mismatch seed")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--order", choices=("auto", "natural", "forced"), default="auto",
                        help="auto forces the other order at the start on even seeds")
    parser.add_argument("--vctrl", type=float, default=None, help="held control voltage, vdd / 2 unless given")
    parser.add_argument("--spacing", type=float, default=SPACING, help="decision spacing in seconds")
    parser.add_argument("--first", type=float, default=START_UP, help="first decision in seconds")
    parser.add_argument("--temp", type=float, default=None, help="crossing: temperature in C")
    parser.add_argument("--vdd", type=float, default=None, help="crossing: supply in V")
    parser.add_argument("--hold-code", type=int, default=None,
                        help="hold the trim at this code with no search and read it as the loaded code is read")
    parser.add_argument("--lock-vctrl", action="store_true",
                        help="hold the vctrl at which band 8 runs at 6.4 GHz, found from short runs")
    parser.add_argument("--folder", default=None, help="run folder outside signoff")
    return parser.parse_args()


def print_crossing(setup, temperature, vctrl, points, frequency_hz):
    print(f"temp_c = {temperature:g}")
    print(f"vdd_v = {setup.vdd:.3f}")
    print(f"core_view = {setup.core_view()}")
    for index, (voltage, point, start, end) in enumerate(points):
        print(f"lock run {index}: vctrl {voltage:.4f} V, {point / 1e9:.5f} GHz from {start * 1e9:g} to {end * 1e9:g} ns")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"frequency_ghz = {frequency_hz / 1e9:.5f}")


def print_held(results, cpu, forced, code):
    print(start_text(forced))
    print(f"start_forced = {int(forced)}")
    print(f"code_held = {code}")
    print(f"iq_held_deg = {results['held']:.3f}")
    print(f"det_held_mv = {1e3 * results['detector']:.3f}")
    print(f"duty_i_pct = {results['duties']['i']:.3f}")
    print(f"duty_q_pct = {results['duties']['q']:.3f}")
    print(f"duty_pct = {results['duty']:.3f}")
    print(f"error_held_deg = {results['held'] - 90.0:.3f}")
    print(f"cpu_s = {cpu:.1f}")


def main():
    options = arguments()
    seed = options.seed
    if os.environ.get("SIGNOFF_SEED"):
        seed = int(os.environ["SIGNOFF_SEED"])
    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    elif options.folder:
        folder = pathlib.Path(options.folder)
    else:
        folder = ROOT / "build" / "iq" / f"{options.corner}_{'nominal' if seed is None else seed}"
    if options.order == "auto":
        forced = seed is not None and seed % 2 == 0
    else:
        forced = options.order == "forced"
    crossing = options.temp is not None or options.vdd is not None
    extended = crossing or options.hold_code is not None or options.lock_vctrl
    held = options.hold_code

    try:
        if crossing and os.environ.get("SIGNOFF_HEADER"):
            raise SimulationError("a crossing needs the bench's own header, and signoff gives its corner's")
        if options.lock_vctrl and options.vctrl is not None:
            raise SimulationError("--vctrl and --lock-vctrl exclude each other")
        setup = Setup(folder, options.corner, seed=seed, temp=options.temp, vdd=options.vdd)
        spacing, first = options.spacing, options.first
        if spacing < HIGH + LOGIC_EDGE or first < READ:
            raise SimulationError(f"decisions {spacing:g} s apart from {first:g} s leave comp_clk no low time")
        if residual_span() > spacing - READ - GUARD:
            raise SimulationError(f"decisions {spacing:g} s apart leave the residual's windows no time after a code change")
        stop = first + 9 * spacing + FINAL
        controls = None if held is None else held_controls(setup.vdd, held)
        points = []
        if options.lock_vctrl:
            vctrl, common, points, cpu_common = locked_vctrl(setup, controls or idle_controls(setup))
        else:
            vctrl = setup.vdd / 2 if options.vctrl is None else options.vctrl
            common, cpu_common = running_common(setup, vctrl)
        if held is None:
            searcher = compile_searcher(setup.folder, first, spacing)
            _, cpu = setup.run(deck(setup, searcher_controls(setup, searcher), stop, forced, vctrl, common), "iq")
            wave = load_wrdata(setup.folder / "wave.txt")
            results = figures(wave, setup.vdd, stop)
            if extended:
                results["step"] = trim_step([row["code"] for row in results["rows"]],
                                            [row["phase"] for row in results["rows"]])
                results["frequency"] = frequency_before(wave, stop)
        else:
            _, cpu = setup.run(deck(setup, controls, stop, forced, vctrl, common), "held")
            results = held_figures(load_wrdata(setup.folder / "wave.txt"), setup.vdd, stop, held)
        cpu += cpu_common
    except (SimulationError, MeasureError) as error:
        print(f"iq_bench failed: {error}", file=sys.stderr)
        return 1
    print(f"seed = {'none' if seed is None else seed}")
    print(f"tank_common_v = {common[0]:.4f} {common[1]:.4f}")
    if extended:
        temperature = options.temp if options.temp is not None else corners()[setup.corner]["temp"]
        print_crossing(setup, temperature, vctrl, points, results["frequency"])
    if held is not None:
        print_held(results, cpu, forced, held)
        phases = [results["held"]]
    else:
        if extended:
            print(f"trim_step_deg = {results['step']:.4f}")
        print_figures(results, cpu, forced, (first, spacing))
        phases = [results["untrimmed"], results["trimmed"]]

    status = 0
    wrong = [phase for phase in phases if not 80.0 < phase < 100.0]
    if wrong:
        print(f"iq_bench: Q is {wrong} deg after I, not near +90, so the quadrature order is wrong",
              file=sys.stderr)
        status = 1
    if held is None and abs(results["residual_worst"]) > RESIDUAL_LIMIT:
        print(f"iq_bench: note, the detector was {1e3 * results['residual_worst']:+.3f} mV from its settled value "
              f"at a decision, more than {1e3 * RESIDUAL_LIMIT:.1f} mV", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
