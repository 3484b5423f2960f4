"""Datasheet plots from signoff run folders."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mystram import snm  # noqa: E402

SQRT2 = np.sqrt(2.0)


def figure_of(log, name):
    """The value printed as 'name = number' in a run's log; missing or garbled fails."""
    if not Path(log).is_file():
        raise SystemExit(f"{log}: no such file")
    match = re.search(rf"^{name}\s*=\s*(\S+)", Path(log).read_text(), re.M)
    if not match:
        raise SystemExit(f"{log}: no '{name} = ' line")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SystemExit(f"{log}: {name} = {match.group(1)!r} is not a number") from None
    if not np.isfinite(value):
        raise SystemExit(f"{log}: {name} = {match.group(1)} is not finite")
    return value


def sample_values(run, bench, tag, name):
    """One figure from every mismatch sample of a bench in a signoff sim folder."""
    folders = sorted(Path(run, "spec", bench).glob(f"*_{tag}_sample_*"))
    if not folders:
        raise SystemExit(f"{run}: no {bench} samples matching {tag}")
    return np.array([figure_of(f / "post.log", name) for f in folders])


def lobe_square(vin1, vout1, vin2, vout2, upper):
    """Lower-left corner and side of the largest square in one lobe (upper: curve 1 above curve 2)."""
    x1, y1 = np.asarray(vin1), np.asarray(vout1)
    x2, y2 = np.asarray(vout2), np.asarray(vin2)
    u1, v1 = (x1 - y1) / SQRT2, (x1 + y1) / SQRT2
    u2, v2 = (x2 - y2) / SQRT2, (x2 + y2) / SQRT2
    order1, order2 = np.argsort(u1), np.argsort(u2)
    u = np.linspace(max(u1.min(), u2.min()), min(u1.max(), u2.max()), 4001)
    d = np.interp(u, u1[order1], v1[order1]) - np.interp(u, u2[order2], v2[order2])
    half = u < 0 if upper else u > 0
    k = np.argmax(np.where(half, d if upper else -d, -np.inf))
    side = abs(d[k]) / 2
    low_v = min(np.interp(u[k], u1[order1], v1[order1]), np.interp(u[k], u2[order2], v2[order2]))
    corner = ((u[k] + low_v) / SQRT2, (low_v - u[k]) / SQRT2)
    return corner, side * SQRT2


def butterfly(args):
    sweep = Path(args.run) / "read_sweep.txt"
    up, down = snm.branches(*snm.read_columns(sweep, 3))
    lobe1, lobe2 = snm.hysteretic_lobes(up, down)
    print(f"butterfly: {sweep}: lobes {lobe1 * 1e3:.1f} and {lobe2 * 1e3:.1f} mV")

    fig, ax = plt.subplots(figsize=(4.2, 4.2), dpi=110)
    ax.plot(up[0], up[1], color="tab:blue", label="half 1, input rising")
    ax.plot(down[2], down[0], color="tab:orange", label="half 2, input falling (mirrored)")
    ax.plot(down[0], down[1], color="tab:blue", ls="--", label="half 1, input falling")
    ax.plot(up[2], up[0], color="tab:orange", ls="--", label="half 2, input rising (mirrored)")

    # Draw each lobe's square from the branch pair the extractor uses for it
    for pair, upper, size in (((up[0], up[1], down[0], down[2]), True, lobe1),
                              ((down[0], down[1], up[0], up[2]), False, lobe2)):
        (x, y), side = lobe_square(*pair, upper)
        if abs(side - size) > 2e-3:
            raise SystemExit(f"butterfly: drawn square {side * 1e3:.1f} mV against the extractor's {size * 1e3:.1f} mV")
        ax.add_patch(plt.Rectangle((x, y), size, size, fill=False, color="k", lw=1))
        ax.annotate(f"{size * 1e3:.0f} mV", (x + size / 2, y + size / 2), ha="center", va="center", fontsize=8)

    top = float(np.max(up[0]))
    ax.set_xlim(0, top)
    ax.set_ylim(0, top)
    ax.set_aspect("equal")
    ax.set_xlabel("V(qb) or V(q2 mirrored) (V)")
    ax.set_ylabel("V(q) (V)")
    ax.set_title(args.title, fontsize=9)
    ax.legend(fontsize=6, loc="lower left")
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"butterfly: wrote {args.out}")


