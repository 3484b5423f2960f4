"""Margin model cases"""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import gauss, margins
from model.kit import MISMATCH, Device, NetlistError, half_devices
from model.spice import Run, SimulationError, run_deck, run_decks
from mystram.snm import CurveError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def pfail(mu1, sigma1, mu2, sigma2, rho):
    return math.exp(gauss.log_pfail(mu1, sigma1, mu2, sigma2, rho))


def grid_moments(mu1, sigma1, mu2, sigma2, rho, points=1601):
    """Mean and sigma of min(L1, L2) by a deterministic grid over the bivariate normal."""
    x = np.linspace(-8, 8, points)
    a, b = np.meshgrid(x, x, indexing="ij")
    density = np.exp(-(a * a - 2 * rho * a * b + b * b) / (2 * (1 - rho * rho)))
    density /= density.sum()
    low = np.minimum(mu1 + sigma1 * a, mu2 + sigma2 * b)
    mean = float((density * low).sum())
    return mean, math.sqrt(float((density * (low - mean) ** 2).sum()))


# ---- single lobe, pairs of lobes ----------------------------------------------------------

def test_single_lobe():
    # the second lobe is 1000 sigma away: P_fail is the first lobe's Phi(-3)
    p = pfail(0.060, 0.020, 100.0, 0.1, 0.0)
    assert p == pytest.approx(0.5 * math.erfc(3 / math.sqrt(2)), rel=1e-9)
    assert p == pytest.approx(1.3498980316e-3, rel=1e-9)
    # a variance taken for a sigma would give Phi(-150)
    assert pfail(0.060, 0.020, 100.0, 0.1, 0.0) > 1e-3


def test_single_lobe_either_side():
    first = pfail(0.060, 0.020, 100.0, 0.1, 0.3)
    second = pfail(100.0, 0.1, 0.060, 0.020, 0.3)
    assert first == pytest.approx(second, rel=1e-9)
    assert pfail(0.040, 0.020, 100.0, 0.1, 0.0) == pytest.approx(0.0227501319, rel=1e-8)


def test_two_equal_independent_lobes():
    p = 0.5 * math.erfc(2.5 / math.sqrt(2))
    assert pfail(0.05, 0.02, 0.05, 0.02, 0.0) == pytest.approx(1 - (1 - p) ** 2, rel=1e-9)


def test_fully_correlated_lobes_are_one_lobe():
    p = 0.5 * math.erfc(2.5 / math.sqrt(2))
    assert pfail(0.05, 0.02, 0.05, 0.02, 1.0) == pytest.approx(p, rel=1e-9)


def test_anticorrelated_lobes_add():
    # with rho = -1 both lobes never fail together
    p = 0.5 * math.erfc(2.0 / math.sqrt(2))
    assert pfail(0.04, 0.02, 0.04, 0.02, -1.0) == pytest.approx(2 * p, rel=1e-9)


def test_unequal_lobes_in_both_orders():
    p1 = 0.5 * math.erfc(2.0 / math.sqrt(2))
    p2 = 0.5 * math.erfc(4.0 / math.sqrt(2))
    expected = p1 + p2 - p1 * p2
    assert pfail(0.04, 0.02, 0.08, 0.02, 0.0) == pytest.approx(expected, rel=1e-9)
    assert pfail(0.08, 0.02, 0.04, 0.02, 0.0) == pytest.approx(expected, rel=1e-9)


def test_deep_tail_has_no_underflow():
    # two independent lobes 40 sigma out: 2 Phi(-40), about 7.3e-350
    log10 = gauss.log_pfail(0.4, 0.01, 0.4, 0.01, 0.0) / math.log(10)
    assert log10 == pytest.approx(math.log10(2) - 349.437, abs=1e-3)
    assert margins.pfail_text(log10) == "1e-99"
    assert margins.pfail_text(math.log10(1.2e-15)) == "1.200e-15"


def test_normal_cdf_tail_joins():
    # the series beyond -20 against erfc, which still holds at -25
    assert gauss.log_cdf(-25.0) == pytest.approx(math.log(0.5 * math.erfc(25 / math.sqrt(2))), rel=1e-10)
    assert gauss.log_cdf(-20.000001) - gauss.log_cdf(-19.999999) == pytest.approx(-2e-6 * (20 + 1 / 20), rel=1e-3)
    assert gauss.log_cdf(-3.0) == pytest.approx(math.log(1.3498980316e-3), rel=1e-9)


