# ==============================================================================
# test_switches.py  Node-side switches found in both kinds of netlist
# ==============================================================================
import math

import pytest

from cirta import switches

SCHEMATIC = """\
.subckt bank node trim0 trimn0 vss
xt0  s0 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=3 mf=3
xn0  node trimn0 s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xm0  b0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends bank
.subckt filter_core n1 n3 trim0 trimn0 narrow vss
xb3  n3 trim0 trimn0 vss bank
xc1t s1 vss sky130_fd_pr__cap_mim_m3_1 w=24
+ l=24 m=91 mf=91
xs1  n1 narrow s1 vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28
.ends filter_core
"""

EXTRACTED = """\
.subckt filter_core n1 n3 trimn0 narrow vss
X4 xb3_s0 trimn0 n3 vss sky130_fd_pr__nfet_01v8 ad=0.58 w=2 l=0.15 nf=1
X9 xb3_s0 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 xb3_s0 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 xb3_s0 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 vss trim0 xb3_b0 vss sky130_fd_pr__nfet_01v8 ad=0.29 w=1 l=0.15 nf=1
X14 n3 xb3_b0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 n3 vss 1e-15
.ends
"""


def test_nested_banks_take_the_extracted_names():
    found = {(node, section) for _, node, section in switches.switches(switches.flatten(SCHEMATIC))}
    assert found == {("n3", "xb3_s0"), ("n1", "s1")}
    extracted = {(node, section) for _, node, section in switches.switches(switches.flatten(EXTRACTED))}
    assert extracted == {("n3", "xb3_s0")}


def test_a_section_keeps_its_own_units_only():
    devices = switches.flatten(EXTRACTED)
    assert len(switches.section_mims(devices, "xb3_s0")) == 3
    with pytest.raises(switches.SwitchError):
        switches.section_mims(devices, "xb3_s1")


def test_the_deck_drives_each_switch_from_its_node():
    body, names = switches.deck_lines(switches.flatten(EXTRACTED))
    assert names == [("n3:xb3_s0:x4", "vs0"), ("n3:xb3_b0:x12", "vs1")]
    assert "vs0 a0 0 dc {node_level} ac 1" in body
    assert "xs0 b0 gate a0 0 sky130_fd_pr__nfet_01v8 ad=0.58 w=2 l=0.15 nf=1" in body
    assert body.count("xc0_") == 3 and "vgate gate 0 {gate_level}" in body


def test_a_bottom_plate_switch_takes_its_units_to_ground():
    body, _ = switches.deck_lines(switches.flatten(EXTRACTED))
    assert "xs1 0 gate b1 0 sky130_fd_pr__nfet_01v8 ad=0.29 w=1 l=0.15 nf=1" in body
    assert "xc1_0 a1 b1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in body
    assert body.count("xc1_") == 1


def test_bottom_plate_units_on_two_nodes_fail():
    text = EXTRACTED.replace("Cw0 n3 vss 1e-15", "X13 n1 xb3_b0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10")
    with pytest.raises(switches.SwitchError):
        switches.deck_lines(switches.flatten(text))


@pytest.mark.parametrize("resistance, capacitance", [(60.0, 110e-12), (7000.0, 1e-12)])
def test_series_rc_from_its_admittance(resistance, capacitance):
    omega = 2 * math.pi * 1e6
    admittance = 1 / (resistance + 1 / (1j * omega * capacitance))
    found = switches.series_rc(admittance, 1e6)
    assert found == pytest.approx((resistance, capacitance), rel=1e-9)


def test_an_inductive_or_dead_switch_fails():
    with pytest.raises(switches.SwitchError):
        switches.series_rc(0j, 1e6)
    with pytest.raises(switches.SwitchError):
        switches.series_rc(1 / (10 + 1j), 1e6)


@pytest.mark.parametrize("text", [
    ".subckt other a\n.ends\n",
    ".subckt filter_core n1 vss\nX1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n",
    ".subckt filter_core n1 n2 vss\nX1 n1 narrow n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    ".subckt filter_core n1 vss\nX1 vss\n.ends\n",
])
def test_a_netlist_without_a_clear_switch_fails(text):
    with pytest.raises(switches.SwitchError):
        switches.switches(switches.flatten(text))


def test_every_bank_switch_with_its_outer_end():
    found = {(outer, inner, gate) for _, outer, inner, gate in switches.bank_switches(switches.flatten(SCHEMATIC))}
    assert found == {("n3", "xb3_s0", "trimn0"), ("n1", "s1", "narrow"), ("xb3_b0", "vss", "trim0")}
