import os
import pathlib

import pytest

from humbias import ctrl_netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW_NETLIST = ROOT / ctrl_netlist.DEFAULT_NETLIST
COMMITTED = ROOT / ctrl_netlist.DEFAULT_OUT
CASE = ROOT / "tests" / "cases" / "humbias_ctrl_final.v"


@pytest.fixture(scope="module")
def kit_spice():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = pathlib.Path(os.environ["PDK_ROOT"]) / ctrl_netlist.KIT_SPICE
    assert path.exists(), f"{path} is missing"
    return path


def test_committed_netlist_is_the_flows(kit_spice):
    assert FLOW_NETLIST.exists(), f"{FLOW_NETLIST} is missing: run make flow first"
    assert ctrl_netlist.write(FLOW_NETLIST, kit_spice) == COMMITTED.read_text(), \
        "spice/humbias_ctrl.spice differs from the flow's netlist: run make ctrl-netlist"


def test_supplies_kit_pin_order_and_physical_cells(kit_spice):
    lines = ctrl_netlist.write(CASE, kit_spice).splitlines()
    assert lines[1] == ".subckt humbias_ctrl VDD VSS EN RANGE TCOMP PD PD_B HI HI_B TC TC_B"
    assert "x_0_ EN VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_1" in lines
    assert "x_2_ EN RANGE VSS VSS VDD VDD HI_B sky130_fd_sc_hd__nand2_1" in lines
    assert "x_5_ EN TCOMP VSS VSS VDD VDD TC_B sky130_fd_sc_hd__nand2_1" in lines
    assert "x_4_ VSS VSS VDD VDD net1 open__4__LO sky130_fd_sc_hd__conb_1" in lines
    assert not any("tapvpwrvgnd" in line or "decap" in line for line in lines)
    assert lines[-1] == ".ends"


def test_unparsed_statement_fails(kit_spice, tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text(CASE.read_text().replace("endmodule", "assign PD = net1;\nendmodule"))
    with pytest.raises(ctrl_netlist.NetlistError, match="unparsed"):
        ctrl_netlist.write(netlist, kit_spice)
