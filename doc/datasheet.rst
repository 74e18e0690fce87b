.. ============================================================================
.. datasheet.rst  Cirta transmit DAC and filter datasheet
.. ============================================================================

Cirta datasheet
===============

1 Design
--------

Cirta is a self-calibrating 8-bit current-steering transmit DAC with a
third-order Chebyshev reconstruction filter (75 kHz, 0.5 dB ripple) on
SKY130. It superimposes a low-rate management tone on a laser bias. Codes
are registered at 2 MHz into a segmented PMOS current DAC whose 20 kOhm
res_high_po load is also the first resistor of a single-amplifier lowpass
with capacitive impedance tapering (Moschytz, Trade-offs in Sensitivity,
Component Spread and Component Tolerance in Active Filter Design, section
11.6). The filter's denominator is s^3 + 0.59e6 s^2 + 0.341e12 s +
0.749e17 with a DC gain of 2. The output swings 0.4 to 1.0 V into 5 pF.
The IP powers down between bursts and, at each wake-up, a
successive-approximation search sets the filter's capacitor banks from a
replica RC before the first sample. The block diagram is shown below.

::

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
                         ---> amp_enable ---> opamp,  dac_filter ---> dac

1.1 DAC
~~~~~~~

The DAC is two cells. dac_register holds the 8-bit register of kit flops
(sky130_fd_sc_hd__dfxtp_1) behind the kit's latch-based clock gate, enabled
by the inverse of pd. dac, the analog core, holds a 4-to-15 thermometer
decoder of kit gates for the upper nibble, drivers for four binary bits,
the reference and the sources. Each unit is a 0.42/20 um PMOS finger of
58.8 nA under an lvt cascode, and a segment is one device of 16 fingers, so
the kit's area-scaled mismatch model gives each its own draw. A pedestal of
170 fingers adds 10 uA, and lvt steering pairs send every source to n1 or
to vss. The DAC's reference diode takes the 10 uA that the bias block sinks
from it. Source and cascode gates sit at one DC level, and the lvt
cascode's lower threshold leaves every source 0.5 to 0.75 V of Vsd over the
corners, so one current biases both. A resistor unit keeps steering kicks
on the cascode line off the reference line.

The unit and pedestal sources take their gates from vg, which follows the
reference line through a gate-line filter. Its resistor is a long NMOS in
weak inversion, held one weak-inversion Vgs above the line by a diode fed
one unit's current, so it sits near 100 MOhm whatever the corner, and with
the sources' own gate capacitance the filter's pole lies below 100 Hz.
The filter keeps the flicker noise of the bias path off the sources
(section 7) and keeps the reference line's slow recovery from steering
kicks off the levels (section 9). It is bypassed in power-down and until
dac_filter rises, at the end of the logic's sequence, so that vg settles
with the reference line after release.

The DAC is drawn by layout/dac.tcl, 274 x 182 um for the core. The 425
unit sources and the reference's 170 fingers share one array of 7 columns
by 85 rows inside a ring of dummy ends. Every segment, binary group, the
pedestal and the reference are built of pairs mirrored about the array's
centre, so every group's centroid lies on the centre in both directions and
linear gradients cancel to first order. The reference fills two columns
whose mean squared distance from the centre equals every segment's, so a
bowl-shaped gradient cancels between the reference and the segments too.
The cascodes and steering pairs lie below the array in a slice a group,
fed by metal4 source lines, the decoder and its inverters form a row of kit
cells under them, and the gate-line filter sits above the array, away from
the switches. dac_register is a row of its kit flops, clock gate and
inverter with taps, drawn by the same script as a top cell of its own.

.. image:: dac.png

1.2 Filter core
~~~~~~~~~~~~~~~

