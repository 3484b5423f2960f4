"""Static noise margin (Seevinck, List, Lohstroh, JSSC 1987) and write trip voltage of the bitcell.

Butterfly: curve 1 is half 1's transfer V_out1(V_in1), plotted as y = V_out1 over x = V_in1;
curve 2 is half 2's V_out2(V_in2), plotted mirrored: x = V_out2, y = V_in2.
Lobe 1 is the upper-left lobe (half 1's output high), lobe 2 the lower-right one.

Both curves fall monotonically, so in the coordinates rotated by 45 degrees

    u = (x - y) / sqrt(2),    v = (x + y) / sqrt(2)

each is a single-valued v(u). A square with sides parallel to the axes has its diagonal along v,
of length sqrt(2) * side; its lower-left corner on the lower curve and its upper-right corner on
the upper curve leave the other two corners inside the lobe (both curves fall). Hence

    lobe 1 = max over u < u_m of (v_1(u) - v_2(u)) / sqrt(2)
    lobe 2 = max over u > u_m of (v_2(u) - v_1(u)) / sqrt(2)
    SNM    = min(lobe 1, lobe 2)

with u_m the metastable crossing (v_1 - v_2 going from + to -). A collapsed lobe comes out
negative: the least distance by which the curves miss. Both curves piecewise linear between
samples, v_1 - v_2 is piecewise linear in u, so its maximum lies on a sample of either curve
and the result is exact for the samples given.

A Schmitt-trigger half has two branches (input rising: feedback NMOS on, high threshold; input
falling: feedback off, lower threshold). In a stored state each half sits on the branch of its
input's level, and a noise that flips the state moves the low input up and the high input down.
So lobe 1 (half 1 input low) takes half 1 swept up and half 2 swept down, lobe 2 the reverse:
`hysteretic_lobes`.

Write trip (Grossar et al., JSSC 2006): the bitline on the side storing 1 is lowered with the
wordline on, and the trip voltage is the bitline voltage at which V(q) falls below V(qb). Both
sides are written in turn (each half has its own mismatch draw), and the cell's figure is the
smaller of the two.

CLI (bench post; relative files are read from $SIGNOFF_DIR when it is set):
    python3 -m mystram.snm butterfly FILE    prints snm_mv, lobe1_mv, lobe2_mv
    python3 -m mystram.snm trip FILE         prints wtv_bl_mv, wtv_br_mv and wtv_mv (the smaller)
A butterfly FILE holds three columns in sweep order, V_in, V_out1, V_out2 (both halves driven by
one input): the input rising and then falling (split at its peak into the two branches), or a
single monotonic sweep (both lobes from it). A trip FILE holds five columns in sweep order, the
sweep variable (time), V_bl, V_br, V_q, V_qb: bl falls from the supply (br held there), rises
back, then br falls (bl held there); see `write_sides`. A first line of names is skipped.
"""
import os
import sys
from pathlib import Path

import numpy as np

SQRT2 = np.sqrt(2.0)
# How far an inverter's output may rise with its input, as shares of the input span: by more than
# RISE_TOL over an input step of more than RISE_SPAN is refused. A slow transient sweep leaves
# wiggles at a Schmitt half's snap (large implicit steps near the fold: up to 9 % of the supply
# within 0.1 mV of input, and an undershoot of the settling output of up to 3 % of the span),
# which the falling envelope taken below removes: taking the rising one instead moved no lobe by
# 0.01 mV (tt 0.4 and 0.665 V, ff, sf, ss 0.3 V). A DC sweep that lands on a half's unstable
# middle branch climbs 13 % of the span (86 mV over 18 mV of input at 0.665 V): refused.
RISE_TOL, RISE_SPAN = 0.05, 0.01
# A write flip: |V(q) - V(qb)| at least CLEAN_FLIP of the supply on each side of the crossing,
# and those two points no further apart than FLIP_SPAN of the supply in bitline voltage (a DC
# sweep jumps in one step; a slow transient flips within a few short steps at one bitline level).
CLEAN_FLIP, FLIP_SPAN = 0.1, 0.02


class CurveError(ValueError):
    """Input that is not a butterfly or a write sweep: the figure cannot be measured."""


