# Cirta

Cirta is a self-calibrating 8-bit current-steering transmit DAC with a
third-order Chebyshev reconstruction filter (75 kHz, 0.5 dB ripple) on SKY130.
It superimposes a low-rate management tone on a laser bias. Codes are
registered at 2 MHz into a segmented PMOS current DAC whose 20 kOhm
res_high_po load is also the first resistor of a single-amplifier lowpass
with capacitive impedance tapering. The output swings 0.4 to 1.0 V into
5 pF. The IP powers down between bursts and, at each wake-up, a
successive-approximation search sets the filter's capacitor banks from a
replica RC before the first sample. With the pin wide high at the release
of power-down, every time constant of the filter is a quarter of its
value, for a second passband of 300 kHz with the same shape, and the same
code serves both. The datasheet, doc/datasheet.rst,
describes the design, its ports, operating conditions, calibration and
wake-up, model, budgets and verification, with the source and run of every
figure.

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
 clk, pd, wide ---> cal_sar ---> trim[4:0] ---> the quarter sections of the three banks
                      ---> trimn[4:0], narrow ---> the three-quarter sections' node-side switches
                      ---> trim_rep[4:0], rep_reset, cmp_clk, rep_off ---> replica ---> comparator ---> cmp_fast
                      ---> amp_enable, wide_bias ---> opamp,  dac_filter ---> dac
```

## 2 Results

The table gives the worst figure of each row over the corners that it
names (tt, ss_cold and ff_hot), from `signoff run` in the clean-clone CI
run of commit 1c5a906 on 8 cores. Every analog block (filter core,
replica, comparator, bias, DAC and its register) is simulated from the
extraction of its drawn layout, with each transistor's fingers merged
into one device of their total width. The logic is simulated from its
synthesised netlist of kit cells, and the tones hold it as the levels of
its outputs in their analysed period, where it does not act, so signoff
marks the rows of the whole-circuit testbenches (tone_thd, wake_up,
active_power, powerdown_current and the wide tone's) as met on the
schematic. Section 4 of the datasheet gives every corner, the source of
each figure, the project's own rows and the rows of each drawn block's
own configuration.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| gain_10k | 5.5 to 6.5 dB | 5.939 dB | tt | met |
| gain_75k | -1.5 to +1.0 dB | -0.743 dB | ff_hot | met |
| atten_300k | at least 32 dB | 38.47 dB | ss_cold | met |
| gain_75k_spread | at most 0.25 dB sigma | 0.042 dB | tt, 30 samples | met |
| tone_thd | at most -40 dBc | -58.65 dBc | ff_hot | met |
| wake_up | at most 70 us | 44.94 us | ss_cold | met |
| dnl | at most 0.6 LSB | 0.212 LSB | tt, 30 samples | met |
| monotonic | step at least 0 LSB | 0.850 LSB | tt, 30 samples | met |
| active_power | at most 1.1 mW | 0.581 mW | tt | met |
| powerdown_current | at most 2 uA | 0.318 uA, clock running, logic cells simulated without junction or wiring capacitance, which raise the clock's share | ff_hot | met |
| loop_phase_margin | at least 60 deg | 71.0 deg | ff_hot | met |
| model_agreement | at most 0.3 dB | 0.202 dB | ff_hot | met |
| sar_failures, sar_cases, sar_reset | 0, at least 32, 0 | 0, 32, 0 | Icarus | met |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_derate | 0, 0 ns, 0 ns, 5 % | 0, 297.5 ns, 0.234 ns, 5 % | slow and fast | met |
| output_noise (stretch) | at most 60 uVrms | 77.2 uVrms | ff_hot | missed |
| sfdr (stretch) | at least 50 dBc | 69.28 dBc | ss_cold | met |

The rows of the 300 kHz passband are the project's own. The response
rows are read from v(n1), without the zero-order hold, which droops a
response from codes by 0.32 dB at 300 kHz.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| wide_gain_40k | 5.5 to 6.5 dB | 5.941 dB | tt | met |
| wide_gain_300k | -1.5 to +1.0 dB | -0.581 dB | ss_cold | met |
| wide_atten_1200k | at least 32 dB | 38.31 dB | ss_cold | met |
| wide_gain_300k_spread | at most 0.25 dB sigma | 0.042 dB | tt, 30 samples | met |
| wide_tone_thd (80 kHz) | at most -40 dBc | -48.53 dBc | ff_hot | met |
| wide_loop_phase_margin | at least 60 deg | 64.4 deg | ff_hot | met |
| wide_amp_dc_gain | at least 60 dB | 68.9 dB | ff_hot | met |
| wide_active_power | at most 1.1 mW | 0.886 mW | tt | met |
| wide_model_agreement | at most 0.3 dB | 0.125 dB | ff_hot | met |
| switch_ron_c | at most 10 ns | 7.73 ns | ss_cold | met |

`signoff run` ended SIGNOFF PASS on signoff/cirta.toml and on the
configurations of the five drawn blocks in that run. The run took 95.6
CPU-minutes, within the plan's budget of 100, and 22.2 minutes of wall
time on 8 cores. Its two power runs took 10.7 and 9.3 CPU-minutes
against the plan's cap of 9 a run, which stands in signoff/pending with
the other open items of the project. The output levels scale with R1's
resistor corner, because iref comes from the host (datasheet, section 4).

## 3 Tools and set-up

The project needs `signoff`, the sign-off command of this machine, which
judges every row of the specification over the corners and mismatch samples.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending. It also
needs ngspice, Yosys with read_slang, Icarus Verilog, Magic, Netgen,
KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A
PDK under `$PDK_ROOT`, and Python with the packages pinned in
requirements.txt.

| Command | What it does |
|---|---|
| `make` | Sets up the pinned Python packages in build/venv, synthesises the logic to kit cells, writes the testbench stimulus, draws every block, extracts and merges each one, then runs the response testbench at tt |
| `make layout` | Draws the filter core, replica, comparator, bias and DAC (with its register) from their scripts layout/NAME.tcl, which share the drawing helpers of layout/draw.tcl, in Magic, into build/layout/, one line a block, Magic's output in build/layout/NAME.log |
| `make extract` | Extracts each drawn block with `signoff extract` and merges each transistor's fingers into one device of their total width (build/extracted/NAME.merged.spice), which the configurations simulate |
| `make test` | What CI runs: pytest, `signoff run` on signoff/cirta.toml and on the configuration of each drawn block, then the CPU table and the open items of signoff/pending |
| `make crossings` | Outside CI: each block's shortest testbenches at the five crossings (signoff/crossings.toml), the response in both passbands at ss, 1.62 V, 85 C first |
| `make mismatch` | Outside CI: the response testbench over 30 mismatch samples at ss_cold and ff_hot |
| `make release-sweep` | Outside CI: the wake testbench's search with pd released at ten instants of one clock period |
| `make wake-wide` | Outside CI: the wake testbench with wide high at the CI corners |
| `make model-records` | Outside CI: the model's long records from the model testbench's parameters of the last sign-off run |
| `make plots` | The PNG plots of doc/ from the last sign-off run, and a picture of each drawn block |

`bash .ci/run` checks for the tools above, runs `make` from a clean tree
and then `make test`. `make offset` runs the comparator offset testbench at
ss_cold alone.
