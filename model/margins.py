"""Read, write and hold margins of the bitcell against supply."""
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import gauss
from model.kit import PARAMETERS, NetlistError, half_devices
from model.spice import SimulationError, butterfly_deck, run_decks, write_deck
from mystram.snm import CurveError, branches, lobes, read_columns, trip

# Supplies of the block runs. 0.7 V is left out: the model's 0.7 V figures are a prediction.
SUPPLIES = (0.3, 0.4, 0.5, 0.6, 0.8, 0.9, 1.0, 1.1, 1.2)
# Each parameter is moved by this many of its own sigmas. One sigma of w or l moves a write trip
# by 2 mV at most, near the write sweep's 1 mV step, so a larger move keeps the slopes clear of it.
STEP_SIGMAS = 2.0
FIT_DEGREE = 4
# A fit needs this many supplies in a row with a butterfly (or a clean write), no failed supply
# among them; its degree drops to two below the count, and nothing is extrapolated beyond them.
MIN_SUPPLIES = 4
# P_fail below this prints as the floor: the normal tails mean nothing so far out.
PFAIL_FLOOR = 1e-99
MODES = {
    "read": ("read_snm", (0.7, 0.665)),
    "write": ("write_trip", (0.7, 0.665)),
    "hold": ("hold_snm", (0.4, 0.3)),
}


class ModelError(RuntimeError):
    """The model cannot give a figure."""


@dataclass
class Lobes:
    """Two correlated normal lobes at one supply, in volts."""
    mean: np.ndarray
    covariance: np.ndarray

    @property
    def sigma(self):
        return np.sqrt(np.diag(self.covariance))

    @property
    def rho(self):
        sigma = self.sigma
        return float(np.clip(self.covariance[0, 1] / (sigma[0] * sigma[1]), -1.0, 1.0))


def steps(device):
    return [(parameter, STEP_SIGMAS * device.sigma(parameter)) for parameter in PARAMETERS]


def lobes_from_gradients(nominal, shifted):
    """Lobes from the nominal pair and each parameter's pair moved by STEP_SIGMAS sigmas.

    A parameter moved by k sigmas shifts lobe l by dL; its share of the lobe's sigma is dL / k.
    """
    nominal = np.asarray(nominal, dtype=float)
    shares = (np.asarray(shifted, dtype=float).reshape(-1, 2) - nominal[None, :]) / STEP_SIGMAS
    return Lobes(nominal, shares.T @ shares)


def half_curves(path):
    """(up, down) branches of one half, each (vin, vout), from a triangle sweep.

    A file whose input is no triangle, whose output leaves the rails or whose output rises from
    the low input end to the high one (columns swapped, an inverted curve) is refused: the run
    fails. What the half does in between is the cell's own, and is judged by the lobes.
    """
    time_axis, vin, vout = read_columns(path, 3)
    if not (np.all(np.diff(time_axis) >= 0) and time_axis[-1] > time_axis[0]):
        raise CurveError(f"{path}: time does not increase")
    top = float(np.max(vin))
    peak = int(np.argmax(vin))
    rising, falling = np.diff(vin[:peak + 1]), np.diff(vin[peak:])
    if (peak in (0, len(vin) - 1) or np.any(rising < 0) or np.any(falling > 0)
            or max(abs(vin[0]), abs(vin[-1])) > 0.01 * top):
        raise CurveError(f"{path}: the input is not a triangle from 0 V to the supply and back")
    if np.min(vout) < -0.1 * top or np.max(vout) > 1.1 * top:
        raise CurveError(f"{path}: the output leaves the rails ({np.min(vout):.3f} to {np.max(vout):.3f} V)")
    for start, end in ((0, peak), (len(vin) - 1, peak)):
        if vout[start] <= vout[end]:
            raise CurveError(f"{path}: the output rises from {vout[start]:.3f} to {vout[end]:.3f} V with the input; "
                             "columns swapped or the curve inverted")
    up, down = branches(vin, vout, vout)
    return (up[0], up[1]), (down[0], down[1])


def cell_lobes(half1, half2):
    """Lobe 1 (q high) takes half 1 rising and half 2 falling, lobe 2 the reverse."""
    (up1, down1), (up2, down2) = half1, half2
    return lobes(*up1, *down2)[0], lobes(*down1, *up2)[1]


