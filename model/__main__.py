"""Command line of the violin-bridge model

Prints the figures of one range's steady state, for a parameter file, as "name = number" lines, and the number
of cycles and the run time on the standard error.
"""

import argparse
import sys
import time

from .comparator import ComparatorError
from .params import ParameterError, load_params
from .power import ModelError
from .rectifier import simulate


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="figures of the violin-bridge model")
    parser.add_argument("params", help="parameter set, a JSON file")
    parser.add_argument("--range", dest="rng", choices=("fast", "slow"), default="fast")
    parser.add_argument("--vcoil", type=float, help="coil amplitude in V, in place of the parameter set's")
    parser.add_argument("--rload", type=float, help="load in ohm, in place of the bench's")
    args = parser.parse_args(argv)
    try:
        params = load_params(args.params)
        began = time.perf_counter()
        figures = simulate(params, args.rng, args.vcoil, args.rload)
        elapsed = time.perf_counter() - began
    except (ParameterError, ModelError, ComparatorError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model: {args.rng} range settled in {figures['cycles']:.0f} cycles, {elapsed:.2f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
