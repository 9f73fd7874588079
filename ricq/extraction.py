# ==============================================================================
# ricq/extraction.py    extracted core netlist reduced for transient runs
# ==============================================================================
# Magic extracts every finger of a transistor as a device of its own and
# every pair of facing wires as a capacitor. The drawn core then ran a band
# point 5.6 times slower than its schematic. Fingers that share every
# terminal are merged back into one device with ng fingers, as the kit's
# model expects, and couplings under 1 fF are moved to ground at both ends.

import argparse
import collections
import pathlib
import re

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def spice(value, unit):
    scale = {"u": 1e-6, "p": 1e-12}[unit]
    return f"{value / scale:.6g}{unit}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"transistor with too few fields: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unparsed transistor field {field!r} in {line!r}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"transistor without {key}: {line!r}")
    return name, drain, gate, source, bulk, model, params


def merge(text):
    """Returns the netlist with parallel fingers merged, and (before, after) device counts."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")

    groups = collections.OrderedDict()
    kept = []
    for line in lines:
        fields = line.split()
        if line[:1].upper() == "X" and len(fields) >= 6 and fields[5] in MOS:
            name, drain, gate, source, bulk, model, params = parse_mos(line)
            key = (model, gate, bulk, frozenset((drain, source)), params["l"])
            if key not in groups:
                groups[key] = []
                kept.append(key)
            groups[key].append((name, drain, source, params))
        else:
            kept.append(line)

    output, before = [], 0
    for item in kept:
        if isinstance(item, str):
            output.append(item)
            continue
        model, gate, bulk, _, length = item
        fingers = groups[item]
        before += len(fingers)
        name, drain, source, first = fingers[0]
        total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        count = 0
        for _, d, s, params in fingers:
            total["w"] += number(params["w"])
            count += int(params.get("ng", "1"))
            # junction area and perimeter follow the node, whichever way round
            for side, node in (("d", d), ("s", s)):
                target = side if drain == source else ("d" if node == drain else "s")
                if f"a{side}" in params:
                    total[f"a{target}"] += number(params[f"a{side}"])
                if f"p{side}" in params:
                    total[f"p{target}"] += number(params[f"p{side}"])
        fields = [name, drain, gate, source, bulk, model,
                  f"w={spice(total['w'], 'u')}", f"l={length}", f"ng={count}"]
        for key in ("ad", "as"):
            if total[key]:
                fields.append(f"{key}={spice(total[key], 'p')}")
        for key in ("pd", "ps"):
            if total[key]:
                fields.append(f"{key}={spice(total[key], 'u')}")
        for key, value in first.items():
            if key not in SUMMED and key not in ("l", "ng"):
                fields.append(f"{key}={value}")
        output.append(" ".join(fields))
    after = sum(1 for item in kept if not isinstance(item, str))
    output.insert(0, "* written by ricq/extraction.py from Magic's extraction")
    return "\n".join(output) + "\n", (before, after)


def ground_couplings(text, threshold, ground="vss"):
    """Moves coupling capacitors under threshold (F) to ground at both ends.

    Magic leaves pieces of poly that touch no device as nets of their own,
    held by a 1e15 Ohm tie. They are dropped, and their capacitors go to
    ground at the other end.
    """
    lines = logical_lines(text)
    wired = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1].upper() == "X":
            wired.update(fields[1:])
        elif fields and fields[0].lower() == ".subckt":
            wired.update(fields[2:])
    if ground not in wired:
        raise NetlistError(f"ground net {ground} is not in the netlist")

    kept, grounded = [], collections.Counter()
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("RFLOAT"):
            if fields[1] in wired:
                raise NetlistError(f"tie resistor on a wired net: {line!r}")
            continue
        if line[:1].upper() == "C":
            if len(fields) < 4:
                raise NetlistError(f"capacitor with too few fields: {line!r}")
            ends = [net for net in fields[1:3] if net not in (ground, "0")]
            value = number(fields[3])
            floating = [net for net in ends if net not in wired]
            if floating or (len(ends) == 2 and value < threshold):
                for net in ends:
                    if net in wired:
                        grounded[net] += value
                continue
        kept.append(line)

    output = []
    for line in kept:
        if line.lower().startswith(".ends"):
            for index, net in enumerate(sorted(grounded)):
                output.append(f"Cg{index} {net} {ground} {grounded[net]:.6g}")
        output.append(line)
    return "\n".join(output) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Merges fingers and grounds small couplings of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--couplings-ff", type=float, default=1.0,
                        help="couplings under this many fF go to ground at both ends")
    options = parser.parse_args()
    text, (before, after) = merge(pathlib.Path(options.source).read_text())
    text = ground_couplings(text, options.couplings_ff * 1e-15)
    pathlib.Path(options.target).write_text(text)
    print(f"{options.target}: {before} transistor fingers merged into {after} devices, "
          f"couplings under {options.couplings_ff:g} fF grounded")


if __name__ == "__main__":
    main()
