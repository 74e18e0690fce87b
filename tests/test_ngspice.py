# ==============================================================================
# test_ngspice.py  Figures, kit cells and flop nodesets of testbenches
# ==============================================================================
import pytest

from cirta.ngspice import SimulationError, figures, flop_nodesets, kit_cells

def test_figures_take_plain_names_only():
    assert figures("trim_code = 12\nv(out) = 3\nx = -1.5e-3\nnoise = fast\n") == {"trim_code": 12.0, "x": -1.5e-3}


def test_kit_cells_adds_only_what_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    library = tmp_path / "kit.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB n\n.ends\n"
                       ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 X A VGND VNB n\n.ends\n")
    deck = "xa a 0 0 vdd vdd b sky130_fd_sc_hd__inv_1\nxb b 0 0 vdd vdd c sky130_fd_sc_hd__buf_2\n"
    added = kit_cells(deck, netlist, library)
    assert ".subckt sky130_fd_sc_hd__buf_2" in added and "inv_1" not in added


def test_kit_cell_missing_from_the_library_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    library = tmp_path / "kit.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(SimulationError, match="clkbuf_16"):
        kit_cells("xa a 0 0 vdd vdd b sky130_fd_sc_hd__clkbuf_16\n", netlist, library)


FLOP_NETLIST = """\
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 s0 CLK d0 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 s1 s0 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X9 s1 s0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X11 VPWR s1 Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X23 VGND s1 Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt block d clk out vdd vss
xff0 clk d vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xff1 clk q0 vss vss vdd vdd out sky130_fd_sc_hd__dfxtp_1
.ends
"""


def test_flop_nodesets_set_q_and_its_storage_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLOP_NETLIST)
    lines = flop_nodesets(netlist, "block", "xdut.xb", {"q0": 1, "out": 0}, 1.8).split("\n")
    assert ".nodeset v(xdut.xb.q0)=1.8" in lines
    assert ".nodeset v(xdut.xb.xff0.s1)=0" in lines and ".nodeset v(xdut.xb.xff0.s0)=1.8" in lines
    assert ".nodeset v(xdut.xb.xff1.s1)=1.8" in lines and ".nodeset v(xdut.xb.xff1.s0)=0" in lines
    assert not any("v(xdut.xb.out)" in line for line in lines)


def test_flop_nodesets_fail_on_an_unknown_net(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLOP_NETLIST)
    with pytest.raises(SimulationError, match="q7"):
        flop_nodesets(netlist, "block", "xdut.xb", {"q7": 1}, 1.8)
