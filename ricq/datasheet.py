# ==============================================================================
# ricq/datasheet.py    datasheet rows from a signoff run folder
# ==============================================================================

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Configurations of signoff/: run folder name, limits file, whether its run
# is required, and the configuration file, whose own [[spec]] rows are
# judged beside the limits' rows
CONFIGURATIONS = (
    ("ricq", "signoff/ricq.limits.toml", True, "signoff/ricq.toml"),
    ("ricq_qvco_core", "signoff/ricq_qvco_core.limits.toml", False, "signoff/ricq_qvco_core.toml"),
)

BENCHES = {
    "qvco": "QVCO bench",
    "core": "drawn core's own bench",
    "iq": "quadrature trim bench",
    "power_down": "power-down bench",
    "model": "model bench",
    "loop": "loop bench",
    "logic": "logic bench",
    "flow": "flow",
}

# Benches that hold the QVCO core in the top level
CORE_BENCHES = ("qvco", "iq", "loop", "power_down")

# Benches that simulate no corner (no_corners in signoff/ricq.toml); signoff
# files their figures under tt, and the datasheet gives them one line
NO_CORNER_BENCHES = ("logic", "flow")

# Loop figures of the settling run; the loop's others come from its transistor run
SETTLING_FIGURES = ("phase_error_ps", "phase_wander_ps", "settling_model_error_pct")


class DatasheetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Rows and limits
# ------------------------------------------------------------------------------

