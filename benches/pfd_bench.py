#!/usr/bin/env python3
# ==============================================================================
# benches/pfd_bench.py    reference buffer, PFD and PFD with pump
# ==============================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import bench, pfd_measure  # noqa: E402
from ricq.measure import (MeasureError, average, crossings, duty_cycle, edge_offsets, integral,  # noqa: E402
                          load_wrdata)
from ricq.spice import ROOT, Setup, transient  # noqa: E402

DESCRIPTION = "ricq reference buffer, PFD and pump at one corner"
CELLS = ["ricq_refbuf", "ricq_pfd", "ricq_cp", "ricq_bias", "ricq_div2_tspc"]

PERIOD = 5e-9
# Ramps of 62 ps (50 ps from 10 to 90 %) keep every PWL corner on a whole
# picosecond. With 62.5 ps ramps ngspice 45 stopped at a corner with "timestep
# too small" at 1 ps maximum step.
RAMP = 62e-12
FIRST = 1e-9
OFFSETS_PS = (-1000, -250, -50, -10, 0, 10, 50, 250, 1000)
# The reference buffer delays ref by about 65 ps, and up follows up_b by one
# inverter, which moves the balance of the up and dn widths to near +90 ps.
# These points look for a dead zone around it.
FINE_OFFSETS_PS = (75, 85, 90, 95, 100, 105, 115)
LEAD_CYCLES = 2
CYCLES_PER_OFFSET = 2
LINEAR_SPAN_PS = 250
SKEW_LIMIT = 100e-12
MAX_STEP = "2p"

SLOW_FEEDBACK = 190e6
BEAT_START = 6e-9
BEAT = 1 / (1 / PERIOD - SLOW_FEEDBACK)

# The pump is the detector's load in every deck, with vctrl held.
LOAD_VCTRL = 0.60
ICP = 320e-6
PUMP_VCTRL = (0.35, 0.50, 0.60, 0.85)
PUMP_LEAD_CYCLES = 3
PUMP_OFFSETS_PS = (0, -20, 20)
PUMP_CYCLES_PER_OFFSET = 3
PUMP_MAX_STEP = "1p"
OFFSET_TOLERANCE = 40e-12
# In ricq_top fb comes from the last ricq_div2_tspc, clocked at 400 MHz. Its
# clock edge reaches fb about 26 ps later than ref_in reaches ref through the
# reference buffer. With an 80 ps clock ramp fb rises in 77 ps (10 to 90 %),
# a little slower than the 65 to 71 ps seen in the loop runs.
LOOP_VCTRL = 0.50
CLOCK_LEAD = 26e-12
CLOCK_RAMP = 80e-12


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def clock_points(rises, high, ramp=RAMP):
    """PWL corners of a 0 to vdd clock, given its 50 % rising points."""
    points = [(0.0, "0")]
    for rise in rises:
        for corner, level in ((rise - ramp / 2, "0"), (rise + ramp / 2, "{vdd}"),
                              (rise + high - ramp / 2, "{vdd}"), (rise + high + ramp / 2, "0")):
            points.append((corner, level))
    return " ".join(f"{time:.6e} {level}" for time, level in points)


def pump(vctrl):
    """The charge pump and its bias, loaded as in ricq_top, with vctrl held."""
    return f"""
* pump and bias
vload vdd_load 0 {{vdd}}
{bench.bias_lines("vdd_load")}vpre   preset 0 0
xcp    vdd_load 0 ibias up up_b dn dn_b preset vmid vctrl ricq_cp
vhold  vctrl 0 {vctrl}
"""


def circuit(setup, ref_source, fb_source):
    return setup.includes() + f"""
* supplies, kept apart to split the current
vbuf  vdd_buf  0 {{vdd}}
vpfd  vdd_pfd  0 {{vdd}}

* clocks through 50 Ohm
vref src_ref 0 {ref_source}
rref src_ref ref_in 50
vfb  src_fb  0 {fb_source}
rfb  src_fb  fb 50

xbuf vdd_buf 0 high ref_in ref ricq_refbuf
xpfd vdd_pfd 0 ref fb up up_b dn dn_b ricq_pfd
""" + pump(LOAD_VCTRL)


def control(stop, name):
    return transient("0.5p", stop, MAX_STEP, ["v(ref_in)", "v(ref)", "v(fb)", "v(up)", "v(up_b)",
                                              "v(dn)", "v(dn_b)", "i(vpfd)", "i(vbuf)"], name)


