#!/usr/bin/env python3
"""Writes the macro benches: the pattern decks, wiring_nom, standby and the hold cycles.

The decks are long (a PWL per pin, a measure per bit, an initial state per cell), so they are
generated from the access sequence below; the files are committed and say that they are generated.

    python3 benches/gen_benches.py          # rewrite the decks
    python3 benches/gen_benches.py --check  # fail if a committed deck differs from what this writes

The pattern (DR2): reset; write the checkerboard C to rows 0 and 14 and its inverse to rows 1 and 15;
one unscored read of row 1; read rows 0, 1, 14, 15; write the inverse pattern; read rows 1, 0, 15, 14.
Every scored read flips all 16 Q bits relative to the read before it, so a dead sense path or a
missing access scores wrong bits and has no Q edge to time. pattern_nom first writes a word W whose
bits do not repeat the checkerboard's period to a middle row and its complement to the row of the
complementary address, and reads both: a swapped address, data or Q net that the checkerboard on
rows 0, 1, 14 and 15 cannot see reads W wrong (its own figure, word_bits_ok). These come first, so
that the last scored read, as in pattern_lv, is followed by no access: a read frame's energy then
holds the next access's load only where the pattern itself has one.

The scoring is one control-language loop over the table of accesses (start time, row, kind, word).
"""
import argparse
import pathlib
import random
import sys

HERE = pathlib.Path(__file__).resolve().parent
N_BITS = 16
N_ROWS = 16
C_WORD = 0x5555          # checkerboard: bit i of row 0 is 1 for even i
RESET_TICKS = 4          # RSTN low for the first ticks, first access at this CLK edge
SEED = 20261223          # fixed seed for the unwritten rows' initial states
SETUP = 0.4              # inputs change this many ticks before the CLK edge that samples them

# One access: (write?, row, word). Scored reads carry the word they must return.
SEQUENCE = (
    [("w", 0, C_WORD), ("w", 1, ~C_WORD & 0xFFFF), ("w", 14, C_WORD), ("w", 15, ~C_WORD & 0xFFFF)]
    + [("u", 1, ~C_WORD & 0xFFFF)]
    + [("r", 0, C_WORD), ("r", 1, ~C_WORD & 0xFFFF), ("r", 14, C_WORD), ("r", 15, ~C_WORD & 0xFFFF)]
    + [("w", 0, ~C_WORD & 0xFFFF), ("w", 1, C_WORD), ("w", 14, ~C_WORD & 0xFFFF), ("w", 15, C_WORD)]
    + [("r", 1, C_WORD), ("r", 0, ~C_WORD & 0xFFFF), ("r", 15, C_WORD), ("r", 14, ~C_WORD & 0xFFFF)]
)

# A middle row, and a word whose even bits and odd bits are each half ones in no repeating order:
# with the checkerboard, a swap of any two address lines among A1..A3 or of most pairs of data or
# Q nets changes what row 10 returns. Row 5 has the complementary address, so every address pin
# and every Q bit flips between the two reads.
W_ROW, W_WORD = 10, 0x36C9
SEQUENCE_WORD = [("w", 15 - W_ROW, ~W_WORD & 0xFFFF), ("w", W_ROW, W_WORD),
                 ("u", 15 - W_ROW, ~W_WORD & 0xFFFF), ("x", W_ROW, W_WORD)]

# The supply-skew case (VDD 0.665 V, VDDA 0.735 V) in two decks that split the pattern's rows:
# rows 0 and 15 in one, rows 1 and 14 in the other, each written with the pattern, read, written
# with the inverse and read again, so that the two decks read all 128 bits between them. Every
# address pin flips between the two rows of a deck (0000 and 1111, 0001 and 1110), and every
# scored read flips all 16 Q bits. Two runs of 9 accesses instead of one of 17: they run side by
# side, so the skew case adds half the wall time to the sign-off that one long run did.
SEQUENCE_SKEW_A = (
    [("w", 0, C_WORD), ("w", 15, ~C_WORD & 0xFFFF), ("u", 15, ~C_WORD & 0xFFFF)]
    + [("r", 0, C_WORD), ("r", 15, ~C_WORD & 0xFFFF)]
    + [("w", 0, ~C_WORD & 0xFFFF), ("w", 15, C_WORD)]
    + [("r", 15, C_WORD), ("r", 0, ~C_WORD & 0xFFFF)]
)
SEQUENCE_SKEW_B = (
    [("w", 1, ~C_WORD & 0xFFFF), ("w", 14, C_WORD), ("u", 14, C_WORD)]
    + [("r", 1, ~C_WORD & 0xFFFF), ("r", 14, C_WORD)]
    + [("w", 1, C_WORD), ("w", 14, ~C_WORD & 0xFFFF)]
    + [("r", 14, ~C_WORD & 0xFFFF), ("r", 1, C_WORD)]
)

# Rows 1, 2, 4 and 8 (one address line high each) and a word each that gives every column its
# own 4-bit code across the four rows. A swap of two address lines only exchanges rows, which the
# data cannot show, so the wiring deck checks the addressed wordline in every access. A swap of
# two data nets on the write path reads back as wrong bits. These reads are scored by level only,
# because several bits keep their value from one read to the next.
SEQUENCE_WIRING = ([("w", 1 << a, word) for a, word in enumerate((0x00FF, 0x0F0F, 0x3333, 0x5555))]
                   + [("l", 1 << a, word) for a, word in enumerate((0x00FF, 0x0F0F, 0x3333, 0x5555))])

# Access kinds in the deck's table: write, unscored read, pattern read, read of the word W, read
# scored by level only.
KIND_CODE = {"w": 0, "u": 1, "r": 2, "x": 3, "l": 4}

