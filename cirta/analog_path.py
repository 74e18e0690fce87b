# ==============================================================================
# analog_path.py  The analog path of the top level at a static code
# ==============================================================================
"""Bias, DAC core and filter core as in spice/cirta.spice, without the
register and the logic, with the top level's wire estimates between them,
and with the DAC code, the trim code and the mode lines as DC levels
through 1 kOhm each. The path carries no flop, so its operating point has
one solution, and every level is read back after the point is found.
"""

from cirta import ngspice

TRIM_BITS = 5
DAC_BITS  = ["b0", "b1", "b2", "b3", "m0", "m1", "m2", "m3"]

PATH = """\
* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd    vdd    0  {{vdd}}
vhost  host   0  {{vdd}}
iref   host   iref  dc 10u ac 1
vpd    pd_src 0  0
rpd    pd_src pd 1k
vfon   fon_src 0  {{vdd}}
rfon   fon_src filter_on 1k

* ------------------------------------------------------------------------------
* Code and trim inputs
* ------------------------------------------------------------------------------
{levels}
* ------------------------------------------------------------------------------
* Analog path as in the top level, without the register and the logic
* ------------------------------------------------------------------------------
xbias  iref pd ibias_dac ibias_amp vdd 0                              bias
xdac   b0 b1 b2 b3 m0 m1 m2 m3 pd filter_on ibias_dac vdac vdd 0      dac
xcore  vdac out out trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 narrow
+      ibias_amp pd filter_on wide_bias vdd 0 filter_core
* the top level's wire estimates between blocks, which are not drawn together
cwire_ibdac  ibias_dac  0  30f
cwire_ibamp  ibias_amp  0  30f
cload  out  0  5p
"""


def code_levels(code, trim, wide=False):
    """{net: 0 or 1} of the DAC code's eight inputs, the trim lines of both sections and the mode lines.

    The logic drives the three-quarter sections from trim in the narrow mode
    and opens them all in the wide mode, where it also raises the amplifier's
    bias.
    """
    if not 0 <= code < 256 or not 0 <= trim < 2 ** TRIM_BITS:
        raise ValueError(f"code {code} or trim code {trim} is out of range")
    wanted = {net: (code >> index) & 1 for index, net in enumerate(DAC_BITS)}
    wanted |= {f"trim{bit}": (trim >> bit) & 1 for bit in range(TRIM_BITS)}
    wanted |= {f"trimn{bit}": 0 if wide else (trim >> bit) & 1 for bit in range(TRIM_BITS)}
    return wanted | {"narrow": 0 if wide else 1, "wide_bias": 1 if wide else 0}


def netlist(code, trim, dac_inputs=None, wide=False):
    """The path's netlist, with supply levels left as the parameter vdd.

    Every input is a DC level through 1 kOhm, unless dac_inputs is given:
    then that text drives the DAC's eight inputs b0 to m3 and only the trim
    and mode lines are levels (code is not used).
    """
    wanted = code_levels(code, trim, wide)
    if dac_inputs is not None:
        wanted = {net: level for net, level in wanted.items() if net not in DAC_BITS}
    levels = "".join(f"v{net:<6} s_{net:<6} 0 {{vdd}}\n" if level else f"v{net:<6} s_{net:<6} 0 0\n"
                     for net, level in wanted.items())
    levels += "".join(f"r{net:<6} s_{net:<6} {net} 1k\n" for net in wanted)
    return PATH.format(levels=levels + (dac_inputs or ""))


def readback(suffix=""):
    """{figure: vector} of every decoder line and every level, to print after an operating point."""
    lines = {f"line_t{index}{suffix}": f"v(xdac.t{index})" for index in range(1, 16)}
    lines |= {f"line_{net}{suffix}": f"v({net})" for net in code_levels(0, 0)}
    return lines


def check_readback(found, code, trim, supply, suffix="", wide=False):
    """Raise unless the operating point holds the code, the trim code, the mode and the thermometer asked for.

    A wrong line is a valid operating point too, so every one is read.
    """
    names = readback(suffix)
    if missing := [name for name in names if name not in found]:
        raise ngspice.SimulationError(f"the run printed no {', '.join(missing)}")
    half = supply / 2
    held = {net: int(found[f"line_{net}{suffix}"] > half) for net in code_levels(0, 0)}
    held_code = sum(held[net] << index for index, net in enumerate(DAC_BITS))
    held_trim = sum(held[f"trim{bit}"] << bit for bit in range(TRIM_BITS))
    thermometer = sum(int(found[f"line_t{index}{suffix}"] > half) for index in range(1, 16))
    if (held_code, held_trim, thermometer) != (code, trim, code >> 4):
        raise ngspice.SimulationError(f"the operating point holds code {held_code}, trim {held_trim} and "
                                      f"{thermometer} segments, not {code}, {trim} and {code >> 4}")
    wanted = code_levels(code, trim, wide)
    if wrong := [net for net in wanted if held[net] != wanted[net]]:
        raise ngspice.SimulationError(f"the operating point holds {', '.join(wrong)} against the "
                                      f"{'wide' if wide else 'narrow'} mode")