def test_bivariate_cdf():
    for rho in (-0.9, -0.35, 0.0, 0.5, 0.95, 0.9999):
        expected = 0.25 + math.asin(rho) / (2 * math.pi)
        assert math.exp(gauss.log_cdf2(0.0, 0.0, rho)) == pytest.approx(expected, rel=1e-9)
    assert math.exp(gauss.log_cdf2(-1.0, -2.0, 0.0)) == pytest.approx(gauss.cdf(-1) * gauss.cdf(-2), rel=1e-9)
    assert math.exp(gauss.log_cdf2(-2.0, -1.0, 0.0)) == pytest.approx(gauss.cdf(-1) * gauss.cdf(-2), rel=1e-9)
    with pytest.raises(ValueError):
        gauss.log_cdf2(0.0, 0.0, 1.5)


# ---- the minimum's mean and sigma ---------------------------------------------------------

def test_minimum_of_two_standard_normals():
    mean, sigma = gauss.minimum_moments(0.0, 1.0, 0.0, 1.0, 0.0)
    assert mean == pytest.approx(-1 / math.sqrt(math.pi), rel=1e-12)
    assert sigma == pytest.approx(math.sqrt(1 - 1 / math.pi), rel=1e-12)


def test_minimum_of_fully_correlated_lobes():
    assert gauss.minimum_moments(0.1, 0.01, 0.1, 0.01, 1.0) == pytest.approx((0.1, 0.01), rel=1e-12)


@pytest.mark.parametrize("case", [(0.10, 0.012, 0.12, 0.020, -0.35), (0.12, 0.020, 0.10, 0.012, -0.35),
                                  (0.10, 0.015, 0.10, 0.015, 0.5), (0.20, 0.010, 0.10, 0.030, 0.0)])
def test_minimum_against_a_grid(case):
    mean, sigma = gauss.minimum_moments(*case)
    grid_mean, grid_sigma = grid_moments(*case)
    assert mean == pytest.approx(grid_mean, abs=2e-5)
    assert sigma == pytest.approx(grid_sigma, rel=2e-3)


def test_margin_three_sigma():
    # one lobe far away: the margin is the other lobe, 100 - 3 x 10 mV
    average, low, _ = margins.margin([0.1, 5.0], [0.01, 0.01], 0.0)
    assert (average, low) == pytest.approx((0.1, 0.07), abs=1e-9)


# ---- lobes from sensitivities -------------------------------------------------------------

def test_gradients_give_sigma_and_correlation():
    k = margins.STEP_SIGMAS
    nominal = (0.100, 0.100)
    shifted = [(0.100 + 0.004 * k, 0.100), (0.100, 0.100 - 0.003 * k), (0.100 + 0.002 * k, 0.100 - 0.002 * k)]
    lobes = margins.lobes_from_gradients(nominal, shifted)
    assert lobes.sigma == pytest.approx([math.sqrt(0.004 ** 2 + 0.002 ** 2), math.sqrt(0.003 ** 2 + 0.002 ** 2)])
    assert lobes.covariance[0, 1] == pytest.approx(-0.002 * 0.002)
    assert lobes.rho < 0


def step_half(up, down, supply=1.0):
    """Ideal step inverter with its rising and falling thresholds: (up, down) of (vin, vout)."""
    rising = (np.array([0.0, up, up, supply]), np.array([supply, supply, 0.0, 0.0]))
    falling = (np.array([supply, down, down, 0.0]), np.array([0.0, 0.0, supply, supply]))
    return rising, falling


def test_cell_lobes_pair_the_branches():
    # lobe 1 = min(half 1 rising, 1 - half 2 falling), lobe 2 = min(1 - half 1 falling, half 2 rising)
    first, second = step_half(0.35, 0.25), step_half(0.45, 0.30)
    assert margins.cell_lobes(first, second) == pytest.approx((0.35, 0.45), abs=1e-9)
    assert margins.cell_lobes(second, first) == pytest.approx((0.45, 0.35), abs=1e-9)


