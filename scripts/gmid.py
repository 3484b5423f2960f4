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
SIZES = [(0.15, 0.13), (0.30, 0.13), (0.60, 0.13), (0.15, 0.26), (0.15, 0.50)]   # W, L in um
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


def sweep(kind, vds):
    raw = OUT / f"{kind}_vds{vds}.txt"
    sp = OUT / f"{kind}_vds{vds}.sp"
    sp.write_text(deck(kind, vds, raw))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(OUT))
    done = subprocess.run(["ngspice", "-b", str(sp)], cwd=OUT, env=env, capture_output=True, text=True)
    (OUT / f"{kind}_vds{vds}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not raw.exists():
        sys.exit(f"gmid: ngspice failed on {sp}, see {sp.with_suffix('.log')}")
    data = np.loadtxt(raw, skiprows=1)
    return np.abs(data[:, 0]), np.abs(data[:, 1:]).reshape(len(data), len(SIZES), 3)


def main():
    if shutil.which("ngspice") is None:
        sys.exit("gmid: ngspice not found on PATH; install ngspice (45 or later) first")
    if "PDK_ROOT" not in os.environ:
        sys.exit("gmid: PDK_ROOT is not set; it must point at the folder holding ihp-sg13g2")
    OUT.mkdir(parents=True, exist_ok=True)
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (OUT / ".spiceinit").write_text("".join(f"osdi {p}\n" for p in osdi))
    head = "W/L um     |VGS| V  " + "  ".join(f"{v:>6.3g}" for v in VGS_TABLE)
    for kind in ("nmos", "pmos"):
        for vds in VDS:
            vgs, d = sweep(kind, vds)
            idx = [int(np.argmin(abs(vgs - v))) for v in VGS_TABLE]
            print(f"\nsg13_lv_{kind}, |VDS| = {vds} V, tt 27 C\n{head}")
            for i, (w, l) in enumerate(SIZES):
                ids, gm, cgg = d[idx, i, 0], d[idx, i, 1], d[idx, i, 2]
                rows = {"gm/ID 1/V": gm / ids, "ID/W uA/um": ids / w * 1e6,
                        "tau ps": cgg * vds / ids * 1e12}
                for name, val in rows.items():
                    print(f"{w:.2f}/{l:.2f}  {name:<11}" + "  ".join(f"{x:6.3g}" for x in val))


if __name__ == "__main__":
    main()
