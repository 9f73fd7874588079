# ==============================================================================
# ricq/qvco.py    QVCO decks, band figures, start-up and order runs
# ==============================================================================

import math

import numpy as np

from ricq import loop, measure
from ricq.spice import CIRCUITS, SimulationError

STEP = 3.1e-12
START_KICK = 1e-3
BAND_KICK = 0.1
TANK_FARADS = 0.70e-12
KICK_WIDTH = 20e-12
TANK = ("v(ip)", "v(in)", "v(qp)", "v(qn)")
CLOCKS = ("v(clk_ip)", "v(clk_in)", "v(clk_qp)", "v(clk_qn)")


# ------------------------------------------------------------------------------
# Oscillator deck
# ------------------------------------------------------------------------------

def oscillator_deck(setup, title, band, trim, vctrl, stop, kick=None, extra="", saved=TANK,
                    supply_current=False):
    """QVCO with its bias, buffers and the buffers' own loads, codes and vctrl held.

    vctrl is held through the loop filter from a 1 kOhm bench source. Each
    buffer drives a first divider stage, the detector and the serializer load,
    as on the top level, where the Q side's divider stage is the dummy. The
    run starts from the operating point, and kick volts are put across the I
    tank by a short current pulse.
    """
    vdd = setup.vdd
    loads = "\n".join(f"xser{name} {name} 0 {loop.SERIALIZER_LOAD}" for name in ("clk_ip", "clk_in", "clk_qp", "clk_qn"))
    names = " ".join(saved + (("i(vcore)",) if supply_current else ()))
    pulse = "" if not kick else kick_source(kick)
    return f"""* {title}
{setup.includes()}.include {CIRCUITS / 'ricq_qvco.sp'}
.options method=trap
vsup vdd 0 {vdd}
vcore vdd vdd_core 0
ven en 0 {vdd}
{loop.code_sources(band, trim, vdd)}

* Bias block, its pump output returned to the supply
xbias vdd 0 en ibias_cp vbn_cml vvar vmid ricq_bias
xrcp vdd ibias_cp 0 rppd w=1u l=19.5u b=0

* Oscillator and held control voltage
vset vset 0 {vctrl:.6f}
rset vset vctrl 1k
xlf vctrl 0 ricq_lf
xosc vdd_core 0 vctrl vvar band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ip in qp qn ricq_qvco

* Buffers and their loads
xbufi vdd 0 en vbn_cml ip in clk_ip clk_in ricq_buf
xbufq vdd 0 en vbn_cml qp qn clk_qp clk_qn ricq_buf
xdivi vdd 0 en vbn_cml clk_ip clk_in divi_p divi_n ricq_div2_cml
xdivq vdd 0 en vbn_cml clk_qp clk_qn divq_p divq_n ricq_div2_cml
xiqdet vdd 0 en vbn_cml 0 clk_ip clk_in clk_qp clk_qn det_p det_n ricq_iqdet
{loads}
{pulse}
{extra}
.control
tran {STEP:.4g} {stop:.6e} 0 {STEP:.4g}
set wr_singlescale
set wr_vecnames
wrdata wave.txt {names}
.endc
.end
"""


def kick_source(kick, farads=TANK_FARADS, width=KICK_WIDTH):
    """Bench current pulse that puts about kick volts across the I tank.

    The charge is kick times the tank's differential capacitance at mid band,
    so the kick at another band or corner differs by a few percent. The
    measured kick is printed by the start-up run. A pulse is used rather than
    an initial condition, because an initial voltage across the coil also
    sets a coil current of kick over its 3.5 Ohm, ten times the energy.
    """
    current = kick * farads / width
    return f"ikick in ip pulse(0 {current:.6e} 0 1p 1p {width - 1e-12:.4e} 1)"


def run_deck(setup, deck, name, stop):
    """Run a deck and read its waveforms, which must reach stop.

    The old waveform file is removed first, and the last time point is
    checked, because ngspice can end a transient early on a time step too
    small without an error status.
    """
    path = setup.folder / "wave.txt"
    path.unlink(missing_ok=True)
    _, cpu = setup.run(deck, name)
    wave = measure.load_wrdata(path)
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name} in {setup.folder} ended at {wave['time'][-1]:.4g} s, not {stop:.4g} s")
    return wave, cpu


# ------------------------------------------------------------------------------
# Band points
# ------------------------------------------------------------------------------

