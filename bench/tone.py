# ==============================================================================
# tone.py  Tone streamed through the whole circuit in either passband
# ==============================================================================
"""The tone in two runs: the analog path settles into the tone, then the
whole circuit takes over from its state. The narrow passband takes a 20 kHz
tone, and with --wide the 300 kHz passband takes an 80 kHz one, whose
record is a quarter as long because every time constant is.

The first run holds the bias, DAC core and filter core alone, with the
decoder's inputs driven as the register drives them. It has no flop, so it
needs neither the breakpoints nor the tight tolerance of the whole circuit,
and it runs until the filter's start-up has died away. The whole circuit
then starts awake in bypass, every node of the analog path at the first
run's last values and every flop of the register in the state that it
holds at that instant, and only the analysed period and a short lead are
simulated on it.

The calibration logic does not act in that period: its sequence has ended
and its own clock is gated off. It is therefore held as the levels of its
outputs at the end of the sequence, through 1 kOhm each, because its kit
cells were two thirds of the whole circuit's transistors and most of its
CPU time. TONE_LOGIC=transistors keeps it on transistors in its state
instead, for the check against a full record.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cirta import analog_path, ngspice  # noqa: E402
from cirta.measure import code_fundamental, harmonics, read_final_voltages, read_wrdata, thd_db  # noqa: E402
from cirta.search import KIT_CELLS, response_code, run_bench  # noqa: E402
from cirta.stimulus import CLOCK_HZ, bit_sources, tone_codes  # noqa: E402

PEDESTAL   = 170
TRIM_BITS  = 5
PERIOD     = 1 / CLOCK_HZ
REGISTER_S = 0.3e-9


class Mode:
    """Tone and record of one passband, in clock periods.

    The narrow filter's slowest modes decay with about 6.8 us, so at the
    hand-over, 52.25 us into the tone, its start-up has fallen by some 67 dB
    (7.7 time constants). The hand-over falls mid-period, between the
    register's edges, and 3.75 us before the analysed period, so that what
    the first run does not share with the whole circuit (the register's own
    edges) has died away. The wide filter's modes decay four times faster,
    so its hand-over comes after 8.1 of its time constants and its lead is
    1.25 us.
    """

    def __init__(self, wide):
        self.wide = wide
        self.tone_hz = 80e3 if wide else 20e3
        self.handover_s = (27.5 if wide else 104.5) * PERIOD
        self.start_s = (30 if wide else 112) * PERIOD
        self.period_s = 1 / self.tone_hz
        self.stop_s = self.start_s + self.period_s
        self.gain_name = f"gain_{self.tone_hz / 1e3:g}k_db"


# code bits on the DAC core's inputs, least significant first
DAC_INPUTS = ["b0", "b1", "b2", "b3", "m0", "m1", "m2", "m3"]
# nets of the first run that the whole circuit takes over: the analog blocks'
# nodes, and the nets between them with their names in the fixture or the IP
BLOCKS   = ("xbias.", "xdac.", "xcore.")
FIXTURE  = {"vdac": "vdac", "out": "out", "iref": "iref"}
INTERNAL = {"ibias_dac", "ibias_amp"}

FULL_LOGIC = os.environ.get("TONE_LOGIC", "levels") == "transistors"

# cal_sar at the end of its sequence in bypass: search over, ready, both
# enables on, its own clock gated off
LOGIC_DONE = {"wide_mode": 0, "state0": 0, "state1": 1, "phase0": 0, "phase1": 0, "phase2": 0,
              "bit_index0": 0, "bit_index1": 0, "bit_index2": 0,
              "trim_rep0": 0, "trim_rep1": 0, "trim_rep2": 0, "trim_rep3": 0, "trim_rep4": 0,
              "rep_reset": 1, "cmp_clk": 0, "rep_off": 1, "ready": 1, "amp_enable": 1, "dac_filter": 1,
              "sync_first": 1, "run_n": 1}

START = """\
* tone_start  analog path settled into the tone
.include "{header}"
.include "{netlist}"
{cells}
{path}
.option klu
.control
tran 100n {handover} {keep}
set filetype=ascii
write tone_start.raw
.endc
.end
"""

CIRCUIT = """\
* tone  {tone_khz:g} kHz tone streamed from codes through the whole circuit
.include "{header}"
.include "{netlist}"
{top}
.include "{root}/bench/fixture.spice"

* KLU for speed. Device bypass stays off and the truncation tolerance is
* tight, because the kit's flops took wrong states without them, even with
* the fixture's timestep aid.
.option klu trtol=1

