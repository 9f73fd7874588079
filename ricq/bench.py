# ==============================================================================
# ricq/bench.py    figure printing and exit status of block benches
# ==============================================================================

import sys

from ricq.measure import MeasureError
from ricq.spice import SimulationError


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def run(main, name):
    """Run a bench's main; a failed simulation or measurement exits 1."""
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
