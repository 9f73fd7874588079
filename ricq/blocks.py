# ==============================================================================
# ricq/blocks.py    block measurements that the model takes
# ==============================================================================

import math
import os
import re

import numpy as np
from scipy.optimize import least_squares

from ricq import measure, pfd_measure
from ricq.measure import MeasureError
from ricq.spice import SimulationError, transient

REFERENCES_HZ = (196e6, 200e6, 204e6)
DIVISION = 32
WINDOW_MARGIN = 0.30
MID_TRIM = 16
SERIALIZER_LOAD = "cap_cmim w=6.3u l=6.3u"

# Oscillator runs start from a large differential state in quadrature, so
# the tank is near its amplitude after 2.5 ns. Large starts can stop ngspice
# with "timestep too small" within 100 ps (0.6 V differential at tt on band
# 15, 0.6 and 0.4 V at ff on band 8), so a run that fails is repeated from
# the next smaller state. The frequency after 2.5 ns moves by about 1 MHz
# with the start state.
OSCILLATOR_STARTS = tuple(f"v(ip)={0.6 + half:g} v(in)={0.6 - half:g} v(qp)=0.6 v(qn)=0.6"
                          for half in (0.3, 0.2, 0.1, 0.05))
OSCILLATOR_STEP = 3.1e-12
SETTLE = 2.5e-9
MEASURE = 1.5e-9
BIT_BANDS = (0, 1, 2, 4, 8, 15)

# Charge kicks for the impulse sensitivity: 10 fC triangles of 12 ps between
# ip and in, about 1 % of the tank's charge swing, with alternating sign.
# Each kick falls 1/16 of a cycle later in the cycle than the last, so that
# 20 kicks still cover a whole cycle when the tank runs 10 MHz off the
# planned frequency.
KICK_CHARGE = 10e-15
KICK_WIDTH = 12e-12
KICKS = 20
KICK_SPACING_CYCLES = 8
KICK_STEP = 1 / 16
KICK_RECOVERY = 0.6e-9
DRIFT_DEGREE = 4
BIAS_POINTS = 12
FORCED = ("ip", "in", "qp", "qn")
HELD = ("xcore.sa1", "xcore.sa2", "xcore.sb1", "xcore.sb2")
NOISE_SWEEP = "dec 10 1e3 2e10"

CONVERTER_SOURCE_OHMS = 150

# Detector and pump
PERIOD = 5e-9
FIRST = 1e-9
LEAD_CYCLES = 3
PUMP_OFFSETS = (-20e-12, 20e-12)
CYCLES_PER_OFFSET = 2
RAMP = 62e-12
CLOCK_LEAD = 26e-12
CLOCK_RAMP = 80e-12
OFFSET_TOLERANCE = 100e-12

# Divider
DIVIDER_SETTLE = 6e-9
DIVIDER_STOP = 17.5e-9


class BlockError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Oscillator decks
# ------------------------------------------------------------------------------

def code_lines(band, trim, vdd):
    lines = [f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4)]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd if trim >> bit & 1 else 0}" for bit in range(5)]
    return "\n".join(lines)


def oscillator_circuit(setup, band, vctrl, temperature=None, coils=True):
    """Cores, coils and bias with both buffers and their loads, vctrl held."""
    vdd = setup.vdd
    loads = "\n".join(f"xser_{name} {name} 0 {SERIALIZER_LOAD}" for name in ("clk_ip", "clk_in", "clk_qp", "clk_qn"))
    return f"""{setup.includes(parents=())}
{'' if temperature is None else f'.temp {temperature}'}
vsup  vdd      0 {vdd}
vcore vdd_core 0 {vdd}
ven   en       0 {vdd}
vctrl vctrl    0 {vctrl:.6f}
{code_lines(band, MID_TRIM, vdd)}
xbias   vdd 0 en ibias_cp vbn_cml vvar vmid ricq_bias
xibload ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=20u l=1u ng=2

xcore  vdd_core 0 vctrl vvar band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ ip in qp qn ricq_qvco_core
{'xcoila ip in ricq_coil' if coils else ''}
{'xcoilb qp qn ricq_coil' if coils else ''}

xbufi  vdd 0 en vbn_cml ip in clk_ip clk_in ricq_buf
xbufq  vdd 0 en vbn_cml qp qn clk_qp clk_qn ricq_buf
xdiv1  vdd 0 en vbn_cml clk_ip clk_in d1_p d1_n ricq_div2_cml
xdummy vdd 0 en vbn_cml clk_qp clk_qn dummy_p dummy_n ricq_div2_cml
xiqdet vdd 0 en vbn_cml 0 clk_ip clk_in clk_qp clk_qn det_p det_n ricq_iqdet
{loads}
"""


