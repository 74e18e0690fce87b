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
