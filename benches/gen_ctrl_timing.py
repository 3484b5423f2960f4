#!/usr/bin/env python3
"""Writes the input set-up and hold decks of the logic: ctrl_timing_nom and ctrl_timing_lv.

    python3 benches/gen_ctrl_timing.py          # rewrite the decks
    python3 benches/gen_ctrl_timing.py --check  # fail if a committed deck differs from what this writes

Each deck runs the routed logic alone (the macro's CLK input buffer in front of it, the macro's
loads on its outputs) through two writes and a read at 35 % CLK duty, then two writes and a read
at 65 %, all back to back. Every sampled input (CS, WE, A, D, MODE, SDN, SDL) holds its value
exactly from the set-up time before the sampling edge to the hold time after it, and carries
another value at every other time: CS is low, the others are complemented, and the other mode's
code gives another strobe tick. The other values change again half an access before the next
window, so every pin changes at both ends of its window and once more in the middle of an access.
A capture that opens before the set-up time, stays open past the hold time or does not open again
for the next access takes the wrong address, data or code, which the strobe ticks and the sampled
ra and wd show.
"""
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import gen_benches  # noqa: E402
SETUP = 0.4              # ticks before the sampling edge
HOLD = 0.2               # ticks after it
# The pin changes about 0.01 tick after the middle of its driver's input ramp, later than the CLK
# pin does, so each window ends this much early: the hold at the pins is then at most HOLD.
HOLD_GUARD = 0.02
DUTY = (0.35, 0.65)      # CLK high share of a tick, two writes and a read at each
RESET_TICKS = 4
N_BITS = 16

# (kind, address, data word, code); a write ends at tick 5 whatever the code. At each duty two
# writes back to back, the second with every data bit flipped, then a read: the latches must
# open again in the tick-7 low phase of the access before
ACCESSES = [("w", 0b0101, 0x5A3C, 1), ("w", 0b0110, 0xA5C3, 1), ("r", 0b1010, 0x0000, 1),
            ("w", 0b0011, 0x96E1, 2), ("w", 0b1001, 0x691E, 2), ("r", 0b1100, 0x0000, 2)]
SECOND_DUTY = 3          # first access at DUTY[1]

MODES = {
    "nom": dict(title="ctrl_timing_nom: input set-up and hold of the logic, nominal mode, 35 and 65 % CLK duty",
                supply="vdd", tick=2.5e-9, mode=0),
    "lv": dict(title="ctrl_timing_lv: input set-up and hold of the logic, low-voltage mode, 35 and 65 % CLK duty",
               supply="vlv", tick=25e-9, mode=1),
}

INPUTS = (["CS", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(N_BITS)]
          + ["MODE"] + [f"SDN{i}" for i in range(3)] + [f"SDL{i}" for i in range(3)])


def strobe_tick(code):
    """Tick at which a read's sae rises and wlen falls: 1 + min(code + 1, 5)."""
    return 1 + min(code + 1, 5)


def other_code(code):
    """A code of another strobe tick, for the times outside the window."""
    return 4 if strobe_tick(code) != strobe_tick(4) else 0


def access_edges():
    """Tick-0 edge index of each access: back to back after the reset."""
    return [RESET_TICKS + 8 * n for n in range(len(ACCESSES))]


def levels(access, mode, inside):
    """Pin levels of one access inside its window, or the other values outside it."""
    kind, address, word, code = access
    lv = {"CS": 1 if inside else 0, "WE": int((kind == "w") == inside)}
    for i in range(4):
        lv[f"A{i}"] = ((address >> i) & 1) ^ (not inside)
    for i in range(N_BITS):
        lv[f"D{i}"] = ((word >> i) & 1) ^ (not inside)
    lv["MODE"] = mode if inside else 1 - mode
    other = other_code(code)
    if inside:
        sdn, sdl = (code, other) if mode == 0 else (other, code)
    else:
        sdn = sdl = other
    for i in range(3):
        lv[f"SDN{i}"] = (sdn >> i) & 1
        lv[f"SDL{i}"] = (sdl >> i) & 1
    return lv


def edge_time(k, tick):
    """Nominal time of CLK edge k (the middle of the driver's input ramp)."""
    return (k + 1) * tick


def input_steps(mode, tick):
    """Step list (time, level) of each input pin: each access's value inside its window."""
    edges = access_edges()
    steps = {p: [(0.0, levels(ACCESSES[0], mode, False)[p])] for p in INPUTS}
    for access, k in zip(ACCESSES, edges):
        t0 = edge_time(k, tick)
        # the other values of this access from half an access before, so that every pin changes
        # at both ends of its window
        for t, inside in ((t0 - 4 * tick, False), (t0 - SETUP * tick, True),
                          (t0 + (HOLD - HOLD_GUARD) * tick, False)):
            for p, level in levels(access, mode, inside).items():
                steps[p].append((t, level))
    return steps