The filter has R1 = 20 kOhm (the DAC's load), R2 = R3 = 40 kOhm and
tapered capacitors C1 = 208.8 pF, C2 = 54.7 pF (bottom plate on out) and
C3 = 36.6 pF at the calibrated code. Every resistor is built of one
20.0 kOhm unit of res_high_po_1p41 (l = 85.63 um). Each capacitor is a
fixed MIM part plus a 5-bit binary MIM bank switched by one code, so that
C(code) = C x (0.72 + 0.0232 code). The fixed parts are arrays of their
bank's unit with one smaller trim unit, and each is reduced by the stray
on its node at code 12, as the extraction of the drawn core gives it: the
DAC's 0.18 pF and 2.4 pF of wire and bank bottom plates on n1, 0.33 pF
across C2, and 0.74 pF of stray and 0.31 pF of amplifier input on n3.

The two-stage Miller amplifier has an lvt PMOS input pair (80/3) with its
bulk on vdd, whose reverse body bias keeps the pair saturated at the
bottom of the input range, a wide-swing cascoded lvt NMOS mirror load
degenerated by 2.8 kOhm, an NMOS common-source output under a 215 uA
source, and Rz = 4.9 kOhm with Cc = 3.5 pF. It draws 274 to 292 uA, Rf and
Rg included. Rf = Rg = 5 kOhm (four units each) set the gain of two.
Two of the output source's 86 fingers are always on, and the other 84 take
their gate from the bias line through two long switches once amp_enable
rises at the end of the logic's bias wait, over about a microsecond, so the
output stays quiet while the first stage's cascode bias comes up after
release (section 5).

The core is drawn by layout/filter_core.tcl from the kit's Magic device
generators, 647.5 x 1202 um. The amplifier sits at the bottom edge with the
resistor row beside it, and the three MIM arrays lie above, C3 nearest. The
matching is drawn as the table below gives it.

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - Input pair
     - common centroid A B B A of 2-finger chunks, with dummies
   * - Mirror load and cascodes
     - A B B A of 8- and 16-finger chunks, with dummies
   * - R1 to R3
     - one row of equal units with dummies at both ends, beside Rf and Rg
   * - Rf and Rg
     - F G G F F G G F in one row with a dummy at each end
   * - C1, C2, C3 and their banks
     - equal units per capacitor, bank bits interleaved by column with the
       fixed part, a dummy ring, C2's bottom plates on out
   * - Bank switches
     - beside their bank, gates on the trim lines

The pair and the mirror are interleaved by chunk, not finger by finger, and
four outer places of half-filled MIM columns are left empty.

.. image:: filter_core.png

1.3 Calibration
~~~~~~~~~~~~~~~

The replica charges a MIM capacitor with its own 5-bit bank from vdd
through 16 resistor units (320 kOhm), for a time constant of 2.0 us at the
calibrated code. A 12:7 divider of the same unit gives the threshold of
12/19 vdd, about 1 - 1/e, and a MIM capacitor on the tap equal to the
replica capacitor keeps the comparator's kickback common mode. The fixed
replica capacitor is smaller by half a bank step and by the replica's own
parasitics, so the search rounds instead of truncating. The comparator is a
StrongARM latch with an NMOS pair, buffered into a NOR latch. cal_sar
(rtl/cal_sar.sv) runs the search, and Yosys maps it to kit cells with 21
flops. Besides the search it drives amp_enable, high from the end of the
bias wait, and dac_filter, high from the end of the search's periods, in
the bypass mode too.

The replica (layout/replica.tcl, 257.5 x 228 um) holds its 16 charge and
19 divider units in one row of the filter's resistor unit, drawn by the
same generator in the same orientation with a dummy at each end, along the
cell's top edge, which faces the core's resistor row in the floor plan of
section 1.5. Its capacitors are built of the 145 fF bank unit: the fixed
part of 28 units and a 6.22 um trim piece, the bank and the tap capacitor
of 42 units lie in one array with a dummy ring, fixed and tap interleaved
by columns of four units. The comparator (layout/comparator.tcl) has its
input pair in a cross quad with dummies, and its whole core is an exact
mirror image about its axis with the two sides' nets exchanged, the output
kit cells mirrored above it.

.. image:: replica.png

.. image:: comparator.png

1.4 Bias and power-down
~~~~~~~~~~~~~~~~~~~~~~~

An NMOS diode takes iref, and self-cascoded NMOS stacks with 32 x 16 um
lower devices sink 10 uA each from the DAC's and the amplifier's reference
diodes. The long lower devices keep the bias block's flicker noise, which
the DAC's gate line carries to n1, at a quarter of that of 8 x 4 um
devices. No block is self-biased, so no start-up circuit is needed. In
power-down the bias line stays up on iref, which comes from the host's own
supply, and switches open both sink outputs, so the DAC's current is within
0.3 % of its final value about 4 us after release. The DAC's and
amplifier's gate lines are pulled to vdd, the replica's headers open, and
the register and logic clocks stop at their clock gates. Only the two
flops of the reset synchroniser see the running clock.

The bias block (layout/bias.tcl) draws its three upper devices as one row
of 16/4 fingers and its three lower devices as one row of 16/16 fingers,
each row interdigitated and symmetric about its centre with the reference
diode in the middle and a dummy at each end, so every device's centroid
lies on the centre line. The switches and the inverter sit beside the
upper row.

.. image:: bias.png

1.5 Floor plan
~~~~~~~~~~~~~~

Every analog block is drawn, DRC and LVS clean, with a LEF written by
Magic (build/layout/NAME.lef). Assembling the top cell is later work. The
blocks are meant to be placed as the sketch below shows: the DAC against
n1 of the core, the replica's resistor row facing the core's resistor row
so that the two abut, the comparator next to the replica, the bias block
in the middle, and the logic's macro from the stock flow beside the
replica.

::

    +---------------------------+
    |  filter core              |
    |  C1, C2, C3 arrays        |
    |                           |
    |  amplifier | R row        |
    +------------+--------------+
       bias      | replica R row |  comparator   cal_sar
    +---------+  | replica C     |
    |  dac    |  +---------------+
    +---------+
      dac_register

The blocks' sizes and the configuration that judges each are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Configuration and its own row
   * - filter_core
     - 647.5 x 1202 um
     - signoff/filter_core.toml, core_gain_10k
   * - replica
     - 257.5 x 228 um
     - signoff/replica.toml, replica_time
   * - comparator
     - 19.2 x 31.1 um
     - signoff/comparator.toml, comparator_offset
   * - bias
     - 148.2 x 36.3 um
     - signoff/bias.toml, bias_sink_error
   * - dac, dac_register
     - 274 x 182 um, 469 um2
     - signoff/dac.toml, dac_fullscale

2 Ports
-------

The top level cirta (spice/cirta.spice) has the ports below. It is not a
sign-off cell, and the whole-circuit testbenches include it.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - one supply for analog and logic
   * - clk
     - input
     - 2 MHz sample and calibration clock, may run in power-down
   * - pd
     - input
     - power-down, active high, also the asynchronous reset of the logic
   * - code7 to code0
     - input
     - DAC code, registered on the rising clock edge
   * - cal_bypass
     - input
     - high: the filter takes trim_in4 to trim_in0 and no search runs
   * - trim_in4 to trim_in0
     - input
     - trim code for bypass mode
   * - iref
     - input
     - 10 uA reference current, sourced into the pin by the host
   * - out
     - output
     - filter output
   * - ready
     - output
     - calibration done, code applied to the filter
   * - trim4 to trim0
     - output
     - code applied to the filter
   * - vdac
     - analog test
     - node n1, for AC stimulus and DNL

3 Operating conditions
----------------------

The IP is specified over the conditions below. One LSB at the output is
2.35 mV.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 2 MHz, from the host
   * - Reference current iref
     - 10 uA, from the host
   * - Output load
     - 5 pF
   * - Output swing
     - 0.4 to 1.0 V (DAC node 0.2 to 0.5 V)

4 Results
---------

Every figure below names its source and the run that made it. The
sources are the model (cirta/model.py with parameters from block
simulations), the schematic (kit transistors, resistors and capacitors,
kit standard cells for the logic, estimated wire loads), and the extracted
layout of the filter core (capacitance only), with the other blocks of the
same simulation on their schematics. The runs are listed first.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - What ran
   * - CI
     - ``bash .ci/run`` on a clean clone of commit f735ee7 with an empty
       HOME and the locked limits beside it: pytest, then ``signoff run``
       on signoff/cirta.toml and signoff/filter_core.toml, then the CPU
       table
   * - records
     - ``make model-records`` on the model testbench's parameter files of
       the CI run (section 6.3)
   * - crossings
     - ``make crossings`` and the model testbench at the five crossings,
       recorded in doc/crossings.rst

The rows of the specification are given below at each CI corner, with
30 fixed-seed mismatch samples at tt where a row asks for them. Every row
is met except the stretch row output_noise.

.. list-table::
   :header-rows: 1
   :widths: 20 14 11 11 11 19 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Testbench, run
   * - gain_10k
     - 5.5 to 6.5 dB
     - 5.945 dB
     -
     -
     - extracted layout
     - response, CI
   * - gain_75k
     - -1.5 to +1.0 dB
     - -0.476 dB
     - -0.562 dB
     - -0.407 dB
     - extracted layout
     - response, CI
   * - atten_300k
     - at least 32 dB
     - 38.92 dB
     - 38.98 dB
     - 39.01 dB
     - extracted layout
     - response, CI
   * - gain_75k_spread
     - at most 0.25 dB sigma
     - 0.042 dB, 30 samples
     -
     -
     - extracted layout
     - response, CI
   * - tone_thd
     - at most -40 dBc
     - -58.90 dBc
     - -58.83 dBc
     - -58.75 dBc
     - extracted layout
     - tone, CI
   * - wake_up
     - at most 70 us
     - 43.71 us
     - 46.08 us
     - 35.87 us
     - extracted layout
     - wake, CI
   * - dnl
     - at most 0.6 LSB
     - 0.247 LSB, worst of 30 samples
     -
     -
     - schematic
     - dnl, CI
   * - monotonic
     - step at least 0 LSB
     - 0.783 LSB, smallest of 30 samples
     -
     -
     - schematic
     - dnl, CI
   * - active_power
     - at most 1.1 mW
     - 0.580 mW
     -
     -
     - extracted layout
     - power, CI
   * - powerdown_current
     - at most 2 uA
     -
     -
     - 0.252 uA, clock running
     - extracted layout
     - power, CI
   * - loop_phase_margin
     - at least 60 deg
     - 73.3 deg
     - 77.3 deg
     - 68.9 deg
     - extracted layout
     - loop, CI
   * - model_agreement
     - at most 0.3 dB
     - 0.042 dB
     - 0.043 dB
     - 0.045 dB
     - model against extracted layout
     - model, CI
   * - sar_failures
     - 0
     - 0
     -
     -
     - RTL and synthesised netlist
     - sarbench, CI
   * - sar_cases
     - at least 32
     - 32
     -
     -
     - RTL and synthesised netlist
     - sarbench, CI
   * - sar_reset
     - 0 unknown outputs
     - 0
     -
     -
     - RTL and synthesised netlist
     - sarreset, CI
   * - flow_violations
     - 0
     - 0
     -
     -
     - stock flow layout
     - flow, CI
   * - flow_setup_slack
     - at least 0 ns
     - 297.6 ns
     -
     -
     - stock flow layout, slow and fast
     - flow, CI
   * - flow_hold_slack
     - at least 0 ns
     - 0.212 ns
     -
     -
     - stock flow layout, slow and fast
     - flow, CI
   * - flow_derate
     - at least 5 %
     - 5 %
     -
     -
     - stock flow timing
     - flow, CI
   * - output_noise (stretch)
     - at most 60 uVrms
     - 86.5 uVrms
     - 81.2 uVrms
     - 89.7 uVrms
     - extracted layout, estimate from .noise
     - noise, CI
   * - sfdr (stretch)
     - at least 50 dBc
     - 69.62 dBc
     - 69.70 dBc
     - 69.61 dBc
     - model
     - model, CI

The project adds rows of its own for the findings of the design review.
They are given below in the same way.

.. list-table::
   :header-rows: 1
   :widths: 20 14 11 11 11 19 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Testbench, run
   * - comparator_offset
     - within 3 mV
     - 0.94 mV
     - 0.60 mV
     - 1.26 mV
     - schematic
     - offset, CI
   * - amp_dc_gain
     - at least 60 dB at 0.15 and 0.65 V in
     - 70.4 dB
     - 72.6 dB
     - 65.1 dB
     - extracted layout
     - loop, CI
   * - register_level_error
     - at most 0.1 LSB
     - 0.072 LSB
     - 0.071 LSB
     - 0.084 LSB
     - schematic
     - register, CI
   * - dac_bias_settle
     - at most 10 us
     - 3.82 us
     - 4.06 us
     - 3.64 us
     - schematic
     - settle, CI
   * - wake_trim_error
     - at most 1 code
     - 0
     - 0
     - 0
     - extracted layout
     - wake, CI

The figures below are printed by the same runs and carry no row.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Testbench, run
   * - Trim code found by the replica search
     - 12
     - 4
     - 24
     - response, CI
   * - Trim code found by the logic in the whole circuit
     - 12
     - 4
     - 24
     - wake, CI
   * - Trim code that the model predicts
     - 12
     - 4
     - 24
     - model, CI
   * - Gain at 20 kHz of the streamed tone, from the code amplitude
     - 5.77 dB
     - 5.76 dB
     - 5.78 dB
     - tone, CI
   * - THD of v(vdac), the DAC node
     - -63.6 dBc
     - -63.6 dBc
     - -63.6 dBc
     - tone, CI
   * - Output spike after release, peak (time after release)
     - 0.454 V (0.25 us)
     - 0.507 V (0.31 us)
     - 0.409 V (0.20 us)
     - wake, CI
   * - Crossover of the amplifier loop
     - 4.88 MHz
     - 5.49 MHz
     - 4.55 MHz
     - loop, CI
   * - Output noise of the ladder, Rf and Rg, amplifier, DAC and bias
     - 51.4, 18.0, 41.8, 25.1, 46.2 uVrms
     - 47.2, 16.6, 32.8, 23.5, 49.6 uVrms
     - 53.2, 18.7, 50.0, 24.7, 41.9 uVrms
     - noise, CI
   * - Largest INL over the 30 samples
     - 0.49 LSB
     -
     -
     - dnl, CI

The THD of every corner sits at the floor that the quantised -1 dBFS codes
give through an ideal filter (-59.6 dBc). The noise figures are estimates
from .noise at code 128, and the stretch limit of 60 uVrms is out of reach
as the core stands, because the ladder, Rf and Rg and the amplifier alone
give about 69 uVrms at tt (section 7).

The drawn filter core is judged on its own by ``signoff run
signoff/filter_core.toml`` (kind analog) in the same CI run. It ended
SIGNOFF PASS, with zero DRC errors in the kit's KLayout deck and Magic's
full rules, an LVS match, core_gain_10k of 5.945 to 5.948 dB at the three
corners on the extracted netlist, and the planted layout fault caught by
LVS. The drawn core is 647.5 x 1202 um. Its extraction puts 0.23 pF from
n2 to ground, within the budget of 0.5 pF, and 0.74 pF on n3 at code 12,
over that budget because the bottom plates of the off bank bits count
there. The fixed part of C3 is reduced by it and by the amplifier's input.
The sign-off of signoff/cirta.toml in the same run ended SIGNOFF PASS too,
with the three planted faults of that configuration caught.

5 Calibration and wake-up
-------------------------

pd resets the logic asynchronously. Its release passes a two-flop
synchroniser on clk, and the search clock passes the kit's latch-based
clock gate, enabled by the synchronised release until ready is set. The
filter holds code 31 until the end, so every bank capacitor follows its
node from release, and the one update at the end can only open switches.
The sequence is given below in clock periods after pd falls.

.. list-table::
   :header-rows: 1

   * - Step
     - Periods
     - Ends at
   * - Release through the synchroniser
     - 2
     - 1 us
   * - Bias, replica and divider tap settle
     - 6
     - 4 us
   * - Five bits, each 1 reset, 4 charge and 1 compare
     - 30
     - 19 us
   * - Filter takes the code, ready rises
     - at the last edge
     - 19 us

The replica is switched on at the first edge of the gated clock, so it has
6 periods before the first charge. The comparator output cmp_fast is high
when the replica is above the threshold at the compare edge, so its RC is
too small and the trial bit stays set. With cal_bypass high, the filter
takes trim_in once the bias wait is over. A sweep of the release instant
over one clock period at tt ended with ready high and code 12 at all ten
instants (doc/crossings.rst), and the SAR testbench releases pd at every
phase of the clock (section 8).

The output shows a spike after release, about 0.4 to 0.5 V at its peak 0.2
to 0.3 us after release and gone within 1 us. The amplifier's output
source and its tail share one gate line, which comes down first, while the
cascode bias of the mirror load, fed by 2.5 uA, takes about 1 us to come
up. Until then the first stage cannot pull the output stage's gate up, so
nothing sinks the source's current. The spike ends about 18 us before
ready and 35 us before the output settles. Two small changes were tried
and did not remove it (doc/failures.rst, 5.10), so a user who needs a
quiet output at wake-up must hold the laser bias off until ready.

6 Model
-------

6.1 Equations
~~~~~~~~~~~~~

The model (cirta/model.py) solves the filter core as Y(jw) v = i over its
named nodes n1, n2, n3, fb, out and the two mid-points of R2 and R3. Each
resistor unit is a series conductance with half of its body capacitance at
each end. Each filter capacitor is its fixed array, its trim unit and the
bank bits that the code switches on. A bit that is off hangs in series
with its own bottom plate's stray. Every capacitor of the extracted core
is added between the nodes that it joins, where the nets of the supply,
bias, trim lines and amplifier internals count as ground and the pair's
tail, which follows the inputs in the closed loop, is left out. The
amplifier is a voltage source out = A(jw) (v(n3) - v(fb)) with the input
admittance of each input to ground. The DAC is a current into n1, and
the gain is referred to that current times R1.

The replica's time constant is 16 resistor units times its fixed
capacitors, its estimated parasitics (0.087 pF) and the bank bits of the
trial code. A trial code is fast when vdd (1 - exp(-t/tau)) reaches the
12/19 threshold, plus the comparator offset, before 4 clock periods, and
the search keeps the largest fast code bit by bit. The DAC's levels are
built by superposition from the levels at code 0, each LSB bit and each
multiple of 16, so unit mismatch can be drawn onto them. The tone is held
for each clock period (sinc(f/fs)) and shaped by the filter's response.
The output noise adds the thermal noise current of every resistor through
the network, and optionally an amplifier input noise and a DAC current
noise.

6.2 Parameters from block simulations
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model testbench (bench/model.py) takes every parameter from
simulations at the corner that it runs, through the extracted core and
the schematics of the other blocks.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - Trim code of the transistors
     - the response testbench's search on the replica and comparator
   * - Resistor unit and its body capacitance
     - .ac of one res_high_po_1p41 unit, current at both ends
   * - MIM capacitance of each unit size (nine sizes)
     - .ac of one cap_mim_m3_1 of each size
   * - Strays of each node
     - every capacitor of the extracted core's netlist
   * - Amplifier gain A(jw) and input admittances
     - .ac of the extracted core at the searched code, with 0 V sources
       between each input and its pair's gates
   * - DAC levels
     - operating points of the DAC core into 20 kOhm at 20 codes, each
       checked for convergence and its decoder lines read back

The testbench writes the parameters into model_parameters.json of its run
folder, reads them back through the model's own loader, and prints the
model's code, its gain figures at that code, gain_75k_error_db (the
absolute difference between the model's and the transistors' 75 kHz gain
after calibration) and sfdr_dbc (a full-scale tone of 4096 samples near
20 kHz, spurs up to 500 kHz).