def oscillator_deck(setup, band, vctrl, stop, name, temperature=None, kicks="", start=OSCILLATOR_STARTS[0]):
    saved = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "i(vcore)", "v(vmid)", "v(vvar)"]
    if kicks:
        saved += [f"v({node})" for node in HELD]
    deck = f"* oscillator, band {band}, vctrl {vctrl:.4f} V\n" + oscillator_circuit(setup, band, vctrl, temperature)
    deck += kicks + f".ic {start}\n"
    step = f"{OSCILLATOR_STEP:.4g}"
    return deck + transient(step, stop, step, saved, name)


def run_started(setup, make_deck, name):
    """Run an oscillator deck from each start state in turn until one runs; returns CPU s of all tries."""
    before = os.times()
    for number, start in enumerate(OSCILLATOR_STARTS):
        try:
            setup.run(make_deck(start), name)
            break
        except SimulationError:
            if number == len(OSCILLATOR_STARTS) - 1:
                raise
            print(f"{name}: ngspice stopped, repeated from {OSCILLATOR_STARTS[number + 1]}")
    after = os.times()
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def oscillator_frequency(setup, band, vctrl, temperature=None, label=""):
    """Frequency of the I tank with vctrl held; returns (Hz, wave, CPU s)."""
    name = f"osc{label}_b{band:02d}_{vctrl:.3f}"
    stop = SETTLE + MEASURE
    cpu = run_started(setup, lambda start: oscillator_deck(setup, band, vctrl, stop, name, temperature,
                                                           start=start), name)
    wave = measure.load_wrdata(setup.folder / f"{name}.txt")
    differential = wave["v(ip)"] - wave["v(in)"]
    amplitude = np.ptp(differential[wave["time"] > SETTLE]) / 2
    if amplitude < 0.1:
        raise BlockError(f"band {band} at vctrl {vctrl:.3f} V: the oscillator swings {amplitude * 1e3:.1f} mV, "
                         f"it has not started")
    return measure.frequency(wave["time"], differential, 0.0, SETTLE, stop), wave, cpu


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def bank_fit(frequencies):
    """1/f^2 = a + sum of b_k over the set bits, from {band: Hz} at one vctrl.

    The bank adds capacitance bit by bit, so 1/f^2 is linear in the bits.
    Returns the 16 fitted frequencies and the worst relative misfit.
    """
    bands = sorted(frequencies)
    if len(bands) < 6:
        raise BlockError(f"{len(bands)} bands measured, six needed for the bank fit")
    matrix = np.array([[1.0] + [band >> bit & 1 for bit in range(4)] for band in bands])
    values = np.array([frequencies[band] ** -2.0 for band in bands])
    if not np.all(np.isfinite(values)):
        raise BlockError("a band frequency is not finite")
    if np.linalg.matrix_rank(matrix) < 5:
        raise BlockError(f"bands {bands} do not set every bit on its own")
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    fitted = np.array([(coefficients[0] + sum(coefficients[bit + 1] for bit in range(4) if band >> bit & 1)) ** -0.5
                       for band in range(16)])
    misfit = max(abs(fitted[band] / frequencies[band] - 1) for band in bands)
    return fitted, misfit


def band_search(middle_hz, target_hz):
    """Band that the sequencer's binary search picks at vmid: the nearer of its last two codes."""
    if len(middle_hz) != 16:
        raise BlockError(f"{len(middle_hz)} bands, 16 expected")
    lower, upper = 0, 15
    while upper - lower > 1:
        band = (lower + upper) // 2
        if middle_hz[band] < target_hz:
            lower = band
        else:
            upper = band
    return min((lower, upper), key=lambda code: (abs(middle_hz[code] - target_hz), code))