* clock edges at 0.25 us and every period after, the hand-over mid-period
vclk   clk_src   0 pulse(0 {{vdd}} 0.25u 1n 1n 249n 500n)
vpd    pd_src    0 0

* Search bypassed, its code on the trim pins, the mode on its pin
{trim}
* Tone codes from the hand-over on
{codes}
* State at the hand-over
{state}
.control
save v(out) v(vdac) v(vdd) vdd#branch
tran 100n {stop} {record}
rusage all
let supply_power = -v(vdd) * i(vdd)
meas tran active_power avg supply_power from={start} to={stop}
let active_mw = active_power * 1e3
print active_mw
wrdata tone.txt v(out) v(vdac)
.endc
.end
"""


def trim_sources(code, level="{vdd}", node="trim_src", wide=False):
    """DC sources for the bypass, wide and trim pins of the fixture."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
    lines = [f"vbyp   byp_src   0 {level}", f"vwide  wide_src  0 {level if wide else 0}"]
    lines += [f"vtrim{bit} {node}{bit} 0 {level if code >> bit & 1 else 0}" for bit in range(TRIM_BITS - 1, -1, -1)]
    return "\n".join(lines) + "\n"


def analog_state(found):
    """.ic lines of the whole circuit from the first run's node voltages."""
    lines = []
    for node, value in sorted(found.items()):
        if node in FIXTURE:
            path = FIXTURE[node]
        elif node in INTERNAL or node.startswith(BLOCKS):
            path = f"xdut.{node}"
        else:
            continue
        lines.append(f".ic v({path})={value:.9g}")
    if not any(line.startswith(".ic v(xdut.xdac.") for line in lines):
        raise ngspice.SimulationError("the first run left no node of the DAC core")
    return lines


def flop_state(netlist, code, vdd, wide=False):
    """.ic lines of the register holding code and, on transistors, of the logic at the end of its sequence."""
    register = {name: code >> bit & 1 for bit, name in enumerate(DAC_INPUTS)}
    lines = ngspice.flop_nodesets(netlist, "dac_register", "xdut.xregister", register, vdd, card=".ic",
                                  schematic=ROOT / "spice/dac_register.spice", library=KIT_CELLS)
    if FULL_LOGIC:
        lines += ngspice.flop_nodesets(netlist, "cal_sar", "xdut.xsar", LOGIC_DONE | {"wide_mode": int(wide)}, vdd,
                                       card=".ic")
    return lines


# inputs of cal_sar, which the held levels leave to their drivers alone
LOGIC_INPUTS = {"clk", "pd", "cal_bypass", "wide", "cmp_fast", "vdd", "vss"} | {f"trim_in{bit}" for bit in range(5)}


def held_logic(netlist, trim, wide):
    """The top level with cal_sar replaced by the levels of its outputs at the end of its sequence.

    The levels are those of the bypass mode with trim on the pins: the code
    applied to the quarter sections, the three-quarter sections by the mode,
    the replica off and reset, ready and both enables high. Each output is
    taken through 1 kOhm to the IP's own vdd or vss. The ports are read from
    the logic's own netlist, and every output must have its level.
    """
    top = (ROOT / "spice/cirta.spice").read_text()
    if top.count("cal_sar\n") != 1:
        raise ngspice.SimulationError("the top level does not hold one cal_sar instance")
    end = top.index("cal_sar\n", top.index("\nxsar "))
    levels = {f"trim_filter{bit}": trim >> bit & 1 for bit in range(TRIM_BITS)}
    levels |= {f"trim_narrow{bit}": 0 if wide else trim >> bit & 1 for bit in range(TRIM_BITS)}
    levels |= {"narrow": 0 if wide else 1, "wide_bias": int(wide), "rep_reset": 1, "cmp_clk": 0, "rep_off": 1,
               "ready": 1, "amp_enable": 1, "dac_filter": 1}
    levels |= {f"trim_rep{bit}": 0 for bit in range(TRIM_BITS)}
    ports, _ = ngspice.inner_nets(netlist, "cal_sar")
    outputs = [port for port in ports if port not in LOGIC_INPUTS]
    if sorted(outputs) != sorted(levels) or not LOGIC_INPUTS <= set(ports):
        raise ngspice.SimulationError(f"cal_sar's ports {ports} are not the inputs and the held outputs")
    held = [f".subckt cal_sar_held {' '.join(ports)}"]
    held += [f"r{net} {net} {'vdd' if levels[net] else 'vss'} 1k" for net in outputs]
    held.append(".ends cal_sar_held")
    return top[:end] + "cal_sar_held\n" + top[end + len("cal_sar\n"):] + "\n".join(held) + "\n"


