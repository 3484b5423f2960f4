"""Tests of layout/mystram_array.py: the drawn sizes against the schematic, and the array's ports."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import mystram_array as ma  # noqa: E402


def test_project_schematic_matches_drawing():
    sizes = ma.spice_sizes(ROOT / "spice" / "st_cell.spice")
    assert sizes["xax"] == (0.40, 0.13)
    assert sizes["xpl"] == (0.15, 0.80)
    assert sizes["xnl1"] == (0.60, 0.13)
    ma.check_sizes(ROOT / "spice" / "st_cell.spice")


def test_halved_access_width_is_refused():
    with pytest.raises(ValueError, match="xax"):
        ma.check_sizes(CASES / "st_cell_ax_half.spice")


@pytest.mark.parametrize("case, says", [("st_cell_no_nf.spice", "xnf"),
                                        ("st_cell_garbled.spice", "xpl"),
                                        ("empty.txt", "no"),
                                        ("garbled.txt", "no")])
def test_missing_or_garbled_input_fails(case, says):
    with pytest.raises(ValueError, match=says):
        ma.spice_sizes(CASES / case)


def test_missing_file_fails():
    with pytest.raises(OSError):
        ma.spice_sizes(CASES / "no_such_file.spice")


def test_cell_pitch_and_ports():
    lib = ma.array()
    top = {c.name: c for c in lib.cells}["mystram_array"]
    assert len([r for r in top.references if r.cell.name == "st_cell"]) == 256
    names = sorted(str(lb.text) for lb in top.labels)
    want = sorted([f"bl{i}" for i in range(16)] + [f"br{i}" for i in range(16)]
                  + [f"wl{i}" for i in range(16)] + ["vdda", "vss"])
    assert names == want
    # bl left of br in even columns, mirrored (br left of bl) in odd ones
    xl0, xr0 = ma.bitlines_x(0)
    xl1, xr1 = ma.bitlines_x(1)
    assert xl0 < xr0 and xr1 < xl1 and xr0 < xr1
    assert ma.W * ma.H < 12.0


@pytest.mark.skipif(ma.SIZES["xpl"] != (0.15, 0.80) or ma.SIZES["xax"] != (0.40, 0.13),
                    reason="pitch known only for PL 0.15/0.80 and AX 0.40/0.13")
def test_cell_pitch_known_answer():
    # hand count of the rules up strip C and across one half (layout/mystram_array.py)
    # height along strip C: PL from 0.22 (C's vdda pad 0.15 + Gat.d 0.07) to 1.02, q pad 0.07 above
    # (1.09 to 1.39), wordline 0.07 above (1.46), bl contact 0.13 + 0.11 + 0.08 above: 1.78
    assert ma.Y_PL0 == pytest.approx(0.22) and ma.Y_PL1 == pytest.approx(1.02)
    assert ma.H == pytest.approx(1.78)
    # width: NF's poly contact at 1.50, its pad edge 1.65, Gat.b 0.18 and an end cap 0.18 to C
    # at 2.01; qb contact 2.38, centre 2.745, twice that
    assert ma.W == pytest.approx(5.49)
    assert ma.Y_T3 == pytest.approx(1.46) and ma.XC == pytest.approx(2.01)


def test_bitline_clear_of_vss_line():
    # bitline centre 0.80 um, 0.20 um wide; the shared vss line's edge at 0.10: 0.60 um apart
    assert ma.bitlines_x(0) == pytest.approx((0.80, 5.49 - 0.80))
    assert ma.bitlines_x(1) == pytest.approx((2 * 5.49 - 0.80, 5.49 + 0.80))
    assert ma.X_BL - 0.10 - 0.10 == pytest.approx(0.60)