# Mode settings: tick period, edge time of the bench's PWL, supply parameter, pins MODE and codes.
MODES = {
    "lv": dict(title="pattern_lv: checkerboard write and read, low-voltage mode, 5 MHz access",
               sequence=SEQUENCE, tick=25e-9, edge=1.0e-9, supply="vlv", mode=1, sdn=0, sdl=0,
               # Largest step 0.25 ns: with 1.25 ns (tick/20) every corner stopped with 'timestep
               # too small', with 0.5 ns one overshooting Newton solve still ended sf_cold, and
               # with 0.35 ns fs_hot stopped at 2.78 us (notes/failures.md, items 34 and 54)
               tmax=0.25e-9),
    "nom": dict(title="pattern_nom: checkerboard write and read, nominal mode, 50 MHz access",
                sequence=SEQUENCE_WORD + SEQUENCE,
                tick=2.5e-9, edge=0.1e-9, supply="vdd", mode=0, sdn=0, sdl=0,
                # Largest step 0.1 ns: with tick/20 the run at ss_cold stopped in the step trap
                # at 387 ns once the logic held its inputs for 0.2 tick (notes/failures.md, item 54)
                tmax=0.1e-9),
}

# The read energy by group: a short nominal-mode deck that reads pattern_nom's first four rows,
# rows 1, 14 and 15 holding the pattern from the start, then writes row 1 and reads it back. Its
# five reads are followed by reads, a write and nothing in about the shares of pattern_nom's
# eight (the next access's input load falls in a read's frame). Each group of blocks has its own
# supply source at the same volts: a 0 V ammeter in series made a whole-macro run several times
# slower. energy_lv is its low-voltage twin, for the datasheet's sweep against supply (outside CI).
SEQUENCE_ENERGY = ([("w", 0, C_WORD), ("u", 1, ~C_WORD & 0xFFFF)]
                   + [("r", 0, C_WORD), ("r", 1, ~C_WORD & 0xFFFF), ("r", 14, C_WORD), ("r", 15, ~C_WORD & 0xFFFF)]
                   + [("w", 1, C_WORD), ("r", 1, C_WORD)])
PRESET_ENERGY = {1: ~C_WORD & 0xFFFF, 14: C_WORD, 15: ~C_WORD & 0xFFFF}
MODES["energy_nom"] = dict(MODES["nom"], sequence=SEQUENCE_ENERGY, preset=PRESET_ENERGY, groups=True,
                           title="energy_nom: the read energy by block group, nominal mode, 50 MHz access")
MODES["energy_lv"] = dict(MODES["lv"], sequence=SEQUENCE_ENERGY, preset=PRESET_ENERGY, groups=True,
                          title="energy_lv: the read energy by block group, low-voltage mode, 5 MHz access")
MODES["lv_skew_a"] = dict(MODES["lv"], sequence=SEQUENCE_SKEW_A,
                         title="pattern_lv_skew_a: pattern_lv on rows 0 and 15, for the supply-skew row")
MODES["lv_skew_b"] = dict(MODES["lv"], sequence=SEQUENCE_SKEW_B,
                         title="pattern_lv_skew_b: pattern_lv on rows 1 and 14, for the supply-skew row")
MODES["wiring"] = dict(MODES["nom"], sequence=SEQUENCE_WIRING,
                       title="wiring_nom: rows 1, 2, 4 and 8 written with a code for each column and read back, nominal mode")

INPUT_PINS = (["CLK", "RSTN", "CS", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(N_BITS)]
              + ["MODE"] + [f"SDN{i}" for i in range(3)] + [f"SDL{i}" for i in range(3)])


def fmt(t):
    return f"{t * 1e9:.4f}n"


def header(title):
    return [
        f"{title}",
        "* GENERATED by benches/gen_benches.py from its access sequence; edit the generator, not this file.",
        ".include ../spice/st_cell.spice",
        ".include ../spice/mystram_array.spice",
        ".include ../spice/mystram.spice",
        "* mystram_dec, mystram_pre, mystram_wd, mystram_sa and mystram_ctrl are listed cells.",
    ]


def macro_pins():
    return ["vdd", "vdda", "0"] + [p.lower() + "_p" for p in INPUT_PINS] + [f"q{i}" for i in range(N_BITS)]


def macro_instance(groups=False, vs="vdd"):
    """The macro, its top level and columns opened (flat_top); with groups, each block's supply
    pin on its group's own source. Returns (lines, supply net of each group or None)."""
    top, cells = flat_top(macro_pins())
    lines = ["* the macro: spice/mystram.spice's top and column levels opened here, each block as in",
             "* the netlist"]
    nets = None
    if groups:
        top, sources, nets = group_supplies(cells, top, vs)
        lines[-1] += ", its supply pin on its group's own source, so that the read energy"
        lines.append("* breaks down by group")
    else:
        sources = []
    for line in top:
        lines += wrap(line)
    return lines + sources, nets


def wrap(line, width=96):
    """One netlist line as SPICE continuation lines ('+ ') of at most about `width` characters."""
    out, cur = [], ""
    for w in line.split():
        if cur.strip("+ ") and len(cur) + len(w) > width:
            out.append(cur.rstrip())
            cur = "+ "
        cur += w + " "
    out.append(cur.rstrip())
    return out


def wordline_max():
    """Control lines: the vector wl_max, at each timepoint the highest of the 16 wordlines."""
    L = ["let wl_max = v(wl0)"]
    for r in range(1, N_ROWS):
        L.append(f"let wl_max = (wl_max + v(wl{r}) + abs(wl_max - v(wl{r}))) / 2")
    return L