6.3 Agreement and long records
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model testbench's figures are given below at each CI corner. The
model's code equals the transistors' search at every CI corner, and its
75 kHz gain agrees within 0.045 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trim code, transistors and model
     - 12, 12
     - 4, 4
     - 24, 24
   * - 75 kHz gain re 10 kHz, transistors
     - -0.476 dB
     - -0.562 dB
     - -0.407 dB
   * - 75 kHz gain re 10 kHz, model
     - -0.435 dB
     - -0.520 dB
     - -0.362 dB
   * - gain_75k_error_db
     - 0.042 dB
     - 0.043 dB
     - 0.045 dB
   * - 10 kHz gain, model
     - 5.945 dB
     - 5.944 dB
     - 5.945 dB
   * - 300 kHz attenuation, model
     - 38.88 dB
     - 38.95 dB
     - 38.95 dB

At the five crossings the agreement is 0.047 to 0.059 dB where the codes
agree, and 0.24 dB at ff_hot_low, where the transistors' search ends one
code above the model's (doc/crossings.rst). The model's replica has an
ideal header and comparator, so a code boundary that lies within a few
millivolts of the threshold can fall either way.

The records below are too long for CI and come from ``make
model-records`` (scripts/model_records.py) on the parameters of the CI
run. Unit mismatch is drawn with the plan's budget of 2 % sigma a unit
source and comparator offset with its budget of 5 mV sigma, both with
fixed seeds, because a corner run holds no mismatch of its own.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Record
     - tt
     - ss_cold
     - ff_hot
   * - SFDR, 65536 samples, 19.989 kHz full scale, spurs to 1 MHz
     - 68.7 dBc
     - 68.7 dBc
     - 68.8 dBc
   * - SFDR over 100 unit mismatch draws, worst and median
     - 58.4, 66.5 dBc
     - 58.4, 66.5 dBc
     - 58.4, 66.3 dBc
   * - Largest DNL over 1000 unit mismatch draws (median of the draws)
     - 0.46 LSB (0.20)
     - 0.55 LSB (0.23)
     - 0.52 LSB (0.24)
   * - Largest INL over the same draws (median)
     - 0.64 LSB (0.27)
     - 0.63 LSB (0.28)
     - 0.66 LSB (0.29)
   * - Monotonic draws
     - 1000 of 1000
     - 1000 of 1000
     - 1000 of 1000
   * - Codes over 1000 comparator offsets
     - 11 to 13
     - 3 to 5
     - 23 to 26
   * - 75 kHz gain over the same offsets, mean and sigma
     - -0.464 dB, 0.087 dB
     - -0.523 dB, 0.078 dB
     - -0.420 dB, 0.091 dB
   * - 75 kHz gain over the same offsets, range
     - -0.67 to -0.24 dB
     - -0.83 to -0.24 dB
     - -0.78 to -0.20 dB
   * - Resistors' thermal noise, 1 to 150 kHz
     - 54.6 uVrms
     - 50.2 uVrms
     - 56.5 uVrms

