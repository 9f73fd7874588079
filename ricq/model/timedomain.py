# ==============================================================================
# ricq/model/timedomain.py    large-signal loop response, edge by edge
# ==============================================================================

import dataclasses

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Trajectory:
    reference_edges: np.ndarray
    offsets: np.ndarray
    vctrl: np.ndarray


# ------------------------------------------------------------------------------
# State equations
# ------------------------------------------------------------------------------

def check(parameters):
    for name in ("reference_hz", "icp_up_a", "icp_dn_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "pfd_gain"):
        value = getattr(parameters, name)
        if not np.isfinite(value) or value < 0:
            raise ModelError(f"{name} = {value!r} is not a finite, positive figure")
    for name in ("reference_hz", "r_ohm", "c1_f", "c2_f"):
        if getattr(parameters, name) == 0:
            raise ModelError(f"{name} is zero")
    if int(parameters.division) != parameters.division or parameters.division < 1:
        raise ModelError(f"division {parameters.division!r} is not a whole number")
    if not 0 <= parameters.reset_delay_s < 0.5 / parameters.reference_hz:
        raise ModelError(f"reset delay {parameters.reset_delay_s!r} s is not usable")


def system(parameters, feed=None):
    """Matrix of d/dt [vctrl, v(C1), v(feed), u, 1] for unit pump current.

    The state holds vctrl on C2, the voltage of C1 behind R, the control node
    of the oscillator and u, the feedback's excess phase in its own cycles.
    The oscillator follows vctrl, or with feed = (ohm, farad) a capacitor
    hung on vctrl through a resistor, as the varactor channels load it.
    Voltages are taken from the lock point, where u stands still. The last
    column carries the pump current, which is constant between edges.
    """
    r, c1, c2 = parameters.r_ohm, parameters.c1_f, parameters.c2_f
    gain = parameters.kvco_hz_per_v / parameters.division
    matrix = np.zeros((5, 5))

    # R, C1 and C2
    matrix[0, 0] = -1 / (r * c2)
    matrix[0, 1] = 1 / (r * c2)
    matrix[1, 0] = 1 / (r * c1)
    matrix[1, 1] = -1 / (r * c1)

    # Varactor feed, or the oscillator on vctrl itself
    control = 0
    if feed is not None:
        ohm, farad = feed
        if not (ohm > 0 and farad > 0):
            raise ModelError(f"feed {feed!r} is not a resistor and a capacitor")
        matrix[0, 0] -= 1 / (ohm * c2)
        matrix[0, 2] = 1 / (ohm * c2)
        matrix[2, 0] = 1 / (ohm * farad)
        matrix[2, 2] = -1 / (ohm * farad)
        control = 2

    # Phase of the divided oscillator
    matrix[3, control] = gain
    return matrix, control


class Loop:
    def __init__(self, parameters, feed=None):
        check(parameters)
        self.parameters = parameters
        self.matrix, self.control = system(parameters, feed)

    def advance(self, state, current, span):
        if span < 0:
            raise ModelError("time runs backwards")
        matrix = self.matrix.copy()
        matrix[0, 4] = current / self.parameters.c2_f
        return expm(matrix * span) @ state


# ------------------------------------------------------------------------------
# Edge by edge
# ------------------------------------------------------------------------------

def current_offset(parameters):
    """Settled feedback offset that unequal UP and DN currents give with the reset delay."""
    p = parameters
    if p.icp_up_a >= p.icp_dn_a:
        return -p.reset_delay_s * (p.icp_up_a - p.icp_dn_a) / p.icp_dn_a
    return p.reset_delay_s * (p.icp_dn_a - p.icp_up_a) / p.icp_up_a


def response(parameters, phase_error_s, cycles, vctrl_error_v=0.0, frequency_error_hz=None, feed=None):
    """Feedback offset at each reference edge after a start error.

    Reference edges fall at k / reference_hz from k = 0. The start is the
    loop at rest with every filter node at vctrl_error_v from its lock
    value (or at the vctrl for frequency_error_hz), the detector idle, and
    the feedback edge that meets the first reference edge phase_error_s late
    (positive: feedback late). Offsets are the feedback edge nearest each
    reference edge less that edge, as the benches measure them. The
    detector sees feedback edges lock_offset_s earlier than they are
    measured, which carries whatever static offset the currents do not,
    and pfd_gain scales the pump charge for each picosecond of pulse.
    """
    loop = Loop(parameters, feed)
    p = parameters
    period = 1.0 / p.reference_hz
    if frequency_error_hz is not None:
        vctrl_error_v = frequency_error_hz / p.kvco_hz_per_v
    if not (np.isfinite(phase_error_s) and abs(phase_error_s) < 0.5 * period):
        raise ModelError(f"start error {phase_error_s!r} s is not within half a period")
    drift = loop.matrix[3, loop.control] * vctrl_error_v

    # Start half a period early: the oscillator runs freely until then
    time = -0.5 * period
    crossing = phase_error_s - p.lock_offset_s - p.divider_delay_s
    state = np.array([vctrl_error_v, vctrl_error_v, vctrl_error_v,
                      -crossing / period + drift * (time - crossing), 1.0])
    target = 0

    stop = cycles * period + 0.5 * period
    up = dn = False
    reset = None
    pending = []
    reference_index = 0
    reference_edges, feedback_edges, vctrl = [], [], []

    def cycles_done(at_time, at_state):
        return at_time / period + at_state[3] - target

    while time < stop:
        current = p.pfd_gain * ((p.icp_up_a if up else 0.0) - (p.icp_dn_a if dn else 0.0))
        events = [reference_index * period, stop]
        if reset is not None:
            events.append(reset)
        events += pending
        horizon = min(events)

        # Next feedback crossing before the horizon
        ahead = loop.advance(state, current, horizon - time)
        if cycles_done(horizon, ahead) >= 0:
            span = brentq(lambda s: cycles_done(time + s, loop.advance(state, current, s)),
                          0.0, horizon - time, xtol=1e-17)
            state = loop.advance(state, current, span)
            time += span
            pending.append(time + p.divider_delay_s)
            target += 1
            continue
        state, time = ahead, horizon

        # Detector events at the horizon
        if pending and time >= min(pending):
            pending.remove(min(pending))
            feedback_edges.append(time)
            dn = True
        elif reset is not None and time >= reset:
            up = dn = False
            reset = None
            continue
        elif time >= reference_index * period and time < stop:
            reference_edges.append(time)
            vctrl.append(state[0])
            reference_index += 1
            up = True
        else:
            continue
        if up and dn and reset is None:
            reset = time + p.reset_delay_s

    reference_edges = np.array(reference_edges)
    feedback_edges = np.array(feedback_edges)
    if len(feedback_edges) == 0:
        raise ModelError("no feedback edge in the run")
    index = np.clip(np.searchsorted(feedback_edges, reference_edges), 1, len(feedback_edges) - 1)
    before, after = feedback_edges[index - 1], feedback_edges[index]
    nearest = np.where(np.abs(before - reference_edges) <= np.abs(after - reference_edges), before, after)
    offsets = nearest + p.lock_offset_s - reference_edges
    return Trajectory(reference_edges, offsets, np.array(vctrl) + p.vctrl_lock_v)


def step_response(parameters, step_s, cycles, feed=None):
    """Half the difference of the responses to +step and -step from lock."""
    plus = response(parameters, step_s, cycles, feed=feed)
    minus = response(parameters, -step_s, cycles, feed=feed)
    return plus.reference_edges, (plus.offsets - minus.offsets) / 2