def triangle(path, rising, falling, supply=1.0, points=2001):
    """A half's triangle sweep with sharp rising and falling thresholds."""
    time_axis = np.linspace(0, 20, points)
    vin = supply * np.where(time_axis <= 10, time_axis / 10, (20 - time_axis) / 10)
    threshold = np.where(time_axis <= 10, rising, falling)
    vout = supply / (1 + np.exp(np.clip((vin - threshold) / 1e-3, -50, 50)))
    np.savetxt(path, np.column_stack([time_axis, vin, vout]), header="time v(in) v(q)", comments="")


def test_butterfly_lobes_use_both_halves(tmp_path):
    # a device that raises the rising threshold by 50 mV widens lobe 1 in half 1, lobe 2 in half 2
    k = margins.STEP_SIGMAS
    triangle(tmp_path / "nominal.txt", 0.40, 0.30)
    triangle(tmp_path / "shifted.txt", 0.40 + 0.050 * k, 0.30)
    runs = [Run(1.0, "", "", "", 0.0, "nominal.txt"), Run(1.0, "xh", "xnf", "delvto", 0.01, "shifted.txt")]
    found, dropped = margins.butterfly_lobes(runs, tmp_path)
    assert not dropped
    assert found[1.0].mean == pytest.approx([0.40, 0.40], abs=2e-3)
    assert found[1.0].sigma == pytest.approx([0.050, 0.050], abs=2e-3)
    assert found[1.0].covariance[0, 1] == pytest.approx(0.0, abs=1e-5)


def write_sweep(path, supply, trip_volts, points=400):
    """A write sweep file: br rises, then bl falls and q flips at trip_volts."""
    s = np.linspace(0, 1.1 * supply, points)
    vbr = np.minimum(10 * s, supply)
    vbl = supply - np.clip(s - 0.1 * supply, 0, supply)
    high = vbl > trip_volts
    vq, vqb = np.where(high, supply, 0.0), np.where(high, 0.0, supply)
    np.savetxt(path, np.column_stack([s, vbl, vbr, vq, vqb]), header="s v(bl) v(br) v(q) v(qb)", comments="")


def test_write_lobes_mirror_the_halves(tmp_path):
    supply, k = 0.6, margins.STEP_SIGMAS
    runs = [Run(supply, "", "", "", 0.0, "nominal.txt"),
            Run(supply, "xl", "xax", "delvto", 0.01, "xl.txt"),
            Run(supply, "xr", "xax", "delvto", 0.01, "xr.txt")]
    write_sweep(tmp_path / "nominal.txt", supply, 0.200)
    write_sweep(tmp_path / "xl.txt", supply, 0.200 - 0.010 * k)
    write_sweep(tmp_path / "xr.txt", supply, 0.200 + 0.004 * k)
    found, dropped = margins.write_lobes(runs, tmp_path)
    assert not dropped
    lobes = found[supply]
    step = 1.1 * supply / 399
    assert lobes.mean == pytest.approx([0.2, 0.2], abs=step)
    # each lobe gets 10 mV from one half and 4 mV from the other, in opposite directions
    assert lobes.sigma == pytest.approx([math.hypot(0.010, 0.004)] * 2, abs=step)
    assert lobes.covariance[0, 1] == pytest.approx(-2 * 0.010 * 0.004, rel=0.2)


# ---- the fit ------------------------------------------------------------------------------

def test_fit_predicts_a_left_out_supply():
    supplies = np.array(margins.SUPPLIES)
    values = 0.02 + 0.4 * supplies - 0.1 * supplies ** 2 + 0.03 * supplies ** 3
    polynomial, residual = margins.fit(supplies, values)
    assert residual < 1e-9
    assert polynomial(0.7) == pytest.approx(0.02 + 0.28 - 0.049 + 0.03 * 0.343, rel=1e-9)


def test_fit_refuses_bad_input():
    with pytest.raises(margins.ModelError):
        margins.fit([0.3, 0.4, 0.5], [0.1, 0.2, 0.3])
    with pytest.raises(margins.ModelError):
        margins.fit(margins.SUPPLIES, [0.1] * 8 + [float("nan")])


