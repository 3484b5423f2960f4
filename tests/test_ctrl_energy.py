"""Cases for scripts/ctrl_energy.py: the logic's cells on one supply pin per energy group."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_energy  # noqa: E402
from v2spice import NetlistError  # noqa: E402

KIT = """\
.subckt t_nand2 Y A B VDD VSS
XP1 Y A VDD VDD pch w=1u l=0.13u
XP2 Y B VDD VDD pch w=1u l=0.13u
XN1 Y A n1 VSS nch w=1u l=0.13u
XN2 n1 B VSS VSS nch w=1u l=0.13u
.ends
.subckt t_inv Y A VDD VSS
XP1 Y A VDD VDD pch w=1u l=0.13u
XN1 Y A VSS VSS nch w=1u l=0.13u
.ends
.subckt t_flop Q D VDD VSS
XP1 Q D VDD VDD pch w=1u l=0.13u
XN1 Q D VSS VSS nch w=1u l=0.13u
.ends
"""

TABLE = """\
# test table
^(clkbuf|hold)   flowcells
^j_\\d+_          count
^u_gate$         start
^g_ld_           load
"""


@pytest.fixture
def inputs(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    table = tmp_path / "groups.tsv"
    table.write_text(TABLE)
    text = (ROOT / "tests" / "cases" / "ctrl_energy_logic.spice").read_text()
    return text, ctrl_energy.read_kit(kit), table


def test_named_cells_take_their_pattern_and_unnamed_ones_their_loads(inputs):
    text, kit, table = inputs
    _, cells, _ = ctrl_energy.read_subckt(text, "logic")
    group = ctrl_energy.assign_groups(cells, kit, ctrl_energy.read_groups(table))
    assert group["xu_gate"] == "start" and group["xhold3"] == "flowcells"
    # x_13_ drives the flop of the count only; x_12_ drives the load latch directly and the count
    # through x_13_: the nearest load decides, whichever order the cells come in
    assert group["x_13_"] == "count"
    assert group["x_12_"] == "load"
    cells_reversed = list(reversed(cells))
    group_reversed = ctrl_energy.assign_groups(cells_reversed, kit, ctrl_energy.read_groups(table))
    assert group_reversed == group


def test_each_cell_goes_on_its_groups_supply_pin(inputs):
    text, kit, table = inputs
    out, counts = ctrl_energy.convert(text, kit, ctrl_energy.read_groups(table), "logic", source="case")
    assert ".subckt logic_energy clk a y q vdd_count vdd_start vdd_load vdd_strobe vdd_flowcells vss" in out
    assert "xu_gate g clk a vdd_start vss t_nand2" in out
    assert "xg_ld_0__u_l y n1 vdd_load vss t_flop" in out
    assert "xhold3 h q vdd_flowcells vss t_inv" in out
    assert "cw_g g vss 1.5f" in out and out.rstrip().endswith(".ends logic_energy")
    assert " vdd " not in out.replace(".subckt", "")
    assert counts == {"count": 2, "start": 1, "load": 2, "strobe": 0, "flowcells": 1}


def test_loads_of_two_groups_at_one_distance_take_the_first_of_groups(inputs):
    text, kit, table = inputs
    # x_13_ now drives the count's flop and the load latch directly
    text = text.replace("xg_ld_0__u_l y n1", "xg_ld_0__u_l y n2")
    for order in (1, -1):
        _, cells, _ = ctrl_energy.read_subckt(text, "logic")
        group = ctrl_energy.assign_groups(cells[::order], kit, ctrl_energy.read_groups(table))
        assert group["x_13_"] == "count" and group["x_12_"] == "count"


def test_a_cell_with_no_group_is_an_error(inputs):
    text, kit, table = inputs
    text = text.replace("xhold3 h q", "xspare h q")
    with pytest.raises(NetlistError, match="no group for xspare"):
        ctrl_energy.convert(text, kit, ctrl_energy.read_groups(table), "logic")


@pytest.mark.parametrize("bad", ["^u_ count extra\n", "^u_ nogroup\n", "^(u_ count\n", "# only a comment\n"])
def test_a_garbled_table_fails(tmp_path, bad):
    table = tmp_path / "groups.tsv"
    table.write_text(bad)
    with pytest.raises(NetlistError):
        ctrl_energy.read_groups(table)


def test_a_missing_or_garbled_netlist_fails(inputs, tmp_path):
    text, kit, table = inputs
    with pytest.raises(NetlistError, match="no .subckt other"):
        ctrl_energy.convert(text, kit, ctrl_energy.read_groups(table), "other")
    with pytest.raises(NetlistError, match="line not understood"):
        ctrl_energy.convert(text.replace("cw_g g vss 1.5f", "r1 g vss 1k"), kit,
                            ctrl_energy.read_groups(table), "logic")
    with pytest.raises(NetlistError, match="must end with vdd vss"):
        ctrl_energy.convert(text.replace("+ vdd vss", "+ vss vdd"), kit, ctrl_energy.read_groups(table), "logic")
    assert ctrl_energy.main([str(tmp_path / "none.spice"), "--kit", str(tmp_path / "kit.spice"),
                             "--groups", str(table), "--top", "logic", "-o", str(tmp_path / "o.spice")]) == 1
