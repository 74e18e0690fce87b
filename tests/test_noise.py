# ==============================================================================
# test_noise.py  Group shares of a .noise printout
# ==============================================================================
import math
from pathlib import Path

import pytest

from cirta.noise import NoiseError, core_groups, device_totals, group_shares, integrated

PRINTOUT = (Path(__file__).parent / "cases/noise_printout.txt").read_text()
GROUPS   = [("ladder", r"\.xcore\.xr\d\."), ("feedback", r"\.xcore\.xrf\d\."),
            ("amplifier", r"\.xcore\.xamp\."), ("bias", r"\.xbias\.")]


def test_generators_are_not_devices():
    devices = device_totals(integrated(PRINTOUT))
    assert len(devices) == 4
    assert devices["m.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(4e-6)
    assert "r.xcore.xr1.x0.rbody_thermal" not in devices


def test_shares_of_a_known_printout():
    shares = group_shares(integrated(PRINTOUT), GROUPS)
    assert shares["ladder"] == pytest.approx(3e-6)
    assert shares["feedback"] == pytest.approx(1e-6)
    assert shares["amplifier"] == pytest.approx(4e-6)
    assert shares["bias"] == pytest.approx(2e-6)
    assert shares["other"] == 0
    assert math.sqrt(sum(value ** 2 for value in shares.values())) == pytest.approx(math.sqrt(30) * 1e-6)


def test_first_matching_group_takes_the_device():
    both = [("first", r"\.xcore\."), ("second", r"\.xamp\.")]
    shares = group_shares(integrated(PRINTOUT), both)
    assert shares["first"] == pytest.approx(math.sqrt(26) * 1e-6)
    assert shares["second"] == 0
    shares = group_shares(integrated(PRINTOUT), both[::-1])
    assert shares["second"] == pytest.approx(4e-6)
    assert shares["first"] == pytest.approx(math.sqrt(10) * 1e-6)


def test_unmatched_devices_fall_to_other():
    shares = group_shares(integrated(PRINTOUT), [("amplifier", r"\.xamp\.")])
    assert shares["other"] == pytest.approx(math.sqrt(14) * 1e-6)


def test_total_that_disagrees_fails():
    doubled = PRINTOUT.replace("onoise_total = 5.477226e-06", "onoise_total = 1.095445e-05")
    with pytest.raises(NoiseError, match="add up"):
        group_shares(integrated(doubled), GROUPS)


def test_missing_total_fails():
    with pytest.raises(NoiseError, match="no onoise_total"):
        integrated(PRINTOUT.replace("onoise_total =", "inoise_other ="))


def test_printout_without_devices_fails():
    with pytest.raises(NoiseError, match="no device entries"):
        group_shares(integrated("onoise_total = 1e-6\n"), GROUPS)


def test_garbled_entry_fails():
    with pytest.raises(NoiseError, match="negative"):
        integrated(PRINTOUT.replace("= 2.000000e-06", "= -2.000000e-06"))


EXTRACTED = """\
.subckt filter_core n1 outf outs trim0 trim1 trim2 trim3 trim4 ibias pd vdd vss
X0 n1 vss sky130_fd_pr__cap_mim_m3_1 l=28.29 w=28.29
X3 n1 net_507_295 vss sky130_fd_pr__res_high_po_1p41 l=85.63
X4 outs fb vss sky130_fd_pr__res_high_po_1p41 l=85.63
X5 xamp_deg3 vss vss sky130_fd_pr__res_high_po_1p41 l=11
X6 xb1_b0 trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
X7 outf xamp_d2
+ vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=20
.ends
"""


def test_extracted_core_devices_are_grouped_by_their_nets():
    groups = dict((pattern, group) for group, pattern in core_groups(EXTRACTED))
    assert groups[r"\.xcore\.x3\."] == "ladder" and groups[r"\.xcore\.x4\."] == "feedback"
    assert groups[r"\.xcore\.x5\."] == "amplifier" and groups[r"\.xcore\.x6\."] == "banks"
    assert groups[r"\.xcore\.x7\."] == "amplifier" and len(groups) == 5


def test_core_groups_need_the_block():
    with pytest.raises(NoiseError):
        core_groups(".subckt other a b\nX1 a b sky130_fd_pr__res_high_po_1p41 l=1\n.ends\n")
