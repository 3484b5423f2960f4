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