def phase_plan():
    """Offset of every cycle: a lead-in at zero, then each offset in turn."""
    plan = [0.0] * LEAD_CYCLES
    for offset in OFFSETS_PS + FINE_OFFSETS_PS:
        plan += [offset * 1e-12] * CYCLES_PER_OFFSET
    return plan


def phase_deck(setup):
    plan = phase_plan()
    rises = [FIRST + number * PERIOD for number in range(len(plan))]
    late = [rise + offset for rise, offset in zip(rises, plan)]
    stop = rises[-1] + PERIOD
    deck = "* PFD transfer against phase offset\n"
    deck += circuit(setup, f"pwl({clock_points(rises, PERIOD / 2)})", f"pwl({clock_points(late, PERIOD / 2)})")
    return deck + control(stop, "pfd_phase"), rises


def frequency_deck(setup):
    fb_period = 1 / SLOW_FEEDBACK
    ramp = f"{RAMP:.4e}"
    stop = BEAT_START + BEAT
    deck = "* PFD with the feedback 10 MHz slow\n"
    deck += circuit(setup,
                    f"pulse(0 {{vdd}} {FIRST:.4e} {ramp} {ramp} {PERIOD / 2 - RAMP:.4e} {PERIOD:.4e})",
                    f"pulse(0 {{vdd}} {FIRST:.4e} {ramp} {ramp} {fb_period / 2 - RAMP:.4e} {fb_period:.4e})")
    return deck + control(stop + 0.1e-9, "pfd_frequency"), stop


def pump_plan():
    """Feedback offset of every cycle of a pump deck."""
    plan = [0.0] * PUMP_LEAD_CYCLES
    for offset in PUMP_OFFSETS_PS:
        plan += [offset * 1e-12] * PUMP_CYCLES_PER_OFFSET
    return plan


def pump_deck(setup, vctrl, drivers, name):
    """Detector into the pump at a held vctrl, the feedback stepped through the offsets.

    With matched drivers ref and fb both come through a reference buffer. With
    the loop's drivers fb comes from ricq_div2_tspc instead.
    """
    plan = pump_plan()
    rises = [FIRST + number * PERIOD for number in range(len(plan))]
    stop = rises[-1] + PERIOD - 1e-9
    if drivers == "matched":
        late = [rise + offset for rise, offset in zip(rises, plan)]
        feedback = f"""vfb src_fb 0 pwl({clock_points(late, PERIOD / 2)})
rfb src_fb fb_in 50
xbuffb vdd_buf 0 high fb_in fb ricq_refbuf"""
    else:
        clock = []
        for rise, offset in zip(rises, plan):
            clock += [rise + offset - CLOCK_LEAD, rise + offset - CLOCK_LEAD + PERIOD / 2]
        # q of the divider starts low, so the first clock edge raises fb
        feedback = f"""vdiv vdd_div 0 {{vdd}}
vck src_ck 0 pwl({clock_points(clock, PERIOD / 4, CLOCK_RAMP)})
rck src_ck ck 50
xdiv vdd_div 0 high ck fb ricq_div2_tspc
.ic v(fb)=0"""
    deck = f"* detector and pump at vctrl {vctrl} V, {drivers} drivers\n" + setup.includes() + f"""
* supplies, kept apart to split the current
vbuf  vdd_buf  0 {{vdd}}
vpfd  vdd_pfd  0 {{vdd}}

* clocks through 50 Ohm
vref src_ref 0 pwl({clock_points(rises, PERIOD / 2)})
rref src_ref ref_in 50
xbuf vdd_buf 0 high ref_in ref ricq_refbuf
{feedback}

xpfd vdd_pfd 0 ref fb up up_b dn dn_b ricq_pfd
""" + pump(vctrl) + transient("0.5p", stop, PUMP_MAX_STEP, ["v(ref)", "v(fb)", "i(vhold)"], name)
    return deck, rises


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def widths(wave, middle, level):
    start, stop = middle - PERIOD / 2, middle + PERIOD / 2
    time = wave["time"]
    up = pfd_measure.pulse_width(time, wave["v(up)"], level, start, stop)
    dn = pfd_measure.pulse_width(time, wave["v(dn)"], level, start, stop)
    return up, dn


def idle_error(wave, vdd):
    """Worst complement shortfall just before each input edge, where the output is idle."""
    time = wave["time"]
    errors = []
    for name, source in (("up", "v(ref)"), ("dn", "v(fb)")):
        moments = crossings(time, wave[source], vdd / 2) - 100e-12
        moments = moments[moments > 0]
        errors.append(pfd_measure.idle_error(time, wave[f"v({name})"], wave[f"v({name}_b)"], vdd, moments))
    return max(errors)