def lock_point(control_v, frequencies_hz, target_hz):
    """vctrl where a band reaches target_hz, and the gain there, from three points."""
    control_v = np.asarray(control_v, dtype=float)
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if control_v.size != 3 or frequencies_hz.size != 3 or not np.all(np.diff(control_v) > 0):
        raise BlockError("three rising control points are needed")
    if not np.all(np.diff(frequencies_hz) > 0):
        raise BlockError(f"the band does not tune upwards: {frequencies_hz}")
    if not frequencies_hz[0] <= target_hz <= frequencies_hz[-1]:
        raise BlockError(f"{target_hz / 1e9:.4f} GHz is outside the band's "
                         f"{frequencies_hz[0] / 1e9:.4f} to {frequencies_hz[-1] / 1e9:.4f} GHz")
    fit = np.polyfit(control_v, frequencies_hz, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target_hz]))
             if abs(root.imag) < 1e-9 and control_v[0] - 1e-9 <= root.real <= control_v[-1] + 1e-9]
    if len(roots) != 1:
        raise BlockError(f"no single control voltage for {target_hz / 1e9:.4f} GHz")
    gain = float(np.polyval(np.polyder(fit), roots[0]))
    if gain <= 0:
        raise BlockError(f"the gain at {roots[0]:.3f} V is not positive")
    return float(roots[0]), gain


def full_table(middle_fit, measured, control_v):
    """Every band at the three control points.

    Measured points stand as they are. Other bands take the bank fit at vmid
    and the mean shift of 1/f^2 with vctrl over the measured bands.
    """
    shifts = []
    for index in (0, 2):
        changes = [measured[band, control_v[index]] ** -2.0 - measured[band, control_v[1]] ** -2.0
                   for band in range(16) if (band, control_v[index]) in measured and (band, control_v[1]) in measured]
        if not changes:
            raise BlockError("no band is measured at both ends of the control window")
        shifts.append(float(np.mean(changes)))
    table = []
    for band in range(16):
        middle = measured.get((band, control_v[1]), middle_fit[band])
        row = [middle ** -2.0 + shifts[0], middle ** -2.0, middle ** -2.0 + shifts[1]]
        row = [measured.get((band, vctrl), value ** -0.5) for vctrl, value in zip(control_v, row)]
        table.append([float(value) for value in row])
    return table


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def kick_times(start, period, count=KICKS, spacing=KICK_SPACING_CYCLES, step=KICK_STEP):
    """Kick centres that step through the cycle by step of a period."""
    return [start + k * (spacing + step) * period for k in range(count)]


def kick_charges(count=KICKS, charge=KICK_CHARGE):
    return [charge if k % 2 == 0 else -charge for k in range(count)]


def kick_source(times, charges):
    """Current into ip and out of in: a triangle of KICK_WIDTH carrying each signed charge."""
    points = ["0 0"]
    for centre, charge in zip(times, charges):
        peak = 2 * charge / KICK_WIDTH
        points += [f"{centre - KICK_WIDTH / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + KICK_WIDTH / 2:.6e} 0"]
    body = "\n".join(f"+ {point}" for point in points)
    size = max(abs(charge) for charge in charges)
    return f"* kicks of {size * 1e15:g} fC, alternating, into ip and out of in\nikick in ip pwl(\n{body}\n+ )\n"