The SFDR of a 20 kHz full-scale tone holds the stretch limit of 50 dBc in
every draw, and the DAC's linearity under mismatch stays inside the DNL
row's 0.6 LSB. A comparator offset of 5 mV sigma moves the code by one
step either way and spreads the 75 kHz gain by about 0.09 dB sigma, inside
the limits of -1.5 to +1.0 dB. The spectrum of the long record at tt is
shown below.

.. image:: model_spectrum.png


7 Noise and error budget
------------------------

The error budget of the plan is given below against the figures found
here. The 75 kHz gain sits at -0.42 dB in the ideal response against
limits of -1.5 and +1.0 dB, and errors that raise the RC product fail
first.

.. list-table::
   :header-rows: 1
   :widths: 26 22 34 18

   * - Source
     - Budget on the 75 kHz gain
     - Figure here
     - Source, run
   * - Code step, rounded
     - +-0.15 dB
     - one code moves the gain by 0.20 to 0.23 dB at tt, 0.28 to 0.31 dB
       at ss_cold and 0.16 to 0.19 dB at ff_hot, so rounding leaves half
       of that
     - model, CI parameters
   * - Comparator offset, random 5 mV sigma and systematic 3 mV
     - 0.07 dB sigma, 0.04 dB
     - 0.078 to 0.091 dB sigma over 1000 offsets; systematic offset 0.60
       to 1.26 mV
     - model, records; offset, CI
   * - Replica against filter, Rf/Rg mismatch
     - 0.03 and 0.06 dB sigma
     - 0.042 dB sigma at tt and ss_cold, 0.099 dB at ff_hot where the
       search splits between two codes, all mismatch included
     - response, CI and make mismatch
   * - Amplifier GBW and DC gain
     - under 0.1 dB and 0.08 dB
     - DC gain 65.1 to 72.6 dB over the input range; the model takes the
       amplifier's measured A(jw) and agrees within 0.045 dB
     - loop and model, CI
   * - Code step at a supply change, ff at 85 C
     - up to 0.2 dB
     - code 24 at 1.98 V and 25 at 1.62 V
     - response, CI and crossings
   * - Untrimmed parasitics of n2 and n3
     - up to 0.3 dB
     - the fixed parts absorb the strays at code 12, and the gain is
       -0.41 to -0.56 dB at the CI corners
     - response, CI
   * - All sources
     - -1.5 to +1.0 dB
     - -0.407 to -0.562 dB at the CI corners, -0.38 to -0.60 dB at the
       crossings
     - response, CI and crossings