def read_subckts(path):
    """The subcircuits of a SPICE file: name -> (ports, instance lines), continuations joined."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    subs, cur = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            cur = words[1]
            subs[cur] = (words[2:], [])
        elif words[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(words)
    return subs


# The levels of spice/mystram.spice that the macro benches open: the top and its column, so
# that each block's supply pin can sit behind its group's ammeter and the read breaks down by block.
SPICE_DIR = HERE.parent / "spice"
TOP_FILE = SPICE_DIR / "mystram.spice"
OPENED = ("mystram", "mystram_col")


def flat_top(pin_nets, subs=None, name="mystram", prefix="x"):
    """Instance lines of `name` with its pins on `pin_nets`, the OPENED levels expanded, inner
    nets and instances named by their path (xcol3_xsa). Capacitors (wire loads) are kept on the
    mapped nets. Returns (lines, {instance: subckt}), capacitors not in the map."""
    subs = subs or read_subckts(TOP_FILE)
    ports, body = subs[name]
    if len(ports) != len(pin_nets):
        raise ValueError(f"{name}: {len(ports)} ports, {len(pin_nets)} nets")
    net = dict(zip(ports, pin_nets))
    lines, cells = [], {}
    for words in body:
        inst = words[0]
        path = inst if prefix == "x" else f"{prefix}_{inst}"
        rename = lambda n: net.get(n, n if prefix == "x" or n == "0" else f"{prefix}_{n}")

        # Keep wire capacitors as they are, on the mapped nets
        if inst.lower().startswith("c") and len(words) == 4:
            lines.append(" ".join([path, rename(words[1]), rename(words[2]), words[3]]))
            continue

        nodes, sub = words[1:-1], words[-1]
        if "=" in sub or not inst.lower().startswith("x"):
            raise ValueError(f"{name}: only subcircuit instances and capacitors expected, got {' '.join(words)}")
        mapped = [rename(n) for n in nodes]
        if sub in OPENED:
            sub_lines, sub_cells = flat_top(mapped, subs, sub, path)
            lines += sub_lines
            cells.update(sub_cells)
        else:
            lines.append(" ".join([path] + mapped + [sub]))
            cells[path] = sub
    return lines, cells


# Each block's supply pin, by name, and the energy group it counts in. The ports come from the
# blocks' own files; the logic is the routed netlist's twin with a supply pin per logic group
# (scripts/ctrl_energy.py: its ports end with those pins and vss), and the kit's buffer has
# ports X A VDD VSS.
LOGIC_GROUPS = ("count", "start", "load", "strobe", "flowcells")
SUPPLY = {"sg13g2_buf_1": ("clkbuf", "VDD"), "mystram_dec": ("dec", "vdd"), "mystram_pre": ("pre", "vdd"),
          "mystram_wd": ("wd", "vdd"), "mystram_sa": ("sa", "vdd")}
GROUPS = LOGIC_GROUPS + ("clkbuf", "dec", "pre", "sa", "wd", "vdda")


def block_ports():
    ports = {"sg13g2_buf_1": ["X", "A", "VDD", "VSS"]}
    for f in ("mystram_dec", "mystram_pre", "mystram_wd", "mystram_sa"):
        for name, (pins, _) in read_subckts(SPICE_DIR / f"{f}.spice").items():
            ports[name] = pins
    return ports


def group_supplies(cells, top_lines, vs):
    """Each block's supply pin moved to its group's net vdd_GROUP, fed by a source of its own;
    the logic takes its energy twin, the array stays on vdda. Returns the instance lines, the
    source lines and the supply net of each group."""
    ports = block_ports()
    out = []
    for line in top_lines:
        words = line.split()
        inst, nodes, sub = words[0], words[1:-1], words[-1]
        if inst not in cells or sub == "mystram_array":
            out.append(line)
        elif sub == "mystram_ctrl":
            out.append(" ".join([inst] + nodes[:-2] + [f"vdd_{g}" for g in LOGIC_GROUPS]
                                + nodes[-1:] + ["mystram_ctrl_energy"]))
        else:
            group, pin = SUPPLY[sub]
            nodes[ports[sub].index(pin)] = f"vdd_{group}"
            out.append(" ".join([inst] + nodes + [sub]))
    nets = {g: f"vdd_{g}" for g in GROUPS[:-1]}
    nets["vdda"] = "vdda"
    sources = [f"vvdd_{g} vdd_{g} 0 {{{vs}}}" for g in GROUPS[:-1]]
    return out, sources, nets


def drivers(waves, vs):
    """Each pin: a PWL (the complement of the wanted level) into an sg13g2_inv_2 on the bench supply,
    then a 0 V ammeter into the pin, so the pins' charge can be counted for e_pins_pj."""
    lines = ["* bench drivers: PWL -> sg13g2_inv_2 on vbench -> ammeter -> pin"]
    for pin in INPUT_PINS:
        p = pin.lower()
        lines.append(f"v{p}_s {p}_s 0 {waves[pin]}")
        lines.append(f"xdrv_{p} {p}_d {p}_s vbench 0 sg13g2_inv_2")
        lines.append(f"vm_{p} {p}_d {p}_p 0")
    return lines


