"""Cases for benches/gen_benches.py: the pattern's sequence and what the decks measure."""
import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_benches", ROOT / "benches" / "gen_benches.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)

C = 0x5555
NC = 0xAAAA


def scored():
    return [(row, word) for kind, row, word in gen.SEQUENCE if kind == "r"]


def test_pattern_is_the_checkerboard_on_rows_0_1_14_15():
    writes = [(row, word) for kind, row, word in gen.SEQUENCE if kind == "w"]
    assert writes == [(0, C), (1, NC), (14, C), (15, NC), (0, NC), (1, C), (14, NC), (15, C)]


def test_reads_expect_what_was_written_last():
    memory = {}
    for kind, row, word in gen.SEQUENCE:
        if kind == "w":
            memory[row] = word
        else:
            assert memory[row] == word, (kind, row)


def test_read_order_and_the_unscored_first_read():
    kinds = [k for k, _, _ in gen.SEQUENCE]
    assert kinds.count("u") == 1 and kinds.index("u") == 4
    assert [row for row, _ in scored()] == [0, 1, 14, 15, 1, 0, 15, 14]


def test_every_scored_read_flips_all_sixteen_bits():
    words = [word for kind, _, word in gen.SEQUENCE if kind in "ur"]
    for before, after in zip(words, words[1:]):
        assert before ^ after == 0xFFFF


def test_the_two_skew_decks_read_every_bit_of_the_pattern():
    # rows 0 and 15 in one, 1 and 14 in the other: between them each row read once with the
    # pattern and once with its inverse, as in SEQUENCE, 128 scored bits
    reads = sorted((row, word) for seq in (gen.SEQUENCE_SKEW_A, gen.SEQUENCE_SKEW_B)
                   for kind, row, word in seq if kind == "r")
    assert reads == sorted(scored())
    assert len(reads) * 16 == 128
    assert {row for _, row, _ in gen.SEQUENCE_SKEW_A} == {0, 15}
    assert {row for _, row, _ in gen.SEQUENCE_SKEW_B} == {1, 14}


@pytest.mark.parametrize("seq", ["SEQUENCE_SKEW_A", "SEQUENCE_SKEW_B"])
def test_skew_decks_read_what_they_wrote_and_flip_every_bit(seq):
    seq = getattr(gen, seq)
    memory = {}
    for kind, row, word in seq:
        if kind == "w":
            memory[row] = word
        else:
            assert memory[row] == word, (kind, row)
    words = [word for kind, _, word in seq if kind in "ur"]
    for before, after in zip(words, words[1:]):
        assert before ^ after == 0xFFFF
    # every address pin flips between the deck's two rows
    rows = sorted({row for _, row, _ in seq})
    assert rows[0] ^ rows[1] == 0xF
    assert [k for k, _, _ in seq].index("u") < [k for k, _, _ in seq].index("r")


@pytest.mark.parametrize("mode", ["lv_skew_a", "lv_skew_b"])
def test_skew_decks_take_vdda_as_a_parameter_and_the_low_voltage_step(mode):
    deck = gen.pattern_deck(mode)
    assert ".param vdda = {vlv}" in deck and "vvdda vdda 0 {vdda}" in deck
    assert "vvdd vdd 0 {vlv}" in deck
    assert deck == gen.pattern_deck(mode)
    tran = next(l for l in deck.splitlines() if l.startswith(".tran "))
    assert tran.split()[4] == "0.2500n"
    assert table(deck, "acc_row") == [row for _, row, _ in gen.MODES[mode]["sequence"]]


def table(deck, name):
    line = next(l for l in deck.splitlines() if l.startswith(f"compose {name} values "))
    return [float(x) for x in line.split()[3:]]


