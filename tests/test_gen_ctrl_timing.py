"""Cases for benches/gen_ctrl_timing.py: the input windows and the strobe ticks the decks expect."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_ctrl_timing", ROOT / "benches" / "gen_ctrl_timing.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)

TICK = 2.5e-9


def level_at(steps, t):
    value = steps[0][1]
    for when, level in steps[1:]:
        if when <= t:
            value = level
    return value


def test_strobe_tick_is_one_plus_the_code_plus_one_capped_at_five():
    assert [gen.strobe_tick(c) for c in range(8)] == [2, 3, 4, 5, 6, 6, 6, 6]
    for code in range(8):
        assert gen.strobe_tick(gen.other_code(code)) != gen.strobe_tick(code)


@pytest.mark.parametrize("mode", [0, 1])
def test_inputs_hold_their_value_only_inside_the_window(mode):
    steps = gen.input_steps(mode, TICK)
    for access, k in zip(gen.ACCESSES, gen.access_edges()):
        t0 = gen.edge_time(k, TICK)
        inside = gen.levels(access, mode, True)
        outside = gen.levels(access, mode, False)
        for pin in gen.INPUTS:
            assert level_at(steps[pin], t0 - 0.39 * TICK) == inside[pin]
            assert level_at(steps[pin], t0 + 0.17 * TICK) == inside[pin]
            assert level_at(steps[pin], t0 + 0.25 * TICK) == outside[pin]
        # every pin changes at both ends of its window, and the selected code with them
        for pin in gen.INPUTS:
            if not pin.startswith("SD"):
                assert level_at(steps[pin], t0 - 0.41 * TICK) != inside[pin]
        pins = "SDL" if mode else "SDN"
        code = lambda t: sum(level_at(steps[f"{pins}{i}"], t) << i for i in range(3))
        assert code(t0 - 0.39 * TICK) == access[3]
        assert code(t0 - 0.41 * TICK) != access[3] and code(t0 + 0.25 * TICK) != access[3]


@pytest.mark.parametrize("mode", [0, 1])
def test_outside_the_window_every_input_would_give_another_access(mode):
    for access in gen.ACCESSES:
        inside = gen.levels(access, mode, True)
        outside = gen.levels(access, mode, False)
        assert inside["CS"] == 1 and outside["CS"] == 0
        for pin in ["WE", "MODE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]:
            assert inside[pin] != outside[pin]
        code = lambda lv, pins: sum(lv[f"{pins}{i}"] << i for i in range(3))
        own = "SDL" if mode else "SDN"
        assert code(inside, own) == access[3]
        # the selected code is wrong if MODE, SDN or SDL is taken outside the window
        for taken_mode, pins_from in ((outside["MODE"], outside), (inside["MODE"], outside)):
            pins = "SDL" if taken_mode else "SDN"
            assert gen.strobe_tick(code(pins_from, pins)) != gen.strobe_tick(access[3])


def test_expected_edges_of_a_write_and_a_read():
    ex = gen.expected_edges()
    k = gen.access_edges()
    assert [a[0] for a in gen.ACCESSES] == ["w", "w", "r", "w", "w", "r"]
    assert ex["wen", "rise"] == [k[i] + 1 for i in (0, 1, 3, 4)]
    assert ex["wen", "fall"] == [k[i] + 5 for i in (0, 1, 3, 4)]
    assert ex["sae", "rise"] == [k[2] + 3, k[5] + 4] and ex["sae", "fall"] == [k[2] + 7, k[5] + 7]
    assert ex["wlen", "fall"] == [k[0] + 5, k[1] + 5, k[2] + 3, k[3] + 5, k[4] + 5, k[5] + 4]
    assert ex["pre_n", "rise"] == k and ex["pre_n", "fall"] == [x + 7 for x in k]
    # back to back, and the second write of each pair flips every data bit
    assert all(b - a == 8 for a, b in zip(k, k[1:]))
    assert gen.ACCESSES[0][2] ^ gen.ACCESSES[1][2] == 0xFFFF and gen.ACCESSES[3][2] ^ gen.ACCESSES[4][2] == 0xFFFF


def test_clock_duty_is_35_then_65_percent():
    steps = gen.clock_steps(TICK, 40)
    k3 = gen.access_edges()[gen.SECOND_DUTY]
    highs = [(steps[i][0], steps[i + 1][0]) for i in range(1, len(steps) - 1, 2)]
    assert highs[0][1] - highs[0][0] == pytest.approx(0.35 * TICK)
    assert highs[k3 - 1][1] - highs[k3 - 1][0] == pytest.approx(0.35 * TICK)
    assert highs[k3][1] - highs[k3][0] == pytest.approx(0.65 * TICK)
    assert highs[k3][0] == pytest.approx(gen.edge_time(k3, TICK))


def test_pwl_drives_the_complement_through_the_inverting_driver():
    text = gen.pwl([(0.0, 0), (1e-9, 1), (3e-9, 0)], "vdd", 0.1e-9)
    assert text == "pwl(0.0000n {vdd} 0.9500n {vdd} 1.0500n 0 2.9500n 0 3.0500n {vdd})"


def test_decks_measure_from_the_clk_pin_and_count_missing_edges():
    for name in gen.MODES:
        deck = gen.deck(name)
        supply = gen.MODES[name]["supply"]
        assert f"vdut vdd 0 {{{supply}}}" in deck
        assert "xclkbuf clk clk_p vdd 0 sg13g2_buf_1" in deck
        assert "let strobe_errors = strobe_errors + (x le 0) + (x ge 1)" in deck
        assert deck.count("let t = -1") == sum(len(v) for v in gen.expected_edges().values())
        assert "meas tran tc when v(clk_p)=$&vh rise=" in deck
        assert 'echo "hold_tick = $&hold_tick"' in deck


def test_check_mode_flags_a_stale_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(gen, "HERE", tmp_path)
    assert gen.main(["--check"]) == 1
    assert gen.main([]) == 0
    assert gen.main(["--check"]) == 0
    (tmp_path / "ctrl_timing_lv.sp").write_text("stale\n")
    assert gen.main(["--check"]) == 1
