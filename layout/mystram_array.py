#!/usr/bin/env python3
"""mystram_array layout: the Schmitt-trigger 10T bitcell st_cell and its 16 x 16 array (IHP SG13G2).

Usage: python3 layout/mystram_array.py [-o build/gds/mystram_array.gds]

Drawn by hand in coordinates (um), under the kit's ordinary logic rules (no SRAM marker, whose
relaxed rules are not used). Rule names in the comments are those of the kit's KLayout deck.

The cell, left half (right half mirrored about the cell's vertical centre line):
  gates all horizontal; diffusion strips vertical.
  strip A (NMOS, outer): vss contact | NL2 | n | NL1 | q contact | AX (wordline poly) | bl contact
  strip B (NMOS, NF): vdda contact | NF | n, joined to A's n by a diffusion arm (n has no contact)
  strip C (PMOS PL, in the centre NWell shared by both halves): vdda contact | PL | q contact
  T1 (NL2 gate) and T2 (NL1 gate, widened to PL's length over C) are joined by poly at the
  cell's outer side; T3 is the wordline, one poly line across the whole row. PL's widened gate
  reaches down from T2 beside NF's poly contact towards C's vdda contact, so its length (0.80 um)
  costs height only where it is longer than the NF and NL2 rows it stands beside; strip C sits
  0.18 um (Gat.b) plus an end cap out from that contact for it.
  Shared at the cell's edges: vss, vdda contacts at the bottom edge (with the row below), the bl
  contact at the top edge (with the row above), the vss line at the left/right edge (with the next
  column). Rows and columns are mirrored.
  Metal: M1 local wiring and the vdda bar at the bottom edge; M2 vertical bl, br and vss lines
  (bl jogged on M1 from its contact, 0.60 um clear of the vss line);
  M3 vertical vdda line at the centre. The cross-coupling of q and qb must cross the centre line:
  q goes on M1, qb on M2 (the only part of the cell that is not mirror-symmetric; devices,
  diffusion, poly and contacts are).
Edge rows (mystram_tap) at the top and bottom hold the NWell and substrate ties and the vss
and vdda straps. No dummy devices: every cell sees the same neighbours up to the array edge except
its outermost poly and diffusion, whose nearest neighbours (C-shape poly and vss line of the
next column) are field shapes; matching between the two halves of one cell, which the margins
depend on, is kept by the mirror symmetry inside the cell.
"""
import argparse
import os

import gdstk

# ---- device sizes: equal to spice/st_cell.spice (LVS compares within 1 %) ----------------------
PL_W, PL_L = 0.15, 0.80      # xpl: weak keeper
NL1_W, NL1_L = 0.60, 0.13    # xnl1
NL2_W, NL2_L = 0.30, 0.13    # xnl2
NF_W, NF_L = 0.15, 0.13      # xnf
AX_W, AX_L = 0.40, 0.13      # xax (wordline)

SIZES = {"xpl": (PL_W, PL_L), "xnl1": (NL1_W, NL1_L), "xnl2": (NL2_W, NL2_L),
         "xnf": (NF_W, NF_L), "xax": (AX_W, AX_L)}
ROWS, COLS = 16, 16

# ---- layers (kit layer map: sg13g2.lyp) -------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# ---- rules used (um) --------------------------------------------------------------------------
CNT = 0.16          # Cnt.a
CNT_ACT = 0.07      # Cnt.c: Activ enclosure of Cont
CNT_GATE = 0.11     # Cnt.f: Cont on Activ to GatPoly
CNT_POLY_ACT = 0.14  # Cnt.e: Cont on GatPoly to Activ
POLY_ENC = 0.07     # Cnt.d: GatPoly enclosure of Cont
ENDCAP = 0.18       # Gat.c: GatPoly extension over Activ
POLY_SP = 0.18      # Gat.b
POLY_ACT = 0.07     # Gat.d
SD_EXT = 0.23       # Act.c: Activ extension beyond a gate (applies to width steps facing it)
M1_SP = 0.18        # M1.b
WELL = 0.31         # NW.c and NW.d: NWell to P+ and N+ Activ
PSD_GATE = 0.31     # pSD.i (0.30) and pSD.j (0.30), with a grid step to spare
VIA = 0.19          # V1.a, V2.a
PAD = round(CNT + 2 * CNT_ACT, 4)  # 0.30: the narrowest contacted Activ or GatPoly

