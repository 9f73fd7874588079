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


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def code_sources(band, trim, vdd):
    lines = [f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4)]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd if trim >> bit & 1 else 0}" for bit in range(5)]
    return "\n".join(lines)


def top_deck(setup, title, band, trim, stop, reference_delay=None, reference_edges=None,
             forced_vctrl=None, release=None, saved=("v(xtop.ref)", "v(fb)", "v(vctrl)", "i(vsup)")):
    """The top level with its bench around it.

    The reference is a pulse train from reference_delay, or pulses that start
    at the times in reference_edges, or held low. forced_vctrl holds vctrl
    from an ideal source, for good unless release gives the time it lets go.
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
    initial = KICK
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
    loads = "\n".join(f"xser{name} {name} 0 {SERIALIZER_LOAD}" for name in ("clk_ip", "clk_in", "clk_qp", "clk_qn"))
    return f"""* {title}
{setup.includes(parents=("ricq_top",))}
vsup vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vcompclk comp_clk 0 0
vcompswap comp_swap 0 0
{code_sources(band, trim, vdd)}
{reference}
rref refsrc ref_in 50
xtop vdd 0 en ref_in preset band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ comp_clk comp_swap comp_dec fb vctrl clk_ip clk_in clk_qp clk_qn ricq_top
{loads}
{force}
.ic {initial}
.tran {STEP:.4g} {stop:.6e} 0 {STEP:.4g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt {" ".join(saved)}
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

def held_run(setup, band, vctrl, settle=3e-9, stop=15e-9, trial_delay=1e-9):
    """Feedback edges with vctrl held, the detector's power-up state and the reference path delay.

    vctrl is held, so the feedback edges do not depend on the reference, which
    runs only to time its way from the source to the detector.
    """
    deck = top_deck(setup, "feedback edges with vctrl held", band, MID_TRIM, stop,
                    reference_delay=trial_delay, forced_vctrl=vctrl,
                    saved=("v(xtop.ref)", "v(fb)", "v(xtop.up)", "v(xtop.dn)"))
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
        "cpu": cpu,
    }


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


def lock_run(setup, band, vctrl, held, stop=1.0e-6, error=PHASE_ERROR):
    """Closed loop from the band table's start, the reference error ahead at the first edge.

    Until just before that edge vctrl is held at its start value, so the
    feedback edges fall where the held run put them.
    """
    starts, release = reference_train(held, error)
    period = 1.0 / REFERENCE_HZ
    starts += list(np.arange(starts[-1] + period, stop, period))
    deck = top_deck(setup, "closed loop from a phase error", band, MID_TRIM, stop,
                    reference_edges=starts, forced_vctrl=vctrl, release=release,
                    saved=("v(xtop.ref)", "v(fb)", "v(vctrl)", "i(vsup)",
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
