# ==============================================================================
# tone.py  20 kHz tone streamed through the whole circuit
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cirta import ngspice  # noqa: E402
from cirta.measure import code_fundamental, harmonics, read_wrdata, thd_db  # noqa: E402
from cirta.search import KIT_CELLS, response_code, run_bench  # noqa: E402
from cirta.stimulus import CLOCK_HZ, bit_sources, tone_codes  # noqa: E402

TONE_HZ    = 20e3
PEDESTAL   = 170
TRIM_BITS  = 5
RELEASE_S  = 0.13e-6
# The filter's slowest mode decays with about 6.8 us, so 55 us after release
# the start-up lies about 80 dB below the tone in each analysed harmonic.
START_S    = 56e-6
PERIOD_S   = 1 / TONE_HZ
STOP_S     = START_S + PERIOD_S

CIRCUIT = """\
* tone  20 kHz tone streamed from codes through the whole circuit
.include "{header}"
.include "{netlist}"
.include "{root}/spice/cirta.spice"
.include "{root}/bench/fixture.spice"

* KLU for speed. Device bypass stays off and the truncation tolerance is
* tight, because the kit's flops took wrong states without them, even with
* the fixture's timestep aid.
.option klu trtol=1

vclk   clk_src   0 pulse(0 {{vdd}} 0 1n 1n 249n 500n)

* pd resets the logic through the operating point and falls between edges
vpd    pd_src    0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)

* Search bypassed, its code on the trim pins
{trim}
* Tone codes
{codes}
.control
save v(out) v(vdac)
tran 100n {stop} {record}
wrdata tone.txt v(out) v(vdac)
.endc
.end
"""


def trim_sources(code, level="{vdd}"):
    """DC sources for the bypass and trim pins of the fixture."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
    lines = [f"vbyp   byp_src   0 {level}"]
    lines += [f"vtrim{bit} trim_src{bit} 0 {level if code >> bit & 1 else 0}" for bit in range(TRIM_BITS - 1, -1, -1)]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    trim = response_code(folder, header, netlist)

    samples = int(round(STOP_S * CLOCK_HZ)) + 2
    codes = tone_codes(samples, TONE_HZ)
    deck = CIRCUIT.format(header=header, netlist=netlist, root=ROOT, trim=trim_sources(trim),
                          codes=bit_sources(codes, first_code=int(codes[0])), release=f"{RELEASE_S:.6g}",
                          release_end=f"{RELEASE_S + 2e-9:.6g}", record=f"{START_S - 1e-6:.6g}", stop=f"{STOP_S:.6g}")
    fixture = (ROOT / "bench/fixture.spice").read_text()
    deck = deck.replace(".control", ngspice.kit_cells(fixture, netlist, KIT_CELLS) + ".control", 1)
    ngspice.run(deck, folder, "tone", minutes=30)
    time, (out, vdac) = read_wrdata(folder / "tone.txt", 2)

    # The source voltage of one LSB is the DC current of one unit times R1,
    # which the mean of v(vdac) gives, because no DC current flows into the
    # filter.
    output = harmonics(time, out, TONE_HZ, START_S, 1)
    node = harmonics(time, vdac, TONE_HZ, START_S, 1)
    window = (time >= START_S) & (time <= STOP_S)
    first = int(round(START_S * CLOCK_HZ))
    period = codes[first:first + int(round(PERIOD_S * CLOCK_HZ))].astype(float)
    lsb_source = float(np.mean(vdac[window])) / (PEDESTAL + float(np.mean(period)))
    code_amplitude = code_fundamental(period, TONE_HZ, CLOCK_HZ)

    print(f"trim_code = {trim}")
    print(f"thd_db = {thd_db(output):.3f}")
    print(f"vdac_thd_db = {thd_db(node):.3f}")
    print(f"gain_20k_db = {20 * np.log10(output[0] / (code_amplitude * lsb_source)):.3f}")
    print(f"fundamental_mv = {output[0] * 1e3:.3f}")
    for order in range(2, len(output) + 1):
        print(f"h{order}_dbc = {20 * np.log10(output[order - 1] / output[0]):.2f}")
        print(f"vdac_h{order}_dbc = {20 * np.log10(node[order - 1] / node[0]):.2f}")
    print(f"period_drift_db = {20 * np.log10(abs(out[window][-1] - out[window][0]) / output[0] + 1e-12):.1f}")


if __name__ == "__main__":
    run_bench("tone", main)
