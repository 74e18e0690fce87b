# ==============================================================================
# test_merge_fingers.py  Merging of extracted fingers
# ==============================================================================
import pytest

from cirta.merge_fingers import NetlistError, main, merge, parse_transistor

NETLIST = """\
* cell, extracted by Magic
.subckt cell a b out vdd vss
X0 out a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=1 l=0.15
X1 vss a out vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4 as=0.2 ps=1 w=1 l=0.15
X2 out a vss vss sky130_fd_pr__nfet_01v8 ad=1.1k pd=5 as=0.1 ps=1 w=2 l=0.15 nf=2
X3 out a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=1 l=0.5
X4 out b vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=1 l=0.15
X5 out a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=1 l=0.15
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 out vss 1e-15
.ends cell
"""


def devices(text):
    return {parts[0]: parts for parts in (parse_transistor(line) for line in text.split("\n")) if parts}


def test_parallel_fingers_become_one_device_of_their_total_width():
    text, fingers, count = merge(NETLIST)
    assert (fingers, count) == (6, 4)
    merged = devices(text)["X0"]
    assert merged[1] == ["out", "a", "vss", "vss"]
    assert merged[3]["w"] == pytest.approx(4.0)
    assert merged[3]["nf"] == pytest.approx(4)
    assert "m" not in merged[3]


def test_a_finger_drawn_the_other_way_gives_its_areas_to_the_right_side():
    merged = devices(merge(NETLIST)[0])["X0"][3]
    # X1 has drain and source swapped, so its as counts as drain area
    assert merged["ad"] == pytest.approx(0.3 + 0.2 + 1100)
    assert merged["as"] == pytest.approx(0.5 + 0.7 + 0.1)
    assert merged["pd"] == pytest.approx(2 + 1 + 5)
    assert merged["ps"] == pytest.approx(3 + 4 + 1)


def test_other_length_gate_or_body_stays_apart():
    found = devices(merge(NETLIST)[0])
    assert found["X3"][3]["l"] == pytest.approx(0.5)
    assert found["X4"][1][1] == "b"
    assert found["X5"][1][3] == "vdd"


def test_other_lines_are_kept():
    text = merge(NETLIST)[0]
    assert "X6 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert "Cw0 out vss 1e-15" in text
    assert text.rstrip().endswith(".ends cell")


@pytest.mark.parametrize("broken", [
    NETLIST.replace("ps=1 w=1 l=0.15", "ps=1 w=1x l=0.15"),
    NETLIST.replace("ad=0.7 pd=4 as=0.2 ps=1 w=1 l=0.15", "ad=0.7 pd=4 as=0.2 ps=1 l=0.15"),
    NETLIST.replace("ps=1 w=1 l=0.15", "ps=1 w=1 l=0.15 m=2"),
    NETLIST.replace(".ends cell\n", ""),
    "* empty\n.subckt cell a\nR1 a 0 1k\n.ends cell\n",
])
def test_a_garbled_netlist_fails(broken):
    with pytest.raises(NetlistError):
        merge(broken)


def test_command_fails_on_a_missing_file(tmp_path):
    assert main([str(tmp_path / "missing.spice"), "-o", str(tmp_path / "out.spice")]) == 1


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    target = tmp_path / "cell.merged.spice"
    assert main([str(source), "-o", str(target)]) == 0
    assert "nf=4" in target.read_text()


def test_fingers_of_another_width_on_the_same_nets_fail():
    # the kit's models are binned by the width of one finger
    with pytest.raises(NetlistError, match="fingers of 2 um"):
        merge(NETLIST.replace("ad=0.7 pd=4 as=0.2 ps=1 w=1 l=0.15", "ad=0.7 pd=4 as=0.2 ps=1 w=2 l=0.15"))