def clock_steps(tick, n_edges):
    """CLK as steps: high for DUTY[0] of a tick before access SECOND_DUTY, DUTY[1] from it on."""
    switch = access_edges()[SECOND_DUTY]
    steps = [(0.0, 0)]
    for k in range(n_edges):
        duty = DUTY[0] if k < switch else DUTY[1]
        t = edge_time(k, tick)
        steps += [(t, 1), (t + duty * tick, 0)]
    return steps


def pwl(steps, supply, ramp):
    """PWL of an inverting driver's input: each step of the pin as a ramp centred on its time."""
    out = [(0.0, 1 - steps[0][1])]
    for t, level in steps[1:]:
        if 1 - level == out[-1][1]:
            continue
        out += [(t - ramp / 2, out[-1][1]), (t + ramp / 2, 1 - level)]
    points = [f"{t * 1e9:.4f}n {'{' + supply + '}' if v else '0'}" for t, v in out]
    rows = [" ".join(points[i:i + 6]) for i in range(0, len(points), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def expected_edges():
    """Tick index in which each strobe edge must fall, in order: {(signal, 'rise'|'fall'): [ticks]}."""
    ex = {(s, d): [] for s in ("pre_n", "wlen", "sae", "wen") for d in ("rise", "fall")}
    for (kind, _, _, code), k in zip(ACCESSES, access_edges()):
        end = 5 if kind == "w" else strobe_tick(code)
        ex["pre_n", "rise"].append(k)
        ex["pre_n", "fall"].append(k + 7)
        ex["wlen", "rise"].append(k + 1)
        ex["wlen", "fall"].append(k + end)
        if kind == "w":
            ex["wen", "rise"].append(k + 1)
            ex["wen", "fall"].append(k + 5)
        else:
            ex["sae", "rise"].append(k + end)
            ex["sae", "fall"].append(k + 7)
    return ex


def deck(name):
    m = MODES[name]
    tick, vs = m["tick"], m["supply"]
    ramp = tick / 25
    n_edges = access_edges()[-1] + 10
    t_end = edge_time(n_edges - 1, tick)
    steps = input_steps(m["mode"], tick)
    rstn = [(0.0, 0), (edge_time(1, tick) + tick / 4, 1)]

    L = [m["title"],
         "* GENERATED by benches/gen_ctrl_timing.py; edit the generator, not this file.",
         f"* tick {tick * 1e9:g} ns; accesses at CLK edges {', '.join(str(k) for k in access_edges())};"
         f" inputs valid from {SETUP} tick before to {HOLD} tick after each sampling edge.",
         f"vdut vdd 0 {{{vs}}}",
         f"vbench vbench 0 {{{vs}}}",
         "",
         "* CLK and RSTN through bench drivers, CLK then through the macro's input buffer",
         f"vclk clk_s 0 {pwl(clock_steps(tick, n_edges), vs, ramp)}",
         "xdclk clk_p clk_s vbench 0 sg13g2_inv_2",
         "xclkbuf clk clk_p vdd 0 sg13g2_buf_1",
         f"vrstn rstn_s 0 {pwl(rstn, vs, ramp)}",
         "xdrstn rstn rstn_s vbench 0 sg13g2_inv_2",
         "",
         "* sampled inputs, each through its own driver"]
    for p in INPUTS:
        L.append(f"v{p.lower()} {p.lower()}_s 0 {pwl(steps[p], vs, ramp)}")
        L.append(f"xd{p.lower()} {p.lower()} {p.lower()}_s vbench 0 sg13g2_inv_2")
    L += ["",
          "xctrl clk rstn cs we a0 a1 a2 a3",
          "+ " + " ".join(f"d{i}" for i in range(N_BITS)),
          "+ mode sdn0 sdn1 sdn2 sdl0 sdl1 sdl2",
          "+ ra0 ra1 ra2 ra3 wlen pre_n wen",
          "+ " + " ".join(f"wd{i}" for i in range(N_BITS)) + " sae vdd 0 mystram_ctrl",
          "",
          "* loads of the macro, as in ctrl_check",
          *[f"cra{i} ra{i} 0 4f" for i in range(4)],
          "cwlen wlen 0 3f",
          "cpre pre_n 0 48f",
          "cwen wen 0 24f",
          "csae sae 0 48f",
          *[f"cwd{i} wd{i} 0 1.5f" for i in range(N_BITS)],
          "",
          ".options method=gear reltol=1e-4",
          f".tran {tick / 50 * 1e9:.4f}n {t_end * 1e9:.4f}n 0 {tick / 25 * 1e9:.4f}n",
          "",
          ".control",
          "save vdd clk_p cs pre_n wlen sae wen " + " ".join(f"ra{i}" for i in range(4)) + " "
          + " ".join(f"wd{i}" for i in range(N_BITS)),
          "run",
          "let vv = v(vdd)[0]",
          "let vh = vv / 2",
          f"let tper = {tick:.6e}",
          "compose pw values " + " ".join(str(1 << i) for i in range(N_BITS)),
          "* comparisons as gt/lt: in .control, < and > redirect output",
          "",
          "* check each strobe edge in the tick after its CLK edge",
          "let strobe_errors = 0"]
    for (sig, direction), ticks in expected_edges().items():
        for n, k in enumerate(ticks, 1):
            L += ["unlet t", "let t = -1",
                  f"meas tran t when v({sig})=$&vh {direction}={n}",
                  f"let x = (t - {edge_time(k, tick):.6e}) / tper",
                  "let strobe_errors = strobe_errors + (x le 0) + (x ge 1)"]

    L += ["", "* count crossings of 20 and 80 % beyond the expected edges", "let glitches = 0",
          "let n = length(time)"]
    for (sig, direction), ticks in expected_edges().items():
        if direction == "fall":
            continue
        for frac in (0.2, 0.8):
            L += [f"let b = v({sig}) gt {frac} * vv", "let dd = b[1,n-1] - b[0,n-2]",
                  f"let glitches = glitches + abs(mean(dd gt 0) * (n - 1) - {len(ticks)})"
                  f" + abs(mean(dd lt 0) * (n - 1) - {len(ticks)})"]

    L += ["", "* sample the reset state, ra in each access and wd in each write", "let value_errors = 0",
          f"let ts = {edge_time(2, tick):.6e}",
          "foreach s pre_n wlen sae wen ra0 ra1 ra2 ra3 " + " ".join(f"wd{i}" for i in range(N_BITS)),
          "  let s_v = -1",
          "  meas tran s_v find v($s) at=$&ts",
          "  let value_errors = value_errors + (s_v gt vh) + (s_v lt -0.1 * vv)",
          "end"]
    for (kind, address, word, _), k in zip(ACCESSES, access_edges()):
        samples = [("ra", address, 4, f) for f in (1.25, 6.5)]
        if kind == "w":
            samples += [("wd", word, N_BITS, f) for f in (1.25, 4.5)]
        for sig, value, width, f in samples:
            L += [f"let ts = {edge_time(k + f, tick):.6e}", f"let w = {value}",
                  f"foreach b {' '.join(str(i) for i in range(width))}",
                  "  let bit = floor(w / pw[$b]) - 2 * floor(w / (2 * pw[$b]))",
                  "  let s_v = -1",
                  f"  meas tran s_v find v({sig}$b) at=$&ts",
                  "  let value_errors = value_errors + ((s_v gt vh) ne bit) + (s_v lt -0.1 * vv)",
                  "end"]

    L += ["", "* set-up and hold of CS as applied at the pins, in ticks from the CLK pin's edge",
          "let setup_tick = 1", "let hold_tick = 0"]
    for n, k in enumerate(access_edges(), 1):
        L += ["unlet tc", "unlet tr", "unlet tf", "let tc = -1", "let tr = -1", "let tf = -1",
              f"meas tran tc when v(clk_p)=$&vh rise={k + 1}",
              f"meas tran tr when v(cs)=$&vh rise={n}",
              f"meas tran tf when v(cs)=$&vh fall={n}",
              "if (tc - tr) / tper lt setup_tick",
              "  let setup_tick = (tc - tr) / tper",
              "end",
              "if (tf - tc) / tper gt hold_tick",
              "  let hold_tick = (tf - tc) / tper",
              "end",
              "if tc lt 0 or tr lt 0 or tf lt 0",
              "  let value_errors = value_errors + 1",
              "end"]
    L += ["", "let glitches = floor(glitches + 0.5)",
          "echo \"strobe_errors = $&strobe_errors\"",
          "echo \"glitches = $&glitches\"",
          "echo \"value_errors = $&value_errors\"",
          "echo \"setup_tick = $&setup_tick\"",
          "echo \"hold_tick = $&hold_tick\"",
          ".endc",
          ".end"]
    return "\n".join(L) + "\n"


def decks():
    return {f"ctrl_timing_{name}.sp": deck(name) for name in MODES}


def main(argv=None):
    return gen_benches.write_or_check(decks(), HERE, "gen_ctrl_timing", argv, __doc__.splitlines()[0])


if __name__ == "__main__":
    sys.exit(main())