assert min(NL1_W, NL2_W, AX_W) >= PAD, "strip A is contacted at full width"
assert NL1_W >= AX_W and NL1_W >= NL2_W, "strip A widens only at NL1"

G = 0.005  # drawing grid


def snap(v):
    return round(round(v / G) * G, 4)


# ---- vertical positions in the cell (y = 0 bottom edge, H top edge) -------------------------------
Y_T1 = snap(CNT / 2 + CNT_GATE + 0.03)          # NL2 and NF gates; +0.03 keeps NF's poly 0.07 (Gat.d)
                                                #  above B's widened contact pad
Y_ARM0 = snap(Y_T1 + NL2_L + POLY_ACT)          # diffusion arm joining n of A and B (no contact)
Y_NFC = snap(CNT / 2 + M1_SP + CNT / 2 + 0.005)  # NF poly contact: M1 clears the vdda bar at y = 0
Y_T2 = snap(max(Y_NFC + PAD / 2 + POLY_SP,      # NL1 gate, clear of NF's contact pad
                Y_ARM0 + SD_EXT + 0.01))        # and Act.c from the step where A widens to NL1
Y_ARM1 = snap(Y_T2 - POLY_ACT)
Y_STEP = snap(Y_T2 + NL1_L + SD_EXT + 0.01)     # A narrows from NL1_W to AX_W (Act.c)
Y_PL0 = snap(max(PAD / 2 + POLY_ACT,            # PL, on T2 widened over strip C: as low as C's
                 CNT / 2 + CNT_GATE,            #  vdda pad (Gat.d) and contact (Cnt.f) allow, so
                 Y_T2 + NL1_L - PL_L))          #  its length runs down beside NF, not up the cell;
Y_PL1 = snap(Y_PL0 + PL_L)                      #  its top at or above T2's, which joins it
Y_Q = snap(max(Y_PL1 + POLY_ACT + PAD / 2,      # q contacts and the q bar: C's pad clears PL,
               Y_T2 + NL1_L + CNT_GATE + CNT / 2))  # A's contact clears NL1 (Cnt.f)
Y_QPAD = snap(Y_Q - PAD / 2)                    # bottom of C's q contact pad
Y_G = snap(min(Y_T2 + 0.25,                     # poly contact on T2 for the cross-coupling; its
               Y_Q - 0.105 - M1_SP - VIA / 2 - 0.05))  # M1 landing 0.18 under the q bars
Y_T3 = snap(max(Y_QPAD + PAD + POLY_ACT, Y_Q + CNT / 2 + CNT_GATE))  # wordline
H = snap(Y_T3 + AX_L + CNT_GATE + CNT / 2)      # cell height: bl contact centred on the top edge

# ---- horizontal positions, left half (x = 0 outer edge, XM centre line) -----------------------------
XA = snap(POLY_SP / 2 + 0.13 + POLY_ACT)        # strip A: room for the C-shape poly (T1 to T2)
                                                #  outside it, 0.18 from the next column's
XB = snap(XA + NL2_W + ENDCAP + POLY_SP + ENDCAP)  # strip B (NF): its poly clears T1's endcap
X_NFC = snap(XB + NF_W + CNT_POLY_ACT + CNT / 2)   # NF poly contact, in the gap B to C
XC = snap(max(XB + NF_W + 2 * WELL,                # strip C (PL): NWell edge between B and C,
               X_NFC + PAD / 2 + POLY_SP + ENDCAP))  # PL's poly 0.18 from NF's contact pad (Gat.b)
X_G = snap(XC + PL_W + CNT_POLY_ACT + CNT / 2)     # qb poly contact on T2, right of C
XM = snap(X_G + 0.105 + M1_SP + CNT / 2)    # centre: q's M1 (0.16) runs down the centre line,
                                             #  0.18 from the qb landing (0.105 half-width)
W = snap(2 * XM)
# bitline (Metal2): moved in from strip A's contact by a Metal1 jog at the top edge. Over the
# contact it ran 0.24 um from the vss line, which then held 5.96 of its 8.10 fF; 0.60 um away it
# carries less of the charge that the precharge restores on every read. It stays 0.47 um clear
# of q's Metal1 up to NF's gate, the nearest storage-node wire beside its path.
X_BL = 0.80