def kick_responses(crossings, kicks, charges, recovery=KICK_RECOVERY, degree=DRIFT_DEGREE):
    """Phase of each kick in the cycle and the phase shift it leaves, per coulomb.

    The tank frequency still drifts by about 1 MHz/ns after its start, which
    two straight lines around each kick would read as a phase step. All
    rising crossings from one recovery time before the first kick on, less
    those within the recovery after a kick, are therefore fitted at once
    with a polynomial in the cycle count for the drift plus one time step for
    each kick. Kicks of alternating sign keep those steps apart from the
    drift. A positive shift is a phase advance.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(charges) != len(kicks) or len(kicks) == 0:
        raise BlockError("every kick needs its charge")
    # the start-up's faster drift before the first kick is left out
    earliest = kicks[0] - recovery
    used = crossings[crossings > earliest]
    index = np.arange(len(used), dtype=float)
    passed = np.searchsorted(kicks, used)
    recovering = np.array([passed_k > 0 and moment - kicks[passed_k - 1] < recovery
                           for moment, passed_k in zip(used, passed)])
    for number in range(len(kicks)):
        before = np.count_nonzero((passed == number) & ~recovering)
        after = np.count_nonzero((passed == number + 1) & ~recovering)
        if before < 2 or after < 2:
            raise BlockError(f"too few crossings around the kick at {kicks[number]:g} s")
    keep = ~recovering
    scale = max(index[-1], 1.0)
    columns = [(index[keep] / scale) ** power for power in range(degree + 1)]
    columns += [(passed[keep] > number).astype(float) for number in range(len(kicks))]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, used[keep], rcond=None)
    drift = np.polynomial.Polynomial(solution[:degree + 1])
    steps = solution[degree + 1:]
    phases, responses = [], []
    for number, kick in enumerate(kicks):
        shifted = np.cumsum(np.concatenate(([0.0], steps)))[number]
        # cycle count where the fitted crossings reach the kick
        guess = np.interp(kick, used, index)
        for _ in range(20):
            value = drift(guess / scale) + shifted - kick
            slope = drift.deriv()(guess / scale) / scale
            guess -= value / slope
        period = drift.deriv()(guess / scale) / scale
        phases.append(guess % 1.0)
        responses.append(-2 * math.pi * steps[number] / period / charges[number])
    return np.array(phases), np.array(responses)


def bias_points(wave, start, count=BIAS_POINTS):
    """Node voltages at count phases of the I cycle that begins at the first rising crossing after start."""
    time = wave["time"]
    differential = wave["v(ip)"] - wave["v(in)"]
    edges = measure.crossings(time, differential, 0.0)
    edges = edges[edges > start]
    if len(edges) < 2:
        raise BlockError(f"no whole cycle after {start:g} s")
    moments = edges[0] + (edges[1] - edges[0]) * np.arange(count) / count
    nodes = list(FORCED) + list(HELD)
    return np.arange(count) / count, [{node: float(np.interp(moment, time, wave[f"v({node})"])) for node in nodes}
                                      for moment in moments]


def noise_deck(setup, band, vctrl, points, name, coils=True):
    """Differential noise current into the I tank at each frozen bias point.

    The tank nodes are held by sources, whose currents are the noise. The
    coupling nodes are held through 1 H, which fixes their bias and leaves
    them free at every offset that matters.
    """
    forced = "\n".join(f"vf_{node} {node} 0 dc {points[0][node]:.6f}" for node in FORCED)
    held = "\n".join(f"vh_{node.split('.')[-1]} h_{node.split('.')[-1]} 0 dc {points[0][node]:.6f}\n"
                     f"lh_{node.split('.')[-1]} h_{node.split('.')[-1]} {node} 1" for node in HELD)
    control = []
    for number, point in enumerate(points):
        for node in FORCED:
            control.append(f"alter vf_{node} dc = {point[node]:.6f}")
        for node in HELD:
            control.append(f"alter vh_{node.split('.')[-1]} dc = {point[node]:.6f}")
        control.append(f"noise v(noise_p, noise_n) vnoise {NOISE_SWEEP}")
        control.append(f"wrdata {name}_{number:02d}.txt noise{2 * number + 1}.onoise_spectrum")
    body = "\n".join(control)
    return f"""* oscillator noise at frozen bias points
{oscillator_circuit(setup, band, vctrl, coils=coils)}
{forced}
{held}
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k
hnoise_p noise_p 0 vf_ip 0.5
hnoise_n noise_n 0 vf_in 0.5
.control
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def noise_spectrum(path):
    wave = measure.load_wrdata(path)
    names = list(wave)
    if len(names) != 2:
        raise BlockError(f"{path}: {len(names)} columns, frequency and spectrum expected")
    frequency, density = wave[names[0]], wave[names[1]]
    if np.any(frequency <= 0) or np.any(density < 0):
        raise BlockError(f"{path}: frequencies or densities are not positive")
    return frequency, density ** 2


def edge_spectra(path):
    """Frequency, input-referred density and gain squared of a block's noise run."""
    wave = measure.load_wrdata(path)
    names = list(wave)
    if len(names) != 3:
        raise BlockError(f"{path}: {len(names)} columns, frequency, output and input noise expected")
    frequency, output, referred = (wave[name] for name in names)
    if np.any(frequency <= 0) or np.any(output <= 0) or np.any(referred <= 0):
        raise BlockError(f"{path}: frequencies or densities are not positive")
    return frequency, referred ** 2, (output / referred) ** 2


# ------------------------------------------------------------------------------
# Pump and filter
# ------------------------------------------------------------------------------

def pump_lines(setup, up, dn, vctrl_node="vctrl"):
    """Bias and pump as in ricq_top; up and dn are 0/1 levels or PWL sources."""
    vdd = setup.vdd

    def level(state, inverted):
        return f"{vdd if bool(state) != inverted else 0}"

    lines = f"""vbias vdd_bias 0 {vdd}
vpump vdd_pump 0 {vdd}
ven   en 0 {vdd}
vpre  preset 0 0
xbias vdd_bias 0 en ibias vbn_cml vvar vmid ricq_bias
xcp   vdd_pump 0 ibias up up_b dn dn_b preset vmid {vctrl_node} ricq_cp
"""
    if not isinstance(up, str):
        lines += (f"vup up 0 {level(up, False)}\nvupb up_b 0 {level(up, True)}\n"
                  f"vdn dn 0 {level(dn, False)}\nvdnb dn_b 0 {level(dn, True)}\n")
    return lines


