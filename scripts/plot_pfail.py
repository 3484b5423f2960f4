"""Modelled failure probability against supply"""
import argparse
import csv
import math
import re
import sys
import textwrap
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

MODES = {"read": "read_snm", "write": "write_trip", "hold": "hold_snm"}
COLOURS = {"read": "tab:blue", "write": "tab:red", "hold": "tab:green"}


def model_curves(path):
    curves = defaultdict(lambda: defaultdict(list))
    with open(path) as stream:
        for row in csv.DictReader(stream):
            for key in ("supply_v", "mean_mv", "mean_3s_mv", "log10_pfail"):
                curves[row["mode"]][key].append(float(row[key]))
    if set(curves) != set(MODES):
        raise SystemExit(f"{path}: expected modes {sorted(MODES)}, found {sorted(curves)}")
    return curves


def block_points(path):
    """The nominal lobe of each block run, as the model fitted it."""
    points = defaultdict(list)
    with open(path) as stream:
        for row in csv.DictReader(stream):
            points[row["mode"]].append((float(row["supply_v"]), min(float(row["lobe1_mv"]), float(row["lobe2_mv"]))))
    return points


def sample_points(paths, temperature):
    """Mean and sigma of the transistors' 40 seeds, from the 3sigma rows of signoff's values.csv.

    A 3sigma row lists mean - 3 sigma and mean + 3 sigma, a mean row the mean alone; rows with a
    separate vdda are left out.
    """
    pairs, means = defaultdict(list), defaultdict(list)
    for path in paths:
        with open(path) as stream:
            for row in csv.DictReader(stream):
                where = row["where"]
                bench = next((mode for mode in MODES if row["row"].startswith(mode)), None)
                if "vdda=" in where or bench is None or not ("3sigma" in where or "mean of" in where):
                    continue
                temp = re.search(r"temp=(-?[0-9.]+)", where)
                if temp and float(temp.group(1)) != temperature:
                    continue
                vdd = re.search(r"vdd=([0-9.]+)", where)
                if vdd and "mean of" in where:
                    means[bench].append((float(vdd.group(1)), float(row["value"])))
                elif vdd:
                    pairs[(bench, float(vdd.group(1)))].append(float(row["value"]))
    points = defaultdict(list)
    for (mode, supply), values in sorted(pairs.items()):
        if len(values) != 2:
            continue
        low, high = sorted(values)
        mean, sigma = 0.5 * (low + high), (high - low) / 6.0
        log10_tail = math.log10(max(0.5 * math.erfc(mean / sigma / math.sqrt(2.0)), 1e-300)) if sigma > 0 else None
        points[mode].append((supply, mean, low, log10_tail))
    return points, means


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="model_curve.csv of a model run, beside its model_points.csv")
    parser.add_argument("--samples", nargs="*", default=[], help="values.csv of signoff sim runs with 40 samples")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, required=True, help="the corner's temperature, for the samples")
    parser.add_argument("--source", required=True, help="the runs that made the data, printed on the plot")
    parser.add_argument("-o", "--output", default="doc/pfail.png")
    args = parser.parse_args(argv)

    # Read the model and the samples
    print(f"plot_pfail: reading {args.model}", flush=True)
    curves = model_curves(args.model)
    blocks = block_points(Path(args.model).with_name("model_points.csv"))
    points, means = sample_points(args.samples, args.temp)
    print(f"plot_pfail: {sum(len(p) for p in points.values())} sample points at {args.temp:g} C", flush=True)

    # Draw margins above and P_fail below
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 8.5), sharex=True)
    for mode, curve in curves.items():
        colour = COLOURS[mode]
        top.plot(curve["supply_v"], curve["mean_mv"], color=colour, label=f"{mode}, model mean")
        top.plot(curve["supply_v"], curve["mean_3s_mv"], color=colour, linestyle="--", label=f"{mode}, model mean - 3 sigma")
        bottom.plot(curve["supply_v"], curve["log10_pfail"], color=colour, label=f"{mode}, model")
        top.plot(*zip(*blocks[mode]), "x", color=colour, markersize=5)
        for supply, mean in means.get(mode, []):
            top.plot([supply], [mean], "o", color=colour)
        for supply, mean, low, log10_tail in points.get(mode, []):
            top.plot([supply], [mean], "o", color=colour)
            top.plot([supply], [low], "v", color=colour)
            if log10_tail is not None:
                bottom.plot([supply], [log10_tail], "o", color=colour, markerfacecolor="none")
    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylabel("margin (mV)")
    top.set_title(f"Bitcell margins and P_fail, {args.corner} ({args.temp:g} C)")
    top.legend(fontsize=7, ncol=2)
    top.grid(True, alpha=0.3)
    bottom.axhline(-6, color="grey", linestyle=":", linewidth=1)
    bottom.set_ylim(-100, 0)
    bottom.set_xlabel("supply (V)")
    bottom.set_ylabel("log10 P_fail of one cell")
    bottom.legend(fontsize=7)
    bottom.grid(True, alpha=0.3)
    caption = ("Lines: model. Crosses: the model's block runs (nominal, smaller lobe). Filled markers: 40 transistor "
               "seeds (circle mean, triangle mean - 3 sigma); open circle: normal tail of the seeds' mean and sigma. "
               + args.source)
    figure.text(0.01, 0.005, "\n".join(textwrap.wrap(caption, 150)), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=110)
    print(f"plot_pfail: wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