def phase_figures(wave, rises, vdd):
    level = vdd / 2
    time = wave["time"]
    figures = {}

    # the first cycle starts from the operating point
    idle = (wave["v(up)"][0], vdd - wave["v(up_b)"][0], wave["v(dn)"][0], vdd - wave["v(dn_b)"][0])
    figures["start_level_error_v"] = max(abs(value) for value in idle)
    first = np.array(widths(wave, rises[0], level))
    settled = np.array(widths(wave, rises[LEAD_CYCLES - 1], level))
    figures["start_width_error_ps"] = pfd_measure.worst(first - settled) * 1e12

    # widths from the last cycle of each offset
    groups = {}
    for index, offset in enumerate(OFFSETS_PS + FINE_OFFSETS_PS):
        middle = rises[LEAD_CYCLES + (index + 1) * CYCLES_PER_OFFSET - 1]
        groups[offset] = (middle, *widths(wave, middle, level))
    for offset in OFFSETS_PS:
        _, up, dn = groups[offset]
        figures[f"up_ps[{offset:+d}]"] = up * 1e12
        figures[f"dn_ps[{offset:+d}]"] = dn * 1e12
        figures[f"up_minus_dn_ps[{offset:+d}]"] = (up - dn) * 1e12

    # transfer over the span, over the full sweep and around the balance point
    def fit(chosen):
        offsets = np.array(chosen, dtype=float)
        net = np.array([(groups[offset][1] - groups[offset][2]) * 1e12 for offset in chosen])
        return pfd_measure.line_fit(offsets, net)

    gain, intercept, deviation = fit([offset for offset in OFFSETS_PS if abs(offset) <= LINEAR_SPAN_PS])
    figures["gain_ps_per_ps"] = gain
    figures["balance_offset_ps"] = intercept
    figures["linearity_error_ps"] = deviation
    figures["gain_full_range_ps_per_ps"] = fit(OFFSETS_PS)[0]
    for offset in FINE_OFFSETS_PS:
        _, up, dn = groups[offset]
        figures[f"up_minus_dn_ps[{offset:+d}]"] = (up - dn) * 1e12
    gain, _, deviation = fit(FINE_OFFSETS_PS)
    figures["gain_near_balance_ps_per_ps"] = gain
    figures["linearity_error_near_balance_ps"] = deviation

    # the shorter pulse of every cycle after the first is the reset delay
    figures["reset_delay_ps"] = min(min(widths(wave, middle, level)) for middle in rises[1:]) * 1e12

    # complementary outputs over every cycle after the first
    start, stop = rises[1] - PERIOD / 2, rises[-1] + PERIOD / 2
    for name in ("up", "dn"):
        skews = pfd_measure.crossing_skews(time, wave[f"v({name})"], wave[f"v({name}_b)"],
                                           level, start, stop, SKEW_LIMIT)
        figures[f"skew_{name}_rise_ps"] = pfd_measure.worst(skews["rise"]) * 1e12
        figures[f"skew_{name}_fall_ps"] = pfd_measure.worst(skews["fall"]) * 1e12
    for name in ("up", "up_b", "dn", "dn_b"):
        edges = pfd_measure.transitions(time, wave[f"v({name})"], 0.1 * vdd, 0.9 * vdd, start, stop)
        figures[f"transition_{name}_ps"] = max(edges["rise"].max(), edges["fall"].max()) * 1e12
    figures["idle_error_v"] = idle_error(wave, vdd)

    # input delay and current at zero offset
    reference = crossings(time, wave["v(ref_in)"], level)
    buffered = crossings(time, wave["v(ref)"], level)
    pairs = [buffered[buffered > moment][0] - moment for moment in reference[reference < buffered[-1]]]
    figures["refbuf_delay_ps"] = float(np.median(pairs)) * 1e12
    figures["refbuf_duty_pct"] = duty_cycle(time, wave["v(ref)"], level, start, stop)
    edges = pfd_measure.transitions(time, wave["v(ref)"], 0.1 * vdd, 0.9 * vdd, start, stop)
    figures["transition_ref_ps"] = max(edges["rise"].max(), edges["fall"].max()) * 1e12
    middle = groups[0][0]
    window = (middle - PERIOD / 2, middle + PERIOD / 2)
    figures["pfd_current_ua"] = -average(time, wave["i(vpfd)"], *window) * 1e6
    figures["refbuf_current_ua"] = -average(time, wave["i(vbuf)"], *window) * 1e6
    return figures


