# ==============================================================================
# ricq/loop.py    closed-loop lock run of the ricq top level
# ==============================================================================

import math

import numpy as np

from ricq import measure
from ricq.spice import SimulationError

REFERENCE_HZ = 200e6
DIVISION = 32
STEP = 3.1e-12
PHASE_ERROR = 250e-12
WINDOW_CYCLES = 20
MID_TRIM = 16

# Serializer load on every clock output: 60 fF of cap_cmim
SERIALIZER_LOAD = "cap_cmim w=6.3u l=6.3u"

# Tank kick for start-up from the balanced operating point
KICK = "v(xtop.ip)=0.65 v(xtop.in)=0.55"
KICK_V = 0.1
TANK_NODES = ("xtop.ip", "xtop.in", "xtop.qp", "xtop.qn")


def settled_kick(common):
    """The same 100 mV kick across the I tank, placed about the tanks' running common mode."""
    return (f"v(xtop.ip)={common[0] + KICK_V / 2:.5f} v(xtop.in)={common[0] - KICK_V / 2:.5f}"
            f" v(xtop.qp)={common[1]:.5f} v(xtop.qn)={common[1]:.5f}")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def code_sources(band, trim, vdd):
    lines = [f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4)]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd if trim >> bit & 1 else 0}" for bit in range(5)]
    return "\n".join(lines)


def top_instance(vdd, enable, band, trim, reference, top):
    """Supply, en, held inputs, reference and the top level with its serializer loads."""
    loads = "\n".join(f"xser{name} {name} 0 {SERIALIZER_LOAD}" for name in ("clk_ip", "clk_in", "clk_qp", "clk_qn"))
    return f"""vsup vdd 0 {vdd}
{enable}
vpreset preset 0 0
vcompclk comp_clk 0 0
vcompswap comp_swap 0 0
vdetchop det_chop 0 0
{code_sources(band, trim, vdd)}
{reference}
rref refsrc ref_in 50
xtop vdd 0 en ref_in preset band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ comp_clk comp_swap det_chop comp_dec fb vctrl clk_ip clk_in clk_qp clk_qn {top}
{loads}"""