def write_sweep(path, supply):
    """(vbl, vq, vqb) of one write sweep from where bl leaves the supply; br must be back there first."""
    vbl, vbr, vq, vqb = read_columns(path, 5)[1:]
    check_supply(path, vbl, supply)
    falling = np.nonzero(vbl < vbl[0] - 1e-6)[0]
    start = int(falling[0]) if len(falling) else len(vbl)
    if np.any(np.abs(vbr[start:] - supply) > 1e-6 * supply + 1e-6):
        raise CurveError(f"{path}: br is not at the supply while bl falls")
    if np.any(np.diff(vbl) > 0) or start > len(vbl) - 3:
        raise CurveError(f"{path}: bl does not fall steadily from the supply")
    return vbl[start:], vq[start:], vqb[start:]


def check_supply(path, values, supply):
    """A sweep must reach the supply: a run that stopped early is no curve."""
    top = float(np.max(values))
    if abs(top - supply) > 0.01 * supply:
        raise CurveError(f"{path}: the sweep peaks at {top:.4f} V, not at the supply {supply:.3f} V")


def butterfly_lobes(runs, directory):
    """Lobes of each supply, and the supplies where the cell fails: its curves make no butterfly.

    Half 2 is the same subcircuit on the same input, so its shifted curves are half 1's, paired
    the other way round.
    """
    result, failed = {}, {}
    for supply in sorted({run.supply for run in runs}):
        here = [run for run in runs if run.supply == supply]
        curves = {}
        for run in here:
            path = Path(directory) / run.output
            check_supply(path, read_columns(path, 3)[1], supply)
            curves[run] = half_curves(path)
        nominal = curves[next(run for run in here if not run.device)]
        try:
            shifted = []
            for run in here:
                if run.device:
                    shifted.append(cell_lobes(curves[run], nominal))
                    shifted.append(cell_lobes(nominal, curves[run]))
            result[supply] = lobes_from_gradients(cell_lobes(nominal, nominal), shifted)
        except CurveError as error:
            failed[supply] = str(error)
    return result, failed


def write_lobes(runs, directory):
    """Lobes of each supply, and the supplies where the cell fails: a sweep found no clean write.

    Lobe 1 is the bl side, lobe 2 the br side: by the cell's mirror symmetry a device of xr
    moves the br side as its twin in xl moves the bl side.
    """
    result, failed, written = {}, {}, 0
    for supply in sorted({run.supply for run in runs}):
        here = [run for run in runs if run.supply == supply]
        sweeps = {(run.half, run.device, run.parameter): write_sweep(Path(directory) / run.output, supply)
                  for run in here}
        written += sum(vq[0] > vqb[0] for _, vq, vqb in sweeps.values())
        try:
            trips = {}
            for run in here:
                key = (run.half, run.device, run.parameter)
                try:
                    trips[key] = trip(*sweeps[key])
                except CurveError as error:
                    raise CurveError(f"{run.output}: {error}") from None
        except CurveError as error:
            failed[supply] = str(error)
            continue
        nominal = trips[("", "", "")]
        shifted = []
        for (half, device, parameter), value in trips.items():
            if half:
                twin = trips[("xr" if half == "xl" else "xl", device, parameter)]
                shifted.append((value, twin))
        result[supply] = lobes_from_gradients((nominal, nominal), shifted)

    # A cell that misses q = 1 before bl falls fails there, but a deck in which no run at any
    # supply holds q = 1 has q and qb swapped: one wrdata line writes every file.
    if runs and not written:
        raise CurveError("no write sweep holds q = 1 when bl starts to fall: q and qb swapped?")
    return result, failed


def fit(supplies, values, degree=FIT_DEGREE):
    """Least-squares polynomial in supply; returns it and its RMS residual."""
    supplies, values = np.asarray(supplies, dtype=float), np.asarray(values, dtype=float)
    if supplies.shape != values.shape or len(supplies) <= degree or not np.all(np.isfinite(values)):
        raise ModelError(f"cannot fit degree {degree} to {len(values)} values: {values}")
    polynomial = np.polynomial.Polynomial.fit(supplies, values, degree)
    residual = float(np.sqrt(np.mean((polynomial(supplies) - values) ** 2)))
    return polynomial, residual