def test_tags():
    assert [margins.tag(v) for v in (0.7, 0.665, 0.4, 1.2)] == ["0v7", "0v665", "0v4", "1v2"]


# ---- the PDK's mismatch and the netlist ---------------------------------------------------

def test_devices_and_sigmas():
    devices = {device.name: device for device in half_devices(ROOT / "spice" / "st_cell.spice")}
    assert sorted(devices) == ["xax", "xnf", "xnl1", "xnl2", "xpl"]
    assert devices["xnf"].sigma("delvto") == pytest.approx(3.9e-3 / math.sqrt(0.15 * 0.13), rel=1e-9)
    assert devices["xpl"].sigma("delvto") == pytest.approx(2.2e-3 / math.sqrt(0.15 * 0.80), rel=1e-9)
    assert devices["xpl"].sigma("factuo") == pytest.approx(3.3e-3 / math.sqrt(0.15 * 0.80), rel=1e-9)
    assert devices["xax"].sigma("w") == 4e-9 and devices["xax"].sigma("l") == 2e-9
    assert devices["xax"].nominal("w") == pytest.approx(0.40e-6) and devices["xax"].nominal("factuo") == 1.0
    assert Device("xnf", "nmos", 0.15e-6, 0.13e-6).psp == "nsg13_lv_nmos"


def test_netlist_refused(tmp_path):
    with pytest.raises(NetlistError):
        half_devices(CASES / "st_cell_garbled.spice")
    with pytest.raises(NetlistError):
        half_devices(tmp_path / "missing.spice")
    (tmp_path / "empty.spice").write_text(".subckt st_half q qb bl wl vdda vss\n.ends\n")
    with pytest.raises(NetlistError):
        half_devices(tmp_path / "empty.spice")


# ---- missing or damaged simulation output -------------------------------------------------

def test_missing_sweep_fails(tmp_path):
    with pytest.raises(CurveError):
        margins.half_curves(tmp_path / "read_0v665_nominal.txt")


def test_garbled_sweep_fails():
    with pytest.raises(CurveError):
        margins.half_curves(CASES / "model_half_garbled.txt")


def test_truncated_sweep_fails(tmp_path):
    shutil.copy(CASES / "model_half_truncated.txt", tmp_path / "nominal.txt")
    runs = [Run(0.665, "", "", "", 0.0, "nominal.txt")]
    with pytest.raises(CurveError):
        margins.butterfly_lobes(runs, tmp_path)


def test_write_sweep_of_another_supply_fails(tmp_path):
    write_sweep(tmp_path / "nominal.txt", 0.6, 0.2)
    with pytest.raises(CurveError):
        margins.write_sweep(tmp_path / "nominal.txt", 0.8)


def test_a_cell_that_never_writes_fails_there(tmp_path):
    # q never flips: the supply is a failure of the cell, not a fitted point
    write_sweep(tmp_path / "nominal.txt", 0.6, -0.1)
    found, failed = margins.write_lobes([Run(0.6, "", "", "", 0.0, "nominal.txt")], tmp_path)
    assert not found and list(failed) == [0.6]


