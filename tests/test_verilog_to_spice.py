# ==============================================================================
# test_verilog_to_spice.py  Gate netlist to SPICE conversion
# ==============================================================================
import os
from pathlib import Path

import pytest

from cirta.verilog_to_spice import NetlistError, convert, main, read_kit_ports, read_liberty_outputs

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"


def small(text=None):
    verilog = text if text is not None else (CASES / "small_gates.v").read_text()
    return convert(verilog, read_kit_ports((CASES / "testkit.spice").read_text()),
                   read_liberty_outputs((CASES / "testkit.lib").read_text()))


def instance_lines(spice):
    return {line.split()[0]: line.split()[1:] for line in spice.split("\n") if line.startswith("x")}


# ------------------------------------------------------------------------------
# Known small netlist
# ------------------------------------------------------------------------------
def test_small_netlist_is_written_exactly():
    spice = small()
    assert ".subckt small_gates a b clk rst_n y q1 q0 vdd vss" in spice
    lines = instance_lines(spice)
    assert lines["x1"] == ["a", "b", "vss", "vss", "vdd", "vdd", "y", "testkit__nand2_1"]
    assert lines["xflop_0"] == ["clk", "y", "rst_n", "vss", "vss", "vdd", "vdd", "q0", "open_flop_0_Q_N", "testkit__dfrtp_1"]
    assert lines["xflop_1"][1] == "q0" and lines["xflop_1"][7] == "q1"
    assert spice.rstrip().endswith(".ends")


def test_bus_order_follows_the_declaration():
    text = (CASES / "small_gates.v").read_text().replace("output [1:0] q;", "output [0:1] q;")
    assert ".subckt small_gates a b clk rst_n y q0 q1 vdd vss" in small(text)


# ------------------------------------------------------------------------------
# Reordered ports
# ------------------------------------------------------------------------------
def test_pins_follow_the_kit_order_not_the_verilog_order():
    verilog = """module flop(clk, d, rn, q);
      input clk; input d; input rn; output q;
      sky130_fd_sc_hd__dfrtp_1 u (.Q(q), .RESET_B(rn), .D(d), .CLK(clk));
    endmodule"""
    spice = convert(verilog, read_kit_ports((KIT / "spice/sky130_fd_sc_hd.spice").read_text()),
                    {"sky130_fd_sc_hd__dfrtp_1": {"Q"}})
    assert instance_lines(spice)["xu"] == ["clk", "d", "rn", "vss", "vss", "vdd", "vdd", "q", "sky130_fd_sc_hd__dfrtp_1"]


def test_swapped_inputs_stay_on_their_pins():
    text = (CASES / "small_gates.v").read_text().replace(".B(b),\n    .A(a)", ".B(a),\n    .A(b)")
    assert instance_lines(small(text))["x1"][:2] == ["b", "a"]


# ------------------------------------------------------------------------------
# What must fail
# ------------------------------------------------------------------------------
def test_missing_cell_fails():
    text = (CASES / "small_gates.v").read_text().replace("testkit__nand2_1", "nokit__nand2_1")
    with pytest.raises(NetlistError, match="nokit__nand2_1"):
        small(text)


def test_unknown_pin_fails():
    text = (CASES / "small_gates.v").read_text().replace(".B(b)", ".C(b)")
    with pytest.raises(NetlistError, match="does not have"):
        small(text)


def test_open_input_fails():
    text = (CASES / "small_gates.v").read_text().replace(".B(b),\n", "")
    with pytest.raises(NetlistError, match="open"):
        small(text)


def test_constant_on_a_pin_fails():
    text = (CASES / "small_gates.v").read_text().replace(".B(b)", ".B(1'b1)")
    with pytest.raises(NetlistError, match="constant"):
        small(text)


def test_garbled_statement_fails():
    text = (CASES / "small_gates.v").read_text().replace("wire _0_;", "wire _0_ +;\n  frobnicate;")
    with pytest.raises(NetlistError):
        small(text)


def test_empty_kit_fails():
    with pytest.raises(NetlistError):
        read_kit_ports("* nothing here\n")


def test_command_line_fails_on_a_missing_file(tmp_path):
    status = main([str(tmp_path / "absent.v"), "--kit", str(CASES / "testkit.spice"),
                   "--liberty", str(CASES / "testkit.lib"), "-o", str(tmp_path / "out.spice")])
    assert status != 0 and not (tmp_path / "out.spice").exists()