def pump_static_deck(setup, low, high, step=0.01):
    """Current into a held vctrl with the pump idle, UP on and DN on."""
    deck = "* pump currents across the control window\n" + setup.includes() + pump_lines(setup, 0, 0)
    vdd = setup.vdd
    return deck + f"""vhold vctrl 0 {low}
.control
set wr_singlescale
set wr_vecnames
dc vhold {low} {high} {step}
wrdata pump_idle.txt i(vhold)
alter vup dc={vdd}
alter vupb dc=0
dc vhold {low} {high} {step}
wrdata pump_up.txt i(vhold)
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
dc vhold {low} {high} {step}
wrdata pump_dn.txt i(vhold)
.endc
.end
"""


def bias_op_deck(setup):
    """vmid and vvar of the bias block with the pump as its load, at two held vctrl."""
    return "* bias operating point\n" + setup.includes() + pump_lines(setup, 0, 0) + """vhold vctrl 0 0.6
.control
set wr_singlescale
set wr_vecnames
dc vhold 0.5 0.7 0.2
wrdata bias_op.txt v(vmid) v(vvar)
.endc
.end
"""


def bias_vmid(path):
    vmid = measure.load_wrdata(path)["v(vmid)"]
    if np.ptp(vmid) > 1e-3:
        raise BlockError(f"vmid moves by {np.ptp(vmid) * 1e3:.1f} mV with vctrl")
    return float(np.mean(vmid))


def pump_currents(folder, vctrl):
    """UP and DN currents (A, both positive) at vctrl from the static sweeps."""
    waves = [measure.load_wrdata(folder / f"pump_{state}.txt") for state in ("idle", "up", "dn")]
    scale = [wave[next(iter(wave))] for wave in waves]
    if not all(len(axis) == len(scale[0]) and np.allclose(axis, scale[0]) for axis in scale):
        raise BlockError("the pump sweeps do not share their points")
    if not scale[0][0] <= vctrl <= scale[0][-1]:
        raise BlockError(f"vctrl {vctrl:.3f} V is outside the pump sweep")
    idle, up, dn = (np.interp(vctrl, scale[0], wave["i(vhold)"]) for wave in waves)
    source, sink = up - idle, idle - dn
    if source <= 0 or sink <= 0:
        raise BlockError(f"UP gives {source * 1e6:.1f} uA and DN {sink * 1e6:.1f} uA at {vctrl:.3f} V")
    return float(source), float(sink)


def pump_noise_deck(setup, vctrl, name):
    """Noise current into a held vctrl with UP and DN both on, as during the reset overlap."""
    return ("* pump noise with both sources on\n" + setup.includes() + pump_lines(setup, 1, 1) + f"""vhold vctrl 0 dc {vctrl:.6f}
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k
hnoise noise_out 0 vhold 1
.control
set wr_singlescale
set wr_vecnames
noise v(noise_out) vnoise {NOISE_SWEEP}
wrdata {name}.txt noise1.onoise_spectrum
.endc
.end
""")


def filter_deck(setup):
    return "* loop filter admittance\n" + setup.includes() + """vac fin 0 dc 0 ac 1
xlf fin 0 ricq_lf
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 1g
wrdata filter.txt real(i(vac)) imag(i(vac))
.endc
.end
"""


def filter_values(wave, source="vac"):
    """R, C1 and C2 of the filter from its admittance, read through source."""
    frequency = wave[next(iter(wave))]
    omega = 2 * np.pi * frequency
    admittance = -(wave[f"real(i({source}))"] + 1j * wave[f"imag(i({source}))"])

    def residual(values):
        r, c1, c2 = values[0] * 1e4, values[1] * 1e-11, values[2] * 1e-12
        model = 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    fit = least_squares(residual, [1.0, 5.0, 1.0])
    if not fit.success or np.max(np.abs(fit.fun)) > 1e-2:
        raise BlockError("the filter admittance does not fit R + C1 in parallel with C2")
    return {"r_ohm": fit.x[0] * 1e4, "c1_f": fit.x[1] * 1e-11, "c2_f": fit.x[2] * 1e-12}