def _inverting(vin, vout, name):
    """Sort a transfer curve by input and check that it falls; return (vin, vout) as floats."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or len(vin) < 3:
        raise CurveError(f"{name}: needs two equal 1-D arrays of at least 3 points, got {vin.shape} and {vout.shape}")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise CurveError(f"{name}: holds a non-finite value")
    step = np.diff(vin)
    if not (np.all(step >= 0) or np.all(step <= 0)) or vin[0] == vin[-1]:
        raise CurveError(f"{name}: the input is not swept monotonically (a swapped column or two sweeps in one?)")
    order = np.lexsort((-vout, vin))   # by input; a vertical step runs from high to low output
    vin, vout = vin[order], vout[order]
    span = vin[-1] - vin[0]
    before = np.searchsorted(vin, vin - RISE_SPAN * span, side="right") - 1
    ok = before >= 0
    rise = np.max(vout[ok] - np.minimum.accumulate(vout)[before[ok]], initial=0.0)
    if rise > RISE_TOL * span:
        raise CurveError(f"{name}: the output rises by {rise * 1e3:.1f} mV with the input; not an inverter's transfer")
    if vout[0] - vout[-1] < 0.5 * (vin[-1] - vin[0]):
        raise CurveError(f"{name}: the output swings {(vout[0] - vout[-1]) * 1e3:.1f} mV over an input span of "
                         f"{(vin[-1] - vin[0]) * 1e3:.1f} mV; not an inverter's transfer")
    return vin, np.minimum.accumulate(vout)


def _rotated(x, y):
    """u, v of a falling polyline, u strictly increasing (repeated points dropped)."""
    u, v = (x - y) / SQRT2, (x + y) / SQRT2
    keep = np.concatenate(([True], np.diff(u) > 1e-12))
    return u[keep], v[keep]


def lobes(vin1, vout1, vin2, vout2):
    """(lobe 1, lobe 2) in volts: the sides of the largest squares in the upper-left and lower-right lobes."""
    x1, y1 = _inverting(vin1, vout1, "curve 1")
    y2, x2 = _inverting(vin2, vout2, "curve 2")  # mirrored: x = V_out2, y = V_in2
    u1, v1 = _rotated(x1, y1)
    u2, v2 = _rotated(x2[::-1], y2[::-1])       # walk curve 2 with x rising, so u rises
    lo, hi = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if hi <= lo:
        raise CurveError("the two curves share no span along the diagonal; not a butterfly")
    u = np.union1d(u1, u2)
    u = u[(u >= lo) & (u <= hi)]
    d = np.interp(u, u1, v1) - np.interp(u, u2, v2)   # > 0 where curve 1 lies above curve 2
    # Crossings: d falling through zero (+ to -) at the metastable point, rising (- to +) at the
    # stable ones, which lie near the ends. The metastable crossing is the fall between the two
    # stable ones, and it parts the lobes: of all falls, the one with the largest opening on both
    # sides, min(max d left of it, max -d right of it). A spurious fall (a wiggle near a stable
    # point) has a sliver on one side and is not taken. No band about the diagonal: with very
    # unequal lobes the true crossing lies far from u = 0.
    nz = np.nonzero(np.abs(d) > 1e-9)[0]
    falls = [(i, j) for i, j in zip(nz[:-1], nz[1:]) if d[i] > 0 > d[j]]
    if falls:
        def opening(fall):
            i, j = fall
            return min(np.max(d[:i + 1]), np.max(-d[j:]))
        i, j = max(falls, key=opening)
        um = u[i] + (u[j] - u[i]) * d[i] / (d[i] - d[j])
        lobe1, lobe2 = np.max(d[:i + 1]), np.max(-d[j:])
        wrong = max(np.max(d[j:]), np.max(-d[:i + 1]))
        if wrong > max(lobe1, lobe2):
            raise CurveError(f"the curves part on the wrong side of their crossing at u = {um * 1e3:.1f} mV: "
                             "curves swapped or inverted")
    else:
        # One lobe closed: d keeps one sign across the middle. The open lobe keeps its size; the
        # closed one is minus the closest approach of the curves beyond the open lobe's widest
        # point (towards the corner where the lost state would sit). Large separations of both
        # signs mean no butterfly at all.
        pos, neg = np.max(d), np.max(-d)
        if min(pos, neg) > 0.5 * max(pos, neg):
            raise CurveError(f"no metastable crossing, yet the curves part both ways ({pos / SQRT2 * 1e3:.1f} and "
                             f"{neg / SQRT2 * 1e3:.1f} mV): curves swapped, one given already mirrored, or not a butterfly")
        if pos >= neg:
            lobe1, lobe2 = pos, -np.min(d[int(np.argmax(d)):])
        else:
            lobe1, lobe2 = np.max(d[:int(np.argmin(d)) + 1]), neg
    lobe1, lobe2 = lobe1 / SQRT2, lobe2 / SQRT2
    if lobe1 <= 0 and lobe2 <= 0:
        raise CurveError(f"no lobe is open (lobes {lobe1 * 1e3:.1f} and {lobe2 * 1e3:.1f} mV): "
                         "curves swapped, one given already mirrored, or not a butterfly")
    return float(lobe1), float(lobe2)


def hysteretic_lobes(up, down):
    """Lobes of two Schmitt-trigger halves. up, down: (vin, vout1, vout2) arrays swept up and down."""
    lobe1 = lobes(up[0], up[1], down[0], down[2])[0]
    lobe2 = lobes(down[0], down[1], up[0], up[2])[1]
    return lobe1, lobe2


def branches(vin, vout1, vout2):
    """Split a sweep that rises and then falls at its peak: (up, down), each (vin, vout1, vout2)."""
    vin = np.asarray(vin, dtype=float)
    k = int(np.argmax(vin))
    if k in (0, len(vin) - 1):  # one monotonic sweep serves both branches
        return (vin, vout1, vout2), (vin, vout1, vout2)
    if k < 2 or k > len(vin) - 3:
        raise CurveError("the sweep turns back within two points of an end: not a rise and a fall")
    return (vin[:k + 1], vout1[:k + 1], vout2[:k + 1]), (vin[k:], vout1[k:], vout2[k:])


def trip(vbl, vq, vqb):
    """Bitline voltage (V) at which V(q) first falls below V(qb), vbl falling in sweep order."""
    vbl, vq, vqb = (np.asarray(a, dtype=float) for a in (vbl, vq, vqb))
    if len(vbl) < 3 or not (len(vbl) == len(vq) == len(vqb)) or not np.all(np.isfinite(vbl + vq + vqb)):
        raise CurveError("write sweep: needs three equal finite columns of at least 3 points")
    # non-increasing: during a flip a slow transient takes short steps at one printed bitline level
    if not (np.all(np.diff(vbl) <= 0) and vbl[-1] < vbl[0]):
        raise CurveError("write sweep: the bitline must fall monotonically in sweep order")
    d = vq - vqb
    if d[0] <= 0:
        raise CurveError(f"write sweep: the cell does not start with q = 1 (V(q) - V(qb) = {d[0] * 1e3:.1f} mV)")
    flip = np.nonzero(d <= 0)[0]
    if not len(flip):
        raise CurveError(f"write sweep: the cell never flipped down to V(bl) = {vbl[-1] * 1e3:.1f} mV")
    k = flip[0]
    # A fold: the state goes from clearly q = 1 to clearly q = 0 (about 0.45 and -0.6 of the supply
    # at 0.665 V) with the bitline all but still. A state that drifts through q = qb over a span
    # of bitline voltage has followed the cell's metastable branch: no trip point.
    top = vbl[0]
    before = np.nonzero(d[:k] >= CLEAN_FLIP * top)[0]
    after = k + np.nonzero(d[k:] <= -CLEAN_FLIP * top)[0]
    if not len(before) or not len(after) or vbl[before[-1]] - vbl[after[0]] > FLIP_SPAN * top:
        raise CurveError(f"write sweep: no clean flip at V(bl) = {vbl[k] * 1e3:.1f} mV (V(q) - V(qb) goes "
                         f"{d[k - 1] * 1e3:.1f} -> {d[k] * 1e3:.1f} mV); metastable branch?")
    return float(vbl[k - 1] + (vbl[k] - vbl[k - 1]) * d[k - 1] / (d[k - 1] - d[k]))


def write_sides(vbl, vbr, vq, vqb):
    """Write trip voltages (V) of both sides, (bl side, br side), from one sweep of the write_trip bench.

    In sweep order: bl falls from the supply with br held there (q = 1 written to 0), bl rises
    back, then br falls with bl held at the supply (q = 0 written back to 1). The bl side is the
    first stretch, up to the first lowest bl; the br side runs from the last point with br at its
    top to the end. Each must keep the other bitline at the top of the sweep.
    """
    vbl, vbr, vq, vqb = (np.asarray(a, dtype=float) for a in (vbl, vbr, vq, vqb))
    if len(vbl) < 6 or not (len(vbl) == len(vbr) == len(vq) == len(vqb)) \
            or not np.all(np.isfinite(vbl + vbr + vq + vqb)):
        raise CurveError("write sweep: needs four equal finite columns of at least 6 points")
    top = vbl[0]
    # A bitline held at the top: within two sweep steps of it. The bench's bitlines are clamped
    # functions of the swept voltage, and ngspice leaves the first point past each clamp corner
    # one step behind (seen in nominal mode: bl 1.080 V at the sweep's second point, 1.081 V and
    # br 1.080 V at s = 2 vdd); the trip points lie far from those corners.
    k1 = int(np.argmin(vbl))
    step = float(np.median(np.abs(np.diff(vbl[:k1 + 1])))) if k1 > 0 else 0.0
    if not step > 0:
        raise CurveError("write sweep: bl does not fall from the start")
    held = 2.0 * step
    if abs(vbr[0] - top) > held:
        raise CurveError(f"write sweep: bl and br do not start at one level ({vbl[0]:.4f}, {vbr[0]:.4f} V)")
    k2 = int(np.nonzero(np.abs(vbr - top) <= held)[0][-1])
    if k2 <= k1 or k2 > len(vbr) - 3:
        raise CurveError("write sweep: br does not fall after bl has fallen; not the two-sided write sweep")
    if np.any(np.abs(vbr[:k1 + 1] - top) > held):
        raise CurveError("write sweep: br leaves the supply while bl is written")
    if np.any(np.abs(vbl[k2:] - top) > held):
        raise CurveError("write sweep: bl is not back at the supply while br is written")
    side_bl = trip(vbl[:k1 + 1], vq[:k1 + 1], vqb[:k1 + 1])
    side_br = trip(vbr[k2:], vqb[k2:], vq[k2:])    # the stored 1 is now on qb
    return side_bl, side_br


def read_columns(path, ncol):
    """The numeric columns of a text file; a first line of names is skipped. Anything else garbled fails."""
    path = Path(path)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            if number == 1:
                continue
            raise CurveError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(words) != ncol:
            raise CurveError(f"{path}:{number}: {len(words)} columns, expected {ncol}")
    if len(rows) < 3:
        raise CurveError(f"{path}: {len(rows)} rows of data; a sweep needs at least 3")
    return np.array(rows).T


def main(argv):
    usage = "usage: python3 -m mystram.snm butterfly FILE | trip FILE"
    if len(argv) != 2 or argv[0] not in ("butterfly", "trip"):
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv[0] == "trip":
            side_bl, side_br = write_sides(*read_columns(argv[1], 5)[1:])
            print(f"wtv_bl_mv = {side_bl * 1e3:.2f}\nwtv_br_mv = {side_br * 1e3:.2f}\n"
                  f"wtv_mv = {min(side_bl, side_br) * 1e3:.2f}")
            return 0
        lobe1, lobe2 = hysteretic_lobes(*branches(*read_columns(argv[1], 3)))
    except CurveError as error:
        print(f"mystram.snm: error: {error}", file=sys.stderr)
        return 1
    print(f"lobe1_mv = {lobe1 * 1e3:.2f}\nlobe2_mv = {lobe2 * 1e3:.2f}\nsnm_mv = {min(lobe1, lobe2) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
