"""ngspice decks of the margin model."""
import contextlib
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

# The decks destroy every plot once written, so that an analysis that makes no plot leaves its
# wrdata with no vector instead of the last run's data. A transient that stops early keeps its
# partial plot: the error in the log, and the sweep checks, catch that.
FAILURES = re.compile(r"error|timestep too small|singular matrix|iteration limit|no such vector|"
                      r"not converge|aborted|fatal", re.IGNORECASE)
DONE = "mystram-model-deck-done"


class SimulationError(RuntimeError):
    """An ngspice run of the model failed or left an output missing."""


@dataclass(frozen=True)
class Run:
    """One analysis of a deck: the supply, the altered parameter (or none) and its output file."""
    supply: float
    half: str
    device: str
    parameter: str
    step: float
    output: str


def supply_tag(volts):
    return f"{volts:.3f}".replace(".", "v")


def alter(instance, device, parameter, value):
    return f"alter @n.{instance}.{device.name}.{device.psp}[{parameter}] = {value:.6g}"


def _plan(mode, supplies, devices, steps, halves):
    runs = []
    for supply in supplies:
        runs.append(Run(supply, "", "", "", 0.0, f"{mode}_{supply_tag(supply)}_nominal.txt"))
        for half in halves:
            for device in devices:
                for parameter, step in steps(device):
                    name = f"{mode}_{supply_tag(supply)}_{half}_{device.name}_{parameter}_{'up' if step > 0 else 'down'}.txt"
                    runs.append(Run(supply, half, device.name, parameter, step, name))
    return runs


def _control(runs, devices, set_supply, analysis, vectors):
    by_name = {device.name: device for device in devices}
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    supply = None
    for run in runs:
        if run.supply != supply:
            supply = run.supply
            lines += [f"* supply {supply:.3f} V"] + set_supply(supply)
        device = by_name.get(run.device)
        if device:
            lines.append(alter(run.half, device, run.parameter, device.nominal(run.parameter) + run.step))
        lines += [analysis(supply), f"wrdata {run.output} {vectors}", "destroy all"]
        if device:
            lines.append(alter(run.half, device, run.parameter, device.nominal(run.parameter)))
    lines += [f"echo {DONE}", ".endc", ".end"]
    return lines


def butterfly_deck(mode, header, netlist, supplies, devices, steps):
    """One open-loop st_half swept up and down by a slow triangle, each perturbation in turn."""
    # Read: wordline and bitline at the cell supply, settings of the read_snm bench. Hold: both
    # at 0 V, settings of the hold_snm bench. The read settings stopped one hold run at the snap
    # ('timestep too small', fs_hot, 0.8 V, PL's delvto up two sigma).
    if mode == "read":
        load, options, largest = "cq q 0 1f", "method=gear reltol=1e-4 chgtol=1e-16", "20m"
        access = "vdda vdda"
    else:
        load, options, largest = "", "method=gear reltol=1e-4", "10m"
        access = "0 0"
    lines = [f"* mystram model: {mode} butterflies of st_half", f".include {header}", f".include {netlist}",
             f"xh q in {access} vdda 0 st_half",
             load,
             f"vsup vdda 0 {supplies[0]}",
             f"vin in 0 pwl(0 0 10 {supplies[0]} 20 0)",
             f".option {options}"]
    runs = _plan(mode, supplies, devices, steps, ["xh"])

    # The half's input rises and falls back, as in the read_snm bench: a DC sweep of a Schmitt
    # half can land on its unstable middle branch, a slow transient stays on the stable one.
    def set_supply(volts):
        return [f"alter vsup dc = {volts}", f"alter @vin[pwl] = [ 0 0 10 {volts} 20 0 ]"]

    def analysis(volts):
        return f"tran 1m 20 0 {largest}"

    lines += _control(runs, devices, set_supply, analysis, "v(in) v(q)")
    return "\n".join(lines) + "\n", runs


def write_deck(header, netlist, supplies, devices, steps, step_mv=1.0):
    """The closed cell, WL high, bl swept down from the supply with br held there."""
    lines = ["* mystram model: write trips of two st_half", f".include {header}", f".include {netlist}",
             "xl q qb bl wl vdda 0 st_half",
             "xr qb q br wl vdda 0 st_half",
             f"vsup vdda 0 {supplies[0]}",
             f"vwl wl 0 {supplies[0]}",
             "vs s 0 0",
             # br rises from 0 over the first tenth of the sweep, then bl falls from the supply
             "bbr br 0 v = min(10 * max(v(s), 0), v(wl))",
             "bbl bl 0 v = v(wl) - min(max(v(s) - 0.1 * v(wl), 0), v(wl))"]
    runs = _plan("write", supplies, devices, steps, ["xl", "xr"])

    # Every sweep starts with br at 0 V, where q = 1 is the cell's only state: a nodeset alone
    # left some read-disturbed cells on their metastable point or in q = 0 (0.5 to 0.9 V, tt).
    def set_supply(volts):
        return [f"alter {source} dc = {volts}" for source in ("vsup", "vwl")]

    # A DC sweep serves here: the closed cell has no middle branch to land on before its fold.
    def analysis(volts):
        return f"dc vs 0 {1.1 * volts:.6g} {step_mv}m"

    lines += _control(runs, devices, set_supply, analysis, "v(bl) v(br) v(q) v(qb)")
    return "\n".join(lines) + "\n", runs


def run_deck(text, name, directory):
    """Run a deck in batch mode; fail on any error in its log or a missing end."""
    return run_decks([(text, name)], directory)[0]


def run_decks(decks, directory):
    """Run decks [(text, name)] side by side, one ngspice process (one thread) each, and wait for
    all; fail on any error in a log or a missing end. The model's three decks are independent, so
    a corner takes the time of its longest deck instead of the sum."""
    directory = Path(directory)
    started = []
    before = os.times()
    # every log is closed, and every process started is waited for, even when a later start fails
    with contextlib.ExitStack() as logs_open:
        try:
            for text, name in decks:
                deck, log = directory / f"{name}.sp", directory / f"{name}.log"
                deck.write_text(text)
                for line in text.splitlines():
                    if line.startswith("wrdata "):
                        (directory / line.split()[1]).unlink(missing_ok=True)
                print(f"model: running {deck.name}", flush=True)
                stream = logs_open.enter_context(open(log, "w"))
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=directory, stdout=stream,
                                           stderr=subprocess.STDOUT, env=os.environ.copy())
                started.append((deck, log, process))
        finally:
            codes = [process.wait() for _, _, process in started]
    after = os.times()
    seconds = after.children_user + after.children_system - before.children_user - before.children_system
    print(f"model: {', '.join(deck.name for deck, _, _ in started)} took {seconds:.0f} CPU-s", flush=True)
    logs = []
    for (deck, log, _), code in zip(started, codes):
        output = log.read_text(errors="replace")
        bad = [line for line in output.splitlines() if FAILURES.search(line)]
        if code != 0 or bad or DONE not in output:
            reason = bad[0] if bad else f"exit {code}" if code else "the deck did not reach its end"
            raise SimulationError(f"{deck.name}: {reason.strip()} (see {log})")
        logs.append(log)
    return logs
