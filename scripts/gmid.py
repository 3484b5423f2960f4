#!/usr/bin/env python3
"""gm/ID, ID/W and intrinsic-delay tables of sg13_lv_nmos and sg13_lv_pmos, tt, 27 C.

One ngspice DC sweep per device and drain voltage: VGS 0 .. 1.2 V at |VDS| = 0.7 and 1.2 V,
a few W/L. Raw sweeps go to build/gmid/ (never committed); the tables go to stdout.

    gm/ID   = gm / ID                     (1/V)
    ID/W    = ID / W                      (uA/um)
    tau     = cgg * VDD / ID              (ps)   gate charge moved by the device's own current

Usage: python3 scripts/gmid.py
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"
SIZES = [(0.15, 0.13), (0.30, 0.13), (0.60, 0.13), (0.15, 0.26), (0.15, 0.50), (0.15, 0.80)]   # W, L in um
VDS = (0.7, 1.2)
VGS_TABLE = (0.3, 0.4, 0.5, 0.6, 0.665, 0.8, 1.0, 1.2)
STEP = 0.01


def deck(kind, vds, raw):
    """One DC sweep of every size at once; PMOS mirrored (source and bulk at 0, gate and drain negative)."""
    sign = 1 if kind == "nmos" else -1
    lines = [f"* gm/ID sweep sg13_lv_{kind}, |VDS| = {vds} V",
             f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
             ".temp 27", f"vd d 0 {sign * vds}", "vg g 0 0"]
    saves = []
    for i, (w, l) in enumerate(SIZES):
        lines.append(f"xm{i} d g 0 0 sg13_lv_{kind} w={w}u l={l}u")
        dev = f"@n.xm{i}.nsg13_lv_{kind}"
        saves += [f"{dev}[ids]", f"{dev}[gm]", f"{dev}[cgg]"]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vg 0 {sign * 1.2} {sign * STEP}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {raw} " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


class SweepError(Exception):
    """A sweep that is missing, garbled or too short for the table: no figure is printed."""


def read_sweep(raw, nsizes=len(SIZES)):
    """|VGS| and |ID|, |gm|, |cgg| per size from wrdata's columns: (vgs[n], d[n, size, 3])."""
    raw = Path(raw)
    if not raw.is_file():
        raise SweepError(f"{raw}: no such file")
    rows = []
    for number, line in enumerate(raw.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(w) for w in words]
        except ValueError:
            if number == 1:
                continue    # wrdata's line of vector names
            raise SweepError(f"{raw}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 1 + 3 * nsizes:
            raise SweepError(f"{raw}:{number}: {len(values)} columns, expected {1 + 3 * nsizes}")
        rows.append(values)
    if len(rows) < 2:
        raise SweepError(f"{raw}: {len(rows)} rows of data; a sweep needs at least 2")
    data = np.abs(np.array(rows))
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{raw}: holds a non-finite value")
    return data[:, 0], data[:, 1:].reshape(len(data), nsizes, 3)


def figures(vgs, d, vds, sizes=SIZES, vgs_table=VGS_TABLE):
    """{(w, l): {figure: values at vgs_table}}, each figure taken at the sweep's nearest point."""
    idx = [int(np.argmin(abs(vgs - v))) for v in vgs_table]
    for i, v in zip(idx, vgs_table):
        if abs(vgs[i] - v) > 0.51 * STEP:
            raise SweepError(f"|VGS| = {v} V is not in the sweep (nearest {vgs[i]:.4f} V)")
    out = {}
    for i, (w, l) in enumerate(sizes):
        ids, gm, cgg = d[idx, i, 0], d[idx, i, 1], d[idx, i, 2]
        if np.any(ids <= 0):
            raise SweepError(f"{w}/{l}: no drain current at a |VGS| of the table")
        out[(w, l)] = {"gm/ID 1/V": gm / ids, "ID/W uA/um": ids / w * 1e6,
                       "tau ps": cgg * vds / ids * 1e12}
    return out


def sweep(kind, vds, out=OUT):
    raw = out / f"{kind}_vds{vds}.txt"
    sp = out / f"{kind}_vds{vds}.sp"
    raw.unlink(missing_ok=True)
    sp.write_text(deck(kind, vds, raw))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out))
    done = subprocess.run(["ngspice", "-b", str(sp)], cwd=out, env=env, capture_output=True, text=True)
    (out / f"{kind}_vds{vds}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not raw.exists():
        raise SweepError(f"ngspice failed on {sp}, see {sp.with_suffix('.log')}")
    return read_sweep(raw)


def setup(out=OUT):
    """Check the tools and write the folder's .spiceinit (the kit's compiled models)."""
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice not found on PATH; install ngspice (45 or later) first")
    if "PDK_ROOT" not in os.environ:
        raise SweepError("PDK_ROOT is not set; it must point at the folder holding ihp-sg13g2")
    out.mkdir(parents=True, exist_ok=True)
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SweepError(f"no compiled models (*.osdi) under {os.environ['PDK_ROOT']}/ihp-sg13g2")
    (out / ".spiceinit").write_text("".join(f"osdi {p}\n" for p in osdi))


def main():
    head = "W/L um     |VGS| V  " + "  ".join(f"{v:>6.3g}" for v in VGS_TABLE)
    try:
        setup()
        for kind in ("nmos", "pmos"):
            for vds in VDS:
                table = figures(*sweep(kind, vds), vds)
                print(f"\nsg13_lv_{kind}, |VDS| = {vds} V, tt 27 C\n{head}")
                for (w, l), rows in table.items():
                    for name, val in rows.items():
                        print(f"{w:.2f}/{l:.2f}  {name:<11}" + "  ".join(f"{x:6.3g}" for x in val))
    except SweepError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
