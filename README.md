# Cirta

Cirta is a self-calibrating 8-bit current-steering transmit DAC with a
third-order Chebyshev reconstruction filter (75 kHz, 0.5 dB ripple) on SKY130.
It superimposes a low-rate management tone on a laser bias. Codes are
registered at 2 MHz into a segmented PMOS current DAC whose 20 kOhm
res_high_po load is also the first resistor of a single-amplifier lowpass
with capacitive impedance tapering (Moschytz, Trade-offs in Sensitivity,
Component Spread and Component Tolerance in Active Filter Design, section
11.6). The output swings 0.4 to 1.0 V into 5 pF. The IP powers down between
bursts and, at each wake-up, a successive-approximation search sets the
filter's capacitor banks from a replica RC before the first sample.

## 1 Block diagram

```
 code[7:0]    +-----+ n1  R2     n2   R3    n3   +---------+
 clk -------->| dac |--+--/\/\/--+--/\/\/--+---->|+  opamp |--+--> out (5 pF)
              +-----+  |         |         |  +->|-  x2    |  |
                 R1 (20k)  C1   C2 to out  C3 |  +---------+  |
                  |    |  bank    bank     bank  +-- Rg/Rf ----+
                 vss  vss                     |
                                              vss
 code, clk, pd ---> dac_register ---> b0..b3, m0..m3 ---> dac
 iref, pd ---> bias ---> dac, opamp
 clk, pd ---> cal_sar ---> trim[4:0] ---> the three banks
                      ---> trim_rep[4:0], rep_reset, cmp_clk, rep_off ---> replica ---> comparator ---> cmp_fast
```

## 2 Results

