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


@pytest.mark.parametrize("mode", ["lv", "nom"])
def test_deck_times_each_bit_in_its_expected_direction(mode):
    deck = gen.pattern_deck(mode)
    edges = re.findall(r"meas tran t_q when v\(q(\d+)\)=\$&vhalf (rise|fall)=1", deck)
    assert len(edges) == 8 * 16
    for n, (row, word) in enumerate(scored()):
        for i in range(16):
            bit, edge = edges[16 * n + i]
            assert int(bit) == i
            assert edge == ("rise" if (word >> i) & 1 else "fall")


@pytest.mark.parametrize("mode,tick", [("lv", 25e-9), ("nom", 2.5e-9)])
def test_read_frames_are_eight_ticks_at_the_mode_rate(mode, tick):
    deck = gen.pattern_deck(mode)
    frames = re.findall(r"frame ([\d.]+)n to ([\d.]+)n", deck)
    assert len(frames) == 8
    for start, end in frames:
        assert float(end) - float(start) == pytest.approx(8 * tick * 1e9)
    first = gen.RESET_TICKS + 8 * 5  # the first scored read is the sixth access
    assert float(frames[0][0]) == pytest.approx((1 + first) * tick * 1e9)


def test_low_level_must_be_a_valid_zero_not_mid_rail():
    deck = gen.pattern_deck("nom")
    assert "if v_q ge 0 and v_q lt vlo" in deck
    assert "if v_q gt vhi" in deck
    assert "let vhi = 0.8 * vs" in deck and "let vlo = 0.2 * vs" in deck


def test_access_time_is_withheld_when_an_edge_is_missing():
    deck = gen.pattern_deck("nom")
    block = deck[deck.index("if n_missing eq 0"):]
    assert block.splitlines()[1].strip().startswith('echo "t_access_ns')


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
