"""Cases for the SNM and write-trip extractor, worked out by hand on piecewise-linear curves.

Ideal step inverters, supply 1 V: half 1 switches at input a, half 2 at input b. Curve 1 is the
step y = 1 for x < a, 0 beyond; curve 2 mirrored is x = 1 for y < b, 0 beyond. Lobe 1 is then
the rectangle [0, a] x [b, 1] and lobe 2 the rectangle [a, 1] x [0, b]: the largest squares
have sides min(a, 1 - b) and min(1 - a, b).
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mystram.snm import CurveError, branches, hysteretic_lobes, lobes, main, trip, write_sides

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def step(t, v=1.0):
    """An ideal inverter switching at input t: (vin, vout), with a vertical edge."""
    return np.array([0.0, t, t, v]), np.array([v, v, 0.0, 0.0])


def pwl(t, h, v=1.0):
    """A linear-gain inverter: output falls from v to 0 as the input goes from t - h to t + h."""
    return np.array([0.0, t - h, t + h, v]), np.array([v, v, 0.0, 0.0])


def test_step_rectangles():
    # a = 0.3, b = 0.6: lobe 1 = min(0.3, 0.4) = 0.3, lobe 2 = min(0.7, 0.6) = 0.6
    l1, l2 = lobes(*step(0.3), *step(0.6))
    assert l1 == pytest.approx(0.3, abs=1e-9)
    assert l2 == pytest.approx(0.6, abs=1e-9)


def test_linear_gain_two():
    # gain 2 about 0.5 V (output falls over 0.25..0.75 V): the square's lower-left corner sits at
    # (0, 0.75) on curve 2 and its upper-right corner at (0.25, 1) on curve 1: side 0.25 V = VDD/4.
    l1, l2 = lobes(*pwl(0.5, 0.25), *pwl(0.5, 0.25))
    assert l1 == pytest.approx(0.25, abs=1e-9)
    assert l2 == pytest.approx(0.25, abs=1e-9)


def test_scales_with_supply():
    # same shapes at 0.665 V: every side scales by 0.665 (catches a lost factor or fixed 1 V)
    l1, l2 = lobes(*step(0.3 * 0.665, 0.665), *step(0.6 * 0.665, 0.665))
    assert (l1, l2) == pytest.approx((0.3 * 0.665, 0.6 * 0.665), abs=1e-9)


def test_unequal_lobes_both_orders():
    # given in the other order the picture is mirrored about y = x: the lobes trade places
    assert lobes(*step(0.3), *step(0.6)) == pytest.approx((0.3, 0.6), abs=1e-9)
    assert lobes(*step(0.6), *step(0.3)) == pytest.approx((0.6, 0.3), abs=1e-9)
    # the smaller lobe on the other side: a = 0.7, b = 0.45: lobe 1 = min(0.7, 0.55), lobe 2 = min(0.3, 0.45)
    assert lobes(*step(0.7), *step(0.45)) == pytest.approx((0.55, 0.3), abs=1e-9)


def test_cli_prints_smaller_lobe(tmp_path, capsys):
    for name, (a, b) in {"one": (0.3, 0.6), "two": (0.6, 0.3)}.items():
        vin = np.linspace(0, 1, 1001)
        rows = np.column_stack([vin, np.where(vin < a, 1.0, 0.0), np.where(vin < b, 1.0, 0.0)])
        np.savetxt(tmp_path / f"{name}.txt", rows, header="v-sweep v(q1) v(q2)", comments="")
        assert main(["butterfly", str(tmp_path / f"{name}.txt")]) == 0
        got = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
        lo, hi = sorted((a, 1 - b)), sorted((1 - a, b))
        assert float(got["snm_mv"]) == pytest.approx(300, abs=1.5)
        assert float(got["lobe1_mv"]) == pytest.approx(min(a, 1 - b) * 1e3, abs=1.5)
        assert float(got["lobe2_mv"]) == pytest.approx(min(1 - a, b) * 1e3, abs=1.5)


def test_hysteresis_branches():
    # Schmitt halves: half 1 switches at 0.7 V rising and 0.45 V falling, half 2 at 0.65 / 0.55 V.
    # Lobe 1 (half 1 input low, half 2 input high): half 1 rising, half 2 falling: min(0.7, 1 - 0.55).
    # Lobe 2: half 1 falling, half 2 rising: min(1 - 0.45, 0.65).
    up = (np.array([0, 0.65, 0.65, 0.7, 0.7, 1.0]), np.array([1, 1, 1, 1, 0, 0.0]), np.array([1, 1, 0, 0, 0, 0.0]))
    down = (np.array([1.0, 0.55, 0.55, 0.45, 0.45, 0]), np.array([0, 0, 0, 0, 1, 1.0]), np.array([0, 0, 1, 1, 1, 1.0]))
    assert hysteretic_lobes(up, down) == pytest.approx((0.45, 0.55), abs=1e-9)
    # both halves taken rising would give min(0.7, 0.35) and min(0.3, 0.65): the wrong, smaller lobes
    assert lobes(up[0], up[1], up[0], up[2]) == pytest.approx((0.35, 0.3), abs=1e-9)


def test_triangle_sweep_file(tmp_path, capsys):
    # the same halves as one rising-then-falling sweep, sampled every 1 mV, through the CLI
    vin = np.round(np.concatenate([np.linspace(0, 1, 1001), np.linspace(1, 0, 1001)[1:]]), 6)
    rising = np.arange(len(vin)) <= 1000
    out1 = np.where(vin < np.where(rising, 0.7, 0.45), 1.0, 0.0)
    out2 = np.where(vin < np.where(rising, 0.65, 0.55), 1.0, 0.0)
    np.savetxt(tmp_path / "tri.txt", np.column_stack([vin, out1, out2]), header="vin v(q1) v(q2)", comments="")
    up, down = branches(vin, out1, out2)
    assert up[0][-1] == down[0][0] == 1.0 and len(up[0]) == len(down[0]) == 1001
    assert main(["butterfly", str(tmp_path / "tri.txt")]) == 0
    got = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)}
    assert got["lobe1_mv"] == pytest.approx(450, abs=1.5)
    assert got["lobe2_mv"] == pytest.approx(550, abs=1.5)
    assert got["snm_mv"] == pytest.approx(450, abs=1.5)


# Half 1 switches late (0.75..0.95 V) with its low output held at 0.1 V (as in a read), half 2
# early (0..0.2 V): only the state with half 1's output high survives. Worked by hand:
# lobe 1's square has its lower-left corner on curve 2's knee (0, 0.2) and its upper-right corner
# on curve 1's slope y = 1 - 4.5 (x - 0.75) at x - y = -0.2, so x = 4.175 / 5.5 = 0.759091 V.
# Lobe 2 is closed: the curves come closest (along the diagonal v) at curve 1's knee (0.95, 0.1),
# where curve 2 (x = 1 - 5 y) lies at (0.875, 0.025): d v = 0.15 / sqrt 2, lobe 2 = -0.075 V.
LATE = (np.array([0, 0.75, 0.95, 1.0]), np.array([1, 1, 0.1, 0.1]))
OPEN_SIDE, CLOSED_SIDE = 4.175 / 5.5, -0.075


def test_closed_lobe_is_negative():
    l1, l2 = lobes(*LATE, *pwl(0.1, 0.1))
    assert l1 == pytest.approx(OPEN_SIDE, abs=1e-9)
    assert l2 == pytest.approx(CLOSED_SIDE, abs=1e-9)


def test_closed_lobe_mirrored():
    # the same halves given in the other order: the picture mirrors about y = x, lobe 1 is the closed one
    l1, l2 = lobes(*pwl(0.1, 0.1), *LATE)
    assert l1 == pytest.approx(CLOSED_SIDE, abs=1e-9)
    assert l2 == pytest.approx(OPEN_SIDE, abs=1e-9)


@pytest.mark.parametrize("a, b, want", [
    (0.2, 0.8, (0.2, 0.8)),     # metastable crossing at u = -0.42 V, outside a band of half the swing
    (0.8, 0.2, (0.8, 0.2)),     # the same, mirrored
    (0.2, 0.7, (0.2, 0.7)),     # lobe 1 = min(0.2, 0.3), lobe 2 = min(0.8, 0.7)
    (0.7, 0.2, (0.7, 0.2)),     # lobe 1 = min(0.7, 0.8), lobe 2 = min(0.3, 0.2)
    (0.1, 0.9, (0.1, 0.9)),
    (0.9, 0.1, (0.9, 0.1)),
    (0.15, 0.6, (0.15, 0.6)),   # lobe 1 = min(0.15, 0.4), lobe 2 = min(0.85, 0.6)
])
def test_skewed_open_lobes(a, b, want):
    # very unequal lobes, both open: lobe 1 = min(a, 1 - b), lobe 2 = min(1 - a, b)
    assert lobes(*step(a), *step(b)) == pytest.approx(want, abs=1e-9)


def test_skewed_open_lobes_scaled_and_sampled():
    # a sampled skewed butterfly at 0.665 V (1 mV steps), half 1 at 0.15 of the supply, half 2 at 0.8
    vin = np.linspace(0, 0.665, 666)
    out1 = np.where(vin < 0.15 * 0.665, 0.665, 0.0)
    out2 = np.where(vin < 0.8 * 0.665, 0.665, 0.0)
    l1, l2 = lobes(vin, out1, vin, out2)
    assert l1 == pytest.approx(0.15 * 0.665, abs=1.5e-3)
    assert l2 == pytest.approx(0.8 * 0.665, abs=1.5e-3)


def test_swapped_columns_rejected():
    # curve 1 given with input and output swapped (already mirrored): both curves coincide
    vin, vout = pwl(0.5, 0.2)
    with pytest.raises(CurveError):
        lobes(vout, vin, vin, vout)
    # both given mirrored: the lobes open the wrong way round
    with pytest.raises(CurveError):
        lobes(*step(0.3)[::-1], *step(0.6)[::-1])


def test_rising_curve_rejected():
    vin = np.linspace(0, 1, 11)
    with pytest.raises(CurveError, match="rises"):
        lobes(vin, vin, *step(0.5))


def test_snap_wiggle_kept_but_middle_branch_refused():
    # a transient's wiggle at the snap: 20 mV dip and recovery within 0.2 mV of input: accepted,
    # lobes as for the clean steps (0.3, 0.6)
    vin = np.array([0.0, 0.2999, 0.2999, 0.29995, 0.3, 0.3, 1.0])
    vout = np.array([1.0, 1.0, 0.98, 1.0, 1.0, 0.0, 0.0])
    assert lobes(vin, vout, *step(0.6)) == pytest.approx((0.3, 0.6), abs=1e-3)
    # a DC sweep on the unstable middle branch: the output climbs 86 mV over 18 mV of input
    vin = np.array([0.0, 0.355, 0.373, 0.375, 1.0])
    vout = np.array([1.0, 0.409, 0.495, 0.327, 0.0])
    with pytest.raises(CurveError, match="rises"):
        lobes(vin, vout, *step(0.6))


def test_non_monotonic_input_rejected():
    vin = np.array([0, 0.5, 1.0, 0.5, 0.0])
    vout = np.array([1, 0.5, 0, 0.5, 1.0])
    with pytest.raises(CurveError, match="monotonic"):
        lobes(vin, vout, *step(0.5))


def test_trip_known_crossing():
    # bitline falls 1.0 .. 0 V; q flips between 0.30 and 0.29 V: d = +0.45 then -0.6, so the
    # interpolated crossing is 0.30 - 0.01 * 0.45 / 1.05 = 0.295714 V
    vbl = np.round(np.arange(1.0, -0.005, -0.01), 6)
    vq = np.where(vbl > 0.295, 0.6, 0.05)
    vqb = np.where(vbl > 0.295, 0.15, 0.65)
    assert trip(vbl, vq, vqb) == pytest.approx(0.30 - 0.01 * 0.45 / 1.05, abs=1e-9)


def test_trip_rejects_bad_sweeps():
    vbl = np.linspace(1, 0, 11)
    # drifting through q = qb on the metastable branch is no trip point
    with pytest.raises(CurveError, match="clean flip"):
        trip(vbl, np.linspace(0.6, 0.4, 11), np.linspace(0.4, 0.6, 11))
    with pytest.raises(CurveError, match="never flipped"):
        trip(vbl, np.ones(11), np.zeros(11))
    with pytest.raises(CurveError, match="q = 1"):
        trip(vbl, np.zeros(11), np.ones(11))
    with pytest.raises(CurveError, match="fall"):
        trip(vbl[::-1], np.ones(11), np.zeros(11))


def write_sweep(trip_bl, trip_br, step=0.01, top=1.0):
    """The write_trip bench's sweep with ideal flips: columns s, V_bl, V_br, V_q, V_qb.

    bl falls from top with br at top, q flipping 1 -> 0 between the samples about trip_bl
    (V(q) - V(qb) from +0.45 to -0.6 of top), bl rises back, then br falls with bl at top, the cell
    flipping back between the samples about trip_br (V(qb) - V(q) from +0.6 to -0.45 of top).
    """
    s = np.round(np.arange(0, 3 * top + step / 2, step), 9)
    bl = np.round(top - np.clip(s, 0, top) + np.clip(s - top, 0, top), 9)
    br = np.round(top - np.clip(s - 2 * top, 0, top), 9)
    one = np.array([0.6, 0.15]) * top      # (V(q), V(qb)) with q = 1
    zero = np.array([0.05, 0.65]) * top    # with q = 0
    written = (s <= top) & (bl < trip_bl) | (s > top) & ((s < 2 * top) | (br >= trip_br))
    q, qb = np.where(written[None, :], zero[:, None], one[:, None])
    return np.column_stack([s, bl, br, q, qb])


def flip_at(trip_point, d_before, d_after, step=0.01):
    """Interpolated crossing between the samples about trip_point (those of write_sweep)."""
    above = np.ceil(trip_point / step - 1e-9) * step
    return above - step * d_before / (d_before - d_after)


def test_write_sides_known_crossings():
    rows = write_sweep(0.295, 0.195)
    got = write_sides(*rows[:, 1:].T)
    assert got == pytest.approx((flip_at(0.295, 0.45, -0.6), flip_at(0.195, 0.6, -0.45)), abs=1e-9)
    assert got == pytest.approx((0.30 - 0.01 * 0.45 / 1.05, 0.20 - 0.01 * 0.6 / 1.05), abs=1e-9)


def test_write_sides_bear_a_lagging_point_at_each_corner():
    # ngspice leaves the first point past each clamp corner of the bench one step behind: the
    # bitline levels come out a step off there (bl stays at the top, then overshoots it); the
    # trip points, far from the corners, are unchanged
    rows = write_sweep(0.295, 0.195)
    s, bl, br, q, qb = rows.T.copy()
    bl[1] = bl[0]                               # s = 0.01: bl still at the top
    at = int(np.argmin(np.abs(s - 2.01)))
    bl[at], br[at] = 1.01, 1.0                  # s = 2 + a step: bl above the top, br not yet falling
    got = write_sides(bl, br, q, qb)
    assert got == pytest.approx((0.30 - 0.01 * 0.45 / 1.05, 0.20 - 0.01 * 0.6 / 1.05), abs=1e-9)


def test_write_sides_reject_bad_sweeps():
    rows = write_sweep(0.295, 0.195)
    bl, br, q, qb = rows[:, 1:].T
    with pytest.raises(CurveError, match="br does not fall"):
        write_sides(bl, np.ones_like(br), q, qb)                 # one side only
    with pytest.raises(CurveError, match="br leaves"):
        write_sides(bl, np.where(rows[:, 0] < 0.5, br - 0.05 * (rows[:, 0] > 0.2), br), q, qb)
    with pytest.raises(CurveError, match="bl is not back"):
        write_sides(np.where(rows[:, 0] > 2.5, 0.9, bl), br, q, qb)
    with pytest.raises(CurveError, match="does not fall from the start"):
        write_sides(np.ones_like(bl), br, q, qb)
    with pytest.raises(CurveError, match="q = 1"):
        write_sides(bl, br, qb, q)                               # q and qb swapped
    with pytest.raises(CurveError, match="one level"):
        write_sides(bl, br - 0.1, q, qb)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "mystram.snm", *args], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("trip_bl, trip_br, top", [(0.295, 0.195, 1.0), (0.195, 0.295, 1.0), (0.1, 0.21, 0.7)])
def test_trip_cli_prints_both_sides_and_the_worse(tmp_path, trip_bl, trip_br, top):
    # known answers through the bench's command line, the worse side on either bitline
    path = tmp_path / "write_trip.txt"
    np.savetxt(path, write_sweep(trip_bl, trip_br, top=top), fmt="%.7e",
               header="v-sweep v(bl) v(br) v(xc.q) v(xc.qb)", comments="")
    done = run_cli("trip", str(path))
    assert done.returncode == 0, done.stderr
    got = {k: float(v) for k, v in (line.split(" = ") for line in done.stdout.split("\n") if line)}
    want_bl = flip_at(trip_bl, 0.45 * top, -0.6 * top) * 1e3
    want_br = flip_at(trip_br, 0.6 * top, -0.45 * top) * 1e3
    assert set(got) == {"wtv_bl_mv", "wtv_br_mv", "wtv_mv"}
    assert got["wtv_bl_mv"] == pytest.approx(want_bl, abs=0.01)
    assert got["wtv_br_mv"] == pytest.approx(want_br, abs=0.01)
    assert got["wtv_mv"] == pytest.approx(min(want_bl, want_br), abs=0.01)


def test_trip_cli_refuses_one_sided_file(tmp_path):
    # the old one-sided file (V_bl, V_q, V_qb) is not a two-sided sweep
    vbl = np.round(np.arange(1.0, -0.005, -0.01), 6)
    rows = np.column_stack([vbl, np.where(vbl > 0.295, 0.6, 0.05), np.where(vbl > 0.295, 0.15, 0.65)])
    np.savetxt(tmp_path / "one.txt", rows)
    done = run_cli("trip", str(tmp_path / "one.txt"))
    assert done.returncode != 0 and "columns" in done.stderr and "=" not in done.stdout


@pytest.mark.parametrize("mode", ["butterfly", "trip"])
def test_missing_file_fails(mode, tmp_path):
    done = run_cli(mode, str(tmp_path / "absent.txt"))
    assert done.returncode != 0 and "no such file" in done.stderr and "=" not in done.stdout


@pytest.mark.parametrize("mode", ["butterfly", "trip"])
@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "short.txt"])
def test_bad_file_fails(mode, case):
    done = run_cli(mode, str(CASES / case))
    assert done.returncode != 0 and "error" in done.stderr and "=" not in done.stdout


def test_cases_read_from_signoff_dir():
    done = subprocess.run([sys.executable, "-m", "mystram.snm", "butterfly", "butterfly_step.txt"], cwd=ROOT,
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(CASES), "PATH": ""})
    assert done.returncode == 0, done.stderr
    got = dict(line.split(" = ") for line in done.stdout.split("\n") if line)
    # sampled every 2 mV, the step becomes a 2 mV ramp: the square loses at most one step
    assert float(got["snm_mv"]) == pytest.approx(299, abs=1.5)
