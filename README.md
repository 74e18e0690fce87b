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
 iref, pd ---> bias ---> dac, opamp
 clk, pd ---> cal_sar ---> trim[4:0] ---> the three banks
                      ---> trim_rep[4:0], rep_reset, cmp_clk, rep_off ---> replica ---> comparator ---> cmp_fast
```

## 2 Results

Every figure below comes from `signoff run signoff/cirta.toml`, as CI runs
it (`make test`), on the schematics: transistors of the kit, its resistors
and capacitors, kit standard cells for the logic (synthesised by Yosys),
and estimated wire loads. Nothing is drawn or extracted yet. Rows of the
specification are listed first, then the project's own rows and the
figures that cover the review's findings. The table gives the worst figure
over the corners that the row names, and the corner where it falls.

| Row | Limit | Figure | Where | Testbench | Status |
|---|---|---|---|---|---|
| gain_10k | 5.5 to 6.5 dB | 5.939 dB | tt | response | met |
| gain_75k | -1.5 to +1.0 dB | -0.583 dB (-0.472 at tt, -0.489 at ss_cold) | ff_hot | response | met |
| atten_300k | at least 32 dB | 38.93 dB | tt | response | met |
| gain_75k_spread | at most 0.25 dB sigma | 0.047 dB | tt, 30 samples | response | met |
| tone_thd | at most -40 dBc | -48.49 dBc (-60.23 at tt, -54.78 at ss_cold) | ff_hot | tone | met |
| wake_up | at most 70 us | 41.77 us (39.55 at tt, 36.83 at ff_hot) | ss_cold | wake | met |
| dnl | at most 0.6 LSB | 0.201 LSB | tt, 30 samples | dnl | met |
| monotonic | step at least 0 LSB | 0.817 LSB | tt, 30 samples | dnl | met |
| active_power | at most 1.1 mW | 0.553 mW | tt | power | met |
| powerdown_current | at most 2 uA | 0.252 uA (clock running) | ff_hot | power | met |
| loop_phase_margin | at least 60 deg | 69.7 deg (74.0 at tt, 77.9 at ss_cold) | ff_hot | loop | met |
| model_agreement | at most 0.3 dB | none | | model | not built, pending |
| sar_failures, sar_cases, sar_reset | 0, 32, 0 | none | | sarbench, sarreset | not built, pending |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_derate | 0, 0 ns, 0 ns, 5 % | none | | flow | not built, pending |
| output_noise (stretch) | at most 60 uVrms | none | | noise | testbench fails, pending |
| sfdr (stretch) | at least 50 dBc | none | | model | not built |
| comparator_offset (project) | within 3 mV | 1.318 mV (0.897 at tt, 0.636 at ss_cold) | ff_hot | offset | met |
| wake_trim_error (project) | at most 1 code | 0 codes | every corner | wake | met |

The figures below are printed by the same runs and carry no row of their
own.

| Figure | tt | ss_cold | ff_hot | Testbench |
|---|---|---|---|---|
| Trim code found by the replica search | 12 | 4 | 24 | response |
| Code that the RC factor of one resistor and one MIM unit predicts (RC of 36.36, 44.78 and 28.55 ns) | 12 | 4 | 24 | unit RC deck run in design, not kept |
| Trim code found by the logic in the whole circuit | 12 | 4 | 24 | wake |
| Gain at 20 kHz of the streamed tone, from the code amplitude | 5.77 dB | 5.67 dB | 5.83 dB | tone |
| Crossover of the amplifier loop | 5.79 MHz | 7.06 MHz | 5.18 MHz | loop |
| Largest INL over the 30 samples | 0.30 LSB | | | dnl |

The systematic offset of the comparator with the replica and divider as its
sources is 0.636 mV at ss_cold (offset testbench in the same run, which
covers review finding S3, and `make offset` runs it alone), within its
budget of 3 mV. Its random offset was 2.99 mV sigma
at tt and 2.43 mV at ss_cold in 30 samples of the offset testbench during
the block's design, against 5 mV. The plots below are drawn by
`make plots` from the same run folders: the filter's response at the three
corners, the spectrum of the streamed tone at tt, and the output after
release from power-down.

![Filter response](doc/response.png)
![Tone spectrum](doc/tone.png)
![Wake-up](doc/wake.png)

## 3 Tools and set-up

The project needs `signoff`, the sign-off command of this machine, which
judges every row of the specification over the corners and mismatch samples.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending. It also
needs ngspice, Yosys with read_slang, the sky130A PDK under `$PDK_ROOT`, and
Python with the packages pinned in requirements.txt.

| Command | What it does |
|---|---|
| `make` | Synthesises the logic to kit cells, writes the testbench stimulus and runs the tone testbench at tt |
| `make test` | What CI runs: pytest, then `signoff run signoff/cirta.toml` whole, then the CPU table of that run |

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

The 8-bit register of kit flops (sky130_fd_sc_hd__dfxtp_1) runs behind the
kit's latch-based clock gate, enabled by the inverse of pd. The upper nibble
drives a 4-to-15 thermometer decoder of kit gates, the lower one four binary
bits. Each unit is a 0.42/20 um PMOS finger of 58.8 nA under an lvt cascode,
and a segment is one device of 16 fingers, so the kit's area-scaled mismatch
model gives each its own draw. A pedestal of 170 fingers adds 10 uA, and lvt
steering pairs send every source to n1 or to vss. The DAC's reference diode
takes the 10 uA that the bias block sinks from it. Source and cascode gates
sit at one DC level, and the lvt cascode's lower threshold leaves every
source 0.5 to 0.75 V of Vsd over the corners, so one current biases both. A
resistor unit keeps steering kicks on the cascode line off the source
gates.

### 5.2 Filter core

The filter is the third-order single-amplifier lowpass of section 11.6 of
the chapter on sensitivity and component spread, with R1 = 20 kOhm (the
DAC's load), R2 = R3 = 40 kOhm and tapered capacitors C1 = 208.8 pF,
C2 = 54.7 pF (bottom plate on out) and C3 = 36.6 pF at the calibrated code.
Every resistor is built of one 20.0 kOhm unit of res_high_po_1p41
(l = 85.63 um). Each capacitor is a fixed MIM part of 72 % plus a 5-bit
binary MIM bank switched by one code, so that C(code) = C x (0.72 +
0.0232 code). The fixed parts are reduced by the stray on their node,
including the DAC's 0.18 pF on n1. The two-stage Miller amplifier has an
lvt PMOS input pair with its bulk on the tail, a wide-swing cascoded NMOS
mirror load and an NMOS common-source output, and Rf = Rg = 5 kOhm (four
units each) set the gain of two.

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
flops.

### 5.4 Bias and power-down

An NMOS diode takes iref, and cascoded NMOS mirrors sink 10 uA each from the
DAC's and the amplifier's reference diodes. No block is self-biased, so no
start-up circuit is needed. In power-down the mirror gates are pulled to
vss, the DAC's and amplifier's gate lines to vdd, the replica's headers
open, and the register and logic clocks stop at their clock gates. Only the
two flops of the reset synchroniser see the running clock.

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
wait is over. The output shows a spike of up to 0.5 V for under 1 us about
0.5 us after release, while the amplifier's bias starts (wake testbench,
plot in section 2), and then settles to 1 LSB in 36.8 to 41.8 us.

## 7 Verification

Every row of the specification is judged by `signoff run signoff/cirta.toml`
(kind models) on the schematics with estimated wire loads, at the corners
tt, ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.98 V, 85 C, resistors and capacitors low), and with 30 fixed-seed
mismatch samples at tt where a row asks for them. The testbenches are listed
below. Whole-circuit testbenches include spice/cirta.spice and
bench/fixture.spice, which feeds clock and pins through 1 kOhm and a kit
clock buffer from a host supply of its own.

| Testbench | Circuit | Figures |
|---|---|---|
| response (bench/response.sp) | replica and comparator transients with the testbench keeping the SAR's bookkeeping, then .ac of filter_core at the found code with an AC current into n1 | trim_code, gain_10k_db, gain_75k_rel_db, atten_300k_db |
| tone (bench/tone.sp) | cirta, trim code 12 on the pins, 20 kHz at -1 dBFS streamed from codes, two periods analysed | thd_db, gain_20k_db |
| wake (bench/wake.py) | the response testbench's search, then cirta released from power-down at code 128 with the logic running the search | settle_us, trim_code, trim_error_codes |
| dnl (bench/dnl.sp) | dac into 20 kOhm of res_high_po, 256 codes stepped at 8 MHz | dnl_max_lsb, step_min_lsb, inl_max_lsb |
| power (bench/power.sp) | cirta in power-down with clk running, then streaming the tone | pd_ua, active_mw |
| loop (bench/loop.sp) | filter_core with a Tian probe between outf and outs | phase_margin_deg, crossover_hz |
| noise (bench/noise.py) | cirta at code 128 and trim code 12, .noise | out_noise_uvrms |
| offset (bench/offset.sp) | comparator with the replica and divider as sources, flip point by bisection of the compare instant | cmp_offset_mv |

Gains are referred to the DAC's source voltage, v(n1) at 1 Hz, where no
current flows into the filter. The gain at 20 kHz of the tone testbench is
referred to the code amplitude times the source voltage of one LSB, which
the mean of v(vdac) gives, so it includes the DAC's zero-order hold. The
project adds two rows of its own: comparator_offset (systematic offset
within 3 mV at every corner) and wake_trim_error (the logic's code within
one step of the response testbench's search at the same corner).

Every deck that takes a comparator decision runs gear integration with
trtol = 1, because trapezoidal integration rings across the latch's
regeneration. The whole-circuit fixture and the DNL deck place breakpoints
1 to 4 ns after each clock edge, and the tone and DNL decks run trtol = 1
as well, because long timesteps across an edge left the kit's flops in
wrong states (doc/failures.rst, sections 4 and 5). Only the power testbench
keeps device bypass, whose wrong flop states move its figures by a few uA
at most.

The model bench, the SAR bench and reset test in Icarus, the stock flow of
the logic, the filter core's layout and its analog configuration, the four
planted faults and the crossings are not built yet. They stand in
signoff/pending, which CI prints with the verdict.

## 8 CPU time

The table gives the CPU time of every simulation of the last CI run on a clean clone (124.6 CPU-minutes, 147.1 in the run before it, whose figures are otherwise the same), as each
testbench prints it from its own ngspice processes (`make cpu`). The whole
run misses the plan's budget of 90 CPU-minutes, and the tone and wake runs
its cap of 5 CPU-minutes a run, because the kit's flops need a tight
truncation tolerance and breakpoints after each clock edge, and the
comparator needs gear integration (doc/failures.rst, 5.9). The miss stands
in signoff/pending as cpu-budget.

```
bench         runs   CPU min  longest min
dnl             30     53.43         1.94
loop             3      0.01         0.00
noise            3      0.40         0.16
offset           3      0.78         0.28
power            2      5.15         2.59
response        33      6.30         0.21
tone             3     36.36        13.15
wake             3     22.16         7.71
all             80    124.61
```