def pwl(points, vs, edge):
    """PWL of the driver input for a list of (time, level) steps of the pin (level 0/1, inverted here)."""
    level0 = points[0][1]
    out = [(0.0, 1 - level0)]
    for t, lev in points[1:]:
        now = out[-1][1]
        if 1 - lev == now:
            continue
        out.append((t, now))
        out.append((t + edge, 1 - lev))
    pts = [f"{fmt(t)} {'{' + vs + '}' if v else '0'}" for t, v in out]
    rows = [" ".join(pts[k:k + 6]) for k in range(0, len(pts), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def clock(vs, tick, edge, t0):
    # The driver inverts: its input falls at each CLK rising edge.
    return f"pulse({{{vs}}} 0 {fmt(t0)} {fmt(edge)} {fmt(edge)} {fmt(tick / 2 - edge)} {fmt(tick)})"


def cell_node(r, c):
    return f"xarr.xr{r}.xc{c}"


def cell_ic(states, vs):
    lines = ["* stored states at t = 0 (a failed operating point would leave cells mid-rail)"]
    for (r, c), bit in sorted(states.items()):
        hi, lo = ("q", "qb") if bit else ("qb", "q")
        lines.append(f".ic v({cell_node(r, c)}.{hi})={{{vs}}} v({cell_node(r, c)}.{lo})=0")
    return lines


def cell_saves():
    return [f"{cell_node(r, c)}.{n}" for r in range(N_ROWS) for c in range(N_BITS) for n in ("q", "qb")]


def retention_count(states, name="cells_held"):
    """Control lines that count the cells whose last stored state (q above qb = 1) is `states`,
    against a fifth of the bench's own reference source vref."""
    L = [
        "* retention: a cell holds when q - qb at the last point has the sign of its expected bit",
        "* and at least a fifth of the reference in size (a mid-rail cell is not held). The reference",
        "* is a source of its own, so an array that lost its supply cannot lower it.",
        "let n_last = length(time) - 1",
        "let v_min = 0.2 * v(vref)[n_last]",
        f"let {name} = 0",
    ]
    for (r, c), bit in sorted(states.items()):
        node = cell_node(r, c)
        test = "gt v_min" if bit else "lt -v_min"
        L.append(f"let {name} = {name} + (v({node}.q)[n_last] - v({node}.qb)[n_last] {test})")
    return L


def powers_of_two():
    return "compose pw values " + " ".join(str(1 << i) for i in range(N_BITS + 1))


def initial_states(written_rows, first_words, preset=None):
    rng = random.Random(SEED)
    preset = preset or {}
    states = {}
    for r in range(N_ROWS):
        for c in range(N_BITS):
            if r in written_rows:
                # the first write flips every bit of the row
                states[(r, c)] = 1 - ((first_words[r] >> c) & 1)
            elif r in preset:
                states[(r, c)] = (preset[r] >> c) & 1
            else:
                states[(r, c)] = rng.randint(0, 1)
    return states


def access_steps(sequence, tick, t_acc, first_level_cs=True):
    """Step lists of CS, WE, A and D for accesses starting at CLK edges t_acc[n]. Inputs change
    SETUP ticks before the edge that samples them, while CLK is low."""
    steps = {p: [(0.0, 0)] for p in ["CS", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(N_BITS)]}
    word_d = 0
    for n, (kind, row, word) in enumerate(sequence):
        # 0.4 tick of set-up before the access's tick 0, while CLK is low; a quarter tick was too
        # short for CS at ss_cold and fs_hot at 1.08 V (the first write was lost). Not on a
        # corner of the CLK waveform, so no two breakpoints fall together.
        t_set = t_acc[n] - SETUP * tick
        if n == 0 or t_acc[n] - t_acc[n - 1] > 8 * tick + tick / 2:
            steps["CS"].append((t_set, 1))
        steps["WE"].append((t_set, 1 if kind == "w" else 0))
        for i in range(4):
            steps[f"A{i}"].append((t_set, (row >> i) & 1))
        if kind == "w":
            word_d = word
        for i in range(N_BITS):
            steps[f"D{i}"].append((t_set, (word_d >> i) & 1))
        if n + 1 == len(sequence) or t_acc[n + 1] - t_acc[n] > 8 * tick + tick / 2:
            steps["CS"].append((t_acc[n] + 8 * tick - SETUP * tick, 0))
    return steps


def access_table(sequence, t_acc):
    """The deck's table of accesses as control-language vectors."""
    return [
        "* table of accesses: CLK edge of tick 0 (s), row, kind (0 write, 1 unscored read,",
        "* 2 pattern read, 3 read of the word W, 4 read scored by level) and the word a read must return",
        "compose acc_t values " + " ".join(f"{t:.6e}" for t in t_acc),
        "compose acc_row values " + " ".join(str(row) for _, row, _ in sequence),
        "compose acc_kind values " + " ".join(str(KIND_CODE[k]) for k, _, _ in sequence),
        "compose acc_word values " + " ".join(str(w) for _, _, w in sequence),
        powers_of_two(),
    ]


# A Q bit read right at its sample time; -1 is the sentinel of a failed measure
Q_RIGHT = "(bit eq 1 and v_q gt vhi) or (bit eq 0 and v_q ne -1 and v_q lt vlo)"


def scoring_loop(tick, groups=()):
    """One loop over the accesses: the addressed wordline must rise and no other pass half the
    supply; a read's 16 Q bits must reach the valid level (80 % rising, 20 % falling) in the
    expected direction within its 8-tick frame, and hold a valid level a quarter tick before its end.
    Reads of kind "l" are scored by that level alone."""
    rows = " ".join(str(r) for r in range(N_ROWS))
    bits = " ".join(str(i) for i in range(N_BITS))
    return [
        "let bits_ok = 0",
        "let word_bits_ok = 0",
        "let wiring_bits_ok = 0",
        "let n_missing = 0",
        "let wl_wrong = 0",
        "let t_acc_max = 0",
        "let n_pattern = 0",
        "let e_vdd_sum = 0",
        "let e_vdda_sum = 0",
        "let q_pins_sum = 0",
        "let t_clkq_max = 0",
    ] + [f"let e_{g}_sum = 0" for g in groups] + [
        "let k = 0",
        "while k lt length(acc_t)",
        "  let ts = acc_t[k]",
        f"  let te = ts + {8 * tick:.6e}",
        f"  let t_sample = te - {tick / 4:.6e}",
        "  let row = acc_row[k]",
        "  let kind = acc_kind[k]",
        "  let w = acc_word[k]",
        f"  foreach r {rows}",
        "    let wl_hi = -1",
        "    meas tran wl_hi max v(wl$r) from=$&ts to=$&te",
        "    if $r ne row and wl_hi gt vhalf",
        "      let wl_wrong = wl_wrong + 1",
        "    end",
        "  end",
        "  set row = $&row",
        "  let t_wl = -1",
        "  meas tran t_wl when v(wl$row)=$&vhalf rise=1 from=$&ts to=$&te",
        "  if t_wl lt 0",
        "    let n_missing = n_missing + 1",
        "  end",
        "  let t_ck = -1",
        f"  let t_ck0 = ts - {tick / 4:.6e}",
        "  meas tran t_ck when v(clk_p)=$&vhalf rise=1 from=$&t_ck0 to=$&te",
        "  if t_ck lt 0",
        "    let n_missing = n_missing + 1",
        "  end",
        "  if kind ge 2",
        f"    foreach b {bits}",
        "      let bit = floor(w / pw[$b]) - 2 * floor(w / (2 * pw[$b]))",
        "      if kind lt 4",
        "        let t_q = -1",
        "        if bit eq 1",
        "          meas tran t_q when v(q$b)=$&vhi rise=1 from=$&ts to=$&te",
        "        else",
        "          meas tran t_q when v(q$b)=$&vlo fall=1 from=$&ts to=$&te",
        "        end",
        "        if t_q lt 0",
        "          let n_missing = n_missing + 1",
        "        else",
        "          if t_q - t_wl gt t_acc_max",
        "            let t_acc_max = t_q - t_wl",
        "          end",
        "          if t_q - t_ck gt t_clkq_max",
        "            let t_clkq_max = t_q - t_ck",
        "          end",
        "        end",
        "      end",
        "      * -1 marks a failed measure; a low Q can settle a few nV below 0 V",
        "      let v_q = -1",
        "      meas tran v_q find v(q$b) at=$&t_sample",
        f"      if {Q_RIGHT}",
        "        if kind eq 2",
        "          let bits_ok = bits_ok + 1",
        "        end",
        "        if kind eq 3",
        "          let word_bits_ok = word_bits_ok + 1",
        "        end",
        "        if kind eq 4",
        "          let wiring_bits_ok = wiring_bits_ok + 1",
        "        end",
        "      end",
        "    end",
        "  end",
        "  if kind eq 2",
        "    let e_vdd = -1",
        "    let e_vdda = -1",
        "    let q_pins = -1",
        "    meas tran e_vdd integ p_vdd from=$&ts to=$&te",
        "    meas tran e_vdda integ p_vdda from=$&ts to=$&te",
        "    meas tran q_pins integ ipins from=$&ts to=$&te",
        "    if e_vdd le 0 or e_vdda eq -1 or q_pins eq -1",
        "      let n_missing = n_missing + 1",
        "    end",
        "    let e_vdd_sum = e_vdd_sum + e_vdd",
        "    let e_vdda_sum = e_vdda_sum + e_vdda",
        "    let q_pins_sum = q_pins_sum + q_pins",
    ] + [line for g in groups for line in (
        f"    let e_{g} = -1",
        f"    meas tran e_{g} integ p_{g} from=$&ts to=$&te",
        f"    let e_{g}_sum = e_{g}_sum + e_{g}")] + [
        "    let n_pattern = n_pattern + 1",
        "  end",
        "  let k = k + 1",
        "end",
    ]


def pattern_deck(name):
    m = MODES[name]
    tick, edge, vs, sequence = m["tick"], m["edge"], m["supply"], m["sequence"]
    t0 = tick  # CLK edge m at t0 + m * tick
    edge_t = lambda k: t0 + k * tick
    n_acc = len(sequence)
    t_end = edge_t(RESET_TICKS + 8 * n_acc + 1)
    t_acc = [edge_t(RESET_TICKS + 8 * n) for n in range(n_acc)]

    # pin levels as step lists (time, level)
    steps = {p: [(0.0, 0)] for p in INPUT_PINS}
    steps["RSTN"].append((edge_t(1) + tick / 4, 1))
    steps["MODE"] = [(0.0, m["mode"])]
    for i in range(3):
        steps[f"SDN{i}"] = [(0.0, (m["sdn"] >> i) & 1)]
        steps[f"SDL{i}"] = [(0.0, (m["sdl"] >> i) & 1)]
    steps.update(access_steps(sequence, tick, t_acc))

    waves = {p: pwl(steps[p], vs, edge) for p in INPUT_PINS if p != "CLK"}
    waves["CLK"] = clock(vs, tick, edge, t0 - edge)

    first = {}
    for kind, row, word in sequence:
        if kind == "w" and row not in first:
            first[row] = word
    states = initial_states(set(first), first, m.get("preset", {}))

    # The low-voltage deck takes VDDA as a parameter of its own, so that a row can skew the supplies
    cell_supply = "vdda" if vs == "vlv" else vs

    L = header(m["title"])
    L += [
        f"* tick {tick * 1e9:g} ns, CLK edge k at {t0 * 1e9:g} ns + k ticks; reset for {RESET_TICKS} ticks;",
        f"* {n_acc} accesses of 8 ticks; MODE = {m['mode']}, SDN = {m['sdn']}, SDL = {m['sdl']}.",
    ]
    if cell_supply != vs:
        L.append(f".param {cell_supply} = {{{vs}}}")
    L += [
        f"vvdd vdd 0 {{{vs}}}",
        f"vvdda vdda 0 {{{cell_supply}}}",
        f"* bench supply of the drivers and the Q loads, same volts, not counted in the macro's energy",
        f"vbench vbench 0 {{{vs}}}",
    ]
    dut, nets = macro_instance(groups=m.get("groups", False), vs=vs)
    vdd_groups = GROUPS[:-1] if nets else ()
    L += dut
    L += drivers(waves, vs)
    L += q_loads()
    L += cell_ic(states, cell_supply)
    L += [
        "* gear against SG13G2's 'timestep too small'; KLU for the 4,000-device matrix (no .noise here)",
        ".options method=gear klu",
        "* uic: the operating point of the whole macro stalls in gmin stepping; the cells start from",
        "* .ic, the logic from its reset, and Q is undefined until the first (unscored) read",
        f".tran {fmt(tick / 20)} {fmt(t_end)} 0 {fmt(m['tmax'])} uic",
        ".control",
        "save " + " ".join(["vvdd#branch", "vvdda#branch", "vdd", "vdda"] + [f"q{i}" for i in range(N_BITS)]
                           + [f"wl{r}" for r in range(N_ROWS)]
                           + [f"vm_{p.lower()}#branch" for p in INPUT_PINS] + ["clk_p"]
                           + [f"vvdd_{g}#branch" for g in vdd_groups] + [nets[g] for g in vdd_groups]),
        "run",
        "let vs = v(vdd)[0]",
        "let vhalf = vs / 2",
        "let vhi = 0.8 * vs",
        "let vlo = 0.2 * vs",
        "let p_vdda = -v(vdda) * vvdda#branch",
        "let ipins = 0 * vvdd#branch",
    ]
    for p in INPUT_PINS:
        L.append(f"let ipins = ipins + (vm_{p.lower()}#branch + abs(vm_{p.lower()}#branch)) / 2")
    if nets:
        L.append("* each group's power from its own source; VDD's is their sum")
        L += [f"let p_{g} = -v({nets[g]}) * vvdd_{g}#branch" for g in vdd_groups]
        L.append("let p_vdd = " + " + ".join(f"p_{g}" for g in vdd_groups))
    else:
        L.append("let p_vdd = -v(vdd) * vvdd#branch")
    L.append("* comparisons as gt/lt: in .control, < and > redirect output")
    L += access_table(sequence, t_acc)
    L += scoring_loop(tick, groups=vdd_groups)
    kinds = {k for k, _, _ in sequence}

    # Print the figures of the kinds of read the sequence holds
    if "r" in kinds:
        L += [
            "let e_read_vdd_pj = e_vdd_sum / n_pattern * 1e12",
            "let e_read_vdda_pj = e_vdda_sum / n_pattern * 1e12",
            "let e_read_pj = e_read_vdd_pj + e_read_vdda_pj",
            "let e_pins_pj = vs * q_pins_sum / n_pattern * 1e12",
            "let t_access_ns = t_acc_max * 1e9",
            "let t_clkq_ns = t_clkq_max * 1e9",
            "echo \"bits_ok = $&bits_ok\"",
        ]
    if "x" in kinds:
        L.append("echo \"word_bits_ok = $&word_bits_ok\"")
    if "l" in kinds:
        L.append("echo \"wiring_bits_ok = $&wiring_bits_ok\"")
    L += [
        "echo \"missing_edges = $&n_missing\"",
        "echo \"wl_wrong = $&wl_wrong\"",
    ]
    if "r" in kinds:
        L += [
            "* a missing WL or Q edge, or a wordline other than the addressed one, is an error: no",
            "* access time is printed, so the row is not measured",
            "if n_missing eq 0 and wl_wrong eq 0",
            "  echo \"t_access_ns = $&t_access_ns\"",
            "  echo \"t_clkq_ns = $&t_clkq_ns\"",
            "end",
            "echo \"e_read_pj = $&e_read_pj\"",
            "echo \"e_read_vdd_pj = $&e_read_vdd_pj\"",
            "echo \"e_read_vdda_pj = $&e_read_vdda_pj\"",
            "echo \"e_pins_pj = $&e_pins_pj\"",
        ]
    if nets:
        L.append("* the read by group, fJ (Q's load is charged by the sense amplifiers' buffers)")
        for g in vdd_groups:
            L.append(f"let e_{g}_fj = e_{g}_sum / n_pattern * 1e15")
            L.append(f"echo \"e_{g}_fj = $&e_{g}_fj\"")
        L.append("let e_vdda_fj = e_vdda_sum / n_pattern * 1e15")
        L.append("echo \"e_vdda_fj = $&e_vdda_fj\"")
    L += [
        ".endc",
        ".end",
    ]
    return "\n".join(L) + "\n"


def q_loads():
    L = ["* Q pin loads: one sg13g2_inv_1 and 5 fF each"]
    for i in range(N_BITS):
        L.append(f"xlq{i} ql{i} q{i} vbench 0 sg13g2_inv_1")
        L.append(f"cq{i} q{i} 0 5f")
    return L


# Standby: the least VDDA current that 256 cells holding their states at 0.4 V can draw. An array
# that is not powered (VDDA open inside the macro, or the cells on the 0 V VDD) leaves VDDA only
# the junction leakage of its wiring, pA; the cells at 0.4 V draw 0.224 uA at ff_hot, 85 C
# (standby, first phase). The row is judged at ff_hot only; the floor is a thousandth of that.
STANDBY_FLOOR_UA = 2e-4


def standby_deck():
    """Hold mode: VDD = 0, VDDA = {vdd} (0.4 V by the row), every input at 0 V, stored states by .ic."""
    L = header("standby: hold mode, periphery off, array at {vdd}")
    t_end = 1.0e-6
    L += [
        "* VDD (periphery and logic) switched off outside the macro; only the array supply stays up.",
        "vvdd vdd 0 0",
        "vvdda vdda 0 {vdd}",
        "* the level that retention is judged against, apart from VDDA",
        "vref vref 0 {vdd}",
        "* every input held at 0 V by a driver whose input sits at the bench supply",
        "vbench vbench 0 {vdd}",
    ]
    L += macro_instance()[0]
    waves = {p: "{vdd}" for p in INPUT_PINS}
    L += drivers(waves, "vdd")
    L += q_loads()
    states = {(r, c): (r + c) % 2 for r in range(N_ROWS) for c in range(N_BITS)}
    L += cell_ic(states, "vdd")
    L += [
        ".options method=gear reltol=1e-4",
        f".tran 1n {fmt(t_end)} uic",
        ".control",
        "save vvdda#branch vdda vref " + " ".join(f"wl{r}" for r in range(N_ROWS)) + " " + " ".join(cell_saves()),
        "run",
        f"meas tran i_vdda avg vvdda#branch from={fmt(t_end - 200e-9)} to={fmt(t_end)}",
        "let i_cells_ua = -i_vdda * 1e6",
    ]
    L += wordline_max()
    L.append("let wl_max_mv = vecmax(wl_max) * 1e3")
    L += retention_count(states)
    L += [
        f"let floor_ua = {STANDBY_FLOOR_UA:g}",
        "echo \"cells_held = $&cells_held\"",
        "echo \"i_cells_ua = $&i_cells_ua\"",
        "echo \"floor_ua = $&floor_ua\"",
        "echo \"wl_max_mv = $&wl_max_mv\"",
        "* the row's figure only when every cell kept its state and the current is one that a",
        "* powered array draws: otherwise the row has no figure and fails",
        f"if cells_held eq {N_ROWS * N_BITS} and i_cells_ua gt floor_ua",
        "  echo \"i_vdda_ua = $&i_cells_ua\"",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(L) + "\n"


# Hold cycle, nominal mode at {vdd}: write C to row 0 and its inverse to row 15; finish the access,
# RSTN low, then VDD (and the inputs with it) ramps to 0 V while VDDA ramps to 0.4 V; hold; both
# ramp back; RSTN low for two more ticks; then read rows 0 and 15. The ramps are far faster than a
# regulator's (a harder case for the wordlines, which float while VDD is low) and short enough
# for CI.
HOLD = dict(tick=2.5e-9, edge=0.1e-9, vhold=0.4, ramp=50e-9, hold=200e-9)
HOLD_SEQUENCE = [("w", 0, C_WORD), ("w", 15, ~C_WORD & 0xFFFF)]
HOLD_READS = [("r", 0, C_WORD), ("r", 15, ~C_WORD & 0xFFFF)]

# Orders of the supplies on leaving hold. "together": both ramp back at once, then CLK and RSTN.
# "vdd_first": VDD ramps back while VDDA stays at the hold level, then VDDA, then CLK and RSTN.
# "vdda_late": VDD back, CLK running and RSTN released with the array still at the hold level,
# VDDA ramps back one tick after RSTN rises and is up at least two ticks before the first read's
# CLK edge.
HOLD_ORDERS = {
    "together": ("hold_cycle", "hold_cycle: write, hold at 0.4 V with the periphery off, wake, read (nominal mode)"),
    "vdd_first": ("hold_vdd_first", "hold_vdd_first: the hold cycle with VDD back before VDDA (nominal mode)"),
    "vdda_late": ("hold_vdda_late", "hold_vdda_late: the hold cycle with VDDA back after RSTN rises, "
                                    "before the first read (nominal mode)"),
}


def hold_cycle_deck(order="together"):
    h = HOLD
    tick, edge, ramp_t = h["tick"], h["edge"], h["ramp"]
    t0 = tick
    edge_t = lambda k: t0 + k * tick
    next_edge = lambda t: int((t - t0) / tick) + 1
    t_acc = [edge_t(RESET_TICKS + 8 * n) for n in range(len(HOLD_SEQUENCE))]
    t_rstn_lo = edge_t(RESET_TICKS + 8 * len(HOLD_SEQUENCE)) + tick / 4
    t_down = t_rstn_lo + tick
    t_low = t_down + ramp_t
    t_up = t_low + h["hold"]
    t_top = t_up + ramp_t

    # Place VDDA's return and the CLK restart for the order
    if order == "together":
        t_vdda_up = t_up
        k_restart = next_edge(t_top)
    elif order == "vdd_first":
        t_vdda_up = t_top
        k_restart = next_edge(t_vdda_up + ramp_t)
    elif order == "vdda_late":
        k_restart = next_edge(t_top)
    else:
        raise ValueError(f"unknown hold exit order {order!r}")
    t_restart = edge_t(k_restart)
    t_rstn_hi = edge_t(k_restart + 2) + tick / 4
    if order == "vdda_late":
        t_vdda_up = edge_t(k_restart + 3)
        k_read = next_edge(t_vdda_up + ramp_t) + 2
    else:
        k_read = k_restart + 4
    t_vdda_top = t_vdda_up + ramp_t

    t_reads = [edge_t(k_read + 8 * n) for n in range(len(HOLD_READS))]
    t_end = t_reads[-1] + 9 * tick
    sequence = HOLD_SEQUENCE + HOLD_READS

    steps = {p: [(0.0, 0)] for p in INPUT_PINS}
    steps["RSTN"] += [(edge_t(1) + tick / 4, 1), (t_rstn_lo, 0), (t_rstn_hi, 1)]
    steps.update(access_steps(sequence, tick, t_acc + t_reads))
    clk = [(0.0, 0)]
    for k in range(0, int((t_end - t0) / tick) + 1):
        t = edge_t(k)
        if t_acc[-1] + 8 * tick < t < t_restart - tick / 2:
            continue
        clk += [(t - edge, 1), (t + tick / 2 - edge, 0)]
    waves = {p: pwl(steps[p], "vdd", edge) for p in INPUT_PINS if p != "CLK"}
    waves["CLK"] = pwl(clk, "vdd", edge)

    first = {row: word for _, row, word in HOLD_SEQUENCE}
    states = initial_states(set(first), first)
    final = dict(states)
    for _, row, word in HOLD_SEQUENCE:
        for c in range(N_BITS):
            final[(row, c)] = (word >> c) & 1

    ramp = lambda hi, lo, up: (f"pwl(0 {hi} {fmt(t_down)} {hi} {fmt(t_low)} {lo} {fmt(up)} {lo} "
                               f"{fmt(up + ramp_t)} {hi})")
    L = header(HOLD_ORDERS[order][1])
    L += [
        f"* tick {tick * 1e9:g} ns; writes at ticks {RESET_TICKS} and {RESET_TICKS + 8}; RSTN low at "
        f"{t_rstn_lo * 1e9:g} ns;",
        f"* VDD {{vdd}} -> 0 and VDDA {{vdd}} -> {h['vhold']} V from {t_down * 1e9:g} to {t_low * 1e9:g} ns;",
        f"* VDD back from {t_up * 1e9:g} to {t_top * 1e9:g} ns, VDDA from {t_vdda_up * 1e9:g} to "
        f"{t_vdda_top * 1e9:g} ns; CLK again from {t_restart * 1e9:g} ns;",
        f"* RSTN high at {t_rstn_hi * 1e9:g} ns; reads of rows 0 and 15 from {t_reads[0] * 1e9:g} ns. Q is undefined",
        "* after hold, so the reads are scored by level only.",
        f"vvdd vdd 0 {ramp('{vdd}', 0, t_up)}",
        f"vvdda vdda 0 {ramp('{vdd}', h['vhold'], t_vdda_up)}",
        "* the level that retention is judged against, apart from VDDA",
        "vref vref 0 {vdd}",
        "* the bench drivers follow VDD, so every input is at 0 V in hold",
        f"vbench vbench 0 {ramp('{vdd}', 0, t_up)}",
    ]
    L += macro_instance()[0]
    L += drivers(waves, "vdd")
    L += q_loads()
    L += cell_ic(states, "vdd")
    L += [
        ".options method=gear klu",
        "* Largest step tick/20, as in pattern_nom: with tick/2 and the wire loads of the nets across",
        "* the columns, the run stopped with 'timestep too small' at 6 ns (notes/failures.md, item 43)",
        f".tran {fmt(tick / 20)} {fmt(t_end)} 0 {fmt(tick / 20)} uic",
        ".control",
        "save vdd vdda vref " + " ".join(f"q{i}" for i in range(N_BITS)) + " "
        + " ".join(f"wl{r}" for r in range(N_ROWS)) + " " + " ".join(cell_saves()),
        "run",
        "let vs = v(vdd)[0]",
        "let vhi = 0.8 * vs",
        "let vlo = 0.2 * vs",
        powers_of_two(),
        "* the highest wordline while VDD is below its full value",
    ]
    L += wordline_max()
    L += [
        f"meas tran wl_hold max wl_max from={fmt(t_down)} to={fmt(t_top)}",
        "let wl_hold_mv = wl_hold * 1e3",
        "let hold_bits_ok = 0",
    ]
    for (kind, row, word), ts in zip(HOLD_READS, t_reads):
        t_sample = ts + 8 * tick - tick / 4
        L.append(f"let w = {word}")
        L.append(f"foreach b {' '.join(str(i) for i in range(N_BITS))}")
        L.append("  let bit = floor(w / pw[$b]) - 2 * floor(w / (2 * pw[$b]))")
        L.append("  * -1 marks a failed measure; a low Q can settle a few nV below 0 V")
        L.append("  let v_q = -1")
        L.append(f"  meas tran v_q find v(q$b) at={fmt(t_sample)}")
        L.append(f"  if {Q_RIGHT}")
        L.append("    let hold_bits_ok = hold_bits_ok + 1")
        L.append("  end")
        L.append("end")
    L += retention_count(final)
    L += [
        "echo \"hold_bits_ok = $&hold_bits_ok\"",
        "echo \"cells_held = $&cells_held\"",
        "echo \"wl_hold_mv = $&wl_hold_mv\"",
        ".endc",
        ".end",
    ]
    return "\n".join(L) + "\n"


def decks():
    return {
        "pattern_lv.sp": pattern_deck("lv"),
        "pattern_lv_skew_a.sp": pattern_deck("lv_skew_a"),
        "pattern_lv_skew_b.sp": pattern_deck("lv_skew_b"),
        "pattern_nom.sp": pattern_deck("nom"),
        "energy_nom.sp": pattern_deck("energy_nom"),
        "energy_lv.sp": pattern_deck("energy_lv"),
        "wiring_nom.sp": pattern_deck("wiring"),
        "standby.sp": standby_deck(),
        **{f"{deck}.sp": hold_cycle_deck(order) for order, (deck, _) in HOLD_ORDERS.items()},
    }


def write_or_check(decks, here, generator, argv=None, description=""):
    """Write each deck into `here`, or with --check fail where a committed one differs."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--check", action="store_true", help="fail if a committed deck is not what this writes")
    args = ap.parse_args(argv)
    stale = []
    for name, text in decks.items():
        path = here / name
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
        else:
            path.write_text(text)
            print(f"{generator}: wrote {name}")
    if stale:
        print("stale generated benches: " + ", ".join(stale) + f" (run python3 benches/{generator}.py)",
              file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return write_or_check(decks(), HERE, "gen_benches", argv, __doc__.splitlines()[0])


if __name__ == "__main__":
    sys.exit(main())
