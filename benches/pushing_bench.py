#!/usr/bin/env python3
# ==============================================================================
# benches/pushing_bench.py    supply pushing and its jitter at the corners
# ==============================================================================

import argparse
import concurrent.futures
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import loop  # noqa: E402
from ricq.measure import MeasureError  # noqa: E402
from ricq.model import linear, noise  # noqa: E402
from ricq.model.linear import ModelError  # noqa: E402
from ricq.spice import ROOT, Setup, SimulationError, corners  # noqa: E402

REFERENCE_HZ = 200e6
BAND = 8
SUPPLY_STEP_V = 0.02
SUPPLY_NOISE_RMS_V = 1e-3
SUPPLY_NOISE_BAND_HZ = 100e6
RECORDS = ROOT / "doc" / "results"

# Figures that the loop takes from a model bench record, at the 200 MHz reference
RECORD_NAMES = ("lock_band[200]", "lock_vctrl_v[200]", "kvco_mhz_per_v[200]", "pump_charge_fc_per_ps",
                "node_r_kohm[200]", "node_c1_pf[200]", "node_c2_pf[200]", "feed_kohm[200]", "feed_pf[200]",
                "divider_delay_ps")


class PushingError(ValueError):
    pass


def arguments():
    parser = argparse.ArgumentParser(description="ricq oscillator pushing by vdd and its jitter through the loop")
    parser.add_argument("--corners", nargs="+", help="corners (default: every corner of the limits file)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "pushing"), help="run folder")
    parser.add_argument("--records", default=str(RECORDS), help="folder of the model_CORNER.txt records")
    parser.add_argument("--workers", type=int, default=2)
    return parser.parse_args()


# ------------------------------------------------------------------------------
# Model record and loop
# ------------------------------------------------------------------------------

def record_figures(text, names=RECORD_NAMES):
    """The named 'name = number' lines of a model bench record, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        if line.startswith("#") or " = " not in line:
            continue
        name, value = (part.strip() for part in line.split(" = ", 1))
        if name not in names:
            continue
        if name in found:
            raise PushingError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise PushingError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise PushingError(f"{name} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise PushingError(f"not in the record: {', '.join(missing)}")
    return found


def record_loop(figures):
    """The loop at the 200 MHz reference, as the model bench builds it."""
    return linear.Loop.sampled(figures["pump_charge_fc_per_ps"] * 1e-3, figures["node_r_kohm[200]"] * 1e3,
                               figures["node_c1_pf[200]"] * 1e-12, figures["node_c2_pf[200]"] * 1e-12,
                               figures["kvco_mhz_per_v[200]"] * 1e6, loop.DIVISION, REFERENCE_HZ,
                               figures["divider_delay_ps"] * 1e-12, figures["feed_kohm[200]"] * 1e3,
                               figures["feed_pf[200]"] * 1e-12)


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def pushing_hz_per_v(low_hz, high_hz, step_v):
    """Central difference of the frequency over a supply step of +-step_v."""
    values = (low_hz, high_hz, step_v)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise PushingError(f"pushing needs finite frequencies and step: {values}")
    if step_v <= 0 or low_hz <= 0 or high_hz <= 0:
        raise PushingError(f"pushing needs positive frequencies and a positive step: {values}")
    return (high_hz - low_hz) / (2 * step_v)


def supply_jitter_s(model_loop, pushing, carrier_hz, noise_rms_v=SUPPLY_NOISE_RMS_V,
                    noise_band_hz=SUPPLY_NOISE_BAND_HZ, offsets_hz=noise.OFFSETS_HZ):
    """RMS jitter over the specification's band from white supply noise of noise_rms_v up to noise_band_hz.

    The pushing is taken as flat over the noise band, so the supply noise
    moves the frequency as the filter's noise does, and the loop's error
    transfer shapes it.
    """
    if not (math.isfinite(pushing) and math.isfinite(noise_rms_v) and noise_rms_v >= 0 and noise_band_hz > 0):
        raise PushingError("supply jitter needs a finite pushing and a noise level that is not negative")
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    density = np.where(offsets_hz <= noise_band_hz, pushing ** 2 * noise_rms_v ** 2 / noise_band_hz, 0.0)
    shaped = noise.shaped(model_loop, {"supply": ("frequency", density)}, offsets_hz)["supply"]
    return noise.integrated_jitter_s(offsets_hz, shaped, carrier_hz)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def supply_job(folder, corner, band, vctrl, vdd):
    """Frequency of band at vctrl held, with the whole top level on vdd."""
    setup = Setup(pathlib.Path(folder) / f"{corner}_band{band:02d}_vdd{vdd:.3f}", corner, vdd=vdd)
    frequency, cpu = loop.band_point(setup, band, vctrl)
    return frequency, cpu


def main():
    options = arguments()
    table = corners()
    chosen = options.corners or list(table)
    unknown = [corner for corner in chosen if corner not in table]
    if unknown:
        raise PushingError(f"unknown corners {unknown}")

    plans = {}
    for corner in chosen:
        path = pathlib.Path(options.records) / f"model_{corner}.txt"
        if not path.is_file():
            raise PushingError(f"{path} is missing: run make model CORNER={corner}")
        text = path.read_text()
        figures = record_figures(text)
        bands = sorted({BAND, int(figures["lock_band[200]"])})
        plans[corner] = {"figures": figures, "bands": bands, "source": text.splitlines()[0]}

    jobs = {}
    with concurrent.futures.ProcessPoolExecutor(max(1, options.workers)) as pool:
        for corner, plan in plans.items():
            vdd = float(table[corner]["vdd"])
            vctrl = plan["figures"]["lock_vctrl_v[200]"]
            for band in plan["bands"]:
                for sign in (-1, 1):
                    jobs[corner, band, sign] = pool.submit(supply_job, options.folder, corner, band, vctrl,
                                                           round(vdd + sign * SUPPLY_STEP_V, 4))
        results = {key: job.result() for key, job in jobs.items()}

    cpu = sum(seconds for _, seconds in results.values())
    print(f"supply pushing: the whole top level on vdd +-{SUPPLY_STEP_V * 1e3:g} mV, vctrl held, trim "
          f"{loop.MID_TRIM}, frequency after {6:g} ns over 3 ns (ricq.loop.band_point)")
    print(f"supply noise: {SUPPLY_NOISE_RMS_V * 1e3:g} mV rms, white up to {SUPPLY_NOISE_BAND_HZ / 1e6:g} MHz, "
          f"pushing taken as flat over it, jitter over {noise.JITTER_BAND_HZ[0] / 1e3:g} kHz to "
          f"{noise.JITTER_BAND_HZ[1] / 1e6:g} MHz")
    for corner, plan in plans.items():
        figures = plan["figures"]
        lock_band = int(figures["lock_band[200]"])
        label = f"[{corner}]"
        print(f"{corner}: loop from {plan['source'].lstrip('# ')}")
        print(f"lock_band{label} = {lock_band}")
        print(f"lock_vctrl_v{label} = {figures['lock_vctrl_v[200]']:.4f}")
        for band in plan["bands"]:
            low, high = results[corner, band, -1][0], results[corner, band, 1][0]
            print(f"frequency_band{band}_ghz{label} = {(low + high) / 2e9:.5f}")
            print(f"pushing_band{band}_mhz_per_v{label} = {pushing_hz_per_v(low, high, SUPPLY_STEP_V) / 1e6:.4g}")
        low, high = results[corner, lock_band, -1][0], results[corner, lock_band, 1][0]
        pushing = pushing_hz_per_v(low, high, SUPPLY_STEP_V)
        model_loop = record_loop(figures)
        jitter = supply_jitter_s(model_loop, pushing, REFERENCE_HZ * loop.DIVISION)
        print(f"supply_jitter_ps{label} = {jitter * 1e12:.4g}")
    print(f"cpu_pushing_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ModelError, PushingError) as error:
        sys.exit(f"pushing_bench: {error}")
