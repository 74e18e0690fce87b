# ==============================================================================
# test_stimulus.py  Code streams of the whole-circuit testbenches
# ==============================================================================
import re

import numpy as np
import pytest

from cirta.stimulus import bit_sources, static_sources, tone_codes


def test_tone_codes_reach_minus_one_dbfs():
    codes = tone_codes(100)
    assert codes.max() == round(127.5 + 127.5 * 10 ** (-1 / 20))
    assert codes.min() == round(127.5 - 127.5 * 10 ** (-1 / 20))
    assert codes[0] == 128 and codes[25] > codes[75]


def test_bits_change_half_a_period_after_the_edge():
    text = bit_sources(np.array([128, 129, 129, 128]), first_code=128)
    bit0 = re.search(r"(?m)^vcode_src0 code_src0 0 pwl\((.*)\)$", text)[1].split()
    times = [float(word) for word in bit0[0::2]]
    assert times[1:3] == pytest.approx([1.5 * 500e-9, 1.5 * 500e-9 + 2e-9], rel=1e-6)
    assert bit0[3] == "0" and bit0[5] == "{vdd}" and bit0[-1] == "0"


def test_every_bit_has_its_source():
    text = bit_sources(tone_codes(10))
    assert sorted(int(bit) for bit in re.findall(r"(?m)^vcode_src(\d) ", text)) == list(range(8))


def test_static_sources_set_code_trim_and_bypass():
    text = static_sources(128, 12, bypass=True)
    assert "vcode7 code_src7 0 {vdd}" in text and "vcode0 code_src0 0 0" in text
    assert "vtrim3 trim_src3 0 {vdd}" in text and "vtrim2 trim_src2 0 {vdd}" in text
    assert "vtrim0 trim_src0 0 0" in text and "vbyp   byp_src   0 {vdd}" in text
    assert "vbyp   byp_src   0 0" in static_sources(1, 0, bypass=False)


def test_static_sources_hold_the_mode():
    assert "vwide  wide_src  0 0" in static_sources(128, 12, bypass=False)
    assert "vwide  wide_src  0 {vdd}" in static_sources(128, 12, bypass=False, wide=True)