def top_deck(setup, title, band, trim, stop, reference_delay=None, reference_edges=None,
             forced_vctrl=None, release=None, saved=("v(xtop.ref)", "v(fb)", "v(vctrl)", "i(vsup)"),
             top="ricq_top", parents=None, extra="", output="wave.txt", max_step=STEP, kick=KICK):
    """The top level with its bench around it.

    The reference is a pulse train from reference_delay, or pulses that start
    at the times in reference_edges, or held low. forced_vctrl holds vctrl
    from an ideal source, for good unless release gives the time it lets go.
    top names a stand-in with the ports of ricq_top, read from the files in
    parents, and extra adds lines (parameters of that stand-in). Only
    ricq_top gets the tank kick, which kick can place elsewhere.
    """
    vdd = setup.vdd
    period = 1.0 / REFERENCE_HZ
    high = period / 2 - 50e-12
    if reference_edges is not None:
        points = []
        for start, following in zip(reference_edges, list(reference_edges[1:]) + [math.inf]):
            width = min(high, (following - start) / 2 - 50e-12)
            points += [(start, 0.0), (start + 50e-12, vdd), (start + 50e-12 + width, vdd),
                       (start + 100e-12 + width, 0.0)]
        body = "\n".join(f"+ {time:.6e} {value:g}" for time, value in points)
        reference = f"vref refsrc 0 pwl(\n{body}\n+ )"
    elif reference_delay is not None:
        reference = f"vref refsrc 0 pulse(0 {vdd} {reference_delay:.6e} 50p 50p {high:.6e} {period:.6e})"
    else:
        reference = "vref refsrc 0 0"
    initial = kick if top == "ricq_top" else ""
    force = ""
    if forced_vctrl is not None and release is None:
        force = f"vforce vctrl 0 {forced_vctrl:.6f}"
    elif forced_vctrl is not None:
        # Preset of the start point: the filter is held and then let go
        initial += f" v(vctrl)={forced_vctrl:.6f}"
        force = (f"vhold hold 0 {forced_vctrl:.6f}\n"
                 f"shold vctrl hold grip 0 hold_switch\n"
                 f"vgrip grip 0 pwl(0 1 {release:.6e} 1 {release + 10e-12:.6e} 0)\n"
                 f".model hold_switch sw(vt=0.5 vh=0 ron=10 roff=1e13)")
    if parents is None:
        includes = setup.includes(parents=("ricq_top",))
    else:
        includes = setup.includes() + "".join(f".include {path}\n" for path in parents)
    initial = f".ic {initial}" if initial else ""
    return f"""* {title}
{includes}
{extra}
{top_instance(vdd, f"ven en 0 {vdd}", band, trim, reference, top)}
{force}
{initial}
* Only the written vectors are kept, so a microsecond of the top level fits in memory
.save {" ".join(saved)}
.tran {STEP:.4g} {stop:.6e} 0 {max_step:.4g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {output} {" ".join(saved)}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def band_point(setup, band, vctrl, trim=MID_TRIM, settle=6e-9, measure_time=3e-9):
    """Oscillator frequency of the top level with vctrl held."""
    stop = settle + measure_time
    deck = top_deck(setup, f"band {band} at vctrl {vctrl:.3f}", band, trim, stop, forced_vctrl=vctrl,
                    saved=("v(xtop.ip)", "v(xtop.in)", "v(xtop.qp)", "v(xtop.qn)"))
    _, cpu = setup.run(deck, f"band{band:02d}_{vctrl:.3f}")
    wave = measure.load_wrdata(setup.folder / "wave.txt")
    time = wave["time"]
    i_diff = wave["v(xtop.ip)"] - wave["v(xtop.in)"]
    frequency = measure.frequency(time, i_diff, 0.0, settle, stop)
    return frequency, cpu


def find_start(setup, target_hz, low=0.30, high=None, log=print):
    """Band and vctrl for target_hz, from a short band table at this corner.

    The band is bisected at mid control, then three control points on the
    chosen band give a quadratic for the starting vctrl.
    """
    high = setup.vdd - 0.30 if high is None else high
    middle = setup.vdd / 2
    cpu = 0.0
    table = {}

    def point(band, vctrl):
        nonlocal cpu
        key = (band, round(vctrl, 4))
        if key not in table:
            table[key], seconds = band_point(setup, band, vctrl)
            cpu += seconds
            log(f"band table: band {band:2d}  vctrl {vctrl:.3f} V  {table[key] / 1e9:.4f} GHz")
        return table[key]

    # Frequency rises with the band code
    lower, upper = 0, 15
    while upper - lower > 1:
        band = (lower + upper) // 2
        if point(band, middle) < target_hz:
            lower = band
        else:
            upper = band
    band = min((lower, upper), key=lambda code: abs(point(code, middle) - target_hz))

    for _ in range(3):
        voltages = np.array([low + 0.05, middle, high - 0.05])
        frequencies = np.array([point(band, vctrl) for vctrl in voltages])
        if target_hz < frequencies[0] and band > 0:
            band -= 1
            continue
        if target_hz > frequencies[-1] and band < 15:
            band += 1
            continue
        break
    else:
        raise SimulationError("no band reaches the target within the control window")
    if not np.all(np.diff(frequencies) > 0):
        raise SimulationError(f"band {band} does not tune upwards with vctrl: {frequencies}")
    fit = np.polyfit(voltages, frequencies, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target_hz]))
             if abs(root.imag) < 1e-9 and low <= root.real <= high]
    if len(roots) != 1:
        raise SimulationError(f"band {band}: no single control voltage for {target_hz:.4g} Hz")
    gain = float(np.polyval(np.polyder(fit), roots[0]))
    return {"band": band, "vctrl": float(roots[0]), "gain_hz_per_v": gain, "table": table, "cpu": cpu}


# ------------------------------------------------------------------------------
# Lock run
# ------------------------------------------------------------------------------

def held_run(setup, band, vctrl, settle=3e-9, stop=15e-9, trial_delay=1e-9, kick=KICK):
    """Feedback edges with vctrl held, the detector's power-up state and the reference path delay.

    vctrl is held, so the feedback edges do not depend on the reference, which
    runs only to time its way from the source to the detector. The oscillator
    is counted from settle on.
    """
    deck = top_deck(setup, "feedback edges with vctrl held", band, MID_TRIM, stop,
                    reference_delay=trial_delay, forced_vctrl=vctrl, kick=kick,
                    saved=("v(xtop.ref)", "v(fb)", "v(xtop.up)", "v(xtop.dn)", "v(clk_ip)", "v(clk_in)"))
    _, cpu = setup.run(deck, "held")
    wave = measure.load_wrdata(setup.folder / "wave.txt")
    level = setup.vdd / 2
    edges = measure.crossings(wave["time"], wave["v(fb)"], level)
    later = measure.window(edges, settle, stop)
    if len(later) == 0:
        raise SimulationError(f"no feedback edge between {settle:g} and {stop:g} s")
    reference_edges = measure.crossings(wave["time"], wave["v(xtop.ref)"], level)
    if len(reference_edges) == 0:
        raise SimulationError("no reference edge at the detector")
    return {
        "first_edge": float(later[0]),
        "edges": edges,
        "path": float(reference_edges[0] - trial_delay),
        "up": bool(wave["v(xtop.up)"][0] > level),
        "dn": bool(wave["v(xtop.dn)"][0] > level),
        "frequency": measure.frequency(wave["time"], wave["v(clk_ip)"] - wave["v(clk_in)"], 0.0, settle, stop),
        "cpu": cpu,
    }


# ------------------------------------------------------------------------------
# Settled start
# ------------------------------------------------------------------------------

# The kick of the balanced operating point leaves the tanks about 70 mV above
# the common mode they run at, and the swing's growth moves the mean of every
# varactor's floating node. Both reach vvar through the varactor coupling
# capacitors, and vvar recovers with a time constant of about 40 ns at ss, so
# the settled start kicks the tanks about their running common mode and holds
# vctrl for SETTLED_HOLD before the loop is let go.
COMMON_STOP = 40e-9
COMMON_WINDOW = 5e-9
SETTLED_HOLD = 320e-9
SETTLED_SPAN = 100e-9
SETTLED_VVAR_V = 0.1e-3
SETTLED_CYCLES = 10


def running_common_mode(setup, band, vctrl, stop=COMMON_STOP, window=COMMON_WINDOW):
    """Common mode of the I and Q tanks over the last window of a held run from the balanced start."""
    saved = tuple(f"v({node})" for node in TANK_NODES)
    deck = top_deck(setup, "running common mode of the tanks", band, MID_TRIM, stop, forced_vctrl=vctrl,
                    saved=saved, output="common.txt")
    _, cpu = setup.run(deck, "common")
    wave = measure.load_wrdata(setup.folder / "common.txt")
    time = wave["time"]
    means = [measure.average(time, wave[name], stop - window, stop) for name in saved]
    return (means[0] + means[1]) / 2, (means[2] + means[3]) / 2, cpu


def settled_start(setup, band, vctrl, common, hold=SETTLED_HOLD, span=SETTLED_SPAN, window=COMMON_WINDOW,
                  trial_delay=1e-9):
    """Held run of hold and one reference cycle more, from the kick about the running common mode.

    Gives the move of vvar over the span before hold (means over window at
    both ends), the oscillator counted over the SETTLED_CYCLES reference
    cycles before hold, and the feedback edges and detector flags that a
    lock run needs to place its reference train.
    """
    stop = hold + 3 / REFERENCE_HZ
    deck = top_deck(setup, "settled start with vctrl held", band, MID_TRIM, stop, reference_delay=trial_delay,
                    forced_vctrl=vctrl, kick=settled_kick(common),
                    saved=("v(xtop.vvar)", "v(xtop.ref)", "v(fb)", "v(xtop.up)", "v(xtop.dn)", "v(clk_ip)",
                           "v(clk_in)"), output="settled.txt")
    _, cpu = setup.run(deck, "settled")
    wave = measure.load_wrdata(setup.folder / "settled.txt")
    time = wave["time"]
    early = measure.average(time, wave["v(xtop.vvar)"], hold - span - window, hold - span)
    late = measure.average(time, wave["v(xtop.vvar)"], hold - window, hold)
    clock = wave["v(clk_ip)"] - wave["v(clk_in)"]
    counted = cycles_between(time, clock, hold - SETTLED_CYCLES / REFERENCE_HZ, hold) * REFERENCE_HZ / SETTLED_CYCLES
    level = setup.vdd / 2
    edges = measure.crossings(time, wave["v(fb)"], level)
    later = measure.window(edges, hold, stop)
    reference_edges = measure.crossings(time, wave["v(xtop.ref)"], level)
    if len(later) == 0 or len(reference_edges) == 0:
        raise SimulationError(f"no feedback or reference edge after the {hold * 1e9:.0f} ns hold")
    return {"vvar_v": late, "vvar_move_v": late - early, "frequency": counted, "cpu": cpu,
            "first_edge": float(later[0]), "edges": edges, "path": float(reference_edges[0] - trial_delay),
            "up": bool(wave["v(xtop.up)"][0] > level), "dn": bool(wave["v(xtop.dn)"][0] > level)}


def retimed(held, ratio):
    """Feedback edges of a held run moved to an oscillator ratio times as fast, from power-up."""
    moved = dict(held)
    moved["first_edge"] = held["first_edge"] / ratio
    moved["edges"] = np.asarray(held["edges"]) / ratio
    return moved


def detector_state(up, dn, reference_edges, feedback_edges, until):
    """Flags of a tri-state detector after the edges before until.

    Each edge sets its own flag, and both flags set clear each other.
    """
    events = sorted([(time, "ref") for time in reference_edges if time < until]
                    + [(time, "fb") for time in feedback_edges if time < until])
    for _, kind in events:
        if kind == "ref":
            up = True
        else:
            dn = True
        if up and dn:
            up = dn = False
    return up, dn


def reference_train(held, error=PHASE_ERROR, guard=1e-9, earliest=0.1e-9, after_feedback=0.3e-9):
    """Source edge times of the reference up to the first edge.

    The train leads the feedback edge at first_edge by error at the detector.
    Earlier edges, one period apart, are added until the detector is idle at
    the release, guard before that edge. If that fails, one clearing edge is
    put first: at the start, for a detector that powered up with a flag set,
    or after_feedback past an early feedback edge, for a divider that gives
    an edge while it starts.
    """
    period = 1.0 / REFERENCE_HZ
    target = held["first_edge"] - error
    release = target - guard
    clears = [earliest + held["path"]] + [float(edge) + after_feedback for edge in held["edges"]
                                         if edge + after_feedback < release]
    for extra in [[]] + [[clear] for clear in clears]:
        for count in range(int(target / period) + 1):
            train = [target - period * k for k in range(count, 0, -1)] + [target]
            if train[0] - held["path"] < earliest or (extra and train[0] - extra[0] < period / 4):
                break
            edges = extra + train
            if detector_state(held["up"], held["dn"], edges[:-1], held["edges"], release) == (False, False):
                return [time - held["path"] for time in edges], release
    raise SimulationError("no reference train leaves the detector idle before the first edge")


def start_offset(wave, vdd, first_edge):
    """Feedback offset at the reference edge that meets the feedback edge at first_edge."""
    level = vdd / 2
    reference_edges = measure.crossings(wave["time"], wave["v(xtop.ref)"], level)
    feedback_edges = measure.crossings(wave["time"], wave["v(fb)"], level)
    near = reference_edges[np.abs(reference_edges - first_edge) < 0.5 / REFERENCE_HZ]
    if len(near) != 1:
        raise SimulationError(f"{len(near)} reference edges near {first_edge:g} s")
    return float(measure.edge_offsets(near, feedback_edges)[0])


def lock_run(setup, band, vctrl, held, stop=1.0e-6, error=PHASE_ERROR, kick=KICK):
    """Closed loop from the band table's start, the reference error ahead at the first edge.

    Until just before that edge vctrl is held at its start value, so the
    feedback edges fall where the held run put them.
    """
    starts, release = reference_train(held, error)
    period = 1.0 / REFERENCE_HZ
    starts += list(np.arange(starts[-1] + period, stop, period))
    deck = top_deck(setup, "closed loop from a phase error", band, MID_TRIM, stop,
                    reference_edges=starts, forced_vctrl=vctrl, release=release, kick=kick,
                    saved=("v(xtop.ref)", "v(fb)", "v(vctrl)", "i(vsup)", "v(xtop.vvar)",
                           "v(clk_ip)", "v(clk_in)", "v(clk_qp)", "v(clk_qn)"))
    _, cpu = setup.run(deck, "lock")
    return measure.load_wrdata(setup.folder / "wave.txt"), cpu


def lock_figures(wave, vdd, cycles=WINDOW_CYCLES):
    """Figures of the last reference cycles of a lock run."""
    time = wave["time"]
    level = vdd / 2
    mean, spread, offsets = measure.phase_error(time, wave["v(xtop.ref)"], wave["v(fb)"], level, cycles)
    reference_edges = measure.crossings(time, wave["v(xtop.ref)"], level)
    start, stop = reference_edges[-cycles - 1], reference_edges[-1]
    supply = measure.average(time, wave["i(vsup)"], start, stop)
    clock_i = wave["v(clk_ip)"] - wave["v(clk_in)"]
    clock_q = wave["v(clk_qp)"] - wave["v(clk_qn)"]
    # Quadrature over the last two reference cycles is plenty at 6.4 GHz
    iq = measure.delay_degrees(time, clock_i, clock_q, 0.0, stop - 2 / REFERENCE_HZ, stop)
    return {
        "phase_error_ps": mean * 1e12,
        "phase_wander_ps": spread * 1e12,
        "power_mw": -supply * vdd * 1e3,
        "vctrl_v": measure.average(time, wave["v(vctrl)"], start, stop),
        "iq_phase_deg": iq,
        "output_ghz": measure.frequency(time, clock_i, 0.0, stop - 2 / REFERENCE_HZ, stop) / 1e9,
    }


def edge_trajectory(wave, vdd, start=0.0):
    """Feedback offset at every reference edge from start on, for the lock plot."""
    level = vdd / 2
    reference_edges = measure.crossings(wave["time"], wave["v(xtop.ref)"], level)
    feedback_edges = measure.crossings(wave["time"], wave["v(fb)"], level)
    usable = reference_edges[(reference_edges < wave["time"][-1] - 0.5 / REFERENCE_HZ)
                             & (reference_edges > start - 0.5 / REFERENCE_HZ)]
    return usable, measure.edge_offsets(usable, feedback_edges)


def settling_time(times, offsets, band=20e-12):
    """Time after the first edge when the offset last left the band."""
    outside = np.nonzero(np.abs(offsets) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(offsets) - 1:
        return math.inf
    return float(times[outside[-1] + 1] - times[0])


def mean_ending_at(offsets, last, window=WINDOW_CYCLES):
    """Mean of the window offsets that end at index last."""
    offsets = np.asarray(offsets, dtype=float)
    if not window - 1 <= last < len(offsets):
        raise measure.MeasureError(f"no {window} offsets end at edge {last} of {len(offsets)}")
    chosen = offsets[last + 1 - window:last + 1]
    if not np.all(np.isfinite(chosen)):
        raise measure.MeasureError("an offset in the window is not finite")
    return float(np.mean(chosen))


# ------------------------------------------------------------------------------
# Held oscillator: cycle count, feedback edges, divider edge
# ------------------------------------------------------------------------------

MIN_SWING = 0.1

HELD_SAVED = ("v(xtop.ref)", "v(fb)", "v(xtop.up)", "v(xtop.dn)", "v(clk_ip)", "v(clk_in)", "v(xtop.ck400)")


def cycles_between(time, clock, start, stop):
    """Oscillator cycles between two instants, fractions interpolated between rising edges."""
    edges = measure.crossings(time, clock, 0.0)
    if len(edges) < 2 or edges[0] > start or edges[-1] < stop:
        raise measure.MeasureError(f"the clock edges do not span {start:g} to {stop:g} s")
    position = np.interp([start, stop], edges, np.arange(len(edges)))
    return float(position[1] - position[0])


def counted_frequency(wave, vdd, settle, periods=None):
    """Oscillator frequency counted over reference periods from the first reference edge after settle.

    periods sets how many; by default every whole period to the end.
    """
    time = wave["time"]
    reference_edges = measure.window(measure.crossings(time, wave["v(xtop.ref)"], vdd / 2), settle, time[-1])
    clock = wave["v(clk_ip)"] - wave["v(clk_in)"]
    needed = 2 if periods is None else periods + 1
    if len(reference_edges) < needed:
        raise measure.MeasureError(f"{len(reference_edges)} reference edges after {settle:g} s, {needed} needed")
    start = reference_edges[0]
    stop = reference_edges[-1] if periods is None else reference_edges[periods]
    # A kicked tank that dies still rings for a few ns, so every period must swing
    for first, second in zip(reference_edges[:-1], reference_edges[1:]):
        if second > stop:
            break
        swing = np.ptp(clock[(time >= first) & (time <= second)])
        if swing < MIN_SWING:
            raise measure.MeasureError(f"the oscillator is not running: the I clock swings {swing * 1e3:.2f} mV "
                                       f"from {first:g} s")
    return cycles_between(time, clock, start, stop) / (stop - start)


def rise_time(time, value, low, high, start, stop):
    """Mean 10 to 90 % time of the rising edges that start in the window."""
    lower = measure.window(measure.crossings(time, value, low + 0.1 * (high - low)), start, stop)
    upper = measure.crossings(time, value, low + 0.9 * (high - low))
    times = []
    for edge in lower:
        later = upper[upper > edge]
        if len(later):
            times.append(later[0] - edge)
    if not times:
        raise measure.MeasureError(f"no rising edge between {start:g} and {stop:g} s")
    return float(np.mean(times))


def divider_delay(time, clock, output, level, start, stop):
    """Delay from the last oscillator edge to each divider output edge, averaged."""
    clock_edges = measure.crossings(time, clock, 0.0)
    output_edges = measure.window(measure.crossings(time, output, level), start, stop)
    delays = []
    for edge in output_edges:
        before = clock_edges[clock_edges < edge]
        if len(before):
            delays.append(edge - before[-1])
    if not delays:
        raise measure.MeasureError(f"no divider edge between {start:g} and {stop:g} s")
    return float(np.mean(delays))


def held_deck(setup, band, vctrl, stop, name, top="ricq_top", parents=None, extra="", trial_delay=1e-9):
    """Deck of the loop with vctrl held and the reference running from trial_delay.

    vctrl is held, so the feedback edges do not depend on the reference, which
    runs to time its path to the detector and to count the oscillator.
    """
    saved = HELD_SAVED if top == "ricq_top" else ("v(xtop.ref)", "v(fb)", "v(xtop.up)", "v(xtop.dn)")
    return top_deck(setup, f"vctrl held at {vctrl:.4f} V", band, MID_TRIM, stop, reference_delay=trial_delay,
                    forced_vctrl=vctrl, saved=saved, top=top, parents=parents, extra=extra, output=f"{name}.txt")


def held_figures(wave, vdd, settle, trial_delay=1e-9, counted=True, periods=None):
    """Feedback edges after settle, detector flags at the start, the reference path and,
    if counted, the oscillator count over periods, the ck400 ramp and the divider delay."""
    level = vdd / 2
    time = wave["time"]
    edges = measure.crossings(time, wave["v(fb)"], level)
    later = measure.window(edges, settle, time[-1])
    if len(later) == 0:
        raise SimulationError(f"no feedback edge after {settle:g} s")
    reference_edges = measure.crossings(time, wave["v(xtop.ref)"], level)
    if len(reference_edges) == 0:
        raise SimulationError("no reference edge at the detector")
    figures = {
        "first_edge": float(later[0]),
        "edges": edges,
        "path": float(reference_edges[0] - trial_delay),
        "up": bool(wave["v(xtop.up)"][0] > level),
        "dn": bool(wave["v(xtop.dn)"][0] > level),
    }
    if counted:
        clock = wave["v(clk_ip)"] - wave["v(clk_in)"]
        figures["frequency"] = counted_frequency(wave, vdd, settle, periods)
        figures["ck400_rise"] = rise_time(time, wave["v(xtop.ck400)"], 0.0, vdd, settle, time[-1])
        figures["divider_delay"] = divider_delay(time, clock, wave["v(xtop.ck400)"], level, settle, time[-1])
    return figures


def step_deck(setup, band, vctrl, held, error, cycles, name, saved, top="ricq_top", parents=None, extra="",
              max_step=STEP):
    """Loop let go just before the edge that carries error, run for cycles reference periods."""
    starts, release = reference_train(held, error)
    period = 1.0 / REFERENCE_HZ
    # The last edge needs half a period after it to be paired
    stop = held["first_edge"] + (cycles + 0.7) * period
    starts += list(np.arange(starts[-1] + period, stop, period))
    deck = top_deck(setup, f"loop from a {error * 1e12:+.0f} ps error", band, MID_TRIM, stop,
                    reference_edges=starts, forced_vctrl=vctrl, release=release, saved=saved, top=top,
                    parents=parents, extra=extra, output=f"{name}.txt", max_step=max_step)
    return deck


# ------------------------------------------------------------------------------
# Control node and pump
# ------------------------------------------------------------------------------

def control_deck(setup, band, vctrl, name):
    """Admittance at vctrl of the filter, the idle pump and the QVCO with its bias.

    The detector is left out and the pump driven idle, because the top level's
    operating point has DN set and would add the DN source's output conductance.
    """
    from ricq import bench

    vdd = setup.vdd
    return f"""* admittance at vctrl, band {band}
{setup.includes(parents=("ricq_qvco",))}
vsup vdd 0 {vdd}
{bench.bias_lines("vdd")}
{code_sources(band, MID_TRIM, vdd)}
vup   up   0 0
vupb  up_b 0 {vdd}
vdn   dn   0 0
vdnb  dn_b 0 {vdd}
vpre  preset 0 0
xcp   vdd 0 ibias up up_b dn dn_b preset vmid vctrl ricq_cp
xlf   vctrl 0 ricq_lf
xqvco vdd 0 vctrl vvar band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ip in qp qn ricq_qvco
vforce vctrl 0 dc {vctrl:.6f} ac 1
.control
ac dec 10 1k 300meg
set wr_singlescale
set wr_vecnames
wrdata {name}.txt real(i(vforce)) imag(i(vforce))
.endc
.end
"""


# The six varactor sections sit at three gate levels with different
# capacitance, so above about 100 MHz they no longer act as one branch. The
# fit is made and judged up to the top of the jitter band.
FIT_TOP_HZ = 100e6


def control_fit(frequency, admittance):
    """R, C1, C2 and the varactor feed from the admittance at vctrl.

    The node is C2 in parallel with R in series with C1, and with the feed
    resistance in series with the capacitance behind it. fit_error is the
    largest misfit up to FIT_TOP_HZ, and fit_error_sweep the largest over the
    whole sweep.
    """
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size != admittance.size or np.count_nonzero(frequency <= FIT_TOP_HZ) < 10 \
            or not np.all(np.isfinite(admittance)):
        raise measure.MeasureError("the admittance sweep is short or not finite")
    omega = 2 * np.pi * frequency
    scale = np.array([1e4, 1e-11, 1e-12, 1e3, 1e-12])

    def model(values):
        r, c1, c2, feed_r, feed_c = values * scale
        return (1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))
                + 1 / (feed_r + 1 / (1j * omega * feed_c)))

    inside = frequency <= FIT_TOP_HZ

    def residual(values):
        error = (model(values)[inside] - admittance[inside]) / np.abs(admittance[inside])
        return np.concatenate((error.real, error.imag))

    fit = least_squares(residual, [1.0, 5.6, 1.1, 3.3, 1.4], bounds=(1e-3, 1e3))
    error = (model(fit.x) - admittance) / np.abs(admittance)
    parts = np.maximum(np.abs(error.real), np.abs(error.imag))
    worst = float(np.max(parts[inside]))
    if not fit.success or worst > 0.02:
        raise measure.MeasureError(f"the admittance at vctrl does not fit the filter and feed up to "
                                   f"{FIT_TOP_HZ / 1e6:.0f} MHz ({worst:.3f})")
    r, c1, c2, feed_r, feed_c = fit.x * scale
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2, "feed_ohm": feed_r, "feed_f": feed_c, "fit_error": worst,
            "fit_error_sweep": float(np.max(parts))}


def control_node(wave):
    """control_fit of a control_deck's sweep, with the current into the node."""
    frequency = wave[next(iter(wave))]
    return control_fit(frequency, -(wave["real(i(vforce))"] + 1j * wave["imag(i(vforce))"]))