class Row:
    def __init__(self, spec, configuration, all_corners):
        self.name = spec["name"]
        self.bench, _, self.figure = spec["figure"].partition(".")
        self.minimum = spec.get("min")
        self.maximum = spec.get("max")
        self.unit = spec.get("unit", "")
        self.about = spec.get("about", "")
        self.stretch = bool(spec.get("stretch", False))
        self.all_corners = tuple(all_corners)
        self.corners = tuple(spec.get("corners", all_corners))
        self.configuration = configuration

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}"
        if self.minimum is not None:
            return f"at least {number(self.minimum)}"
        if self.maximum is not None:
            return f"at most {number(self.maximum)}"
        return "printed only"

    def margin(self, value):
        """Distance to the nearer limit, positive when the value meets it; None without a limit."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins) if margins else None

    def worst(self, values):
        """The value with the smallest margin, or the largest magnitude for a row without limit."""
        if not values:
            raise DatasheetError(f"{self.name}: no value to choose from")
        if self.minimum is None and self.maximum is None:
            return max(values, key=abs)
        return min(values, key=self.margin)


def read_toml(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {what} {path}")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None


def load_rows(limits_path, configuration, own_path=None):
    """Rows of the limits file, then the configuration file's own rows, at the limits' corners."""
    table = read_toml(limits_path, "limits file")
    all_corners = tuple(corner["name"] for corner in table.get("corner", []))
    if not all_corners:
        raise DatasheetError(f"{limits_path} holds no [[corner]]")
    rows = [Row(spec, configuration, all_corners) for spec in table.get("spec", [])]
    if not rows:
        raise DatasheetError(f"{limits_path} holds no [[spec]] row")
    if own_path is not None:
        names = {row.name for row in rows}
        for spec in read_toml(own_path, "configuration file").get("spec", []):
            if spec.get("name") in names:
                raise DatasheetError(f"{own_path}: row {spec.get('name')} is also in {limits_path}")
            rows.append(Row(spec, configuration, all_corners))
            names.add(spec["name"])
    return rows


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

WHERE = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*)(?: sample (?P<sample>\d+))?$")


def load_values(path, rows):
    """values.csv as {row: {corner: [(value, sample, netlist), ...]}}; every line must parse."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}")
    known = {row.name for row in rows}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        expected = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not expected <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {sorted(expected)}")
        for line, entry in enumerate(reader, start=2):
            name = entry["row"]
            if name not in known:
                raise DatasheetError(f"{path}:{line}: row {name!r} is not in the limits")
            where = WHERE.match(entry["where"] or "")
            if not where:
                raise DatasheetError(f"{path}:{line}: unreadable place {entry['where']!r}")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{line}: unreadable value {entry['value']!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: value {entry['value']!r} is not finite")
            sample = where["sample"]
            values.setdefault(name, {}).setdefault(where["corner"], []).append(
                (value, None if sample is None else int(sample), entry["netlist"]))
    return values


def load_report(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no report {path}")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        verdict = report["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable report ({error})") from None
    return {"verdict": verdict, "items": {item["name"]: item for item in items if "name" in item},
            "inputs": report.get("inputs", {})}


# ------------------------------------------------------------------------------
# Entries
# ------------------------------------------------------------------------------

def source(row, netlists, inputs):
    if row.bench == "model":
        return "model"
    if row.bench == "logic":
        return "RTL"
    if row.bench == "flow":
        return "routed block"
    if "layout" in netlists:
        return "extracted"
    if row.bench in CORE_BENCHES:
        extracted = any("extracted" in name and "qvco_core" in name for name in inputs)
        view = "extracted core" if extracted else "schematic"
        if row.bench == "loop":
            view += ", settling run" if row.figure in SETTLING_FIGURES else ", transistor run"
        return view
    return "schematic"


def entry(row, corner, measured):
    """Figure, count, margin and status of one row at one corner."""
    if corner not in row.corners:
        return {"figure": "", "count": "", "margin": "", "status": "not required"}
    if not measured:
        return {"figure": "", "count": "", "margin": "", "status": "not measured"}
    values = [value for value, _, _ in measured]
    samples = {sample for _, sample, _ in measured if sample is not None}
    worst = row.worst(values)
    margin = row.margin(worst)
    if samples:
        count = f"{len(samples)} samples"
    elif len(values) > 1:
        count = f"{len(values)} values"
    else:
        count = ""
    if margin is None:
        status = "printed"
    else:
        status = "met" if margin >= 0 else "missed"
    return {"figure": number(worst), "count": count, "margin": "" if margin is None else signed(margin),
            "status": status}


def check_against_report(row, entries, report):
    """signoff's own pass or fail must agree with the statuses, so a sign or factor slip shows."""
    item = report["items"].get(row.name)
    if item is None or item.get("status") not in ("pass", "fail"):
        return
    judged = [entries[corner]["status"] for corner in row.all_corners if entries[corner]["status"] in ("met", "missed")]
    if not judged:
        return
    missed = "missed" in judged
    if missed != (item["status"] == "fail"):
        raise DatasheetError(f"{row.name}: signoff reports {item['status']} where the values give "
                             f"{', '.join(judged)}")


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def signed(value):
    if value == 0:
        return "0"
    text = number(value)
    return text if text.startswith("-") else "+" + text


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

COLUMNS = ("Row", "Limit", "Unit", "Corner", "Figure", "Worst of", "Margin", "Status", "Source")
SPANNED = {"Row", "Limit", "Unit", "Source"}


def grid_table(groups):
    """reStructuredText grid table, one group of corner lines a row."""
    widths = [len(title) for title in COLUMNS]
    for lines in groups:
        for line in lines:
            for column, cell in enumerate(line):
                widths[column] = max(widths[column], len(cell))
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head = "+" + "+".join("=" * (width + 2) for width in widths) + "+"

    def text(cells):
        return "|" + "|".join(f" {cell:<{width}} " for cell, width in zip(cells, widths)) + "|"

    def inner_rule():
        parts = [" " * (width + 2) if title in SPANNED else "-" * (width + 2)
                 for title, width in zip(COLUMNS, widths)]
        line = "|"
        for index, part in enumerate(parts):
            line += part
            right_spanned = index + 1 < len(parts) and COLUMNS[index + 1] in SPANNED
            left_spanned = COLUMNS[index] in SPANNED
            if index + 1 == len(parts):
                line += "|"
            else:
                line += "|" if (left_spanned and right_spanned) else "+"
        return line

    out = [rule, text(COLUMNS), head]
    for lines in groups:
        for index, line in enumerate(lines):
            out.append(text(line))
            out.append(inner_rule() if index + 1 < len(lines) else rule)
    return "\n".join(out)


def row_lines(row, entries, row_source):
    if row.bench in NO_CORNER_BENCHES:
        item = entries[row.corners[0]]
        return [[row.name, row.limit_text(), row.unit, "none", item["figure"], item["count"], item["margin"],
                 item["status"], row_source]]
    lines = []
    for index, corner in enumerate(row.all_corners):
        item = entries[corner]
        first = index == 0
        lines.append([row.name if first else "", row.limit_text() if first else "", row.unit if first else "",
                      corner, item["figure"], item["count"], item["margin"], item["status"],
                      row_source if first else ""])
    return lines


def render(run_name, command, folder, configurations):
    """The generated file: one table a bench, then the stretch rows, then the pending notes."""
    out = [
        ".. Generated file, do not edit.",
        f".. Written by {command}",
        f".. from the signoff run folder {folder} ({run_name}).",
        "",
    ]
    verdicts = ", ".join(f"{name} {report['verdict']}" if report else f"{name} not run"
                         for name, (_, _, report) in configurations.items())
    out += [f"Every figure below comes from the {run_name} (signoff verdicts: {verdicts}).", ""]

    binding, stretch, pending = {}, [], []
    for name, (rows, values, report) in configurations.items():
        for row in rows:
            measured = values.get(row.name, {})
            unknown = set(measured) - set(row.all_corners)
            if unknown:
                raise DatasheetError(f"{row.name}: values at {sorted(unknown)}, which the limits do not name")
            entries = {corner: entry(row, corner, measured.get(corner, [])) for corner in row.all_corners}
            if report:
                check_against_report(row, entries, report)
                item = report["items"].get(row.name, {})
                if item.get("pending") is not None:
                    pending.append(row.name)
            netlists = {netlist for corner in measured.values() for _, _, netlist in corner}
            lines = row_lines(row, entries, source(row, netlists, report["inputs"] if report else {}))
            if row.stretch:
                stretch.append(lines)
            else:
                binding.setdefault(row.bench, []).append(lines)

    order = list(BENCHES) + sorted(set(binding) - set(BENCHES))
    for bench in [name for name in order if name in binding]:
        groups = binding[bench]
        out += [f"The rows of the {BENCHES.get(bench, bench)} are given in the following table.", "",
                grid_table(groups), ""]
    if stretch:
        out += ["The stretch rows, which gate nothing, are given in the following table.", "",
                grid_table(stretch), ""]
    if pending:
        out += [f"Rows on the pending list in that run: {', '.join(pending)}.", ""]
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Band ends of the QVCO bench
# ------------------------------------------------------------------------------

TABLE_HEAD = re.compile(r"^band table \(GHz\) at vctrl\s+(?P<points>(?:[-\d.]+ V\s*)+)$")
TABLE_LINE = re.compile(r"^\s+band\s+(?P<band>\d+):(?P<values>.*)$")


def band_table(path, bands=16):
    """The QVCO bench's band table from its log: control voltages and {band: [GHz, ...]}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no QVCO bench log {path}")
    lines = path.read_text(errors="replace").splitlines()
    heads = [index for index, line in enumerate(lines) if TABLE_HEAD.match(line.strip())]
    if len(heads) != 1:
        raise DatasheetError(f"{path}: {len(heads)} band tables where one is expected")
    head = TABLE_HEAD.match(lines[heads[0]].strip())
    voltages = [float(text) for text in re.findall(r"([-\d.]+) V", head["points"])]
    table = {}
    for line in lines[heads[0] + 1:heads[0] + 1 + bands]:
        found = TABLE_LINE.match(line)
        if not found:
            raise DatasheetError(f"{path}: unreadable band line {line!r}")
        try:
            values = [float(text) for text in found["values"].split()]
        except ValueError:
            raise DatasheetError(f"{path}: unreadable band line {line!r}") from None
        if len(values) != len(voltages) or not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}: band line {line!r} does not match {len(voltages)} control voltages")
        table[int(found["band"])] = values
    if sorted(table) != list(range(bands)):
        raise DatasheetError(f"{path}: bands {sorted(table)} where 0 to {bands - 1} are expected")
    return voltages, table


def plot_bands(folder, run_name, path, corners, low_ghz=6.272, high_ghz=6.528):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = pathlib.Path(folder)
    report = load_report(folder / "ricq" / "report.json")
    extracted = any("extracted" in name and "qvco_core" in name for name in report["inputs"])
    tables = {corner: band_table(folder / "ricq" / "spec" / "qvco" / corner / "command.log") for corner in corners}
    figure, axes = plt.subplots(1, len(corners), figsize=(2.7 * len(corners), 3.4), sharey=True)
    for axis, corner in zip(axes, corners):
        voltages, table = tables[corner]
        axis.axhspan(low_ghz, high_ghz, color="0.9", label="196 to 204 MHz x 32")
        for band, values in table.items():
            axis.plot(voltages, values, "o-", markersize=2.5, linewidth=0.8, color=plt.cm.viridis(band / 15))
            axis.annotate(str(band), (voltages[-1], values[-1]), xytext=(2, -2), textcoords="offset points",
                          fontsize=5)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("frequency (GHz)", fontsize=8)
    axes[0].legend(fontsize=6, loc="upper left")
    view = "extracted core" if extracted else "schematic core"
    figure.suptitle(f"QVCO band ends, bands 0 to 15, {view}: {run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def collect(folder, root=ROOT, configurations_listed=CONFIGURATIONS):
    folder = pathlib.Path(folder)
    configurations = {}
    for name, limits, required, own in configurations_listed:
        rows = load_rows(root / limits, name, root / own)
        run = folder / name
        if not required and not run.is_dir():
            configurations[name] = (rows, {}, None)
            continue
        report = load_report(run / "report.json")
        values_path = run / "spec" / "values.csv"
        values = load_values(values_path, rows) if (required or values_path.is_file()) else {}
        configurations[name] = (rows, values, report)
    return configurations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ricq.datasheet",
                                     description="Write the datasheet's row tables from a signoff run folder")
    parser.add_argument("--folder", default="build/signoff", help="signoff run folder")
    parser.add_argument("--run", required=True, help='name of the run, for example "CI run of commit abc1234"')
    parser.add_argument("--output", default="doc/datasheet_rows.rst")
    parser.add_argument("--band-plot", help="also draw the QVCO bench's band ends at every corner into this PNG")
    arguments = parser.parse_args(argv)
    command = f'python3 -m ricq.datasheet --folder {arguments.folder} --run "{arguments.run}"'
    try:
        configurations = collect(arguments.folder)
        text = render(arguments.run, command, arguments.folder, configurations)
        if arguments.band_plot:
            rows = configurations["ricq"][0]
            plot_bands(arguments.folder, arguments.run, arguments.band_plot, rows[0].all_corners)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