def frequency_figures(wave, stop, vdd):
    time = wave["time"]
    up = pfd_measure.high_share(time, wave["v(up)"], vdd / 2, BEAT_START, stop)
    dn = pfd_measure.high_share(time, wave["v(dn)"], vdd / 2, BEAT_START, stop)
    return {"slow_fb_up_share_pct": up, "slow_fb_dn_share_pct": dn,
            "slow_fb_up_minus_dn_pct": up - dn, "slow_fb_idle_error_v": idle_error(wave, vdd)}


def pump_balance(wave, rises, vdd):
    """Net charge into vctrl against the measured feedback offset at the detector."""
    time = wave["time"]
    reference = crossings(time, wave["v(ref)"], vdd / 2)
    feedback = crossings(time, wave["v(fb)"], vdd / 2)
    plan = pump_plan()
    # the last cycle of the lead-in and of every offset
    chosen = [PUMP_LEAD_CYCLES - 1] + [PUMP_LEAD_CYCLES + (index + 1) * PUMP_CYCLES_PER_OFFSET - 1
                                       for index in range(len(PUMP_OFFSETS_PS))]
    offsets, charges = [], []
    for cycle in chosen:
        near = reference[np.abs(reference - rises[cycle]) < PERIOD / 4]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} reference edges near {rises[cycle]:g} s")
        offset = edge_offsets(near, feedback)[0]
        if abs(offset - plan[cycle]) > OFFSET_TOLERANCE:
            raise MeasureError(f"feedback arrives {offset * 1e12:.1f} ps after ref, "
                               f"{plan[cycle] * 1e12:.0f} ps planned")
        offsets.append(offset)
        charges.append(integral(time, wave["i(vhold)"], near[0] - 1.2e-9,
                                                near[0] + PERIOD - 1.2e-9))
    return pfd_measure.charge_balance(offsets, charges)


def pump_figures(found, label, figures, prefix=""):
    figures[f"{prefix}net_charge_icp_ps[{label}]"] = found["zero_charge"] / ICP * 1e12
    figures[f"{prefix}net_charge_fc[{label}]"] = found["zero_charge"] * 1e15
    figures[f"{prefix}pump_balance_ps[{label}]"] = found["balance"] * 1e12
    figures[f"{prefix}pump_gain_icp[{label}]"] = found["gain"] / ICP


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------


def arguments():
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    bench.crossing_arguments(parser)
    return parser.parse_args()


def main():
    options = arguments()
    crossing, label = bench.crossing_of(options)
    setup = Setup(ROOT / "build" / "pfd" / label, options.corner, cells=CELLS, **crossing)
    figures = {"corner_vdd_v": setup.vdd}
    spent = 0.0

    deck, rises = phase_deck(setup)
    _, cpu = setup.run(deck, "pfd_phase")
    figures["cpu_phase_s"] = cpu
    spent += cpu
    figures.update(phase_figures(load_wrdata(setup.folder / "pfd_phase.txt"), rises, setup.vdd))

    deck, stop = frequency_deck(setup)
    _, cpu = setup.run(deck, "pfd_frequency")
    figures["cpu_frequency_s"] = cpu
    spent += cpu
    figures.update(frequency_figures(load_wrdata(setup.folder / "pfd_frequency.txt"), stop, setup.vdd))

    # The pump at each vctrl from matched drivers, then at the loop's vctrl from its own
    runs = [(vctrl, "matched", f"pfd_pump_{vctrl:.2f}", "cpu_pump_s", "") for vctrl in PUMP_VCTRL]
    runs.append((LOOP_VCTRL, "loop", f"pfd_pump_loop_{LOOP_VCTRL:.2f}", "cpu_pump_loop_s", "loop_drivers_"))
    for vctrl, drivers, name, cpu_key, prefix in runs:
        deck, rises = pump_deck(setup, vctrl, drivers, name)
        _, cpu = setup.run(deck, name)
        figures[f"{cpu_key}[{vctrl:.2f}]"] = cpu
        spent += cpu
        found = pump_balance(load_wrdata(setup.folder / f"{name}.txt"), rises, setup.vdd)
        pump_figures(found, f"{vctrl:.2f}", figures, prefix)

    figures["cpu_s"] = spent
    bench.print_figures(figures)


if __name__ == "__main__":
    bench.run(main, "pfd_bench")