def main():
    mode = Mode(wide="--wide" in sys.argv[1:])
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    trim = response_code(folder, header, netlist)

    samples = int(round(mode.stop_s / PERIOD)) + 2
    codes = tone_codes(samples, mode.tone_hz)
    first = int(round(mode.handover_s / PERIOD - 0.5))

    # analog path into the tone, code n on the decoder from (n + 1) T
    # the decoder's inputs switch as the register's outputs do, through kit
    # buffers for the flops' output edges
    inputs = "".join(f"rdec{bit} dec_src{bit} dec_in{bit} 1k\n"
                     f"xdec{bit} dec_in{bit} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1\n"
                     for bit, name in enumerate(DAC_INPUTS))
    inputs += bit_sources(codes[:first + 1], first_code=int(codes[0]), node="dec_src", delay_s=PERIOD + REGISTER_S)
    deck = START.format(header=header, netlist=netlist, cells="",
                        path=analog_path.netlist(0, trim, inputs, wide=mode.wide),
                        handover=f"{mode.handover_s:.9g}", keep=f"{mode.handover_s - 0.2e-6:.9g}")
    deck = deck.replace(".control", ngspice.kit_cells(deck, netlist, KIT_CELLS) + ".control", 1)
    ngspice.run(deck, folder, "tone_start", minutes=10)
    state = analog_state(read_final_voltages(folder / "tone_start.raw"))
    state += flop_state(netlist, int(codes[first - 1]), vdd, mode.wide).strip().split("\n")
    if FULL_LOGIC:
        top = f'.include "{ROOT}/spice/cirta.spice"'
    else:
        (folder / "cirta_held.spice").write_text(held_logic(netlist, trim, mode.wide))
        top = f'.include "{folder / "cirta_held.spice"}"'

    # whole circuit from the hand-over, code n + first presented from n T
    deck = CIRCUIT.format(header=header, netlist=netlist, root=ROOT, top=top, tone_khz=mode.tone_hz / 1e3,
                          trim=trim_sources(trim, wide=mode.wide),
                          codes=bit_sources(codes[first:], first_code=int(codes[first]), delay_s=0.0),
                          state="\n".join(state), record=f"{mode.start_s - mode.handover_s - 1e-6:.6g}",
                          start=f"{mode.start_s - mode.handover_s:.6g}",
                          stop=f"{mode.stop_s - mode.handover_s:.6g}")
    fixture = (ROOT / "bench/fixture.spice").read_text()
    deck = deck.replace(".control", ngspice.kit_cells(fixture, netlist, KIT_CELLS) + ".control", 1)
    found = ngspice.figures(ngspice.run(deck, folder, "tone", minutes=30))
    if "active_mw" not in found:
        raise ngspice.SimulationError("the tone deck printed no active_mw")
    time, (out, vdac) = read_wrdata(folder / "tone.txt", 2)
    time = time + mode.handover_s

    # The source voltage of one LSB is the DC current of one unit times R1,
    # which the mean of v(vdac) gives, because no DC current flows into the
    # filter.
    output = harmonics(time, out, mode.tone_hz, mode.start_s, 1)
    node = harmonics(time, vdac, mode.tone_hz, mode.start_s, 1)
    window = (time >= mode.start_s) & (time <= mode.stop_s)
    begin = int(round(mode.start_s * CLOCK_HZ))
    period = codes[begin:begin + int(round(mode.period_s * CLOCK_HZ))].astype(float)
    lsb_source = float(np.mean(vdac[window])) / (PEDESTAL + float(np.mean(period)))
    code_amplitude = code_fundamental(period, mode.tone_hz, CLOCK_HZ)

    print(f"trim_code = {trim}")
    print(f"thd_db = {thd_db(output):.3f}")
    print(f"vdac_thd_db = {thd_db(node):.3f}")
    print(f"{mode.gain_name} = {20 * np.log10(output[0] / (code_amplitude * lsb_source)):.3f}")
    print(f"fundamental_mv = {output[0] * 1e3:.3f}")
    for order in range(2, len(output) + 1):
        print(f"h{order}_dbc = {20 * np.log10(output[order - 1] / output[0]):.2f}")
        print(f"vdac_h{order}_dbc = {20 * np.log10(node[order - 1] / node[0]):.2f}")
    print(f"period_drift_db = {20 * np.log10(abs(out[window][-1] - out[window][0]) / output[0] + 1e-12):.1f}")
    print(f"active_mw = {found['active_mw']:.4f}")
    print(f"logic_on_transistors = {int(FULL_LOGIC)}")


if __name__ == "__main__":
    run_bench("wide_tone" if "--wide" in sys.argv[1:] else "tone", main)