def band_point(setup, band, vctrl, trim=loop.MID_TRIM, settle=3e-9, measure_time=2e-9):
    """Frequency of the I tank with vctrl held, started from a large kick."""
    stop = settle + measure_time
    deck = oscillator_deck(setup, f"band {band} at vctrl {vctrl:.3f}", band, trim, vctrl, stop,
                           kick=BAND_KICK, saved=("v(ip)", "v(in)"))
    wave, cpu = run_deck(setup, deck, f"band{band:02d}_{vctrl:.3f}", stop)
    i_diff = wave["v(ip)"] - wave["v(in)"]
    envelope_times, envelope = measure_envelope(wave["time"], i_diff)
    late = envelope[envelope_times > settle]
    if len(late) < 4 or np.min(late) < 0.5 * np.max(late):
        raise SimulationError(f"band {band} at {vctrl:.3f} V has no steady oscillation after {settle:g} s")
    return measure.frequency(wave["time"], i_diff, 0.0, settle, stop), cpu


# ------------------------------------------------------------------------------
# Band table figures
# ------------------------------------------------------------------------------

def band_figures(table, control):
    """Coverage, overlap and steps of a band table {(band, vctrl): Hz}.

    Only the ends of the control window, control[0] and control[-1], are used.
    Band codes rise with frequency. A band's centre is the mean of its two
    ends, and the overlap of two neighbouring codes is the top of the lower
    band less the bottom of the upper one, as a share of the spacing of their
    centres. A code that lands below its lower neighbour reads negative.
    """
    low, high = control[0], control[-1]
    bands = sorted({band for band, _ in table})
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise measure.MeasureError(f"band table holds bands {bands}")
    for band in bands:
        for vctrl in (low, high):
            if (band, vctrl) not in table:
                raise measure.MeasureError(f"band table has no point for band {band} at {vctrl} V")
            if not math.isfinite(table[band, vctrl]) or table[band, vctrl] <= 0:
                raise measure.MeasureError(f"band {band} at {vctrl} V reads {table[band, vctrl]}")
    centres = {band: (table[band, low] + table[band, high]) / 2 for band in bands}
    spans = {band: table[band, high] - table[band, low] for band in bands}
    for band in bands:
        if spans[band] <= 0:
            raise measure.MeasureError(f"band {band} does not tune upwards")
    pairs = list(zip(bands[:-1], bands[1:]))
    spacings = [centres[upper] - centres[lower] for lower, upper in pairs]
    if 0.0 in spacings:
        lower, upper = pairs[spacings.index(0.0)]
        raise measure.MeasureError(f"bands {lower} and {upper} have the same centre")
    overlaps = [(table[lower, high] - table[upper, low]) / spacing
                for (lower, upper), spacing in zip(pairs, spacings)]
    steps = [spacing / centres[lower] for (lower, _), spacing in zip(pairs, spacings)]
    worst = int(np.argmin(overlaps))
    return {
        "band_low_ghz": table[bands[0], low] / 1e9,
        "band_high_ghz": table[bands[-1], high] / 1e9,
        "overlap_steps": min(overlaps),
        "overlap_worst_band": pairs[worst][0],
        "step_min_pct": 100 * min(steps),
        "step_max_pct": 100 * max(steps),
        "span_min_steps": min(spans[band] / spacing for (band, _), spacing in zip(pairs, spacings)),
    }


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def measure_envelope(time, value):
    """Peak of |value| in every half cycle, between zero crossings, with its time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.size != value.size or not np.all(np.isfinite(value)):
        raise measure.MeasureError("waveform is too short or does not match its time")
    sign = np.signbit(value)
    edges = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} zero crossings, no envelope")
    times, peaks = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        index = first + int(np.argmax(np.abs(value[first:last])))
        times.append(time[index])
        peaks.append(abs(value[index]))
    return np.array(times), np.array(peaks)


def start_figures(time, value, settled_from, kick_time=0.0, share=0.9, least_gain=10.0):
    """Start time to share of the settled amplitude, with the settled amplitude and kick.

    The kick is the value at kick_time, the end of the kick. The settled
    amplitude is the mean envelope from settled_from on, and the start time is
    the first envelope peak at or above share of it. A run whose amplitude has
    not risen least_gain times above its kick, or whose envelope still drifts,
    has not started.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.size != value.size:
        raise measure.MeasureError("waveform is too short or does not match its time")
    if not time[0] <= kick_time < settled_from < time[-1]:
        raise measure.MeasureError(f"kick at {kick_time:g} s and settling from {settled_from:g} s "
                                   f"do not fit a run of {time[-1]:g} s")
    kick = abs(float(np.interp(kick_time, time, value)))
    if not kick > 0:
        raise measure.MeasureError("no kick at the start of the run")
    after = time >= kick_time
    times, peaks = measure_envelope(time[after], value[after])
    late = peaks[times >= settled_from]
    if len(late) < 8:
        raise measure.MeasureError(f"{len(late)} envelope peaks after {settled_from:g} s")
    settled = float(np.mean(late))
    if settled < least_gain * kick:
        raise measure.MeasureError(f"amplitude {settled:.3g} V after a {kick:.3g} V kick, no start")
    half = len(late) // 2
    if abs(np.mean(late[half:]) - np.mean(late[:half])) > 0.02 * settled:
        raise measure.MeasureError("the envelope is still moving in the settled window")
    reached = np.nonzero(peaks >= share * settled)[0]
    return {"start_ns": float(times[reached[0]]) * 1e9, "amplitude_v": settled, "kick_v": kick}