The noise budget is given below at tt, integrated from 1 to 150 kHz. The
testbench's shares come from .noise of the analog path at code 128 and
add in power. The model adds only the resistors' thermal noise through
its network, and agrees with the testbench's ladder and feedback shares
together (54.5 uVrms).

.. list-table::
   :header-rows: 1
   :widths: 30 22 26 22

   * - Source
     - Plan
     - Noise testbench, CI
     - Model, records
   * - Ladder R1 to R3
     - 52 uVrms
     - 51.4 uVrms
     - 54.6 uVrms with Rf and Rg
   * - Rf and Rg
     - 18 uVrms
     - 18.0 uVrms
     -
   * - Amplifier
     - about 7 nV/rtHz needed
     - 41.8 uVrms (about 18 nV/rtHz)
     - not modelled
   * - DAC sources
     -
     - 25.1 uVrms
     - not modelled
   * - Bias, through the DAC's gate line
     - to be cut at its source
     - 46.2 uVrms
     - not modelled
   * - Total
     - 60 uVrms (stretch)
     - 86.5 uVrms
     -

The amplifier and the bias path miss their shares. The bias block's lower
devices were made 32 x 16 um, which halved its share, and a low-pass on
the DAC's gate line would reach about 71 uVrms at tt and was not built
(doc/failures.rst, 2.10, 2.13 and 3.6). The stretch row is printed as
missed.


