# Sweep of the violin-bridge model over coil amplitude and load

"""Runs the model's steady state at each corner's fitted parameters over the coil amplitude and over the load

For every parameter file (model_params.json, as the command testbench model writes it at one corner) and each
range, the model runs over the coil amplitude at the specification's load (1.5 kohm at 6.78 MHz, 20 kohm at
125 kHz) and over the load at the corner's own coil amplitude (eight log-spaced loads from 500 ohm to 10 kohm
at 6.78 MHz and from 5 kohm to 100 kohm at 125 kHz, with the specification's load among them). A point that
both sweeps share runs once.

It writes one CSV of every point (a first line that names its generator, then the header corner, range,
vcoil_v, rload_ohm, pce_pct, vcr, reverse_pct) and a markdown file with one table per range and sweep, the
corners as columns. It exits with 1, writing nothing, on a parameter file that is missing or garbled and on
any point at which the model does not reach its steady state.

    python3 model/sweep.py build/sweep/spec/model/tt/model_params.json ... --csv OUT.csv --markdown OUT.md
    python3 model/sweep.py --runs build/sweep --csv OUT.csv --markdown OUT.md

A file is named for its corner by NAME=PATH; without a name a file called model_params.json takes its
folder's name and any other file its own name without the extension.
"""

import argparse
import csv
import glob
import io
import math
import os
import sys
import time

# keep numerical libraries on one thread
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model.comparator import ComparatorError  # noqa: E402
from model.params import ParameterError, load_params  # noqa: E402
from model.power import BENCH, ModelError  # noqa: E402
from model.rectifier import simulate  # noqa: E402

GENERATOR = "model/sweep.py"
RANGES = ("fast", "slow")
RANGE_NAMES = {"fast": "6.78 MHz", "slow": "125 kHz"}
SWEEPS = ("vcoil", "load")
COLUMNS = ["corner", "range", "vcoil_v", "rload_ohm", "pce_pct", "vcr", "reverse_pct"]
FIGURES = ("pce_pct", "vcr", "reverse_pct")

# the specification's coil amplitudes, and each range's loads around the specification's one
VCOIL_V = [round(1.5 + 0.05 * k, 2) for k in range(10)]
LOAD_SPAN_OHM = {"fast": (500.0, 10e3), "slow": (5e3, 100e3)}
LOAD_POINTS = 8

# the corners' order in the sign-off
CORNER_ORDER = ("tt", "ss_cold", "ff_hot", "ss_cold_high_coil")
MAX_JOBS = 4


class SweepError(Exception):
    pass


def spec_load(rng):
    return float(BENCH[rng]["r_load_ohm"])


def default_loads(rng):
    """Eight log-spaced loads over the range's span, rounded to three digits, and the specification's load."""
    low, high = LOAD_SPAN_OHM[rng]
    loads = {float(f"{value:.3g}") for value in np.geomspace(low, high, LOAD_POINTS)}
    loads.add(spec_load(rng))
    return sorted(loads)