@pytest.mark.parametrize("mode", ["lv", "nom"])
def test_access_table_is_the_sequence(mode):
    deck = gen.pattern_deck(mode)
    seq = gen.MODES[mode]["sequence"]
    assert table(deck, "acc_row") == [row for _, row, _ in seq]
    assert table(deck, "acc_word") == [word for _, _, word in seq]
    assert table(deck, "acc_kind") == [{"w": 0, "u": 1, "r": 2, "x": 3}[k] for k, _, _ in seq]
    assert table(deck, "pw") == [2 ** i for i in range(17)]


@pytest.mark.parametrize("mode,tick", [("lv", 25e-9), ("nom", 2.5e-9)])
def test_accesses_are_eight_ticks_apart_after_the_reset(mode, tick):
    t = table(gen.pattern_deck(mode), "acc_t")
    assert t[0] == pytest.approx((1 + gen.RESET_TICKS) * tick)
    for a, b in zip(t, t[1:]):
        assert b - a == pytest.approx(8 * tick)
    deck = gen.pattern_deck(mode)
    assert f"let te = ts + {8 * tick:.6e}" in deck


def test_valid_levels_and_directions_of_the_q_timing():
    deck = gen.pattern_deck("nom")
    # 80 % rising, 20 % falling: valid data, not the 50 % crossing
    assert "meas tran t_q when v(q$b)=$&vhi rise=1 from=$&ts to=$&te" in deck
    assert "meas tran t_q when v(q$b)=$&vlo fall=1 from=$&ts to=$&te" in deck
    assert "vhalf rise=1 from=$&ts to=$&te" in deck  # the wordline is timed at half VDD
    i_one = deck.index("if bit eq 1")
    assert deck.index("v(q$b)=$&vhi rise=1") > i_one
    assert deck.index("v(q$b)=$&vlo fall=1") > deck.index("      else", i_one)


