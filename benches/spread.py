# Control current beside reverse charge over the mismatch samples of one corner

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from model import fit  # noqa: E402

FIGURES = ("ictl_ua", "reverse_pct", "delay_off_max_ns", "pce_pct", "vcr")


class SpreadError(Exception):
    pass


def read_figures(path):
    """Return the figures of FIGURES that a run's post.log prints as 'name = number'."""
    if not os.path.exists(path):
        raise SpreadError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    try:
        return fit.read_figures(text, FIGURES, path)
    except fit.FitError as error:
        raise SpreadError(str(error)) from None


def read_runs(folder, corner):
    """Return the nominal run's figures and {sample: figures} of a bench folder of signoff sim."""
    if not os.path.isdir(folder):
        raise SpreadError(f"{folder} is missing")
    nominal = read_figures(os.path.join(folder, corner, "post.log"))
    samples = {}
    for name in os.listdir(folder):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", name)
        if match:
            samples[int(match.group(1))] = read_figures(os.path.join(folder, name, "post.log"))
    if not samples:
        raise SpreadError(f"{folder} holds no mismatch sample of {corner}")
    expected = set(range(1, max(samples) + 1))
    if set(samples) != expected:
        raise SpreadError(f"{folder} lacks samples {sorted(expected - set(samples))}")
    return nominal, samples


def summary(nominal, samples):
    """Return the lowest control current, its share under nominal, and the worst reverse charge."""
    low = min(samples, key=lambda k: samples[k]["ictl_ua"])
    worst = max(samples, key=lambda k: samples[k]["reverse_pct"])
    return {
        "lowest_ictl_sample": low,
        "lowest_ictl_ua": samples[low]["ictl_ua"],
        "lowest_ictl_under_pct": 100 * (1 - samples[low]["ictl_ua"] / nominal["ictl_ua"]),
        "worst_reverse_sample": worst,
        "worst_reverse_pct": samples[worst]["reverse_pct"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="control current beside reverse charge over mismatch samples")
    parser.add_argument("folder", help="a bench folder of signoff sim, for example build/reverse_spread/spec/pce_fast")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--limit", type=float, default=10.0, help="the reverse charge limit, in %%")
    args = parser.parse_args(argv)
    try:
        nominal, samples = read_runs(args.folder, args.corner)
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print("| Sample | Control current (uA) | Reverse charge (%) | Latest opening (ns) | PCE (%) | VCR |")
    print("|---|---|---|---|---|---|")
    for key, figures in [("none", nominal)] + sorted(samples.items()):
        print(f"| {key} | {figures['ictl_ua']:.1f} | {figures['reverse_pct']:.2f} | "
              f"{figures['delay_off_max_ns']:.2f} | {figures['pce_pct']:.2f} | {figures['vcr']:.4f} |")
    figures = summary(nominal, samples)
    over = sorted(k for k in samples if samples[k]["reverse_pct"] > args.limit)
    print(f"{len(samples)} samples at {args.corner}; lowest control current {figures['lowest_ictl_ua']:.1f} uA "
          f"in sample {figures['lowest_ictl_sample']}, {figures['lowest_ictl_under_pct']:.1f}% under the "
          f"{nominal['ictl_ua']:.1f} uA without mismatch; worst reverse charge {figures['worst_reverse_pct']:.2f}% "
          f"in sample {figures['worst_reverse_sample']}; over {args.limit:g}%: {over if over else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
