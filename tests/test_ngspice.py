# ==============================================================================
# test_ngspice.py  Figures, kit cells and flop nodesets of testbenches
# ==============================================================================
import pytest

from cirta.ngspice import SimulationError, figures, flop_nodesets, inner_nets, kit_cells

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


FLAT_NETLIST = """\
.subckt block d clk out vdd vss
X0 xff0_s1 xff0_s0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends block
"""


def test_flop_nodesets_of_a_flat_extraction_take_the_schematic(tmp_path):
    netlist, schematic, library = tmp_path / "cells.spice", tmp_path / "block.spice", tmp_path / "kit.spice"
    netlist.write_text(FLAT_NETLIST)
    schematic.write_text(FLOP_NETLIST.split(".subckt block")[0].split("* flop")[0] + ".subckt block"
                         + FLOP_NETLIST.split(".subckt block")[1])
    library.write_text(FLOP_NETLIST.split(".subckt block")[0])
    lines = flop_nodesets(netlist, "block", "xdut.xb", {"q0": 0}, 1.8, card=".ic",
                          schematic=schematic, library=library).split("\n")
    assert ".ic v(xdut.xb.xff0_s1)=1.8" in lines and ".ic v(xdut.xb.xff0_s0)=0" in lines
    assert ".ic v(xdut.xb.q0)=0" in lines


def test_flop_nodesets_of_a_flat_extraction_need_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT_NETLIST)
    with pytest.raises(SimulationError, match="flat"):
        flop_nodesets(netlist, "block", "xdut.xb", {"q0": 1}, 1.8)


BLOCK = """\
.subckt blk a b vdd vss
X0 n1 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 vdd n1 N2 vdd sky130_fd_pr__pfet_01v8
+ w=2 l=0.15
Cw0 n2 b 1f
R1 b n3 1k
Xr n3 vss vss sky130_fd_pr__res_high_po_1p41 l=85
.ends
"""


def test_inner_nets_of_a_block(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(BLOCK)
    ports, inner = inner_nets(path, "blk")
    assert ports == ["a", "b", "vdd", "vss"]
    assert inner == ["n1", "n2", "n3"]


def test_inner_nets_refuse_an_unread_element(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(BLOCK.replace("R1 b n3 1k", "E1 b n3 a 0 2"))
    with pytest.raises(SimulationError, match="unread kind"):
        inner_nets(path, "blk")


def test_inner_nets_of_a_missing_block_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(BLOCK)
    with pytest.raises(SimulationError, match="no .subckt other"):
        inner_nets(path, "other")