@dataclass
class Curve:
    """A margin's lobes fitted across supply."""
    mean: tuple
    sigma: tuple
    rho: object
    residual: float
    span: tuple

    @classmethod
    def from_lobes(cls, by_supply):
        supplies = sorted(by_supply)
        if len(supplies) < MIN_SUPPLIES:
            raise ModelError(f"lobes at {len(supplies)} supplies only ({supplies}); the fit needs {MIN_SUPPLIES}")
        degree = min(FIT_DEGREE, len(supplies) - 2)
        fits = [fit(supplies, [by_supply[v].mean[i] for v in supplies], degree) for i in (0, 1)]
        sigmas = [fit(supplies, [by_supply[v].sigma[i] for v in supplies], degree) for i in (0, 1)]
        rho, _ = fit(supplies, [by_supply[v].rho for v in supplies], degree)
        return cls(tuple(f for f, _ in fits), tuple(s for s, _ in sigmas), rho, max(r for _, r in fits),
                   (supplies[0], supplies[-1]))

    def lobes(self, supply):
        if not self.span[0] - 1e-9 <= supply <= self.span[1] + 1e-9:
            raise ModelError(f"{supply} V lies outside the supplies with lobes, {self.span[0]} to {self.span[1]} V")
        mean = [float(f(supply)) for f in self.mean]
        sigma = [float(s(supply)) for s in self.sigma]
        if min(sigma) <= 0:
            raise ModelError(f"fitted lobe sigma {min(sigma) * 1e3:.3f} mV at {supply} V is not positive")
        rho = float(np.clip(self.rho(supply), -1.0, 1.0))
        return mean, sigma, rho


def margin(mean, sigma, rho):
    """Mean, mean - 3 sigma and log10 P(min < 0) of the cell margin, the lower of its two lobes."""
    average, spread = gauss.minimum_moments(mean[0], sigma[0], mean[1], sigma[1], rho)
    log_pfail = gauss.log_pfail(mean[0], sigma[0], mean[1], sigma[1], rho) / math.log(10.0)
    return average, average - 3.0 * spread, log_pfail


def pfail_text(log10_pfail):
    if log10_pfail < math.log10(PFAIL_FLOOR):
        return f"{PFAIL_FLOOR:.0e}"
    return f"{10.0 ** log10_pfail:.3e}"


def tag(supply):
    millivolts = round(supply * 1000)
    return f"{millivolts // 1000}v{f'{millivolts % 1000:03d}'.rstrip('0') or '0'}"


@dataclass
class Margin:
    """One margin across supply: a fit over each run of supplies with lobes, and the supplies
    where the cell fails. A fit never reaches over a failed supply."""
    curves: list
    failed: dict
    dropped: list

    @classmethod
    def from_runs(cls, by_supply, failed, supplies=SUPPLIES):
        segments, current = [], []
        for supply in sorted(set(supplies) | set(by_supply) | set(failed)):
            if supply in failed:
                segments.append(current)
                current = []
            elif supply in by_supply:
                current.append(supply)
        segments.append(current)
        curves, dropped = [], []
        for segment in segments:
            if len(segment) >= MIN_SUPPLIES:
                curves.append(Curve.from_lobes({v: by_supply[v] for v in segment}))
            else:
                dropped += segment
        return cls(curves, dict(failed), sorted(dropped))

    def curve_at(self, supply):
        return next((curve for curve in self.curves if curve.span[0] - 1e-9 <= supply <= curve.span[1] + 1e-9), None)

    def at(self, supply):
        """Mean, mean - 3 sigma, log10 P_fail and the lobes at a supply; a supply that no fit
        reaches scores a margin of 0 with P_fail 1, and its lobes are None."""
        curve = self.curve_at(supply)
        if curve is None:
            return 0.0, 0.0, 0.0, None
        lobes = curve.lobes(supply)
        return (*margin(*lobes), lobes)

    @property
    def residual(self):
        return max((curve.residual for curve in self.curves), default=None)