def spice_sizes(path):
    """(w, l) in um of each device of st_half in a SPICE file; ValueError if any is missing."""
    found, inside = {}, False
    with open(path) as f:
        for line in f:
            t = line.split()
            if not t or t[0].startswith("*"):
                continue
            if t[0].lower() == ".subckt":
                inside = len(t) > 1 and t[1] == "st_half"
            elif t[0].lower() == ".ends":
                inside = False
            elif inside and t[0].lower() in SIZES:
                kv = dict(x.split("=", 1) for x in t if "=" in x)
                try:
                    found[t[0].lower()] = tuple(float(kv[k].lower().rstrip("u")) for k in ("w", "l"))
                except (KeyError, ValueError):
                    raise ValueError(f"{path}: no w= and l= in um on {t[0]}")
    missing = sorted(set(SIZES) - set(found))
    if missing:
        raise ValueError(f"{path}: st_half has no {', '.join(missing)}")
    return found


def check_sizes(path):
    """The drawn sizes must equal the schematic's (LVS would refuse them at 1 %)."""
    bad = [f"{k}: drawn {SIZES[k]}, schematic {v}" for k, v in spice_sizes(path).items()
           if any(abs(a - b) > 1e-6 for a, b in zip(SIZES[k], v))]
    if bad:
        raise ValueError(f"{path}: " + "; ".join(bad))


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def sq(cell, layer, xc, yc, a):
    rect(cell, layer, xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)


def half(cell, mirror):
    """One half of st_cell; mirror=True draws the right half (x -> W - x)."""
    def r(layer, x0, y0, x1, y1):
        if mirror:
            x0, x1 = W - x1, W - x0
        rect(cell, layer, x0, y0, x1, y1)

    def s(layer, xc, yc, a):
        r(layer, xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)

    e = PAD / 2
    xa_c = XA + e                       # contact column of strip A
    # strip A: NL2 part with the vss contact, NL1 part with the arm, AX part up to the bl contact
    r(ACTIV, XA, -e, XA + NL2_W, Y_ARM0)
    r(ACTIV, XA, Y_ARM0, XA + NL1_W, Y_STEP)
    r(ACTIV, XA, Y_STEP, XA + AX_W, H + e)
    r(ACTIV, XA, Y_ARM0, XB + NF_W, Y_ARM1)                 # arm: n of A joined to n of B
    # strip B: NF, its vdda contact pad widened to the outer side
    r(ACTIV, XB, e, XB + NF_W, Y_ARM0)
    xb_c = XB + NF_W - e
    r(ACTIV, xb_c - e, -e, xb_c + e, e)
    # strip C: PL, pads widened towards the centre
    r(ACTIV, XC, -e, XC + PAD, e)
    r(ACTIV, XC, e, XC + PL_W, Y_QPAD)
    r(ACTIV, XC, Y_QPAD, XC + PAD, Y_QPAD + PAD)
    xc_c = XC + e
    # poly: T1 (NL2), C-shape, T2 (NL1, then PL at its own length), NF gate, wordline
    r(GATPOLY, XA - ENDCAP - 0.02, Y_T1, XA + NL2_W + ENDCAP, Y_T1 + NL2_L)
    r(GATPOLY, XA - ENDCAP - 0.02, Y_T1, XA - POLY_ACT, Y_T2 + NL1_L)
    r(GATPOLY, XA - ENDCAP - 0.02, Y_T2, XC - POLY_ACT, Y_T2 + NL1_L)
    r(GATPOLY, XC - ENDCAP, Y_PL0, X_G + e, Y_PL1)
    s(GATPOLY, X_G, Y_G, PAD)
    r(GATPOLY, XB - ENDCAP, Y_T1, X_NFC, Y_T1 + NF_L)
    s(GATPOLY, X_NFC, Y_NFC, PAD)
    r(GATPOLY, 0, Y_T3, XM, Y_T3 + AX_L)
    # contacts
    for x, y in ((xa_c, 0), (xa_c, Y_Q), (xa_c, H), (xb_c, 0), (xc_c, 0), (xc_c, Y_Q),
                 (X_NFC, Y_NFC), (X_G, Y_G)):
        s(CONT, x, y, CNT)
    # M1: vss pad to the vss line, bl pad, vdda bar, NF gate wire up to the q bar
    r(METAL1, -0.145, -0.105, xa_c + CNT / 2 + 0.05, 0.105)
    r(METAL1, xa_c - 0.105, H - 0.215, xa_c + 0.105, H + 0.215)
    r(METAL1, xa_c - 0.105, H - 0.105, X_BL + 0.145, H + 0.105)
    r(METAL1, xb_c - CNT / 2 - 0.05, -CNT / 2, XM, CNT / 2)
    r(METAL1, XM - 0.145, -0.105, XM, 0.105)
    r(METAL1, X_NFC - 0.13, Y_NFC - CNT / 2, X_NFC + 0.13, Y_Q)
    # M2: vss line at the outer edge, bitline over strip A; M3: vdda line at the centre
    r(METAL2, -0.10, 0, 0.10, H)
    r(METAL2, X_BL - 0.10, 0, X_BL + 0.10, H)
    r(METAL2, XM - 0.38, -0.10, XM, 0.10)
    r(METAL3, XM - 0.10, 0, XM, H)
    s(VIA1, 0, 0, VIA)
    s(VIA1, X_BL, H, VIA)
    # wells and implant: the centre NWell and its pSD run the whole column
    r(NWELL, XC - WELL, 0, XM, H)
    r(PSD, XC - PSD_GATE, 0, XM, H)


