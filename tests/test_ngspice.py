# ==============================================================================
# test_ngspice.py  Raw files, figures and kit cells of command testbenches
# ==============================================================================
import pytest

from cirta.ngspice import SimulationError, figures, final_voltages, kit_cells

RAW = """Title: * test
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\txdut.x1.a_27_47#\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t0.0
\t1.0
\t0.5
\t-1e-3
 1\t1e-9
\t1.8
\t0.0
\t-2e-3
"""


def test_last_point_of_a_raw_file(tmp_path):
    path = tmp_path / "load.raw"
    path.write_text(RAW)
    assert final_voltages(path) == {"a": 1.8, "xdut.x1.a_27_47#": 0.0}


def test_cut_off_raw_file_fails(tmp_path):
    path = tmp_path / "load.raw"
    path.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(SimulationError):
        final_voltages(path)


def test_raw_file_without_values_fails(tmp_path):
    path = tmp_path / "load.raw"
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(SimulationError):
        final_voltages(path)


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