# ------------------------------------------------------------------------------
# Detector and pump at lock
# ------------------------------------------------------------------------------

def clock_points(rises, high, vdd, ramp=RAMP):
    points = [(0.0, 0.0)]
    for rise in rises:
        for corner, level in ((rise - ramp / 2, 0.0), (rise + ramp / 2, vdd),
                              (rise + high - ramp / 2, vdd), (rise + high + ramp / 2, 0.0)):
            points.append((corner, level))
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def pump_plan():
    plan = [0.0] * LEAD_CYCLES
    for offset in PUMP_OFFSETS:
        plan += [offset] * CYCLES_PER_OFFSET
    return plan


def detector_deck(setup, vctrl, name):
    """Reference buffer, PFD and pump into the filter, fb from the last TSPC stage.

    The feedback offset steps through the plan, and the filter starts at vctrl.
    """
    plan = pump_plan()
    rises = [FIRST + number * PERIOD for number in range(len(plan) + 1)]
    clock = []
    for rise, offset in zip(rises, plan + [0.0]):
        clock += [rise + offset - CLOCK_LEAD, rise + offset - CLOCK_LEAD + PERIOD / 2]
    stop = rises[len(plan)] - 1e-9
    vdd = setup.vdd
    deck = f"* detector and pump at lock, vctrl {vctrl:.4f} V\n" + setup.includes() + f"""vbuf vdd_buf 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vdiv vdd_div 0 {vdd}
vref src_ref 0 pwl({clock_points(rises, PERIOD / 2, vdd)})
rref src_ref ref_in 50
xrefbuf vdd_buf 0 en ref_in ref ricq_refbuf
vck src_ck 0 pwl({clock_points(clock, PERIOD / 4, vdd, CLOCK_RAMP)})
rck src_ck ck 50
xdiv5 vdd_div 0 en ck fb ricq_div2_tspc
xpfd vdd_pfd 0 ref fb up up_b dn dn_b ricq_pfd
{pump_lines(setup, 'pfd', 'pfd', 'pump_out')}
vsense pump_out vctrl 0
xlf vctrl 0 ricq_lf
.ic v(fb)=0 v(vctrl)={vctrl:.6f} v(xlf.zero)={vctrl:.6f}
"""
    return deck + transient("1p", stop, "1p", ["v(ref_in)", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "i(vsense)"],
                            name), rises


def detector_figures(wave, rises, vdd):
    """Charge per second of offset, balance offset, pump current at the balance and pulse widths.

    The pump current of the last cycle at each offset is interpolated to the
    offset where no net charge flows, which is the cycle at lock. The current
    is taken rather than vctrl, which still carries the filter's memory of
    the earlier offsets.
    """
    time = wave["time"]
    level = vdd / 2
    reference = measure.crossings(time, wave["v(ref)"], level)
    feedback = measure.crossings(time, wave["v(fb)"], level)
    plan = pump_plan()
    chosen = [LEAD_CYCLES + (index + 1) * CYCLES_PER_OFFSET - 1 for index in range(len(PUMP_OFFSETS))]
    offsets, charges, starts = [], [], []
    for cycle in chosen:
        near = reference[np.abs(reference - rises[cycle]) < PERIOD / 4]
        if len(near) != 1:
            raise BlockError(f"{len(near)} reference edges near {rises[cycle]:g} s")
        offset = measure.edge_offsets(near, feedback)[0]
        if abs(offset - plan[cycle]) > OFFSET_TOLERANCE:
            raise BlockError(f"fb arrives {offset * 1e12:.1f} ps after ref, {plan[cycle] * 1e12:.0f} ps planned")
        start = near[0] - 1.2e-9
        offsets.append(offset)
        starts.append(start)
        charges.append(measure.integral(time, wave["i(vsense)"], start, start + PERIOD))
    slope = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    if slope <= 0:
        raise BlockError(f"the net charge falls as fb comes later ({slope * 1e6:.1f} uA)")
    balance = offsets[0] - charges[0] / slope
    share = (balance - offsets[0]) / (offsets[1] - offsets[0])
    grid = np.linspace(0.0, PERIOD, 20001)
    shapes = [np.interp(start + grid, time, wave["i(vsense)"]) for start in starts]
    current = shapes[0] + share * (shapes[1] - shapes[0])
    lead = rises[LEAD_CYCLES - 1]
    up = pfd_measure.pulse_width(time, wave["v(up)"], level, lead - 0.5e-9, lead + 1e-9)
    dn = pfd_measure.pulse_width(time, wave["v(dn)"], level, lead - 0.5e-9, lead + 1e-9)
    edges = pfd_measure.transitions(time, wave["v(ref_in)"], 0.4 * vdd, 0.6 * vdd, rises[1], rises[-2])
    return {
        "charge_a": float(slope),
        "balance_s": float(balance),
        "lock_time": grid,
        "lock_current_a": current,
        "overlap_s": float((up + dn) / 2),
        "ref_in_slew_v_per_s": float(0.2 * vdd / np.median(edges["rise"])),
    }


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