def st_cell():
    c = gdstk.Cell("st_cell")
    half(c, False)
    half(c, True)
    e = PAD / 2
    # vdda: via stack at the centre of the bottom edge, M1 -> M2 -> M3
    sq(c, VIA1, XM, 0, VIA)
    sq(c, VIA2, XM, 0, VIA)
    # q (left) to the right half's gate poly: M1 bar through the centre, down, across
    rect(c, METAL1, XA + e - CNT / 2 - 0.05, Y_Q - 0.105, XM + 0.08, Y_Q + 0.105)
    rect(c, METAL1, XM - 0.08, Y_G - CNT / 2, XM + 0.08, Y_Q)
    rect(c, METAL1, XM - 0.08, Y_G - CNT / 2, W - X_G + CNT / 2 + 0.05, Y_G + CNT / 2)
    # qb (right) to the left half's gate poly: M1 bar stops short of the centre, then M2
    x_v = XM + 0.405                     # via on the right bar
    rect(c, METAL1, x_v - VIA / 2 - 0.05, Y_Q - 0.105, W - XA - e + CNT / 2 + 0.05, Y_Q + 0.105)
    rect(c, METAL1, X_G - 0.105, Y_G - 0.30, X_G + 0.105, Y_G + VIA / 2 + 0.05)
    sq(c, VIA1, x_v, Y_Q, VIA)
    sq(c, VIA1, X_G, Y_G, VIA)
    rect(c, METAL2, XM - 0.10, Y_Q - 0.10, x_v + VIA / 2 + 0.05, Y_Q + 0.10)
    rect(c, METAL2, XM - 0.10, Y_G - 0.10, XM + 0.10, Y_Q + 0.10)
    rect(c, METAL2, X_G - VIA / 2 - 0.05, Y_G - 0.10, XM + 0.10, Y_G + 0.10)
    return c


# ---- edge row: NWell tie (vdda) at each column's centre, substrate tie (vss) at each column edge -----
Y_PT = -0.60    # substrate tie; its pSD 0.18 (pSD.d) below row 0's N+ at y = -0.15
Y_NT = -1.10    # NWell tie, clear of the pSD stripe (pSD.d1) and of the vss strap (M1.b)
Y_TAP = -1.50   # bottom of the NWell: 0.24 around the NWell tie (NW.e)


