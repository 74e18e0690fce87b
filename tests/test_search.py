# ==============================================================================
# test_search.py  Gain measures of the core fixture in both modes
# ==============================================================================
import pytest

from cirta import search


def test_each_mode_names_its_own_figures_and_source():
    assert search.GAIN_FIGURES == ["gain_10k_db", "gain_75k_rel_db", "atten_300k_db"]
    assert search.WIDE_FIGURES == ["wide_gain_40k_db", "wide_gain_300k_rel_db", "wide_atten_1200k_db"]
    assert "let gain_75k_rel_db = out_75k - out_10k" in search.CORE_GAINS
    assert "let wide_gain_40k_db = out_40k - wide_source_1" in search.WIDE_GAINS
    assert "meas ac out_1200k find out_db at=1.2e+06" in search.WIDE_GAINS


def test_the_wide_gains_open_every_section_before_their_run():
    text = search.WIDE_GAINS
    assert text.index("alter vfw  dc = $&vsup") < text.index("ac dec 50 1 3meg")
    assert all(f"alter vfn{bit} dc = 0" in text for bit in range(5))


@pytest.mark.parametrize("wide, levels", [(False, ("{vdd}", "0")), (True, ("0", "{vdd}"))])
def test_the_fixture_holds_the_mode(wide, levels):
    text = search.core_fixture(12, wide)
    assert f"vfn    fnarrow 0  dc {levels[0]}" in text and f"vfw    fwide   0  dc {levels[1]}" in text
    assert "vft2   ftrim2  0  dc {vdd}" in text
    assert f"vfn2   fnarrow2 0  dc {levels[0]}" in text and "vfn0   fnarrow0 0  dc 0" in text


def test_a_code_out_of_range_fails():
    with pytest.raises(ValueError):
        search.core_fixture(32)
