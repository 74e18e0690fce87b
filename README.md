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

RESULTS_TABLE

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
wait is over.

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
1 to 4 ns after each clock edge, because long timesteps across an edge left
the kit's flops in wrong states (doc/failures.rst, section 5).

The model bench, the SAR bench and reset test in Icarus, the stock flow of
the logic, the filter core's layout and its analog configuration, the four
planted faults and the crossings are not built yet. They stand in
signoff/pending, which CI prints with the verdict.