Every figure below comes from `signoff run` as CI runs it (`make test`) on
a clean clone of commit bb43c0b (`bash .ci/run` with an empty HOME, on 6 of the
machine's 8 cores, about 48 minutes) The filter core is drawn and its extracted netlist
(capacitance only) is what every testbench simulates, so figures of the
response, loop, noise, tone, wake and power testbenches come from the
extracted core with the other blocks on their schematics (kit transistors,
resistors and capacitors, kit standard cells for the logic, and estimated
wire loads). The DNL, register, offset and settle testbenches hold no
drawn block and come from the schematics. Rows of the specification are
listed first, then the project's own rows. The table gives the worst figure
over the corners that the row names, and the corner where it falls.

| Row | Limit | Figure | Where | Testbench | Status |
|---|---|---|---|---|---|
| gain_10k | 5.5 to 6.5 dB | 5.945 dB | tt | response | met |
| gain_75k | -1.5 to +1.0 dB | -0.562 dB (-0.476 at tt, -0.407 at ff_hot) | ss_cold | response | met |
| atten_300k | at least 32 dB | 38.93 dB | tt | response | met |
| gain_75k_spread | at most 0.25 dB sigma | 0.042 dB | tt, 30 samples | response | met |
| tone_thd | at most -40 dBc | -58.75 dBc (-58.90 at tt, -58.83 at ss_cold) | ff_hot | tone | met |
| wake_up | at most 70 us | 46.08 us (43.71 at tt, 35.87 at ff_hot) | ss_cold | wake | met |
| dnl | at most 0.6 LSB | 0.247 LSB | tt, 30 samples | dnl | met |
| monotonic | step at least 0 LSB | 0.783 LSB | tt, 30 samples | dnl | met |
| active_power | at most 1.1 mW | 0.580 mW | tt | power | met |
| powerdown_current | at most 2 uA | 0.252 uA (clock running) | ff_hot | power | met |
| loop_phase_margin | at least 60 deg | 68.9 deg (73.3 at tt, 77.3 at ss_cold) | ff_hot | loop | met |
| model_agreement | at most 0.3 dB | none | | model | not built, pending |
| sar_failures, sar_cases, sar_reset | 0, 32, 0 | none | | sarbench, sarreset | not built, pending |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_derate | 0, 0 ns, 0 ns, 5 % | none | | flow | not built, pending |
| output_noise (stretch) | at most 60 uVrms | 89.7 uVrms (86.5 at tt, 81.2 at ss_cold) | ff_hot | noise | missed |
| sfdr (stretch) | at least 50 dBc | none | | model | not built |
| comparator_offset (project) | within 3 mV | 1.259 mV (0.597 to 1.259) | ff_hot | offset | met |
| amp_dc_gain (project) | at least 60 dB | 65.1 dB (70.4 at tt, 72.6 at ss_cold) | ff_hot | loop | met |
| register_level_error (project) | at most 0.1 LSB | 0.084 LSB (0.071 to 0.084) | ff_hot | register | met |
| dac_bias_settle (project) | at most 10 us | 4.06 us (3.64 to 4.06) | ss_cold | settle | met |
| wake_trim_error (project) | at most 1 code | 0 codes | every corner | wake | met |

The figures below are printed by the same runs and carry no row of their
own.

| Figure | tt | ss_cold | ff_hot | Testbench |
|---|---|---|---|---|
| Trim code found by the replica search | 12 | 4 | 24 | response |
| Trim code found by the logic in the whole circuit | 12 | 4 | 24 | wake |
| Gain at 20 kHz of the streamed tone, from the code amplitude | 5.77 dB | 5.76 dB | 5.78 dB | tone |
| THD of v(vdac), the DAC node | -63.6 dBc | -63.6 dBc | -63.6 dBc | tone |
| Output spike after release, peak (time after release) | 0.454 V (0.25 us) | 0.507 V (0.31 us) | 0.409 V (0.20 us) | wake |
| Crossover of the amplifier loop | 4.88 MHz | 5.49 MHz | 4.55 MHz | loop |
| Output noise shares: ladder, Rf and Rg, amplifier, DAC, bias (uVrms) | 51.4, 18.0, 41.8, 25.1, 46.2 | 47.2, 16.6, 32.8, 23.5, 49.6 | 53.2, 18.7, 50.0, 24.7, 41.9 | noise |
| Largest INL over the 30 samples | 0.49 LSB | | | dnl |

The THD of every corner sits at the floor that the quantised -1 dBFS
codes give through an ideal filter (-59.6 dBc), and the DAC node is 4.7 dB
cleaner still. In the first build ff_hot read 12 dB worse than tt. A rerun
of that build at the code of the search there (24, against 12) read worse
still, so the code was not the cause: the amplifier's second harmonic was,
from its low DC gain at the bottom of its input range (doc/failures.rst,
5.13). The noise figures are estimates from .noise at code 128. The
stretch limit of 60 uVrms is out of reach as the core stands, because the
ladder, Rf and Rg and the amplifier alone give 69 uVrms at tt.

The drawn filter core is judged on its own by `signoff run
signoff/filter_core.toml` (kind analog) in the same CI run: SIGNOFF PASS,
with zero DRC errors in the kit's KLayout deck and Magic's full rules, an
LVS match, core_gain_10k of 5.945 to 5.948 dB at the three corners on the
extracted netlist, and the planted layout fault caught by LVS. The drawn
core is 647.5 x 1202 um. Its extraction puts 0.23 pF from n2 to ground,
within the budget of 0.5 pF, and 0.74 pF on n3 at code 12, over that
budget because the bottom plates of the off bank bits count there. The
fixed part of C3 is reduced by it and by the amplifier's 0.31 pF.

The plots below are drawn by `make plots` from the same run folders: the
filter's response at the three corners, the spectrum of the streamed tone
at tt, the output after release from power-down, and the drawn core.

![Filter response](doc/response.png)
![Tone spectrum](doc/tone.png)
![Wake-up](doc/wake.png)
![Drawn filter core](doc/filter_core.png)

Runs outside CI are recorded in doc/crossings.rst: each block's shortest
testbenches at the five crossings of the supply, temperature and passive
ranges (`make crossings`), the response over 30 mismatch samples at
ss_cold and ff_hot (`make mismatch`), and a sweep of the pd release instant
over one clock period (`make release-sweep`).

## 3 Tools and set-up

The project needs `signoff`, the sign-off command of this machine, which
judges every row of the specification over the corners and mismatch samples.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending. It also
needs ngspice, Yosys with read_slang, Magic, Netgen and KLayout, the sky130A
PDK under `$PDK_ROOT`, and Python with the packages pinned in
requirements.txt.

| Command | What it does |
|---|---|
| `make` | Synthesises the logic to kit cells, writes the testbench stimulus and runs the tone testbench at tt |
| `make layout` | Draws the filter core with layout/filter_core.tcl in Magic and writes build/layout/filter_core.gds |
| `make test` | What CI runs: pytest, `signoff run` on signoff/cirta.toml and on signoff/filter_core.toml, then the CPU table |
| `make crossings` | Outside CI: each block's shortest testbenches at the five crossings (signoff/crossings.toml) |
| `make mismatch` | Outside CI: the response testbench over 30 mismatch samples at ss_cold and ff_hot |
| `make release-sweep` | Outside CI: the wake testbench's search with pd released at ten instants of one clock period |
| `make plots` | The PNG plots of doc/ from the last sign-off run |

`bash .ci/run` installs what it needs into build/venv and runs `make test`
from a clean tree. `make offset` runs the comparator offset testbench at
ss_cold alone.

## 4 Ports

The top level `cirta` (spice/cirta.spice) has the ports below. It is not a
sign-off cell, and the whole-circuit testbenches include it.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for analog and logic |
| clk | input | 2 MHz sample and calibration clock, may run in power-down |
| pd | input | Power-down, active high, also the asynchronous reset of the logic |
| code7 to code0 | input | DAC code, registered on the rising clock edge |
| cal_bypass | input | High: the filter takes trim_in4 to trim_in0 and no search runs |
| trim_in4 to trim_in0 | input | Trim code for bypass mode |
| iref | input | 10 uA reference current, sourced into the pin by the host |
| out | output | Filter output, 0.4 to 1.0 V, 5 pF load |
| ready | output | Calibration done, code applied to the filter |
| trim4 to trim0 | output | Code applied to the filter |
| vdac | analog test | Node n1, for AC stimulus and DNL |

## 5 Design

### 5.1 DAC

The DAC is two cells. dac_register holds the 8-bit register of kit flops
(sky130_fd_sc_hd__dfxtp_1) behind the kit's latch-based clock gate, enabled
by the inverse of pd. dac, the analog core, holds a 4-to-15 thermometer
decoder of kit gates for the upper nibble, drivers for four binary bits,
the reference and the sources. Each unit is a 0.42/20 um PMOS finger of
58.8 nA under an lvt cascode, and a segment is one device of 16 fingers, so
the kit's area-scaled mismatch model gives each its own draw. A pedestal of
170 fingers adds 10 uA, and lvt steering pairs send every source to n1 or to
vss. The DAC's reference diode takes the 10 uA that the bias block sinks
from it. Source and cascode gates sit at one DC level, and the lvt
cascode's lower threshold leaves every source 0.5 to 0.75 V of Vsd over the
corners, so one current biases both. A resistor unit keeps steering kicks
on the cascode line off the source gates.

### 5.2 Filter core

The filter is the third-order single-amplifier lowpass of section 11.6 of
the chapter on sensitivity and component spread, with R1 = 20 kOhm (the
DAC's load), R2 = R3 = 40 kOhm and tapered capacitors C1 = 208.8 pF,
C2 = 54.7 pF (bottom plate on out) and C3 = 36.6 pF at the calibrated code.
Every resistor is built of one 20.0 kOhm unit of res_high_po_1p41
(l = 85.63 um). Each capacitor is a fixed MIM part plus a 5-bit binary MIM
bank switched by one code, so that C(code) = C x (0.72 + 0.0232 code). The
fixed parts are arrays of their bank's unit with one smaller trim unit, and
each is reduced by the stray on its node at code 12, as the extraction of
the drawn core gives it: the DAC's 0.18 pF and 2.4 pF of wire and bank
bottom plates on n1, 0.33 pF across C2, and 0.74 pF of stray and 0.31 pF of
amplifier input on n3.

The two-stage Miller amplifier has an lvt PMOS input pair (80/3) with its
bulk on vdd, whose reverse body bias keeps the pair saturated at the bottom
of the input range, a wide-swing cascoded lvt NMOS mirror load degenerated
by 2.8 kOhm, an NMOS common-source output under a 215 uA source, and
Rz = 4.9 kOhm with Cc = 3.5 pF. It draws 274 to 292 uA, Rf and Rg included.
Rf = Rg = 5 kOhm (four units each) set the gain of two.

The core is drawn by layout/filter_core.tcl from the kit's Magic device
generators, 647.5 x 1202 um. The amplifier sits at the bottom edge with the
resistor row beside it, and the three MIM arrays lie above, C3 nearest. The
matching is drawn as the table below gives it.

| Group | Arrangement |
|---|---|
| Input pair | common centroid A B B A of 2-finger chunks, with dummies |
| Mirror load and cascodes | A B B A of 8- and 16-finger chunks, with dummies |
| R1 to R3 | one row of equal units with dummies at both ends, beside Rf and Rg |
| Rf and Rg | F G G F F G G F in one row with a dummy at each end |
| C1, C2, C3 and their banks | equal units per capacitor, bank bits interleaved by column with the fixed part, a dummy ring, C2's bottom plates on out |
| Bank switches | beside their bank, gates on the trim lines |

The pair and the mirror are interleaved by chunk, not finger by finger, and
four outer places of half-filled MIM columns are left empty.

### 5.3 Calibration

The replica charges a MIM capacitor with its own 5-bit bank from vdd
through 16 resistor units (320 kOhm), for a time constant of 2.0 us at the
calibrated code. A 12:7 divider of the same unit gives the threshold of
12/19 vdd, about 1 - 1/e, and a MIM capacitor on the tap equal to the
replica capacitor keeps the comparator's kickback common mode. The fixed
replica capacitor is smaller by half a bank step and by the replica's own
parasitics, so the search rounds instead of truncating. The comparator is a
StrongARM latch with an NMOS pair, buffered into a NOR latch. cal_sar
(rtl/cal_sar.sv) runs the search, and Yosys maps it to 87 kit cells with 19
flops. The replica is not drawn yet.

### 5.4 Bias and power-down

An NMOS diode takes iref, and self-cascoded NMOS stacks with 32 x 16 um
lower devices sink 10 uA each from the DAC's and the amplifier's reference
diodes. The long lower devices keep the bias block's flicker noise, which
the DAC's gate line carries to n1, at a quarter of that of 8 x 4 um
devices. No block is self-biased, so no start-up circuit is needed. In
power-down the bias line stays up on iref, which comes from the host's own
supply, and switches open both sink outputs, so the DAC's current is within
0.3 % of its final value 3.6 to 4.1 us after release (settle testbench).
The DAC's and amplifier's gate lines are pulled to vdd, the replica's
headers open, and the register and logic clocks stop at their clock gates.
Only the two flops of the reset synchroniser see the running clock.

## 6 Calibration and wake-up

pd resets the logic asynchronously. Its release passes a two-flop
synchroniser on clk, and the search clock passes the kit's latch-based
clock gate, enabled by the synchronised release until ready is set. The
filter holds code 31 until the end, so every bank capacitor follows its node
from release, and the one update at the end can only open switches. The
sequence is given below in clock periods after pd falls.

| Step | Periods | Ends at |
|---|---|---|
| Release through the synchroniser | 2 | 1 us |
| Bias, replica and divider tap settle | 6 | 4 us |
| Five bits, each 1 reset, 4 charge and 1 compare | 30 | 19 us |
| Filter takes the code, ready rises | at the last edge | 19 us |

The comparator output cmp_fast is high when the replica is above the
threshold at the compare edge, so its RC is too small and the trial bit
stays set. With cal_bypass high, the filter takes trim_in once the bias
wait is over. A sweep of the release instant over one clock period at tt
ended with ready high and code 12 at all ten instants (doc/crossings.rst).

The output shows a spike after release, 0.41 to 0.51 V at its peak 0.2 to
0.3 us after release and gone within 1 us (wake testbench, section 2 and
the plot). The amplifier's output
source and its tail share one gate line, which comes down first, while the
cascode bias of the mirror load, fed by 2.5 uA, takes about 1 us to come
up. Until then the first stage cannot pull the output stage's gate up, so
nothing sinks the source's current. The spike ends about 18 us before ready
and 35 us before the output settles. Two small changes were tried and did
not remove it (doc/failures.rst, 5.10), so a user who needs a quiet output
at wake-up must hold the laser bias off until ready.

## 7 Verification

Every row of the specification is judged by `signoff run signoff/cirta.toml`
(kind models) at the corners tt, ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors
low), and with 30 fixed-seed mismatch samples at tt where a row asks for
them. The filter core takes its extracted netlist there. signoff/filter_core.toml
(kind analog) judges the drawn core's DRC (the kit's KLayout deck and
Magic's full rules), LVS, extraction and row core_gain_10k. The
testbenches are listed below. Whole-circuit testbenches include
spice/cirta.spice and bench/fixture.spice, which feeds clock and pins
through 1 kOhm and a kit clock buffer from a host supply of its own.

| Testbench | Circuit | Figures |
|---|---|---|
| response (bench/response.py) | trim search on the replica and comparator (bench/search.sp) with the testbench keeping the SAR's bookkeeping, then .ac of filter_core at the found code with an AC current into n1 | trim_code, gain_10k_db, gain_75k_rel_db, atten_300k_db |
| tone (bench/tone.py) | the response search, then cirta with that code on the trim pins, 20 kHz at -1 dBFS streamed from codes, one period analysed from 56 us | thd_db, vdac_thd_db, harmonics 2 to 5, gain_20k_db |
| wake (bench/wake.py) | the response search, then cirta released from power-down at code 128 with the logic running the search | settle_us, trim_code, trim_error_codes, spike_peak_v |
| dnl (bench/dnl.sp) | dac core into 20 kOhm of res_high_po, one operating point a code, each checked for convergence and its decoder lines read back | dnl_max_lsb, step_min_lsb, inl_max_lsb |
| register (bench/register.sp) | dac_register and dac, 7.5 us at 2 MHz through walking ones, 0, 255, 15 to 16 and 127 to 128, against operating points of the core | register_error_lsb |
| power (bench/power.sp) | cirta in power-down with clk running, then streaming the tone | pd_ua, active_mw |
| loop (bench/loop.sp) | filter_core with a Tian probe between outf and outs, at n3 levels of 0.15 and 0.65 V too | phase_margin_deg, amp_gain_min_db |
| noise (bench/noise.py) | the response search, then .noise of the DAC core at code 128, bias and filter core at the found code | out_noise_uvrms, each group's share |
| settle (bench/settle.sp) | bias and DAC core released from power-down | settle_us |
| offset (bench/offset.sp) | comparator with the replica and divider as sources, flip point by bisection of the compare instant | cmp_offset_mv |
| core (bench/core.sp) | the extracted core alone, a search of its own for the code nearest -0.41 dB at 75 kHz | gain_10k_db |

Gains are referred to the DAC's source voltage, v(n1) at 1 Hz, where no
current flows into the filter. The gain at 20 kHz of the tone testbench is
referred to the code amplitude times the source voltage of one LSB, which
the mean of v(vdac) gives, so it includes the DAC's zero-order hold. The
noise figure is an estimate from .noise at a static code, on the analog
path without the flops. The project adds rows of its own, listed in the
results: comparator_offset, wake_trim_error, amp_dc_gain,
register_level_error and dac_bias_settle.

Every deck that takes a comparator decision runs gear integration with
trtol = 1, because trapezoidal integration rings across the latch's
regeneration. The whole-circuit fixture and the register testbench place
breakpoints 1 to 4 ns after each clock edge and run trtol = 1, because
long timesteps across an edge left the kit's flops in wrong states
(doc/failures.rst, sections 4 and 5). Only the power testbench keeps
device bypass, whose wrong flop states move its figures by a few uA at
most.

Planted faults check that the sign-off catches a designer's slip: one Rg
unit wired to outs in the layout script (LVS of signoff/filter_core.toml)
and register bits 2 and 3 swapped (row register_level_error). The model
testbench, the SAR testbench and reset test in Icarus, the stock flow of
the logic, and the planted faults of the model and the logic are not built
yet. They stand in signoff/pending, which CI prints with the verdict.

## 8 CPU time

The table gives the CPU time of every simulation of the clean-clone CI run
of section 2, as each testbench prints it from its own ngspice processes,
with signoff's own work (netlists, extraction, checks) as other and the
drawn core's whole run as filter_core (`make cpu`). The machine was busy
with other runs on its remaining cores.

```
bench         runs   CPU min  longest min
dnl             30     11.35         0.52
filter_core      1      0.87         0.87
loop             3      0.16         0.06
noise            3      0.58         0.20
offset           3      1.05         0.38
other            1      1.64         1.64
power            2      9.59         4.85
register         3      0.77         0.28
response        33      6.12         0.23
settle           3      0.28         0.10
tone             3     53.46        19.01
wake             3     41.53        14.33
all             88    127.39
```

The run misses the budget of 100 CPU-minutes, and the tone and wake runs
the cap of 9 CPU-minutes a run, so the item stands in signoff/pending as
cpu-budget. Every other testbench fits: the DNL fell from 53 to 11
CPU-minutes with one operating point a code, and the response from 6.3
with a search apart from the core. The tone and wake run the whole circuit
with the extracted core, where the kit's flops need trtol = 1 and
breakpoints after each clock edge, and the filter needs about 56 us to
settle before its analysed period (doc/failures.rst, 5.12).

One whole run was pinned to 2 cores (`taskset -c 0,1 bash .ci/run` on a
clean clone of commit 03cfb64, with other runs on the remaining cores). Its
cirta run took 65 minutes of wall time and 131.8 CPU-minutes (tone 61.4,
wake 36.9, power 11.3, dnl 10.6, response 6.2, the rest 5.3). Its wake
testbench at tt still ended its record 62 us after release and failed its
settling check, which commit bb43c0b mends, so that run ended SIGNOFF FAIL
and did not reach the drawn core's run (under 1 CPU-minute in the run
above). On 2 cores the whole CI run therefore takes about 70 minutes,
within CI's 120.