8 Calibration logic
-------------------

The search logic is verified in three ways besides the wake testbench,
which runs it on transistors at every corner. Each is a command testbench
of signoff/cirta.toml that runs once, because no SPICE corner bears on it.

The SAR testbench (bench/sar/sar_tb.sv, run by bench/sarbench.py) drives
cal_sar from a comparator modelled on a target code, and compares every
clock period from release to 4 periods after ready with a reference model
of the search written in the testbench. It runs twice, on the RTL and on
the netlist that scripts/synth.tcl gives, with the kit's functional cell
models and a unit delay a cell. It covers the cases below.

.. list-table::
   :header-rows: 1

   * - Case
     - Count
   * - Target codes searched, each released at its own instant of the period
     - 32 (0 to 31)
   * - Decisions at the threshold, drawn by a fixed seed, both results accepted
     - 31
   * - Bypass, with trim_in changed after ready
     - 7
   * - pd asserted during a search (and at the ready edge), then a full search
     - 10
   * - Releases at 0, 1 ps and 1 ns either side of an edge, and 3 ns before one
     - every such instant

It checks that each charge lasts exactly 4 periods, the code at each
compare, the final trim_rep and trim_filter, that trim_filter holds 31
until ready and then changes once, rep_off, and the power-down values
10 ns after pd is asserted and at every period while it is held. Both runs
end with failures = 0 and cases = 32.