def tap_cell():
    c = gdstk.Cell("mystram_tap")
    for m in (False, True):
        def r(layer, x0, y0, x1, y1):
            if m:
                x0, x1 = W - x1, W - x0
            rect(c, layer, x0, y0, x1, y1)
        r(NWELL, XC - WELL, Y_TAP, XM, 0)
        r(PSD, XC - PSD_GATE, -0.35, XM, 0)
    # substrate ties under the vss lines (each shared with the next column)
    for x in (0, W):
        rect(c, ACTIV, x - 0.225, Y_PT - PAD / 2, x + 0.225, Y_PT + PAD / 2)   # Act.d: 0.135 um2
        sq(c, PSD, x, Y_PT, 0.51)                 # pSD.k: at least 0.25 um2
        sq(c, CONT, x, Y_PT, CNT)
        sq(c, VIA1, x, Y_PT, VIA)
        rect(c, METAL2, x - 0.10, Y_PT - 0.145, x + 0.10, 0)
    rect(c, METAL1, -0.145, Y_PT - 0.105, W + 0.145, Y_PT + 0.105)       # vss strap
    # NWell tie, vdda strap and the via stack up to the vdda line
    rect(c, ACTIV, XM - 0.225, Y_NT - PAD / 2, XM + 0.225, Y_NT + PAD / 2)
    sq(c, CONT, XM, Y_NT, CNT)
    sq(c, VIA1, XM, Y_NT, VIA)
    sq(c, VIA2, XM, Y_NT, VIA)
    rect(c, METAL1, -0.145, Y_NT - 0.105, W + 0.145, Y_NT + 0.105)       # vdda strap
    rect(c, METAL2, XM - 0.38, Y_NT - 0.10, XM + 0.38, Y_NT + 0.10)
    rect(c, METAL3, XM - 0.10, Y_NT - 0.145, XM + 0.10, 0)
    return c


def label(cell, layer, text, x, y, w=0.16, h=0.16):
    rect(cell, PIN[layer], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def col_x(c):
    """x of column c's local origin: odd columns are mirrored, so theirs is at their right edge."""
    return (c + 1) * W if c % 2 else c * W


def bitlines_x(c):
    """x of column c's bl and br lines (Metal2), from where the tiling put the column."""
    xl, xr = X_BL, W - X_BL
    return (col_x(c) - xl, col_x(c) - xr) if c % 2 else (col_x(c) + xl, col_x(c) + xr)


def place(top, cell, c, r, height):
    """Column c, row r; odd columns mirrored in x, odd rows in y (neighbours share edges)."""
    mx, my = c % 2 == 1, r % 2 == 1
    x = col_x(c)
    y = (r + 1) * height if my else r * height
    rot = 3.141592653589793 if mx else 0
    refl = mx != my
    top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rot, x_reflection=refl))


def array():
    lib = gdstk.Library("mystram", unit=1e-6, precision=1e-9)
    cell, tap = st_cell(), tap_cell()
    top = gdstk.Cell("mystram_array")
    for r in range(ROWS):
        for c in range(COLS):
            place(top, cell, c, r, H)
    for c in range(COLS):
        place(top, tap, c, 0, 0)                       # bottom edge row
        top.add(gdstk.Reference(tap, (snap(col_x(c)), snap(ROWS * H)),   # top edge row, mirrored in y
                                rotation=3.141592653589793 if c % 2 else 0,
                                x_reflection=(c % 2 == 0)))
    # wordline ports: poly carried out of the left edge to a contact, staggered (rows in pairs
    # sit 0.38 um apart)
    e = PAD / 2
    for r in range(ROWS):
        yw = r * H + (Y_T3 + AX_L / 2 if r % 2 == 0 else H - Y_T3 - AX_L / 2)
        xp = -0.50 if r % 2 == 0 else -1.20
        rect(top, GATPOLY, xp, yw - AX_L / 2, 0, yw + AX_L / 2)
        sq(top, GATPOLY, xp, yw, PAD)
        sq(top, CONT, xp, yw, CNT)
        rect(top, METAL1, xp - 0.10, yw - 0.23, xp + 0.10, yw + 0.23)
        label(top, METAL1, f"wl{r}", xp, yw)
    # bitline ports on M2 at the top of the array
    yt = ROWS * H - 0.5
    for c in range(COLS):
        xl, xr = bitlines_x(c)
        label(top, METAL2, f"bl{c}", xl, yt)
        label(top, METAL2, f"br{c}", xr, yt)
    label(top, METAL1, "vss", W / 2, Y_PT)
    label(top, METAL1, "vdda", W / 2, Y_NT)
    lib.add(top, cell, tap)
    return lib


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", default="build/gds/mystram_array.gds")
    ap.add_argument("--schematic", default="spice/st_cell.spice",
                    help="the bitcell's sizes are checked against this file")
    a = ap.parse_args()
    check_sizes(a.schematic)
    os.makedirs(os.path.dirname(a.o) or ".", exist_ok=True)
    array().write_gds(a.o)
    print(f"st_cell {W:.3f} x {H:.3f} um = {W * H:.2f} um2; array {COLS * W:.2f} x "
          f"{ROWS * H - 2 * Y_TAP:.2f} um with edge rows -> {a.o}")


if __name__ == "__main__":
    main()
