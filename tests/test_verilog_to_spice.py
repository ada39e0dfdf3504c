import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import verilog_to_spice as converter  # noqa: E402

NETLIST = (CASES / "flow_netlist.v").read_text()


@pytest.fixture(scope="module")
def kit():
    spice, verilog = converter.kit_paths()
    return converter.read_subcircuits(spice.read_text()), converter.read_outputs(verilog.read_text())


def convert(kit, text=NETLIST):
    return converter.convert(text, *kit)


def test_known_answer(kit):
    deck, count = convert(kit)
    lines = [line for line in deck.splitlines() if line and not line.startswith("*")]
    assert count == 4
    assert lines == [
        ".subckt sequencer_cells clk en bias_en ready vdd vss",
        "x_1_ vss vss vdd vdd _0_ _1__LO sky130_fd_sc_hd__conb_1",
        "xsync_0___DFF_PN0_ clk _0_ en vss vss vdd vdd sync_0_ sky130_fd_sc_hd__dfrtp_1",
        "xsync_1___DFF_PN0_ clk sync_0_ en vss vss vdd vdd bias_en_a sky130_fd_sc_hd__dfrtp_1",
        "x_2_ bias_en_a sync_0_ vss vss vdd vdd ready_a sky130_fd_sc_hd__and2_2",
        "xbias_en_driver bias_en_a vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2",
        "xready_driver ready_a vss vss vdd vdd ready sky130_fd_sc_hd__buf_2",
        ".ends sequencer_cells",
    ]


def test_port_order_from_kit(kit):
    subcircuits, outputs = kit
    assert subcircuits["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert outputs["sky130_fd_sc_hd__conb_1"] == {"HI", "LO"}


def test_unknown_cell_fails(kit):
    with pytest.raises(converter.NetlistError, match="nokit_and2_2 is not a kit cell"):
        convert(kit, NETLIST.replace("sky130_fd_sc_hd__and2_2", "nokit_and2_2"))


@pytest.mark.parametrize("garbled", [
    ("    .D(_0_),\n", "    .D(1'b1),\n"),
    ("  assign ready = done;", "  assign ready = ~done;"),
    ("  wire done;", "  wire [1:0] done;"),
    (".X(done));", ".X(done))"),
], ids=["constant", "expression", "bus", "semicolon"])
def test_unparsed_line_fails(kit, garbled):
    with pytest.raises(converter.NetlistError, match="line|bus"):
        convert(kit, NETLIST.replace(*garbled))


def test_open_input_fails(kit):
    with pytest.raises(converter.NetlistError, match="input B of sky130_fd_sc_hd__and2_2"):
        convert(kit, NETLIST.replace(", .B(\\sync[0] )", ""))


def test_unknown_pin_fails(kit):
    with pytest.raises(converter.NetlistError, match="has no pin Z"):
        convert(kit, NETLIST.replace(".X(done)", ".Z(done)"))


def test_missing_port_fails(kit):
    with pytest.raises(converter.NetlistError, match="not declared"):
        convert(kit, NETLIST.replace("  output ready;\n", ""))


def test_colliding_names_fail(kit):
    text = NETLIST.replace("wire done;", "wire done;\n  wire sync_0_ ;").replace(".Q(bias_en)", ".Q(sync_0_)")
    with pytest.raises(converter.NetlistError, match="both become sync_0_"):
        convert(kit, text)


def test_truncated_netlist_fails(kit):
    with pytest.raises(converter.NetlistError, match="endmodule"):
        convert(kit, NETLIST.replace("endmodule\n", ""))