The reset test (bench/sar/sar_reset_tb.sv, run by bench/sarreset.py)
starts two copies from unknown states, one with pd asserted on a running
clock and one with its clock still unknown, and then drives unknown
inputs, inputs toggling in power-down, a search, a pd pulse and bypass. It
counts every unknown output, sampled every eighth of a period (825
samples), on the RTL and on the netlist. It ends with unknown_outputs = 0.

flow/run.sh runs the logic through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform sky130hd) to a routed layout, on one
thread and with every output in the testbench's run folder. The flow
takes the netlist of ``make logic``, which the whole-circuit testbenches
simulate, in place of its own synthesis (doc/failures.rst, 7.4). The flow repairs and reports at its slow corner
(ss_n40C_1v60) and fast corner (ff_100C_1v95, the fastest view that the
kit has, so 1.95 V rather than 1.98 V), with a clock of 2 MHz, port
delays of 20 % of the period and a derate of 0.95 early and 1.05 late on
cell and net delays (flow/constraint.sdc). The flow's LVS step fails as
installed and is not run. bench/flow.py reads the results below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Read from
   * - route_violations
     - 0
     - the router's last violation count, its DRC report and the antenna check
   * - setup_slack_ns
     - 297.6
     - the final step, each corner reported alone after the parasitics
   * - hold_slack_ns
     - 0.212
     - the same report, on the synchroniser's second flop
   * - derate_pct
     - 5
     - the SDC written back by the final step


9 Verification
--------------

Every row of the specification is judged by ``signoff run
signoff/cirta.toml`` (kind models) at the corners tt, ss_cold (ss, 1.62 V,
-40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C,
resistors and capacitors low), and with 30 fixed-seed mismatch samples at
tt where a row asks for them. The filter core takes its extracted netlist
there, with capacitance only. signoff/filter_core.toml (kind analog)
judges the drawn core's DRC (the kit's KLayout deck and Magic's full
rules), LVS, extraction and row core_gain_10k. Whole-circuit testbenches
include spice/cirta.spice and bench/fixture.spice, which feeds clock and
pins through 1 kOhm and a kit clock buffer from a host supply of its own.
The testbenches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Testbench
     - Circuit
     - Figures
   * - response
     - trim search on the replica and comparator (bench/search.sp) with the
       testbench keeping the SAR's bookkeeping, then .ac of filter_core at
       the found code with an AC current into n1
     - trim_code, gain_10k_db, gain_75k_rel_db, atten_300k_db
   * - tone
     - the response search, then cirta with that code on the trim pins,
       20 kHz at -1 dBFS streamed from codes, one period analysed from 56 us
     - thd_db, vdac_thd_db, harmonics 2 to 5, gain_20k_db
   * - wake
     - the response search, then cirta released from power-down at code 128
       with the logic running the search
     - settle_us, trim_code, trim_error_codes, spike_peak_v
   * - model
     - block simulations, then the model (section 6)
     - gain_75k_error_db, sfdr_dbc, model_code
   * - dnl
     - dac core into 20 kOhm of res_high_po, one operating point a code,
       each checked for convergence and its decoder lines read back
     - dnl_max_lsb, step_min_lsb, inl_max_lsb
   * - register
     - dac_register and dac, 7.5 us at 2 MHz through walking ones, 0, 255,
       15 to 16 and 127 to 128, against operating points of the core
     - register_error_lsb
   * - power
     - cirta in power-down with clk running, then streaming the tone
     - pd_ua, active_mw
   * - loop
     - filter_core with a Tian probe between outf and outs, at n3 levels of
       0.15 and 0.65 V too
     - phase_margin_deg, amp_gain_min_db
   * - noise
     - the response search, then .noise of the DAC core at code 128, bias
       and filter core at the found code
     - out_noise_uvrms, each group's share
   * - settle
     - bias and DAC core released from power-down
     - settle_us
   * - offset
     - comparator with the replica and divider as sources, flip point by
       bisection of the compare instant
     - cmp_offset_mv
   * - sarbench, sarreset, flow
     - the calibration logic in Icarus and through the stock flow
       (section 8)
     - failures, cases; unknown_outputs; route_violations, slacks,
       derate_pct
   * - core
     - the extracted core alone, a search of its own for the code nearest
       -0.41 dB at 75 kHz (signoff/filter_core.toml)
     - gain_10k_db