def pump_deck(setup, vctrl, name):
    """Pump currents into a held vctrl at rest, UP on and DN on."""
    from ricq import bench

    vdd = setup.vdd
    return f"""* pump currents at {vctrl:.4f} V
{setup.includes()}
vbias vdd_bias 0 {vdd}
vpump vdd_pump 0 {vdd}
{bench.bias_lines("vdd_bias")}
vup   up   0 0
vupb  up_b 0 {vdd}
vdn   dn   0 0
vdnb  dn_b 0 {vdd}
vpre  preset 0 0
xcp vdd_pump 0 ibias up up_b dn dn_b preset vmid vctrl ricq_cp
vhold vctrl 0 {vctrl:.6f}
.control
op
let current = i(vhold)
echo "idle = $&current"
alter vup dc={vdd}
alter vupb dc=0
op
let current = i(vhold)
echo "source = $&current"
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
op
let current = i(vhold)
echo "sink = $&current"
.endc
.end
"""


def pump_currents(log):
    """UP and DN currents (A) from the pump deck's printed branch currents."""
    from ricq.cp_measure import printed

    values = printed(log, ("idle", "source", "sink"))
    up = values["source"] - values["idle"]
    dn = values["idle"] - values["sink"]
    if not (up > 0 and dn > 0):
        raise measure.MeasureError(f"pump currents {up:g} and {dn:g} A are not both positive")
    return up, dn


