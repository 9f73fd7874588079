# ==============================================================================
# ricq/bench.py    figure printing and exit status of block benches
# ==============================================================================

import sys

from ricq.measure import MeasureError
from ricq.spice import SimulationError


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def crossing_arguments(parser):
    """--temp, --vdd, --res and --cap, which move a corner to a crossing of the ranges."""
    parser.add_argument("--temp", type=float, help="crossing: temperature in C")
    parser.add_argument("--vdd", type=float, help="crossing: supply in V")
    parser.add_argument("--res", choices=("typ", "bcs", "wcs"), help="crossing: rppd corner")
    parser.add_argument("--cap", choices=("typ", "bcs", "wcs"), help="crossing: cap_cmim corner")


def crossing_of(options):
    """The crossing keywords given, and a folder label such as ss_temp-40_vdd1.14."""
    crossing = {key: getattr(options, key) for key in ("temp", "vdd", "res", "cap")
                if getattr(options, key) is not None}
    label = options.corner + "".join(f"_{key}{value:g}" if isinstance(value, float) else f"_{key}{value}"
                                     for key, value in crossing.items())
    return crossing, label


def run(main, name):
    """Run a bench's main; a failed simulation or measurement exits 1."""
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def bias_lines(supply):
    """ricq_bias on supply, loaded as in ricq_top: the varactor ladder and the CML tails."""
    return f"""vhigh high     0 {{vdd}}
vtail vdd_tails 0 0.4
xbias  {supply} 0 high ibias vbn_cml vvar vmid ricq_bias
xlad1  vvar 0 0 rppd w=0.5u l=272u b=0
xlad2  vvar 0 0 rppd w=0.5u l=272u b=0
xtails vdd_tails vbn_cml 0 0 sg13_lv_nmos w=160u l=0.5u ng=20
"""