Gains are referred to the DAC's source voltage, v(n1) at 1 Hz, where no
current flows into the filter. The gain at 20 kHz of the tone testbench is
referred to the code amplitude times the source voltage of one LSB, which
the mean of v(vdac) gives, so it includes the DAC's zero-order hold. The
noise figure is an estimate from .noise at a static code, on the analog
path without the flops, because ngspice has no periodic noise analysis.

Every deck that takes a comparator decision runs gear integration with
trtol = 1, because trapezoidal integration rings across the latch's
regeneration. The whole-circuit fixture and the register testbench place
breakpoints 1 to 4 ns after each clock edge and run trtol = 1, because
long timesteps across an edge left the kit's flops in wrong states
(doc/failures.rst, sections 4 and 5). Only the power testbench keeps
device bypass, whose wrong flop states move its figures by a few uA at
most.

Planted faults check that the sign-off catches a designer's slip. Each is
a patch in tests/faults/ that signoff applies to a copy of the project,
and each must fail the check named below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Must fail
   * - rg_unit_on_outs
     - one Rg unit wired to outs in the layout script
     - LVS of signoff/filter_core.toml
   * - swapped_register_bits
     - register bits 2 and 3 swapped
     - row register_level_error
   * - replica_unit_missing
     - the replica's resistor string one unit short (15 of 16)
     - row model_agreement
   * - sar_charge_five_periods
     - the search charges the replica for 5 periods instead of 4
     - row sar_failures

Runs outside CI are recorded in doc/crossings.rst: each block's shortest
testbenches, the model testbench among them, at the five crossings of the
supply, temperature and passive ranges (``make crossings``), the response
over 30 mismatch samples at ss_cold and ff_hot (``make mismatch``), and a
sweep of the pd release instant over one clock period (``make
release-sweep``). The model's long records are made by ``make
model-records`` (section 6.3).


10 Plots
--------

The plots are drawn by ``make plots`` from the run folders of the CI run
and by ``make model-records`` from its model parameters. The filter's
response at the three corners, from v(n1) at 1 Hz to the output on the
extracted core, is shown below.

.. image:: response.png

The spectrum of the tone streamed through the whole circuit at tt, one
period from 56 us, is shown below.

.. image:: tone.png

The output after release from power-down at mid-scale code, with the
logic running the search, is shown below at the three corners.

.. image:: wake.png

The DAC core's DNL and INL over the 30 mismatch samples at tt are shown
below.

.. image:: linearity.png

The model's long record is shown in section 6.3 and the drawn core in
section 1.2.


11 CPU time
-----------

The CPU time of every simulation of the CI run is given below, as each
testbench prints it from its own child processes, with signoff's own work
(netlists, extraction, faults, checks) as other and the drawn core's whole
run as filter_core (``make cpu``). The run used all 8 hardware threads of
the machine for 26.8 minutes of wall time.

::

    bench         runs   CPU min  longest min
    dnl             30     11.35         0.53
    filter_core      1      0.99         0.99
    flow             1      1.79         1.79
    loop             3      0.23         0.08
    model            3      0.72         0.27
    noise            3      0.86         0.32
    offset           3      1.33         0.49
    other            1      2.95         2.95
    power            2     16.14         8.23
    register         3      1.02         0.44
    response        33      6.63         0.27
    sarbench         1      0.03         0.03
    sarreset         1      0.03         0.03
    settle           3      0.30         0.11
    tone             3     67.83        23.92
    wake             3     55.38        18.88
    all             94    167.57

The run misses the plan's budget of 100 CPU-minutes and its cap of 9 a
run, so the item stands in signoff/pending as cpu-budget. The model, the
Icarus testbenches and the flow add 2.6 CPU-minutes. The tone and wake run
the whole circuit with the extracted core, where the kit's flops need
trtol = 1 and breakpoints after each clock edge, and the filter needs
about 56 us to settle before the tone's analysed period (doc/failures.rst,
5.9 and 5.12). Earlier clean-clone runs of the same circuits took 127 to
133 CPU-minutes with the tone at 16.6 to 19 CPU-minutes a run, so about a
quarter of this figure comes from the load of sharing hardware threads.
One whole run was pinned to 2 cores earlier (commit 03cfb64) and took 65
minutes of wall time and 131.8 CPU-minutes for the cirta part, so the
whole CI run on 2 cores takes about 70 minutes, within CI's 120.