def test_bit_extraction_matches_python():
    # the deck's bit formula, evaluated here on the words it is given
    for w in (0x5555, 0xAAAA, gen.W_WORD, ~gen.W_WORD & 0xFFFF):
        for b in range(16):
            assert (w // 2 ** b) - 2 * (w // 2 ** (b + 1)) == (w >> b) & 1


def test_word_w_tells_address_and_data_nets_apart():
    assert gen.W_ROW not in (0, 1, 14, 15)
    assert [k for k, _, _ in gen.SEQUENCE_WORD] == ["w", "w", "u", "x"]
    rows = [row for _, row, _ in gen.SEQUENCE_WORD]
    assert rows[0] == rows[2] == 15 - gen.W_ROW and rows[1] == rows[3] == gen.W_ROW
    w = gen.W_WORD
    assert w not in (0x5555, 0xAAAA)
    assert bin(w & 0x5555).count("1") == 4 and bin(w & 0xAAAA).count("1") == 4
    words = [word for k, _, word in gen.SEQUENCE_WORD if k in "ux"]
    assert words[0] ^ words[1] == 0xFFFF  # every Q bit flips into the read of W
    assert "echo \"word_bits_ok = $&word_bits_ok\"" in gen.pattern_deck("nom")
    assert "word_bits_ok = $&" not in gen.pattern_deck("lv")


@pytest.mark.parametrize("mode", ["lv", "nom"])
def test_every_wordline_is_saved_and_checked(mode):
    deck = gen.pattern_deck(mode)
    save = next(l for l in deck.splitlines() if l.startswith("save "))
    for r in range(16):
        assert f" wl{r} " in save + " "
    assert "foreach r " + " ".join(str(r) for r in range(16)) in deck
    assert "if $r ne row and wl_hi gt vhalf" in deck


def test_low_level_must_be_a_valid_zero_not_mid_rail():
    deck = gen.pattern_deck("nom")
    assert "(bit eq 1 and v_q gt vhi) or (bit eq 0 and v_q ne -1 and v_q lt vlo)" in deck
    assert "let vhi = 0.8 * vs" in deck and "let vlo = 0.2 * vs" in deck


def test_access_time_is_withheld_on_a_missing_edge_or_a_wrong_wordline():
    deck = gen.pattern_deck("nom")
    block = deck[deck.index("if n_missing eq 0 and wl_wrong eq 0"):]
    assert block.splitlines()[1].strip().startswith('echo "t_access_ns')


def test_retention_count_expects_each_cells_state():
    states = {(r, c): (r * 16 + c) % 3 == 0 for r in range(16) for c in range(16)}
    lines = [l for l in gen.retention_count(states) if "cells_held + " in l]
    assert len(lines) == 256
    for (r, c), bit in states.items():
        line = next(l for l in lines if f"xr{r}.xc{c}.q)" in l)
        assert line.endswith("gt v_min)" if bit else "lt -v_min)")


def test_standby_prints_current_only_when_all_cells_held_above_the_floor():
    deck = gen.standby_deck()
    block = deck[deck.index("if cells_held eq 256 and i_cells_ua gt floor_ua"):]
    assert block.splitlines()[1].strip() == 'echo "i_vdda_ua = $&i_cells_ua"'
    assert deck.count("i_vdda_ua =") == 1
    assert 0 < gen.STANDBY_FLOOR_UA < 0.224 / 100


def test_hold_cycle_takes_vdd_down_and_back_with_reset_low():
    deck = gen.hold_cycle_deck()
    vdd = next(l for l in deck.splitlines() if l.startswith("vvdd "))
    vdda = next(l for l in deck.splitlines() if l.startswith("vvdda "))
    assert " 0 " in vdd.split("pwl(")[1] and f" {gen.HOLD['vhold']} " in vdda.split("pwl(")[1]
    assert "hold_bits_ok" in deck and "cells_held" in deck


def test_pwl_is_the_complement_of_the_pin_through_the_inverting_driver():
    wave = gen.pwl([(0.0, 0), (10e-9, 1), (20e-9, 0)], "vdd", 0.1e-9)
    points = re.findall(r"([\d.]+)n (\{vdd\}|0)", wave)
    assert points == [("0.0000", "{vdd}"), ("10.0000", "{vdd}"), ("10.1000", "0"),
                      ("20.0000", "0"), ("20.1000", "{vdd}")]


def test_check_mode_flags_a_stale_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(gen, "HERE", tmp_path)
    assert gen.main(["--check"]) == 1          # missing decks are stale
    assert gen.main([]) == 0
    assert gen.main(["--check"]) == 0
    (tmp_path / "pattern_nom.sp").write_text("garbled\n")
    assert gen.main(["--check"]) == 1


def test_flat_top_opens_the_top_and_its_columns(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(
        "* a top level and a column, as spice/mystram.spice writes them\n"
        ".subckt mystram_col a b vdd\nxpre a b vdd mystram_pre\nxsa b a q vdd 0 mystram_sa\n.ends\n"
        ".subckt mystram p1 p2\n+ VDD\nxcol0 p1 inner VDD mystram_col\nxctrl inner p2 VDD 0 mystram_ctrl\n.ends\n")
    lines, cells = gen.flat_top(["n1", "n2", "vdd"], gen.read_subckts(top))
    assert lines == ["xcol0_xpre n1 inner vdd mystram_pre", "xcol0_xsa inner n1 xcol0_q vdd 0 mystram_sa",
                     "xctrl inner n2 vdd 0 mystram_ctrl"]
    assert cells == {"xcol0_xpre": "mystram_pre", "xcol0_xsa": "mystram_sa", "xctrl": "mystram_ctrl"}
    with pytest.raises(ValueError):
        gen.flat_top(["n1", "n2"], gen.read_subckts(top))


def test_each_group_of_blocks_has_its_own_supply_source():
    lines, nets = gen.macro_instance(groups=True)
    sources = [l for l in lines if l.startswith("vvdd_")]
    assert sources == [f"vvdd_{g} vdd_{g} 0 {{vdd}}" for g in
                       ("count", "start", "load", "strobe", "flowcells", "clkbuf", "dec", "pre", "sa", "wd")]
    text = "\n".join(lines).replace("\n+ ", " ")
    assert "xclkbuf clki clk_p vdd_clkbuf 0 sg13g2_buf_1" in text
    assert "xcol7_xsa sae bl7 br7 q7 vdd_sa 0 mystram_sa" in text      # sae bl br q vdd vss
    assert "xcol7_xpre pre_n bl7 br7 vdd_pre mystram_pre" in text     # pre_n bl br vdd
    assert "xcol7_xwd wen wd7 bl7 br7 0 vdd_wd mystram_wd" in text    # wen d bl br vss vdd
    assert " vdda 0 mystram_array" in text
    assert (" sae vdd_count vdd_start vdd_load vdd_strobe vdd_flowcells 0 mystram_ctrl_energy" in text)
    assert nets["vdda"] == "vdda" and nets["pre"] == "vdd_pre"
    # every block moved off the shared vdd net
    assert not re.search(r" vdd (0 )?mystram_|VDD|vdd 0 sg13g2_buf_1", text)


def test_energy_deck_adds_every_group_into_the_read():
    deck = gen.pattern_deck("energy_nom")
    assert "let p_pre = -v(vdd_pre) * vvdd_pre#branch" in deck   # a source's current is negative
    assert ("let p_vdd = p_count + p_start + p_load + p_strobe + p_flowcells + p_clkbuf + p_dec + p_pre"
            " + p_sa + p_wd") in deck
    assert "let e_read_pj = e_read_vdd_pj + e_read_vdda_pj" in deck
    assert 'echo "e_vdda_fj = $&e_vdda_fj"' in deck and "* 1e15" in deck
    for g in ("count", "pre", "sa"):
        assert deck.index(f"let e_{g} = -1") < deck.index(f"meas tran e_{g} integ p_{g}")
    # the signed-off decks keep one supply
    for name in ("nom", "lv"):
        assert "vvdd_" not in gen.pattern_deck(name) and "mystram_ctrl_energy" not in gen.pattern_deck(name)
    assert "let p_vdd = -v(vdd) * vvdd#branch" in gen.pattern_deck("nom")


def test_energy_deck_reads_flip_every_bit_from_preset_rows():
    seq = gen.SEQUENCE_ENERGY
    assert [k for k, _, _ in seq] == ["w", "u", "r", "r", "r", "r", "w", "r"]
    assert [r for k, r, _ in seq if k == "r"] == [0, 1, 14, 15, 1]
    rows = dict(gen.PRESET_ENERGY)
    last = None
    for kind, row, word in seq:
        if kind == "w":
            rows[row] = word
        else:
            assert rows[row] == word
            if kind == "r":
                assert word ^ last == 0xFFFF
            last = word
    written = {0: C}
    states = gen.initial_states(set(written), written, gen.PRESET_ENERGY)
    assert all(states[(15, c)] == (NC >> c) & 1 for c in range(16))
    assert all(states[(14, c)] == (C >> c) & 1 for c in range(16))
    assert all(states[(0, c)] != (C >> c) & 1 for c in range(16))   # the write flips row 0


def test_clk_to_q_is_timed_from_the_clk_pin():
    deck = gen.pattern_deck("nom")
    assert "meas tran t_ck when v(clk_p)=$&vhalf rise=1 from=$&t_ck0 to=$&te" in deck
    assert "if t_q - t_ck gt t_clkq_max" in deck and " clk_p " in deck
    inside = deck[deck.index("if n_missing eq 0 and wl_wrong eq 0"):]
    assert inside.index('echo "t_clkq_ns') < inside.index("end")


def test_wrap_keeps_every_word_in_order_within_the_width():
    line = " ".join(f"net{i}" for i in range(60))
    out = gen.wrap(line, width=40)
    assert out[0].startswith("net0 ") and all(o.startswith("+ ") for o in out[1:])
    assert all(len(o) <= 40 + len("net59") for o in out)
    assert " ".join(o.lstrip("+ ") for o in out).split() == line.split()
    # a first word longer than the width stays on the first line, no empty line before it
    assert gen.wrap("x" * 50 + " a", width=40) == ["x" * 50, "+ a"]


def test_wordline_max_takes_the_highest_of_all_sixteen_rows():
    lines = gen.wordline_max()
    assert lines[0] == "let wl_max = v(wl0)" and len(lines) == gen.N_ROWS
    rows = [int(m) for ln in lines[1:] for m in re.findall(r"v\(wl(\d+)\)\)", ln)[:1]]
    assert rows == list(range(1, gen.N_ROWS))
    # the running maximum is (a + b + |a - b|) / 2, not the minimum (a + b - |a - b|) / 2
    assert all("+ abs(wl_max - v(wl" in ln for ln in lines[1:])


def test_flat_top_keeps_wire_capacitors_on_their_nets(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(
        ".subckt mystram_col a vdd\nxpre a vdd mystram_pre\ncw_a a 0 2f\n.ends\n"
        ".subckt mystram p1 VDD VSS\nxcol0 inner VDD mystram_col\nxctrl inner p1 VDD VSS mystram_ctrl\n"
        "cw_inner inner VSS 8.1f\n.ends\n")
    lines, cells = gen.flat_top(["n1", "vdd", "0"], gen.read_subckts(top))
    assert "cw_inner inner 0 8.1f" in lines
    assert "xcol0_cw_a inner 0 2f" in lines
    assert set(cells) == {"xcol0_xpre", "xctrl"}
    # the top with group supplies passes its capacitors through unchanged
    group_lines, _ = gen.macro_instance(groups=True)
    assert "cw_pre_n pre_n 0 15.0f" in group_lines
    top.write_text(".subckt mystram p1\nr1 p1 0 1k\n.ends\n")
    with pytest.raises(ValueError):
        gen.flat_top(["n1"], gen.read_subckts(top))


def test_the_top_level_nets_carry_their_floorplan_wire_loads():
    text = "\n".join(gen.macro_instance()[0])
    caps = {}
    for line in text.splitlines():
        if line.startswith("cw_"):
            words = line.split()
            assert words[2] == "0"
            caps[words[1]] = float(words[3].rstrip("f"))
    # the strobes cross 88 um at 1 um spacing (171 aF/um); wd[i] runs to the middle of column i
    # at the bitline's 190 aF/um; wlen and the clock 20 um isolated, ra 20 um as a bus
    for node in ("pre_n", "sae", "wen"):
        assert caps[node] == pytest.approx(88 * 0.171, rel=0.01)
    for i in range(16):
        assert caps[f"wd{i}"] == pytest.approx((i + 0.5) * 5.49 * 0.190, abs=0.01)
    assert caps["clki"] == caps["wlen"] == pytest.approx(20 * 0.092, rel=0.03)
    assert all(caps[f"ra{i}"] == pytest.approx(20 * 0.190, rel=0.01) for i in range(4))
    assert len(caps) == 25


def test_wiring_rows_give_every_column_its_own_code():
    writes = [(row, word) for kind, row, word in gen.SEQUENCE_WIRING if kind == "w"]
    reads = [(row, word) for kind, row, word in gen.SEQUENCE_WIRING if kind == "l"]
    assert [row for row, _ in writes] == [1, 2, 4, 8] and reads == writes
    codes = [sum(((word >> c) & 1) << n for n, (_, word) in enumerate(writes)) for c in range(16)]
    assert sorted(codes) == list(range(16))
    # each row has exactly one address line high
    assert all(bin(row).count("1") == 1 for row, _ in writes)


def test_wiring_deck_scores_64_bits_by_level_and_checks_every_wordline():
    deck = gen.pattern_deck("wiring")
    assert table(deck, "acc_kind") == [0, 0, 0, 0, 4, 4, 4, 4]
    assert table(deck, "acc_row") == [1, 2, 4, 8, 1, 2, 4, 8]
    assert "let wiring_bits_ok = wiring_bits_ok + 1" in deck
    assert 'echo "wiring_bits_ok = $&wiring_bits_ok"' in deck
    assert 'echo "wl_wrong = $&wl_wrong"' in deck
    # reads of kind 4 time no Q edge, and the wiring deck prints no pattern figure
    loop = deck[deck.index("foreach b "):]
    assert loop.index("if kind lt 4") < loop.index("meas tran t_q when")
    assert "bits_ok = $&bits_ok" not in deck and "e_read_pj" not in deck
    assert 'echo "bits_ok = $&bits_ok"' in gen.pattern_deck("nom")


def test_every_energy_measure_starts_from_a_sentinel():
    deck = gen.pattern_deck("nom")
    for name in ("e_vdd", "e_vdda", "q_pins"):
        assert deck.index(f"let {name} = -1") < deck.index(f"meas tran {name} integ")
    assert "if e_vdd le 0 or e_vdda eq -1 or q_pins eq -1" in deck


def test_retention_is_judged_against_a_reference_apart_from_vdda():
    for deck in (gen.standby_deck(), *(gen.hold_cycle_deck(o) for o in gen.HOLD_ORDERS)):
        assert "\nvref vref 0 {vdd}\n" in deck
        assert "let v_min = 0.2 * v(vref)[n_last]" in deck
        assert "v(vdda)[n_last]" not in deck


def test_low_voltage_deck_takes_vdda_apart_from_vdd():
    lv = gen.pattern_deck("lv")
    assert ".param vdda = {vlv}" in lv and "\nvvdda vdda 0 {vdda}\n" in lv and "\nvvdd vdd 0 {vlv}\n" in lv
    assert ".ic v(xarr.xr0.xc0.qb)={vdda}" in lv
    nom = gen.pattern_deck("nom")
    assert ".param vdda" not in nom and "\nvvdda vdda 0 {vdd}\n" in nom


def ramp_times(deck, source):
    line = next(l for l in deck.splitlines() if l.startswith(f"{source} "))
    points = re.findall(r"([\d.]+)n", line)
    return [float(t) for t in points]


def test_hold_exit_orders():
    together = gen.hold_cycle_deck("together")
    first = gen.hold_cycle_deck("vdd_first")
    late = gen.hold_cycle_deck("vdda_late")
    # down at 55.625 ns, 50 ns ramps, 200 ns hold: VDD back from 305.625 to 355.625 ns in all three
    for deck in (together, first, late):
        assert ramp_times(deck, "vvdd") == [55.625, 105.625, 305.625, 355.625]
    assert ramp_times(together, "vvdda") == [55.625, 105.625, 305.625, 355.625]
    assert ramp_times(first, "vvdda") == [55.625, 105.625, 355.625, 405.625]
    assert ramp_times(late, "vvdda") == [55.625, 105.625, 365.0, 415.0]
    # VDDA late: its ramp starts after RSTN rises and ends before the first read's inputs change
    rstn_hi = float(re.search(r"RSTN high at ([\d.]+) ns", late)[1])
    first_read = float(re.search(r"reads of rows 0 and 15 from ([\d.]+) ns", late)[1])
    assert rstn_hi < 365.0 and 415.0 + 2 * 2.5 <= first_read
    assert first_read - gen.SETUP * 2.5 > 415.0
    # VDD first: CLK restarts only once VDDA is back
    restart = float(re.search(r"CLK again from ([\d.]+) ns", first)[1])
    assert restart > 405.625
    with pytest.raises(ValueError):
        gen.hold_cycle_deck("vdda_first")


@pytest.mark.parametrize("order", list(gen.HOLD_ORDERS))
def test_hold_decks_take_the_nominal_decks_largest_step(order):
    deck = gen.hold_cycle_deck(order)
    tran = next(l for l in deck.splitlines() if l.startswith(".tran "))
    # tick/20 = 0.125 ns, not tick/2
    assert tran.split()[4] == "0.1250n"