def start_run(setup, band, trim, vctrl, stop=30e-9, settled_from=20e-9, kick=START_KICK):
    """I tank after a differential kick of kick volts at the operating point.

    A first run of 0.1 ns measures the kick that the nominal charge gives at
    this corner, and the charge of the start-up run is scaled to match.
    """
    reading = KICK_WIDTH + 1e-12
    deck = oscillator_deck(setup, "kick calibration", band, trim, vctrl, 0.1e-9, kick=kick, saved=("v(ip)", "v(in)"))
    wave, cpu = run_deck(setup, deck, "kick", 0.1e-9)
    measured = float(np.interp(reading, wave["time"], wave["v(ip)"] - wave["v(in)"]))
    if not 0.5 * kick < measured < 2 * kick:
        raise measure.MeasureError(f"a nominal {kick:g} V kick measured {measured:g} V")

    deck = oscillator_deck(setup, f"start-up from a {kick * 1e3:g} mV kick", band, trim, vctrl, stop,
                           kick=kick * kick / measured, saved=TANK, supply_current=True)
    wave, seconds = run_deck(setup, deck, "start", stop)
    i_diff = wave["v(ip)"] - wave["v(in)"]
    figures = start_figures(wave["time"], i_diff, settled_from, kick_time=reading)
    figures["core_ma"] = 1e3 * measure.average(wave["time"], wave["i(vcore)"], settled_from, stop)
    figures["core_op_ma"] = 1e3 * float(wave["i(vcore)"][0])
    figures["frequency_ghz"] = measure.frequency(wave["time"], i_diff, 0.0, settled_from, stop) / 1e9
    return figures, cpu + seconds


# ------------------------------------------------------------------------------
# Quadrature order
# ------------------------------------------------------------------------------

def injection(sense, frequency, amplitude=12e-3, rise=0.5e-9, hold=4e-9, fade=1e-9):
    """Bench currents that force I and Q into one order, then fade out.

    sense +1 forces Q to lag I (the design order), -1 forces it to lead.
    """
    envelope = (f"(time < {rise:g} ? time / {rise:g} : (time < {hold:g} ? 1 : "
                f"(time < {hold + fade:g} ? ({hold + fade:g} - time) / {fade:g} : 0)))")
    angle = f"2 * pi * {frequency:.6e} * time"
    return (f"bforce_i in ip i = {amplitude:g} * {envelope} * cos({angle})\n"
            f"bforce_q qn qp i = {sense} * {amplitude:g} * {envelope} * sin({angle})\n")


def clock_delay(wave, start, stop):
    """Delay of the Q clock after the I clock at the buffer outputs, in degrees."""
    clock_i = wave["v(clk_ip)"] - wave["v(clk_in)"]
    clock_q = wave["v(clk_qp)"] - wave["v(clk_qn)"]
    return measure.delay_degrees(wave["time"], clock_i, clock_q, 0.0, start, stop)


def forced_order(setup, band, trim, vctrl, sense=-1, after=20e-9, window=2e-9, hold=4e-9, fade=1e-9):
    """Delay of Q after I while forced into one order, and after the force is released."""
    release = hold + fade
    stop = release + after
    deck = oscillator_deck(setup, f"quadrature order forced {sense:+d}", band, trim, vctrl, stop,
                           kick=BAND_KICK, extra=injection(sense, 6.4e9, hold=hold, fade=fade), saved=CLOCKS)
    wave, cpu = run_deck(setup, deck, f"order_{'lag' if sense > 0 else 'lead'}", stop)
    forced = clock_delay(wave, hold - window, hold)
    released = clock_delay(wave, stop - window, stop)
    return {"forced_deg": forced, "released_deg": released}, cpu


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def trim_point(setup, band, code, vctrl, settle=8e-9, measure_time=4e-9):
    """Delay of Q after I at the tanks at one trim code."""
    stop = settle + measure_time
    deck = oscillator_deck(setup, f"trim code {code}", band, code, vctrl, stop, kick=BAND_KICK, saved=TANK)
    wave, cpu = run_deck(setup, deck, f"trim{code:02d}", stop)
    i_diff = wave["v(ip)"] - wave["v(in)"]
    q_diff = wave["v(qp)"] - wave["v(qn)"]
    return measure.delay_degrees(wave["time"], i_diff, q_diff, 0.0, settle, stop), cpu