# Each stage and the input crossing that moves its output: a CML stage
# toggles as ck_n rises, a TSPC stage as ck rises, and the converter follows
# its input.
STAGES = (
    ("div1", "in", "xdivider.d1", "fall"),
    ("div2", "xdivider.d1", "xdivider.d2", "fall"),
    ("div3", "xdivider.d2", "xdivider.d3", "fall"),
    ("conv", "xdivider.d3", "xdivider.ck800", "follow"),
    ("tspc1", "xdivider.ck800", "xdivider.ck400", "rise"),
    ("tspc2", "xdivider.ck400", "fb", "rise"),
)


def divider_deck(setup, frequency, name):
    """The divider fed with CML levels through 150 Ohm from the bias block, fb into a PFD."""
    period = 1.0 / frequency
    edge = period / 5
    high = period / 2 - edge
    return (f"* divider at {frequency / 1e9:.4f} GHz\n" + setup.includes(parents=("ricq_divider",)) + f"""vdd vdd 0 {setup.vdd}
ven en 0 {setup.vdd}
xbias vdd 0 en ibias vbn_cml vvar vmid ricq_bias
xibload ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
vclock_p clock_p 0 pulse(0.8 1.2 0 {edge:.4g} {edge:.4g} {high:.4g} {period:.6g})
vclock_n clock_n 0 pulse(1.2 0.8 0 {edge:.4g} {edge:.4g} {high:.4g} {period:.6g})
rsource_p clock_p in_p 150
rsource_n clock_n in_n 150
xdivider vdd 0 en vbn_cml in_p in_n fb ricq_divider
vrefhold ref 0 0
xpfd vdd 0 ref fb up up_b dn dn_b ricq_pfd
""" + transient("1p", DIVIDER_STOP, f"{OSCILLATOR_STEP:.4g}",
                ["v(in_p)", "v(in_n)", "v(xdivider.d1_p)", "v(xdivider.d1_n)", "v(xdivider.d2_p)",
                 "v(xdivider.d2_n)", "v(xdivider.d3_p)", "v(xdivider.d3_n)", "v(xdivider.ck800)",
                 "v(xdivider.ck400)", "v(fb)"], name))


def stage_signal(wave, node, vdd):
    if f"v({node}_p)" in wave:
        return wave[f"v({node}_p)"] - wave[f"v({node}_n)"], 0.0
    return wave[f"v({node})"], vdd / 2


def stage_delay(time, clock, clock_level, output, output_level, edge, start, period):
    """Median delay from the triggering clock crossing to each output crossing after start."""
    delays = []
    for polarity in ("rise", "fall"):
        trigger = polarity if edge == "follow" else edge
        clock_edges = measure.crossings(time, clock, clock_level, trigger)
        outputs = measure.crossings(time, output, output_level, polarity)
        outputs = outputs[outputs > start]
        if len(outputs) < 1:
            raise BlockError(f"no {polarity} output crossing after {start:g} s")
        for moment in outputs:
            before = clock_edges[clock_edges < moment]
            if len(before) == 0:
                raise BlockError(f"no clock edge before the output crossing at {moment:g} s")
            delays.append(moment - before[-1])
    delays = np.array(delays)
    if np.ptp(delays) > 0.25 * period:
        raise BlockError(f"stage delays spread over {np.ptp(delays) * 1e12:.1f} ps")
    return float(np.median(delays))