def distributions(args):
    read = sample_values(args.read_run, "read_snm", args.read_tag, "snm_mv")
    write = sample_values(args.write_run, "write_trip", args.write_tag, "wtv_mv")
    print(f"distributions: {len(read)} read SNM samples, {len(write)} write-trip samples")

    fig, axes = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=110)
    for ax, values, limit, title in ((axes[0], read, 45, args.read_title),
                                     (axes[1], write, 60, args.write_title)):
        mean, sigma = values.mean(), values.std(ddof=1)
        ax.hist(values, bins=12, color="tab:blue", alpha=0.7)
        ax.axvline(mean - 3 * sigma, color="k", ls="--", label=f"mean - 3 sigma {mean - 3 * sigma:.1f} mV")
        ax.axvline(limit, color="tab:red", label=f"limit {limit} mV")
        ax.set_xlabel("mV")
        ax.set_ylabel("samples")
        ax.set_title(title, fontsize=8)
        ax.legend(fontsize=6)
        print(f"distributions: {title}: mean {mean:.1f} mV, sigma {sigma:.2f} mV, mean - 3 sigma {mean - 3 * sigma:.1f} mV")
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"distributions: wrote {args.out}")


def sweep_points(run, bench, corner):
    """(supply, access ns, read energy pJ) of each run of a bench swept with --at vdd=..., by supply."""
    folders = sorted(Path(run, "spec", bench).glob(f"{corner}_*"))
    if not folders:
        raise SystemExit(f"{run}: no {bench} run at {corner}")
    points = []
    for folder in folders:
        match = re.fullmatch(rf"{corner}_vdd_([0-9.]+)", folder.name)
        if not match:
            raise SystemExit(f"{folder}: not a run at one supply of the sweep")
        log = folder / "run.log"
        points.append((float(match.group(1)), figure_of(log, "t_access_ns"), figure_of(log, "e_read_pj")))
    points.sort()
    if len(points) < 2:
        raise SystemExit(f"{run}: {bench} ran at {len(points)} supply; a sweep needs two or more")
    return points


def sweep(args):
    """Read access and read energy against supply at one corner."""
    fig, axes = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=110)
    for bench, label in zip(args.bench, args.label or args.bench):
        points = sweep_points(args.run, bench, args.corner)
        for supply, access, energy in points:
            print(f"sweep: {bench} {args.corner} {supply:g} V: {access:.3f} ns, {energy:.4f} pJ")
        supplies, access, energy = zip(*points)
        axes[0].plot(supplies, access, "o-", label=label)
        axes[1].plot(supplies, energy, "o-", label=label)
    axes[0].set_ylabel("read access, WL rise to last Q (ns)")
    axes[1].set_ylabel("read energy per word (pJ)")
    for ax in axes:
        ax.set_xlabel("VDD = VDDA (V)")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    fig.suptitle(args.title, fontsize=8)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"sweep: wrote {args.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="plot", required=True)

    p = sub.add_parser("butterfly", help="read butterfly of one sample folder, with its squares")
    p.add_argument("run")
    p.add_argument("--title", default="")
    p.add_argument("--out", required=True)
    p.set_defaults(func=butterfly)

    p = sub.add_parser("distributions", help="read SNM and write trip over the mismatch samples")
    p.add_argument("--read-run", required=True)
    p.add_argument("--read-tag", required=True)
    p.add_argument("--read-title", default="read SNM")
    p.add_argument("--write-run", required=True)
    p.add_argument("--write-tag", required=True)
    p.add_argument("--write-title", default="write trip")
    p.add_argument("--out", required=True)
    p.set_defaults(func=distributions)

    p = sub.add_parser("sweep", help="read access and energy against supply, from a signoff sim --at vdd=... run")
    p.add_argument("run")
    p.add_argument("--bench", action="append", required=True)
    p.add_argument("--label", action="append")
    p.add_argument("--corner", default="tt")
    p.add_argument("--title", default="")
    p.add_argument("--out", required=True)
    p.set_defaults(func=sweep)

    args = parser.parse_args(argv)
    args.func(args)


if __name__ == "__main__":
    main()
