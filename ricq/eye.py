# ==============================================================================
# ricq/eye.py    clock eye closure at 25.6 Gb/s from a signoff run
# ==============================================================================

import argparse
import csv
import math
import pathlib
import re
import sys

CARRIER_HZ = 6.4e9
PERIOD_PS = 1e12 / CARRIER_HZ
UNIT_INTERVAL_PS = PERIOD_PS / 4
SLOT_DEG = 90.0

# Peak-to-peak width of Gaussian jitter at a bit error rate of 1e-12, in rms
RANDOM_FACTOR = 14.07

IQ_CORNERS = ("tt", "ss", "ff")
SAMPLE = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*)_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
IQ_FIGURES = ("iq_trimmed_deg", "duty_i_pct", "duty_q_pct")


class EyeError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bit slots of the four edges
# ------------------------------------------------------------------------------

def slot_widths_deg(iq_deg, duty_i_pct, duty_q_pct):
    """Widths of the four bit slots (I rise to Q rise, Q rise to I fall, I fall to Q fall, Q fall to I rise).

    iq_deg is the delay from the rising edge of clk_i to that of clk_q, each
    duty the high time of its own output in % of the period.
    """
    for name, value in (("iq_deg", iq_deg), ("duty_i_pct", duty_i_pct), ("duty_q_pct", duty_q_pct)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EyeError(f"{name} = {value!r} is not a finite number")
    i_fall = 3.6 * duty_i_pct
    q_rise = iq_deg
    q_fall = iq_deg + 3.6 * duty_q_pct
    widths = (q_rise, i_fall - q_rise, q_fall - i_fall, 360.0 - q_fall)
    if min(widths) <= 0:
        raise EyeError(f"edges out of order for iq {iq_deg} deg, duty {duty_i_pct} and {duty_q_pct} %")
    return widths


def narrowing_ps(iq_deg, duty_i_pct, duty_q_pct):
    """How much shorter than a unit interval the narrowest bit slot is."""
    return (SLOT_DEG - min(slot_widths_deg(iq_deg, duty_i_pct, duty_q_pct))) * PERIOD_PS / 360.0


def closure(deterministic_ps, jitter_ps):
    if not (math.isfinite(deterministic_ps) and math.isfinite(jitter_ps)) or jitter_ps < 0 or deterministic_ps < 0:
        raise EyeError(f"closure of {deterministic_ps} ps and {jitter_ps} ps rms is not defined")
    total = deterministic_ps + RANDOM_FACTOR * jitter_ps
    return total, 100.0 * total / UNIT_INTERVAL_PS


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def read_figures(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise EyeError(f"no bench log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match["name"] not in names:
            continue
        if match["name"] in found:
            raise EyeError(f"{path}: {match['name']} is printed twice")
        try:
            found[match["name"]] = float(match["value"])
        except ValueError:
            raise EyeError(f"{path}: {match['name']} = {match['value']} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise EyeError(f"{path}: {', '.join(missing)} not printed")
    return found


def iq_samples(folder):
    """{corner: [(sample, iq_deg, duty_i, duty_q, narrowing_ps), ...]} from the iq bench's sample logs."""
    base = pathlib.Path(folder) / "ricq" / "spec" / "iq"
    if not base.is_dir():
        raise EyeError(f"no iq bench results under {base}")
    samples = {}
    for entry in sorted(base.iterdir()):
        match = SAMPLE.match(entry.name)
        if not match:
            raise EyeError(f"unreadable iq result folder {entry.name}")
        figures = read_figures(entry / "command.log", IQ_FIGURES)
        values = (figures["iq_trimmed_deg"], figures["duty_i_pct"], figures["duty_q_pct"])
        samples.setdefault(match["corner"], []).append((int(match["sample"]), *values, narrowing_ps(*values)))
    missing = [corner for corner in IQ_CORNERS if corner not in samples]
    if missing:
        raise EyeError(f"no iq samples at {', '.join(missing)}")
    return {corner: sorted(rows) for corner, rows in samples.items()}


def corner_jitter(folder, row="jitter_link"):
    """Largest value of the row at each corner, from the run's values.csv."""
    path = pathlib.Path(folder) / "ricq" / "spec" / "values.csv"
    if not path.is_file():
        raise EyeError(f"no values file {path}")
    jitter = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise EyeError(f"{path}: columns {reader.fieldnames}")
        for line, entry in enumerate(reader, start=2):
            if entry["row"] != row:
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise EyeError(f"{path}:{line}: unreadable value {entry['value']!r}") from None
            if not math.isfinite(value):
                raise EyeError(f"{path}:{line}: value {entry['value']!r} is not finite")
            corner = entry["where"].split()[0]
            jitter[corner] = max(value, jitter.get(corner, value))
    if not jitter:
        raise EyeError(f"{path}: no {row} values")
    return jitter


def table(folder, corners):
    """One line a corner: deterministic part, its source, jitter and closure."""
    samples = iq_samples(folder)
    jitter = corner_jitter(folder)
    worst_loop = max((max(samples[corner], key=lambda sample: sample[4]) + (corner,) for corner in IQ_CORNERS),
                     key=lambda sample: sample[4])
    lines = []
    for corner in corners:
        if corner not in jitter:
            raise EyeError(f"no jitter at {corner}")
        if corner in samples:
            worst = max(samples[corner], key=lambda sample: sample[4])
            where = f"sample {worst[0]}"
        else:
            worst = worst_loop
            where = f"{worst_loop[5]} sample {worst_loop[0]} (no iq bench at {corner})"
        total, percent = closure(worst[4], jitter[corner])
        lines.append({"corner": corner, "where": where, "iq_deg": worst[1], "duty_i": worst[2], "duty_q": worst[3],
                      "deterministic_ps": worst[4], "jitter_ps": jitter[corner], "total_ps": total,
                      "percent": percent})
    return lines


def render(lines, run_name, command):
    head = ["Corner", "Worst sample", "I/Q (deg)", "Duty I / Q (%)", "Slot narrowing (ps)", "Jitter (ps rms)",
            "Closure (ps)", "Closure (% UI)"]
    body = [[line["corner"], line["where"], f"{line['iq_deg']:.3f}", f"{line['duty_i']:.3f} / {line['duty_q']:.3f}",
             f"{line['deterministic_ps']:.3f}", f"{line['jitter_ps']:.4f}", f"{line['total_ps']:.2f}",
             f"{line['percent']:.1f}"] for line in lines]
    widths = [max(len(text) for text in column) for column in zip(head, *body)]
    rule = "  ".join("=" * width for width in widths)
    out = [".. Generated file, do not edit.", f".. Written by {command}", "",
           f"The following table gives the clock's eye closure at 25.6 Gb/s from the {run_name}. The slot "
           "narrowing is that of the iq bench's sample whose narrowest bit slot is shortest, and the jitter is the "
           "model's largest estimate over the three references at that corner, integrated over the whole 10 kHz "
           "to 100 MHz band with no tracking by the receiver's clock recovery credited. The closure adds "
           f"{RANDOM_FACTOR} times the jitter (a bit error rate of 1e-12) to the narrowing, against a "
           f"{UNIT_INTERVAL_PS:.2f} ps unit interval.", "", rule,
           "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    out += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    out += [rule, ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ricq.eye",
                                     description="Eye closure at 25.6 Gb/s from a signoff run folder")
    parser.add_argument("--folder", default="build/signoff", help="signoff run folder")
    parser.add_argument("--run", required=True, help='name of the run, for example "CI run of commit abc1234"')
    parser.add_argument("--corners", default="tt,ss,ff,ss_bcs,ff_wcs")
    parser.add_argument("--output", default="doc/eye_closure.rst")
    arguments = parser.parse_args(argv)
    command = f'python3 -m ricq.eye --folder {arguments.folder} --run "{arguments.run}"'
    try:
        text = render(table(arguments.folder, arguments.corners.split(",")), arguments.run, command)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.output).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