def divider_delays(wave, vdd, frequency):
    time = wave["time"]
    delays = {}
    period = 1.0 / frequency
    for name, source, target, edge in STAGES:
        clock, clock_level = stage_signal(wave, source, vdd)
        output, output_level = stage_signal(wave, target, vdd)
        delays[name] = stage_delay(time, clock, clock_level, output, output_level, edge, DIVIDER_SETTLE, period)
        period *= 2
    edges = measure.window(measure.crossings(time, wave["v(fb)"], vdd / 2), DIVIDER_SETTLE, DIVIDER_STOP)
    input_edges = measure.crossings(time, wave["v(in_p)"] - wave["v(in_n)"], 0.0)
    counts = [np.count_nonzero((input_edges > first) & (input_edges <= second))
              for first, second in zip(edges[:-1], edges[1:])]
    if not counts or any(count != DIVISION for count in counts):
        raise BlockError(f"the divider counts {counts} input cycles per fb cycle, not {DIVISION}")
    # the converter amplifies in_n alone, which swings half the differential
    single = (wave["v(xdivider.d3_n)"] - wave["v(xdivider.d3_p)"]) / 2
    crossing = measure.window(measure.crossings(time, single, 0.0), DIVIDER_SETTLE, DIVIDER_STOP)
    if len(crossing) == 0:
        raise BlockError("no converter input edge after the divider settles")
    slope = np.gradient(single, time)
    return delays, float(np.median(np.interp(crossing, time, slope)))


# ------------------------------------------------------------------------------
# Edge noise of the reference buffer and converter
# ------------------------------------------------------------------------------

def refbuf_sweep_deck(setup):
    return "* reference buffer transfer\n" + setup.includes() + f"""vdd vdd 0 {setup.vdd}
ven en 0 {setup.vdd}
vin ref_in 0 0.6
xrefbuf vdd 0 en ref_in ref ricq_refbuf
vfb fb 0 0
xpfd vdd 0 ref fb up up_b dn dn_b ricq_pfd
.control
set wr_singlescale
set wr_vecnames
dc vin 0.3 0.9 0.0005
wrdata refbuf_sweep.txt v(ref)
.endc
.end
"""


def trip_point(wave, level):
    scale = wave[next(iter(wave))]
    output = wave["v(ref)"]
    falls = measure.crossings(scale, output, level, "fall")
    rises = measure.crossings(scale, output, level, "rise")
    found = np.concatenate((falls, rises))
    if len(found) != 1:
        raise BlockError(f"the buffer crosses mid-rail {len(found)} times in its sweep")
    return float(found[0])


def refbuf_noise_deck(setup, trip, name):
    return "* reference buffer noise at its trip point\n" + setup.includes() + f"""vdd vdd 0 {setup.vdd}
ven en 0 {setup.vdd}
vin ref_in 0 dc {trip:.7f} ac 1
xrefbuf vdd 0 en ref_in ref ricq_refbuf
vfb fb 0 0
xpfd vdd 0 ref fb up up_b dn dn_b ricq_pfd
.control
set wr_singlescale
set wr_vecnames
noise v(ref) vin {NOISE_SWEEP}
wrdata {name}.txt noise1.onoise_spectrum noise1.inoise_spectrum
.endc
.end
"""


def converter_circuit(setup):
    """The CML to CMOS converter, self-biased at its trip point, loaded by the next TSPC stage."""
    return f"""vdd vdd 0 {setup.vdd}
ven en 0 {setup.vdd}
xbias vdd 0 en ibias vbn_cml vvar vmid ricq_bias
xibload ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
vin in_common 0 dc 1.0 ac 1
rin_p in_common in_p {CONVERTER_SOURCE_OHMS}
rin_n in_common in_n {CONVERTER_SOURCE_OHMS}
xconv vdd 0 en vbn_cml in_p in_n ck800 ricq_cml2cmos
xtspc vdd 0 en ck800 ck400 ricq_div2_tspc
"""


def converter_noise_deck(setup, name):
    return "* converter noise at its trip point\n" + setup.includes() + converter_circuit(setup) + f""".control
set wr_singlescale
set wr_vecnames
noise v(ck800) vin {NOISE_SWEEP}
wrdata {name}.txt noise1.onoise_spectrum noise1.inoise_spectrum
.endc
.end
"""


# ------------------------------------------------------------------------------
# Cold start from the sequencer's own bench
# ------------------------------------------------------------------------------

COLD_START_NAMES = ("cold_start_us", "drift_margin_run_v", "drift_margin_hold_v")


def printed_figures(text, names=COLD_START_NAMES):
    """Values of 'name = number' lines; every name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w\[\].]*)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise BlockError(f"{match.group(1)} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError(f"{match.group(1)} = {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{match.group(1)} is not finite")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"not printed: {', '.join(missing)}")
    return found


def check_simulation(log, name):
    if "simulation(s) aborted" in log or "Error:" in log and "no simulations run" in log:
        raise SimulationError(f"{name}: ngspice stopped")
