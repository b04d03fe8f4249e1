"""Plots the pad and rail voltages of one discharge run from its raw file."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_raw import RawError, read_raw  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="+", help="discharge.raw of each run, labelled LABEL=PATH")
    parser.add_argument("--output", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    figure, (full, early) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, entry in enumerate(args.raw):
        label, _, path = entry.partition("=")
        try:
            vectors = read_raw(path)
        except RawError as error:
            print(f"plot: {error}", file=sys.stderr)
            return 1
        colour = colours[index % len(colours)]
        time_ns = vectors["time"] * 1e9
        pad = abs(vectors["v(zap)"])
        rail = abs(vectors["v(vdd)"] - vectors["v(vss)"])
        for axis in (full, early):
            axis.plot(time_ns, pad, color=colour, label=f"pad, {label}")
            axis.plot(time_ns, rail, color=colour, linestyle="--", label=f"VDD-VSS, {label}")

    full.set_xlim(0, 1000)
    early.set_xlim(0, 20)
    for axis in (full, early):
        axis.axhline(7.0, color="grey", linewidth=0.8)
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("|V| (V)")
        axis.grid(True, linewidth=0.3)
    full.set_title("to 1 us", fontsize=8)
    early.set_title("first 20 ns", fontsize=8)
    for axis in (full, early):
        axis.legend(fontsize=7)
    if args.title:
        figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
