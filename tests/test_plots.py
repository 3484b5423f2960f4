"""Datasheet plot helpers: square placement and figure lookup."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plots  # noqa: E402


def ideal_inverter(threshold, top=1.0, n=2001):
    vin = np.linspace(0, top, n)
    return vin, np.where(vin < threshold, top, 0.0)


def test_square_of_ideal_butterfly():
    # Thresholds 0.4 and 0.6: the upper-left lobe is 0.4 wide, the lower-right 0.4 as well
    vin1, vout1 = ideal_inverter(0.4)
    vin2, vout2 = ideal_inverter(0.6)
    (x, y), side = plots.lobe_square(vin1, vout1, vin2, vout2, upper=True)
    assert side == pytest.approx(0.4, abs=2e-3)
    assert x == pytest.approx(0.0, abs=2e-3) and y == pytest.approx(0.6, abs=2e-3)


def test_square_of_unequal_lobes_both_orders():
    vin1, vout1 = ideal_inverter(0.3)
    vin2, vout2 = ideal_inverter(0.5)
    upper = plots.lobe_square(vin1, vout1, vin2, vout2, upper=True)[1]
    lower = plots.lobe_square(vin1, vout1, vin2, vout2, upper=False)[1]
    assert upper == pytest.approx(0.3, abs=2e-3)
    assert lower == pytest.approx(0.5, abs=2e-3)


def test_figure_of(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("bits_ok = 128\nt_access_ns = 26.5\n")
    assert plots.figure_of(log, "t_access_ns") == 26.5
    with pytest.raises(SystemExit):
        plots.figure_of(log, "e_read_pj")


def sweep_run(root, points, bench="energy_nom", corner="tt"):
    for supply, access, energy in points:
        folder = root / "spec" / bench / f"{corner}_vdd_{supply}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"bits_ok = 64\nt_access_ns = {access}\ne_read_pj = {energy}\n")


def test_sweep_points_in_supply_order(tmp_path):
    # written out of order, with access falling and energy rising: both come back by supply
    sweep_run(tmp_path, [(1.2, 2.5, 2.2), (1.08, 2.9, 1.8), (1.32, 2.2, 2.7)])
    points = plots.sweep_points(tmp_path, "energy_nom", "tt")
    print(f"sweep points: {points}")
    assert points == [(1.08, 2.9, 1.8), (1.2, 2.5, 2.2), (1.32, 2.2, 2.7)]


def test_sweep_points_keep_access_and_energy_apart(tmp_path):
    sweep_run(tmp_path, [(1.08, 3.0, 1.5), (1.32, 2.0, 2.5)])
    (supply, access, energy), _ = plots.sweep_points(tmp_path, "energy_nom", "tt")
    assert (supply, access, energy) == (1.08, 3.0, 1.5)


def test_sweep_refuses_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(SystemExit):
        plots.sweep_points(tmp_path, "energy_nom", "tt")
    sweep_run(tmp_path, [(1.08, 3.0, 1.5)])
    with pytest.raises(SystemExit):
        plots.sweep_points(tmp_path, "energy_nom", "tt")
    sweep_run(tmp_path, [(1.2, 2.5, "nan")])
    with pytest.raises(SystemExit):
        plots.sweep_points(tmp_path, "energy_nom", "tt")


def test_sweep_refuses_a_missing_figure_or_other_condition(tmp_path):
    sweep_run(tmp_path, [(1.08, 3.0, 1.5), (1.2, 2.5, 2.0)])
    (tmp_path / "spec" / "energy_nom" / "tt_vdd_1.2" / "run.log").write_text("bits_ok = 64\nt_access_ns = 2.5\n")
    with pytest.raises(SystemExit):
        plots.sweep_points(tmp_path, "energy_nom", "tt")
    other = tmp_path / "other"
    sweep_run(other, [(1.08, 3.0, 1.5), (1.2, 2.5, 2.0)])
    (other / "spec" / "energy_nom" / "tt_temp_85.0_vdd_1.2").mkdir()
    with pytest.raises(SystemExit):
        plots.sweep_points(other, "energy_nom", "tt")


def test_sweep_draws(tmp_path):
    sweep_run(tmp_path, [(1.08, 2.9, 1.8), (1.2, 2.5, 2.2)])
    out = tmp_path / "supply.png"
    plots.main(["sweep", str(tmp_path), "--bench", "energy_nom", "--out", str(out), "--title", "test"])
    assert out.stat().st_size > 1000
