# ==============================================================================
# levels.py  Output levels of the analog path at codes 0, 128 and 255
# ==============================================================================
"""Run the response search, then operating points of the analog path at
codes 0, 128 and 255 with the trim code found.

The design levels follow from the sources: 170 pedestal units and code units
of iref / 170 each into R1 of 20 kOhm, and the filter's DC gain of 2, so the
output is 0.4 V at code 0 and 1.0 V at code 255. The offset is the output at
code 0 against 0.4 V, and the gain error is the step from code 0 to 255
against 0.6 V. Both scale with iref times R1, so a host that sets that
product corrects both at once; the tracking error, the gain error less the
offset error as fractions, is what such a correction leaves, set by the
code units against the pedestal and by the amplifier's offset.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cirta import analog_path, ngspice  # noqa: E402
from cirta.search import KIT_CELLS, response_code, run_bench  # noqa: E402

CODES        = [0, 128, 255]
IREF_A       = 10e-6
PEDESTAL     = 170          # units of the pedestal, the reference's finger count
R1_OHM       = 20e3
FILTER_GAIN  = 2.0


def design_level(code):
    """Output at code from the design values."""
    return FILTER_GAIN * R1_OHM * IREF_A / PEDESTAL * (PEDESTAL + code)


DECK = """\
* levels  output of the analog path at codes {codes} and trim code {trim}
.include "{header}"
.include "{netlist}"
{cells}
{path}
* ------------------------------------------------------------------------------
* One operating point a code, the code sources changed between them
* ------------------------------------------------------------------------------
* The transient operating point is deselected, so a point that fails errors
* instead of leaving a stale level.
.control
optran 1 1 1 0 10u 0
{points}
.endc
.end
"""


def point(code, supply):
    """Control lines that set code, find its operating point and print its levels and read-back lines."""
    lines = [f"alter v{net} dc = {supply if level else 0}"
             for net, level in analog_path.code_levels(code, 0).items() if not net.startswith("trim")]
    lines.append("op")
    lines.append(f"let supply_code{code}_v = v(vdd)")
    lines.append(f"let out_code{code}_v = v(out)")
    lines.append(f"let vdac_code{code}_v = v(vdac)")
    readback = analog_path.readback(f"_code{code}")
    lines += [f"let {name} = {vector}" for name, vector in readback.items()]
    lines.append(f"print supply_code{code}_v out_code{code}_v vdac_code{code}_v")
    lines.append(f"print {' '.join(readback)}")
    return "\n".join(lines)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    trim = response_code(folder, header, netlist)

    cells = ngspice.kit_cells(Path(netlist).read_text(errors="replace"), netlist, KIT_CELLS)
    deck = DECK.format(codes=", ".join(map(str, CODES)), trim=trim, header=header, netlist=netlist, cells=cells,
                       path=analog_path.netlist(CODES[0], trim),
                       points="\n".join(point(code, supply) for code in CODES))
    found = ngspice.figures(ngspice.run(deck, folder, "levels"))

    needed = [f"{node}_code{code}_v" for code in CODES for node in ["supply", "out", "vdac"]]
    if missing := [name for name in needed if name not in found]:
        raise ngspice.SimulationError(f"the levels run printed no {', '.join(missing)}")
    for code in CODES:
        if abs(found[f"supply_code{code}_v"] - supply) > 1e-3:
            raise ngspice.SimulationError(f"the operating point at code {code} holds vdd at "
                                          f"{found[f'supply_code{code}_v']:.4f} V, not {supply} V")
        analog_path.check_readback(found, code, trim, supply, f"_code{code}")

    out = {code: found[f"out_code{code}_v"] for code in CODES}
    span = out[CODES[-1]] - out[CODES[0]]
    print(f"trim_code = {trim}")
    for code in CODES:
        print(f"out_code{code}_v = {out[code]:.5f}")
        print(f"vdac_code{code}_v = {found[f'vdac_code{code}_v']:.5f}")
    offset_pct = (out[0] / design_level(0) - 1) * 100
    gain_error_pct = (span / (design_level(255) - design_level(0)) - 1) * 100
    print(f"offset_mv = {(out[0] - design_level(0)) * 1e3:.2f}")
    print(f"offset_pct = {offset_pct:.3f}")
    print(f"gain_error_pct = {gain_error_pct:.3f}")
    print(f"tracking_error_pct = {gain_error_pct - offset_pct:.3f}")
    print(f"lsb_mv = {span / 255 * 1e3:.4f}")


if __name__ == "__main__":
    run_bench("levels", main)