def number_list(text, what):
    """A comma-separated list of positive numbers."""
    values = []
    for field in text.split(","):
        try:
            value = float(field)
        except ValueError:
            raise SweepError(f"{what}: '{field}' is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise SweepError(f"{what}: {field} is not a positive number")
        values.append(value)
    return values


def corner_name(path):
    stem = os.path.splitext(os.path.basename(path))[0]
    if stem == "model_params":
        return os.path.basename(os.path.dirname(os.path.abspath(path)))
    return stem


def parameter_files(named, runs):
    """(corner, path) of each parameter file given, or found under the runs folder, in the sign-off's order."""
    files = []
    for item in named:
        name, sep, path = item.partition("=")
        if not sep:
            name, path = corner_name(item), item
        files.append((name, path))
    if runs is not None:
        if not os.path.isdir(runs):
            raise SweepError(f"{runs}: no such folder")
        found = sorted(glob.glob(os.path.join(runs, "**", "model_params.json"), recursive=True))
        if not found:
            raise SweepError(f"{runs}: no model_params.json under it; run the command testbench model first")
        found = [(corner_name(path), path) for path in found]
        files += sorted(found, key=lambda item: (CORNER_ORDER.index(item[0]) if item[0] in CORNER_ORDER
                                                 else len(CORNER_ORDER), item[0]))
    if not files:
        raise SweepError("no parameter file given; name them or give --runs")
    names = [name for name, _ in files]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SweepError(f"corner {', '.join(twice)} is given by more than one parameter file; "
                         "name them apart with NAME=PATH")
    return files


def plan(corners, ranges, sweeps, vcoils, loads):
    """The points of every corner, range and sweep, and the distinct runs they need."""
    points = []
    for name, params in corners:
        for rng in ranges:
            if "vcoil" in sweeps:
                points += [(name, rng, "vcoil", v, spec_load(rng)) for v in vcoils]
            if "load" in sweeps:
                points += [(name, rng, "load", params["vcoil_v"], r) for r in loads[rng]]
    runs = []
    for name, rng, _, vcoil, rload in points:
        key = (name, rng, vcoil, rload)
        if key not in runs:
            runs.append(key)
    return points, runs


def run_point(job):
    """The model's figures at one point, or the reason it gave none."""
    params, rng, vcoil, rload = job
    try:
        figures = simulate(params, rng, vcoil=vcoil, rload=rload)
    except (ModelError, ComparatorError, ParameterError) as error:
        return None, str(error)
    return {name: figures[name] for name in FIGURES}, None


def run_all(params_by_corner, runs, jobs):
    work = [(params_by_corner[name], rng, vcoil, rload) for name, rng, vcoil, rload in runs]
    if jobs == 1:
        answers = [run_point(job) for job in work]
    else:
        import multiprocessing
        with multiprocessing.Pool(jobs) as pool:
            answers = pool.map(run_point, work, chunksize=1)
    results, failures = {}, []
    for key, (figures, error) in zip(runs, answers):
        if figures is None:
            name, rng, vcoil, rload = key
            failures.append(f"{name}, {rng} range, coil {vcoil:g} V, load {rload:g} ohm: {error}")
        else:
            results[key] = figures
    return results, failures


def csv_text(points, results, source):
    out = io.StringIO()
    out.write(f"# Generated by {GENERATOR} from {source}; every figure comes from the model\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    written = set()
    for name, rng, _, vcoil, rload in points:
        key = (name, rng, vcoil, rload)
        if key in written:
            continue
        written.add(key)
        figures = results[key]
        writer.writerow([name, rng, f"{vcoil:.4g}", f"{rload:.6g}", f"{figures['pce_pct']:.4f}",
                         f"{figures['vcr']:.5f}", f"{figures['reverse_pct']:.4f}"])
    return out.getvalue()


def cell(figures):
    return f"{figures['pce_pct']:.1f} / {figures['vcr']:.3f} / {figures['reverse_pct']:.2f}"


def markdown_text(files, corners, points, results, ranges, sweeps):
    names = [name for name, _ in corners]
    vcoil_of = {name: params["vcoil_v"] for name, params in corners}
    listed = ", ".join(f"{path} ({name})" for name, path in files)
    lines = [f"Generated by {GENERATOR} from the parameter files {listed}; every figure here comes from the "
             "model, fitted at each corner by the command testbench model, not from a simulation of the "
             "transistors.",
             "",
             "# Model sweep over coil amplitude and load",
             "",
             "You find here the model's steady state at each corner's fitted parameters, over the coil's "
             "open-circuit peak at the specification's load and over the load at the corner's own coil "
             "amplitude. Each cell gives PCE in %, the voltage conversion ratio and the reverse charge in %, "
             "as the bench pce measures them. You regenerate it with `make sweep`.",
             ""]
    for rng in ranges:
        for sweep in sweeps:
            rows = [p for p in points if p[1] == rng and p[2] == sweep]
            if not rows:
                continue
            if sweep == "vcoil":
                lines.append(f"## {RANGE_NAMES[rng]}, coil amplitude at {spec_load(rng) / 1e3:g} kohm")
                lines.append("")
                lines.append("PCE % / VCR / reverse charge %, model.")
                lines.append("")
                lines.append("| Coil peak (V) | " + " | ".join(names) + " |")
                keys = sorted({p[3] for p in rows})
                lines.append("|---|" + "---|" * len(names))
                for v in keys:
                    cells = [cell(results[(n, rng, v, spec_load(rng))]) if (n, rng, "vcoil", v, spec_load(rng))
                             in rows else "" for n in names]
                    lines.append(f"| {v:.2f} | " + " | ".join(cells) + " |")
            else:
                coils = ", ".join(f"{vcoil_of[n]:g} V at {n}" for n in names)
                lines.append(f"## {RANGE_NAMES[rng]}, load at the corner's coil amplitude ({coils})")
                lines.append("")
                lines.append("PCE % / VCR / reverse charge %, model; the specification's load is "
                             f"{spec_load(rng) / 1e3:g} kohm.")
                lines.append("")
                lines.append("| Load (kohm) | " + " | ".join(names) + " |")
                lines.append("|---|" + "---|" * len(names))
                for r in sorted({p[4] for p in rows}):
                    cells = [cell(results[(n, rng, vcoil_of[n], r)]) if (n, rng, "load", vcoil_of[n], r) in rows
                             else "" for n in names]
                    lines.append(f"| {r / 1e3:.3g} | " + " | ".join(cells) + " |")
            lines.append("")
    return "\n".join(lines)


def write(path, text):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/sweep.py",
                                     description="the model's PCE, VCR and reverse charge over coil amplitude and load")
    parser.add_argument("params", nargs="*", help="parameter files, each PATH or NAME=PATH")
    parser.add_argument("--runs", help="a folder to search for model_params.json files, one a corner")
    parser.add_argument("--csv", required=True, help="the CSV to write")
    parser.add_argument("--markdown", required=True, help="the markdown tables to write")
    parser.add_argument("--range", dest="ranges", default="fast,slow", help="ranges to sweep (fast,slow)")
    parser.add_argument("--sweeps", default="vcoil,load", help="sweeps to run (vcoil,load)")
    parser.add_argument("--vcoil", help="coil amplitudes of the coil sweep in V, comma-separated")
    parser.add_argument("--fast-loads", help="loads of the 6.78 MHz load sweep in ohm, comma-separated")
    parser.add_argument("--slow-loads", help="loads of the 125 kHz load sweep in ohm, comma-separated")
    parser.add_argument("--jobs", type=int, default=1, help=f"processes, 1 to {MAX_JOBS}")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        # check the options
        ranges = [r for r in args.ranges.split(",") if r]
        sweeps = [s for s in args.sweeps.split(",") if s]
        for value, known, what in ((ranges, RANGES, "--range"), (sweeps, SWEEPS, "--sweeps")):
            unknown = [v for v in value if v not in known]
            if unknown or not value:
                raise SweepError(f"{what}: expected some of {', '.join(known)}, got '{','.join(value)}'")
        if not 1 <= args.jobs <= MAX_JOBS:
            raise SweepError(f"--jobs: {args.jobs} is not between 1 and {MAX_JOBS}")
        vcoils = number_list(args.vcoil, "--vcoil") if args.vcoil else VCOIL_V
        loads = {rng: number_list(given, f"--{rng}-loads") if given else default_loads(rng)
                 for rng, given in (("fast", args.fast_loads), ("slow", args.slow_loads))}

        # read every parameter file before the first run
        files = parameter_files(args.params, args.runs)
        corners = [(name, load_params(path)) for name, path in files]
    except (SweepError, ParameterError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    # run the points
    points, runs = plan(corners, ranges, sweeps, vcoils, loads)
    print(f"sweep: {len(runs)} model runs over {len(corners)} corners, {args.jobs} process"
          f"{'es' if args.jobs > 1 else ''}", file=sys.stderr)
    results, failures = run_all(dict(corners), runs, args.jobs)
    if failures:
        for failure in failures:
            print(f"sweep: {failure}", file=sys.stderr)
        print(f"sweep: {len(failures)} of {len(runs)} points gave no steady state, nothing written", file=sys.stderr)
        return 1

    # write the table and the document
    source = ", ".join(path for _, path in files)
    write(args.csv, csv_text(points, results, source))
    write(args.markdown, markdown_text(files, corners, points, results, ranges, sweeps))
    for name, _ in corners:
        for rng in ranges:
            for sweep in sweeps:
                pce = [results[(n, r, v, load)]["pce_pct"] for n, r, s, v, load in points
                       if n == name and r == rng and s == sweep]
                print(f"sweep: {name}, {rng} range, {sweep} sweep: PCE {min(pce):.1f}% to {max(pce):.1f}%")
    print(f"sweep: wrote {args.csv} and {args.markdown} in {time.monotonic() - began:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