# ------------------------------------------------------------------------------
# Step response and comparison
# ------------------------------------------------------------------------------

def odd_even(plus, minus):
    """Half the difference and half the sum of two offset trajectories."""
    length = min(len(plus), len(minus))
    plus, minus = np.asarray(plus[:length]), np.asarray(minus[:length])
    if length < 2 or not plus[0] > minus[0]:
        raise measure.MeasureError("the step runs do not start on either side of the lock offset")
    return (plus - minus) / 2, (plus + minus) / 2


def correction_pct(response, cycles=10):
    """Share of the start of a step response removed after cycles edges, negative if it grew."""
    response = np.asarray(response, dtype=float)
    if len(response) <= cycles:
        raise measure.MeasureError(f"{len(response)} edges, {cycles + 1} needed")
    if response[0] == 0:
        raise measure.MeasureError("the step response starts at zero")
    return float(100.0 * (1.0 - response[cycles] / response[0]))


def largest_gap_pct(run, model, scale):
    """Largest gap between two trajectories at the same edges, as a share of scale."""
    length = min(len(run), len(model))
    if length < 2 or scale == 0:
        raise measure.MeasureError("nothing to compare")
    gaps = np.abs(np.asarray(run[:length]) - np.asarray(model[:length]))
    if not np.all(np.isfinite(gaps)):
        raise measure.MeasureError("a trajectory is not finite")
    return float(100.0 * np.max(gaps) / abs(scale))