def test_curve_needs_supplies_and_stays_inside_them():
    lobe = margins.Lobes(np.array([0.1, 0.1]), np.diag([1e-4, 1e-4]))
    with pytest.raises(margins.ModelError):
        margins.Curve.from_lobes({0.3: lobe, 0.4: lobe, 0.5: lobe})
    curve = margins.Curve.from_lobes({v: lobe for v in (0.4, 0.5, 0.6, 0.8)})
    assert curve.lobes(0.665)[0] == pytest.approx([0.1, 0.1])
    with pytest.raises(margins.ModelError):
        curve.lobes(0.3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_failed_simulation_fails(tmp_path):
    good = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nwrdata out.txt v(b)\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        run_deck(good, "no_end", tmp_path)
    done = good.replace(".endc", "echo mystram-model-deck-done\n.endc")
    run_deck(done, "divider", tmp_path)
    assert (tmp_path / "out.txt").is_file()
    broken = done.replace("wrdata out.txt v(b)", "wrdata out.txt v(nowhere)")
    with pytest.raises(SimulationError):
        run_deck(broken, "broken", tmp_path)
    assert not (tmp_path / "out.txt").exists()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_decks_side_by_side_fail_on_any_one(tmp_path):
    good = ("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nwrdata {out} v(b)\n"
            "echo mystram-model-deck-done\n.endc\n.end\n")
    logs = run_decks([(good.format(out="one.txt"), "one"), (good.format(out="two.txt"), "two")], tmp_path)
    assert [log.name for log in logs] == ["one.log", "two.log"]
    for name in ("one.txt", "two.txt"):
        assert float((tmp_path / name).read_text().split()[-1]) == pytest.approx(0.75)
    # the failing deck is named whichever place it has
    broken = good.format(out="bad.txt").replace("v(b)", "v(nowhere)")
    for order in ([(broken, "bad"), (good.format(out="ok.txt"), "ok")],
                  [(good.format(out="ok.txt"), "ok"), (broken, "bad")]):
        with pytest.raises(SimulationError, match="bad.sp"):
            run_decks(order, tmp_path)


def test_main_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert margins.main([]) == 1


# ---- the fitted sigma and the parameter steps ---------------------------------------------

def lobes_across(supplies, mean, sigma1, sigma2, rho=-0.35):
    """Lobes with the given means and sigmas (volts) at every supply."""
    covariance = np.array([[sigma1 ** 2, rho * sigma1 * sigma2], [rho * sigma1 * sigma2, sigma2 ** 2]])
    return {v: margins.Lobes(np.array([mean(v), mean(v)]), covariance) for v in supplies}


def test_lobe_sigma_is_the_root_of_the_variance():
    lobe = margins.Lobes(np.array([0.2, 0.2]), np.array([[1.6e-4, -3e-6], [-3e-6, 9e-6]]))
    assert lobe.sigma == pytest.approx([0.012649, 0.003], rel=1e-4)
    assert lobe.rho == pytest.approx(-3e-6 / (0.012649 * 0.003), rel=1e-4)


def test_fitted_sigma_is_the_lobe_sigma():
    # 12.8 mV and 9.0 mV at every supply: the fit gives them back at 0.665 V, not their squares
    print("fitting lobes of 12.8 and 9.0 mV over the model's supplies")
    curve = margins.Curve.from_lobes(lobes_across(margins.SUPPLIES, lambda v: 0.3 * v, 0.0128, 0.0090))
    mean, sigma, rho = curve.lobes(0.665)
    assert sigma == pytest.approx([0.0128, 0.0090], rel=1e-6)
    assert mean == pytest.approx([0.1995, 0.1995], rel=1e-6)
    assert rho == pytest.approx(-0.35, abs=1e-6)


def test_fitted_sigma_follows_the_supply():
    # a sigma that grows from 8 mV at 0.3 V to 17 mV at 1.2 V is read at 0.665 V as 11.65 mV
    supplies = margins.SUPPLIES
    by_supply = {v: margins.Lobes(np.array([0.2, 0.25]), np.diag([(0.005 + 0.01 * v) ** 2, (0.004 + 0.02 * v) ** 2]))
                 for v in supplies}
    sigma = margins.Curve.from_lobes(by_supply).lobes(0.665)[1]
    assert sigma == pytest.approx([0.01165, 0.0173], rel=1e-3)


def test_margin_three_sigma_from_a_fitted_curve():
    # one lobe far above the other: mean - 3 sigma is 199.5 - 3 x 12.8 mV
    by_supply = {v: margins.Lobes(np.array([0.3 * v, 5.0]), np.diag([0.0128 ** 2, 0.001 ** 2])) for v in margins.SUPPLIES}
    average, low, _ = margins.margin(*margins.Curve.from_lobes(by_supply).lobes(0.665))
    assert (average * 1e3, low * 1e3) == pytest.approx((199.5, 161.1), abs=0.01)


def test_steps_move_each_parameter_by_two_sigmas():
    device = Device("xnf", "nmos", 0.15e-6, 0.13e-6)
    steps = dict(margins.steps(device))
    assert steps["delvto"] == pytest.approx(2 * 3.9e-3 / math.sqrt(0.15 * 0.13), rel=1e-9)
    assert steps["factuo"] == pytest.approx(2 * 5.0e-3 / math.sqrt(0.15 * 0.13), rel=1e-9)
    assert steps["w"] == pytest.approx(8e-9) and steps["l"] == pytest.approx(4e-9)


def test_sigma_from_steps_is_the_sum_of_squares():
    # a linear cell: each lobe moves by a known slope per unit of each parameter. The lobe sigma
    # must be sqrt(sum (dL/dp)^2 sigma_p^2) whatever step steps() takes.
    devices = half_devices(ROOT / "spice" / "st_cell.spice")
    slopes = {"delvto": (-0.6, 0.4), "factuo": (0.05, -0.02), "w": (2e4, 1e4), "l": (-3e4, 5e3)}
    nominal = (0.180, 0.190)
    shifted, variance, covariance = [], [0.0, 0.0], 0.0
    for index, device in enumerate(devices):
        scale = 1.0 + 0.25 * index
        for parameter, step in margins.steps(device):
            first, second = (scale * slope for slope in slopes[parameter])
            shifted.append((nominal[0] + first * step, nominal[1] + second * step))
            sigma = device.sigma(parameter)
            variance[0] += (first * sigma) ** 2
            variance[1] += (second * sigma) ** 2
            covariance += first * second * sigma ** 2
    print(f"expected lobe sigmas {math.sqrt(variance[0]) * 1e3:.2f} and {math.sqrt(variance[1]) * 1e3:.2f} mV")
    lobes = margins.lobes_from_gradients(nominal, shifted)
    assert lobes.sigma == pytest.approx(np.sqrt(variance), rel=1e-9)
    assert lobes.covariance[0, 1] == pytest.approx(covariance, rel=1e-9)
    assert lobes.mean == pytest.approx(nominal)


# ---- the PDK's mismatch figures -----------------------------------------------------------

def test_mismatch_figures_are_the_pdks():
    # IHP SG13G2 open PDK, ngspice model library, low-voltage MOS mismatch parameters, section
    # "ngspice mismatch parameters": sg13g2_lv_nmos_delvto_mm = 0.0039, _factuo_mm = 0.005,
    # _dw_mm = 4e-9, _dl_mm = 2e-9; sg13g2_lv_pmos 0.0022, 0.0033, 4e-9, 2e-9. The library
    # divides delvto and factuo by sqrt(m l w 1e12), w and l in metres.
    assert MISMATCH["nmos"] == pytest.approx({"delvto": 0.0039, "factuo": 0.005, "w": 4e-9, "l": 2e-9}, rel=1e-12)
    assert MISMATCH["pmos"] == pytest.approx({"delvto": 0.0022, "factuo": 0.0033, "w": 4e-9, "l": 2e-9}, rel=1e-12)


def test_device_sigmas_known_answers():
    # NL2 (0.30/0.13) and PL (0.15/0.80) of the cell, figures worked by hand
    nl2, pl = Device("xnl2", "nmos", 0.30e-6, 0.13e-6), Device("xpl", "pmos", 0.15e-6, 0.80e-6)
    assert nl2.sigma("delvto") == pytest.approx(19.75e-3, rel=1e-3)
    assert nl2.sigma("factuo") == pytest.approx(25.32e-3, rel=1e-3)
    assert pl.sigma("delvto") == pytest.approx(6.351e-3, rel=1e-3)
    assert pl.sigma("factuo") == pytest.approx(9.526e-3, rel=1e-3)


# ---- a cell that fails, and curves that are not the cell's --------------------------------

def stuck_triangle(path, supply, low=0.4, high=0.6):
    """A half whose output only moves between mid-rail levels: no inverter's swing."""
    time_axis = np.linspace(0, 20, 2001)
    vin = supply * np.where(time_axis <= 10, time_axis / 10, (20 - time_axis) / 10)
    vout = supply * (low + (high - low) / (1 + np.exp(np.clip((vin - 0.5 * supply) / 1e-3, -50, 50))))
    np.savetxt(path, np.column_stack([time_axis, vin, vout]), header="time v(in) v(q)", comments="")


def test_a_half_stuck_at_mid_rail_fails_its_supply(tmp_path):
    stuck_triangle(tmp_path / "stuck.txt", 0.6)
    triangle(tmp_path / "good.txt", 0.40, 0.30)
    runs = [Run(0.6, "", "", "", 0.0, "stuck.txt"), Run(1.0, "", "", "", 0.0, "good.txt")]
    found, failed = margins.butterfly_lobes(runs, tmp_path)
    print(f"failed supplies: {failed}")
    assert list(failed) == [0.6] and list(found) == [1.0]


def test_a_third_stable_state_fails_its_supply(tmp_path):
    # the read half of the NF fault at 1.2 V: its low output stays at 0.39 to 0.77 V, and the
    # butterfly gets a third stable point at mid-rail
    shutil.copy(CASES / "model_third_state_1v2.txt", tmp_path / "third.txt")
    found, failed = margins.butterfly_lobes([Run(1.2, "", "", "", 0.0, "third.txt")], tmp_path)
    print(f"failed supplies: {failed}")
    assert not found and list(failed) == [1.2]


def test_swapped_columns_fail_the_run(tmp_path):
    triangle(tmp_path / "good.txt", 0.40, 0.30)
    time_axis, vin, vout = np.loadtxt(tmp_path / "good.txt", skiprows=1).T
    np.savetxt(tmp_path / "swapped.txt", np.column_stack([time_axis, vout, vin]), header="time v(in) v(q)", comments="")
    with pytest.raises(CurveError):
        margins.butterfly_lobes([Run(1.0, "", "", "", 0.0, "swapped.txt")], tmp_path)


def test_an_inverted_curve_fails_the_run(tmp_path):
    triangle(tmp_path / "good.txt", 0.40, 0.30)
    time_axis, vin, vout = np.loadtxt(tmp_path / "good.txt", skiprows=1).T
    np.savetxt(tmp_path / "inverted.txt", np.column_stack([time_axis, vin, 1.0 - vout]), header="time v(in) v(q)",
               comments="")
    with pytest.raises(CurveError):
        margins.butterfly_lobes([Run(1.0, "", "", "", 0.0, "inverted.txt")], tmp_path)


def test_an_output_off_the_rails_fails_the_run(tmp_path):
    triangle(tmp_path / "good.txt", 0.40, 0.30)
    time_axis, vin, vout = np.loadtxt(tmp_path / "good.txt", skiprows=1).T
    vout[700] = 40.0
    np.savetxt(tmp_path / "spike.txt", np.column_stack([time_axis, vin, vout]), header="time v(in) v(q)", comments="")
    with pytest.raises(CurveError):
        margins.butterfly_lobes([Run(1.0, "", "", "", 0.0, "spike.txt")], tmp_path)


def swap_q(source, target):
    s, vbl, vbr, vq, vqb = np.loadtxt(source, skiprows=1).T
    np.savetxt(target, np.column_stack([s, vbl, vbr, vqb, vq]), header="s v(bl) v(br) v(q) v(qb)", comments="")


def test_a_write_with_q_and_qb_swapped_fails_the_run(tmp_path):
    runs = []
    for supply in (0.3, 0.6):
        write_sweep(tmp_path / "nominal.txt", supply, 0.2 * supply)
        swap_q(tmp_path / "nominal.txt", tmp_path / f"swapped_{supply}.txt")
        runs.append(Run(supply, "", "", "", 0.0, f"swapped_{supply}.txt"))
    with pytest.raises(CurveError):
        margins.write_lobes(runs, tmp_path)


def test_a_cell_left_at_q_0_fails_its_supply_only(tmp_path):
    # sf_cold, 0.3 V: with AX two sigmas weak, br at 0 V leaves the cell at q = 0 (model, 2026-12-25)
    write_sweep(tmp_path / "good.txt", 0.3, 0.06)
    swap_q(tmp_path / "good.txt", tmp_path / "stays.txt")
    write_sweep(tmp_path / "high.txt", 0.6, 0.2)
    runs = [Run(0.3, "", "", "", 0.0, "stays.txt"), Run(0.6, "", "", "", 0.0, "high.txt")]
    found, failed = margins.write_lobes(runs, tmp_path)
    assert list(failed) == [0.3] and list(found) == [0.6]


def good_lobes(supplies):
    return lobes_across(supplies, lambda v: 0.3 * v, 0.0128, 0.0090)


def test_failed_supplies_score_zero_and_pfail_one():
    # the half stuck at 0.6 and 0.8 V: 0.665 and 0.7 V lie between failures, so they score 0,
    # and 0.3 to 0.5 V are too few to fit
    failed = {0.6: "stuck", 0.8: "stuck"}
    by_supply = good_lobes([v for v in margins.SUPPLIES if v not in failed])
    scored = margins.Margin.from_runs(by_supply, failed)
    assert scored.dropped == [0.3, 0.4, 0.5] and [curve.span for curve in scored.curves] == [(0.9, 1.2)]
    for supply in (0.665, 0.7):
        average, low, log_pfail, lobes = scored.at(supply)
        assert (average, low, log_pfail, lobes) == (0.0, 0.0, 0.0, None)
    lines = margins.report({"read": scored, "write": margins.Margin.from_runs(good_lobes(margins.SUPPLIES), {}),
                            "hold": margins.Margin.from_runs(good_lobes(margins.SUPPLIES), {})})
    print("\n".join(lines[:6]))
    assert "read_snm_3s_0v665_mv = 0.00" in lines and "pfail_read_0v665 = 1.000e+00" in lines
    assert "read_snm_mean_0v7_mv = 0.00" in lines
    grid_mean, grid_sigma = grid_moments(0.1995, 0.0128, 0.1995, 0.0090, -0.35)
    printed = dict(line.split(" = ") for line in lines)
    assert float(printed["write_trip_3s_0v665_mv"]) == pytest.approx((grid_mean - 3 * grid_sigma) * 1e3, abs=0.1)


def test_a_fit_never_reaches_over_a_failure():
    # failures at 0.3, 0.4 and 1.2 V: one fit from 0.5 to 1.1 V, figures inside it as usual
    failed = {0.3: "no write", 0.4: "no write", 1.2: "no write"}
    scored = margins.Margin.from_runs(good_lobes([v for v in margins.SUPPLIES if v not in failed]), failed)
    assert [curve.span for curve in scored.curves] == [(0.5, 1.1)]
    average, low, _, _ = scored.at(0.665)
    grid_mean, grid_sigma = grid_moments(0.1995, 0.0128, 0.1995, 0.0090, -0.35)
    assert average == pytest.approx(grid_mean, abs=2e-5)
    assert low == pytest.approx(grid_mean - 3 * grid_sigma, abs=1e-4)
    assert scored.at(0.4)[:3] == (0.0, 0.0, 0.0) and scored.at(1.15)[:3] == (0.0, 0.0, 0.0)


def test_supplies_between_failures_too_few_to_fit_are_dropped():
    # good at 0.3 to 0.5 V, failed from 0.6 V: three supplies carry no fit, so they are counted
    failed = {v: "not an inverter" for v in margins.SUPPLIES if v >= 0.6}
    scored = margins.Margin.from_runs(good_lobes([0.3, 0.4, 0.5]), failed)
    assert scored.curves == [] and scored.dropped == [0.3, 0.4, 0.5]
    assert scored.at(0.4)[:3] == (0.0, 0.0, 0.0) and scored.residual is None


def test_tables_mark_failed_supplies(tmp_path):
    # the write fails at 0.3 and 0.4 V: the curve table gives them margin 0 and log10 P_fail 0,
    # and the fitted curve starts at 0.5 V
    failed = {0.3: "no write", 0.4: "no write"}
    by_mode = {mode: good_lobes([v for v in margins.SUPPLIES if mode != "write" or v not in failed])
               for mode in margins.MODES}
    scored = {mode: margins.Margin.from_runs(by_mode[mode], failed if mode == "write" else {}) for mode in margins.MODES}
    margins.write_tables(tmp_path, by_mode, scored)
    rows = [line.split(",") for line in (tmp_path / "model_curve.csv").read_text().splitlines()[1:]]
    write = [row for row in rows if row[0] == "write"]
    print(f"write curve from {write[0][1]} to {write[-1][1]} V, {len(write)} rows")
    assert write[0] == ["write", "0.300", "0.000", "0.000", "0.0000"]
    assert write[1] == ["write", "0.400", "0.000", "0.000", "0.0000"]
    assert write[2][1] == "0.500" and float(write[2][3]) > 100
    assert [row[1] for row in rows if row[0] == "read"][0] == "0.300"