def report(margins):
    """The printed figures: name = number."""
    lines = []
    for mode, (prefix, supplies) in MODES.items():
        for supply in supplies:
            average, low, log_pfail, lobes = margins[mode].at(supply)
            lines += [f"{prefix}_mean_{tag(supply)}_mv = {average * 1e3:.2f}",
                      f"{prefix}_3s_{tag(supply)}_mv = {low * 1e3:.2f}",
                      f"pfail_{mode}_{tag(supply)} = {pfail_text(log_pfail)}"]
            if lobes is not None:
                _, sigma, rho = lobes
                lines += [f"{prefix}_lobe_sigma_{tag(supply)}_mv = {max(sigma) * 1e3:.2f}",
                          f"{prefix}_lobe_rho_{tag(supply)} = {rho:.3f}"]
        if margins[mode].residual is not None:
            lines.append(f"{prefix}_fit_rms_mv = {margins[mode].residual * 1e3:.3f}")
    return lines


def write_tables(directory, by_mode, margins):
    """Block-run lobes and the fitted curves, for the P_fail plot. A failed supply is a point
    with margin 0 and log10 P_fail 0."""
    with open(Path(directory) / "model_points.csv", "w") as stream:
        stream.write("mode,supply_v,lobe1_mv,lobe2_mv,sigma1_mv,sigma2_mv,rho\n")
        for mode, by_supply in by_mode.items():
            for supply, lobe in sorted(by_supply.items()):
                stream.write(f"{mode},{supply:.3f},{lobe.mean[0] * 1e3:.3f},{lobe.mean[1] * 1e3:.3f},"
                             f"{lobe.sigma[0] * 1e3:.3f},{lobe.sigma[1] * 1e3:.3f},{lobe.rho:.4f}\n")
    with open(Path(directory) / "model_curve.csv", "w") as stream:
        stream.write("mode,supply_v,mean_mv,mean_3s_mv,log10_pfail\n")
        for mode, scored in margins.items():
            points = {round(supply, 3): (0.0, 0.0, 0.0) for supply in scored.failed}
            for curve in scored.curves:
                for supply in np.arange(curve.span[0], curve.span[1] + 1e-4, 0.005):
                    points[round(float(supply), 3)] = margin(*curve.lobes(supply))
            for supply, (average, low, log_pfail) in sorted(points.items()):
                stream.write(f"{mode},{supply:.3f},{average * 1e3:.3f},{low * 1e3:.3f},{log_pfail:.4f}\n")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)} (run it as signoff's command bench)")
    return [os.environ[name] for name in names]


def main(argv):
    if argv:
        print("usage: python3 -m model (as signoff's command bench; no arguments)", file=sys.stderr)
        return 2
    started = time.process_time()
    try:
        header, netlist, directory = environment()
        devices = half_devices(netlist)
        print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {len(devices)} devices a half, "
              f"supplies {', '.join(f'{v:g}' for v in SUPPLIES)} V", flush=True)

        # Simulate the three decks side by side
        decks, texts = {}, []
        for mode in ("read", "hold"):
            text, decks[mode] = butterfly_deck(mode, header, netlist, SUPPLIES, devices, steps)
            texts.append((text, f"model_{mode}"))
        text, decks["write"] = write_deck(header, netlist, SUPPLIES, devices, steps)
        texts.append((text, "model_write"))
        run_decks(texts, directory)

        # Extract the lobes at each supply
        by_mode, failed = {}, {}
        for mode in MODES:
            by_mode[mode], failed[mode] = (write_lobes if mode == "write" else butterfly_lobes)(decks[mode], directory)
            for supply, reason in failed[mode].items():
                print(f"model: {mode} fails at {supply:g} V, {reason.replace('=', 'is')}", file=sys.stderr)

        # Fit them across supply
        margins = {mode: Margin.from_runs(by_mode[mode], failed[mode]) for mode in MODES}
        dropped = 0
        for mode, scored in margins.items():
            if scored.dropped:
                print(f"model: {mode} at {', '.join(f'{v:g}' for v in scored.dropped)} V dropped, "
                      f"fewer than {MIN_SUPPLIES} supplies between failures", file=sys.stderr)
            for supply in MODES[mode][1]:
                if scored.curve_at(supply) is None:
                    print(f"model: {mode} at {supply:g} V scored 0, no fit reaches it", file=sys.stderr)
            dropped += len(scored.dropped)
        write_tables(directory, by_mode, margins)
        lines = report(margins) + [f"supplies_dropped = {dropped}"]
    except (ModelError, NetlistError, SimulationError, CurveError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    children = os.times()
    print(f"model: done, {time.process_time() - started + children.children_user + children.children_system:.0f} CPU-s",
          flush=True)
    return 0