def count_error(counts, division=DIVISION):
    counts = np.asarray(counts)
    if counts.size == 0:
        raise measure.MeasureError("no feedback period counted")
    return int(np.max(np.abs(counts - division)))


def farthest(values, centre):
    """The value farthest from centre, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite values to compare")
    return float(values[np.argmax(np.abs(values - centre))])


def locate_band(setup, target_hz, gain_hz_per_v=160e6, log=print, settle=3.5e-9, measure_time=1.5e-9):
    """Band and first vctrl for target_hz by bisection at mid control.

    Short points serve here, because the held runs that follow count the
    oscillator properly.
    """
    middle = setup.vdd / 2
    cpu = 0.0
    table = {}

    def point(band):
        nonlocal cpu
        if band not in table:
            table[band], seconds = band_point(setup, band, middle, settle=settle, measure_time=measure_time)
            cpu += seconds
            log(f"band {band:2d} at {middle:.3f} V: {table[band] / 1e9:.4f} GHz")
        return table[band]

    lower, upper = 0, 15
    while upper - lower > 1:
        band = (lower + upper) // 2
        if point(band) < target_hz:
            lower = band
        else:
            upper = band
    band = min((lower, upper), key=lambda code: abs(point(code) - target_hz))
    vctrl = middle + (target_hz - point(band)) / gain_hz_per_v
    vctrl = float(np.clip(vctrl, 0.30, setup.vdd - 0.30))
    return {"band": band, "vctrl": vctrl, "table": table, "cpu": cpu}


# ------------------------------------------------------------------------------
# Static offset of the detector and pump
# ------------------------------------------------------------------------------

OFFSET_PLAN = (0.0, 0.0, -30e-12, -30e-12, 0.0, 0.0, 30e-12, 30e-12)
OFFSET_LEAD = 26e-12


def offset_deck(setup, vctrl, rise, name, first=1e-9):
    """Reference buffer, PFD and pump at a held vctrl, fb from the last TSPC stage.

    The 400 MHz clock is placed so that fb falls near each planned offset after
    ref. Returns the deck and the reference source's rising points.
    """
    from ricq import bench

    vdd = setup.vdd
    period = 1.0 / REFERENCE_HZ
    rises = [first + number * period for number in range(len(OFFSET_PLAN))]
    stop = rises[-1] + period - 0.5e-9

    def points(edges, high, ramp):
        corners = [(0.0, 0.0)]
        for edge in edges:
            corners += [(edge - ramp / 2, 0.0), (edge + ramp / 2, vdd), (edge + high - ramp / 2, vdd),
                        (edge + high + ramp / 2, 0.0)]
        return " ".join(f"{time:.6e} {level:g}" for time, level in corners)

    clock = []
    for edge, offset in zip(rises, OFFSET_PLAN):
        clock += [edge + offset - OFFSET_LEAD, edge + offset - OFFSET_LEAD + period / 2]
    ramp = rise / 0.8
    return f"""* static offset of the detector and pump at {vctrl:.4f} V
{setup.includes()}
vsup vdd 0 {vdd}
{bench.bias_lines("vdd")}
vref src_ref 0 pwl({points(rises, period / 2 - 50e-12, 50e-12)})
rref src_ref ref_in 50
xbuf vdd 0 high ref_in ref ricq_refbuf
vck src_ck 0 pwl({points(clock, period / 4, ramp)})
rck src_ck ck 50
xdiv vdd 0 high ck fb ricq_div2_tspc
xpfd vdd 0 ref fb up up_b dn dn_b ricq_pfd
vpre preset 0 0
xcp vdd 0 ibias up up_b dn dn_b preset vmid vctrl ricq_cp
vhold vctrl 0 {vctrl:.6f}
.ic v(fb)=0
.options method=trap
.tran 1p {stop:.6e} 0 2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ref) v(fb) i(vhold) v(up) v(dn)
.endc
.end
""", rises


def static_offset(wave, vdd):
    """Feedback offset at which the detector and pump put no net charge into vctrl.

    Each reference cycle gives its offset at the detector and the charge into
    the held vctrl. The first cycle of each planned offset is skipped, and a
    line through the rest is taken to zero charge.
    """
    time = wave["time"]
    period = 1.0 / REFERENCE_HZ
    reference_edges = measure.crossings(time, wave["v(ref)"], vdd / 2)
    feedback_edges = measure.crossings(time, wave["v(fb)"], vdd / 2)
    if len(reference_edges) != len(OFFSET_PLAN):
        raise measure.MeasureError(f"{len(reference_edges)} reference edges, {len(OFFSET_PLAN)} planned")
    offsets = measure.edge_offsets(reference_edges, feedback_edges)
    charges = []
    for edge in reference_edges:
        start, stop = edge - 1e-9, min(edge + period - 1e-9, time[-1])
        # i(vhold) is the current that the pump pushes into vctrl
        charges.append(measure.integral(time, wave["i(vhold)"], start, stop))
    chosen = [index for index in range(len(OFFSET_PLAN))
              if index >= 2 and OFFSET_PLAN[index] == OFFSET_PLAN[index - 1]]
    x, y = offsets[chosen], np.array(charges)[chosen]
    if np.ptp(x) < 20e-12:
        raise measure.MeasureError("the feedback offsets do not spread")
    slope, intercept = np.polyfit(x, y, 1)
    if not slope > 0:
        raise measure.MeasureError(f"a later feedback edge does not add UP charge ({slope:g} C/s)")
    return float(-intercept / slope), float(slope)


def overlap_width(time, up, dn, level, count):
    """Median time that UP and DN are both high, over the last count pulses."""
    both = np.minimum(up, dn)
    rises = measure.crossings(time, both, level, "rise")
    falls = measure.crossings(time, both, level, "fall")
    widths = []
    for rise in rises[-count:]:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    if len(widths) < max(1, count // 2):
        raise measure.MeasureError(f"{len(widths)} overlap pulses of UP and DN, {count} looked for")
    return float(np.median(widths))
