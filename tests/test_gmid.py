"""Tests of scripts/gmid.py, the gm/ID, ID/W and intrinsic-delay tables.

Known answers on a synthetic square-law sweep worked by hand, and one small ngspice run of the
kit's devices against the figures quoted beside the bitcell's devices (spice/st_cell.spice).
"""
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gmid  # noqa: E402

# A square-law device per size: ID = K (VGS - VT)^2 above VT, so gm = 2 K (VGS - VT) and
# gm/ID = 2 / (VGS - VT), whatever K. cgg is a constant C per size.
VT = 0.25
K = [10e-6, 25e-6, 40e-6, 5e-6, 2e-6, 1.2e-6]  # A/V^2, one per size of gmid.SIZES
C = [0.2e-15, 0.4e-15, 0.8e-15, 0.35e-15, 0.6e-15, 0.9e-15]


def square_law(sign=1, step=gmid.STEP):
    """wrdata's columns for one sweep: VG, then ID, gm, cgg of each size (PMOS: all negative)."""
    vgs = np.round(np.arange(0, 1.2 + step / 2, step), 9)
    cols = [sign * vgs]
    for k, c in zip(K, C):
        ov = np.clip(vgs - VT, 0, None)
        cols += [sign * k * ov ** 2, sign * 2 * k * ov, sign * c * np.ones_like(vgs)]
    return np.column_stack(cols)


def write(path, rows, header=True):
    names = "v-sweep " + " ".join(f"c{i}" for i in range(rows.shape[1] - 1))
    np.savetxt(path, rows, header=names if header else "", comments="")
    return path


@pytest.mark.parametrize("sign", [1, -1])
def test_square_law_known_answers(tmp_path, sign):
    # at |VGS| = 0.5 V: overdrive 0.25 V, gm/ID = 8 /V; ID/W = K 0.0625 / W; tau = C VDS / ID
    vgs, d = gmid.read_sweep(write(tmp_path / "sweep.txt", square_law(sign)))
    table = gmid.figures(vgs, d, 0.7, vgs_table=(0.5, 1.2))
    for (w, l), k, c in zip(gmid.SIZES, K, C):
        rows = table[(w, l)]
        assert rows["gm/ID 1/V"] == pytest.approx([8.0, 2 / 0.95], rel=1e-9)
        assert rows["ID/W uA/um"] == pytest.approx([k * 0.0625 / w * 1e6, k * 0.95 ** 2 / w * 1e6], rel=1e-9)
        assert rows["tau ps"] == pytest.approx([c * 0.7 / (k * 0.0625) * 1e12, c * 0.7 / (k * 0.95 ** 2) * 1e12],
                                               rel=1e-9)
    # the sizes keep their own columns: the widest size is not the first one's figure
    assert table[(0.60, 0.13)]["ID/W uA/um"][0] == pytest.approx(40e-6 * 0.0625 / 0.60 * 1e6, rel=1e-9)
    assert table[(0.15, 0.13)]["ID/W uA/um"][0] == pytest.approx(10e-6 * 0.0625 / 0.15 * 1e6, rel=1e-9)


def test_tau_scales_with_the_drain_voltage(tmp_path):
    vgs, d = gmid.read_sweep(write(tmp_path / "sweep.txt", square_law()))
    low = gmid.figures(vgs, d, 0.7, vgs_table=(0.6,))[(0.15, 0.13)]["tau ps"][0]
    high = gmid.figures(vgs, d, 1.2, vgs_table=(0.6,))[(0.15, 0.13)]["tau ps"][0]
    assert high / low == pytest.approx(1.2 / 0.7, rel=1e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(gmid.SweepError, match="no such file"):
        gmid.read_sweep(tmp_path / "absent.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace(t.splitlines()[5].split()[3], "nan?", 1), "not a row of numbers"),
    (lambda t: "\n".join(l.rsplit(" ", 1)[0] if i == 7 else l for i, l in enumerate(t.splitlines())), "columns"),
    (lambda t: "\n".join(t.splitlines()[:2]), "rows of data"),
    (lambda t: "", "rows of data"),
    (lambda t: t.replace(t.splitlines()[9].split()[2], "inf", 1), "non-finite"),
])
def test_garbled_sweep_fails(tmp_path, edit, message):
    path = write(tmp_path / "sweep.txt", square_law())
    text = edit(path.read_text())
    assert text != path.read_text()
    path.write_text(text)
    with pytest.raises(gmid.SweepError, match=message):
        gmid.read_sweep(path)


def test_table_point_outside_the_sweep_fails(tmp_path):
    rows = square_law()
    vgs, d = gmid.read_sweep(write(tmp_path / "sweep.txt", rows[rows[:, 0] <= 1.0 + 1e-9]))
    with pytest.raises(gmid.SweepError, match="not in the sweep"):
        gmid.figures(vgs, d, 0.7)            # the table asks for 1.2 V; the sweep stops at 1.0


def test_no_current_fails(tmp_path):
    vgs, d = gmid.read_sweep(write(tmp_path / "sweep.txt", square_law()))
    with pytest.raises(gmid.SweepError, match="no drain current"):
        gmid.figures(vgs, d, 0.7, vgs_table=(0.2, 0.5))   # below VT the square law gives 0 A


@pytest.mark.skipif(shutil.which("ngspice") is None or "PDK_ROOT" not in os.environ,
                    reason="needs ngspice and the kit")
def test_kit_devices_match_the_bitcell_comments(tmp_path):
    # tt, 27 C, |VDS| = 0.7 V, |VGS| = 0.665 V: the figures spice/st_cell.spice quotes
    gmid.setup(tmp_path)
    n = gmid.figures(*gmid.sweep("nmos", 0.7, out=tmp_path), 0.7, vgs_table=(0.665,))
    p = gmid.figures(*gmid.sweep("pmos", 0.7, out=tmp_path), 0.7, vgs_table=(0.665,))
    assert n[(0.15, 0.13)]["ID/W uA/um"][0] == pytest.approx(62.4, abs=0.1)
    assert n[(0.30, 0.13)]["ID/W uA/um"][0] == pytest.approx(30.8, abs=0.1)
    assert n[(0.60, 0.13)]["ID/W uA/um"][0] == pytest.approx(31.2, abs=0.1)
    assert p[(0.15, 0.80)]["ID/W uA/um"][0] == pytest.approx(6.14, abs=0.02)
    assert p[(0.15, 0.50)]["ID/W uA/um"][0] == pytest.approx(9.06, abs=0.02)
    assert p[(0.15, 0.26)]["ID/W uA/um"][0] == pytest.approx(15.1, abs=0.1)
    assert p[(0.15, 0.13)]["ID/W uA/um"][0] == pytest.approx(32.0, abs=0.1)
