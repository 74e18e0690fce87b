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
replica RC before the first sample. A second passband of 300 kHz, with
the same shape, gain and ripple, is selected by the pin wide at the
release of pd (section 1.6). The block diagram is shown below.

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
    clk, pd, wide ---> cal_sar ---> trim[4:0] ---> the quarter sections of the three banks
                         ---> trimn[4:0], narrow ---> the three-quarter sections' node-side switches
                         ---> trim_rep[4:0], rep_reset, cmp_clk, rep_off ---> replica ---> comparator ---> cmp_fast
                         ---> amp_enable, wide_bias ---> opamp,  dac_filter ---> dac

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
C(code) = C x (0.72 + 0.0232 code), and both are split into a quarter
section and a three-quarter section for the wide passband (section 1.6).
The fixed parts are arrays of their bank's unit with one smaller trim unit
in each section, sized so that the response of the drawn core in each
mode fits its target with every stray of the extraction at code 12.

The two-stage Miller amplifier has an lvt PMOS input pair (80/3) with its
bulk on vdd, whose reverse body bias keeps the pair saturated at the
bottom of the input range, a wide-swing cascoded lvt NMOS mirror load
degenerated by 2.8 kOhm, an NMOS common-source output under a 215 uA
source, and Rz = 4.9 kOhm with Cc = 3.5 pF, built as two equal branches of
9.7 kOhm and 1.75 pF. It draws 274 to 292 uA in the narrow mode, Rf and Rg
included, and about 100 uA more in the wide mode (section 1.6). Rf = Rg = 5 kOhm (four units each) set the gain of two.
Two of the output source's 86 fingers are always on, and the other 84 take
their gate from the bias line through two long switches once amp_enable
rises at the end of the logic's bias wait, over about a microsecond, so the
output stays quiet while the first stage's cascode bias comes up after
release (section 5).

The core is drawn by layout/filter_core.tcl from the kit's Magic device
generators, 647.5 x 1203.8 um. The amplifier sits at the bottom edge with
the resistor row beside it, and the three MIM arrays lie above, C3 nearest,
each right-aligned to the channel of the node buses. One table at the top
of the script holds every capacitor's unit, fixed counts and trim units,
from which the rows follow. The matching is drawn as the table below
gives it.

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
     - equal units per capacitor, the bank bits spread among the fixed
       units in every row, quarter and three-quarter units interleaved in
       the rows next to the node's bus, so that a gradient moves both modes
       alike, a dummy ring, C2's bottom plates on out
   * - Bank and section switches
     - one block at the end of each array's lowest bus, node side straight
       onto the bus, gates on the global lines trim0 to trim4, trimn0 to
       trimn4 and narrow

The pair and the mirror are interleaved by chunk, not finger by finger.
The places that the counts leave free in each array are drawn as dummy
units.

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
(rtl/cal_sar.sv) runs the search, and Yosys maps it to kit cells with 22
flops. Besides the search it drives amp_enable, high from the end of the
bias wait, and dac_filter, high from the end of the search's periods, in
the bypass mode too, and the lines of the passband mode (section 1.6).

The replica (layout/replica.tcl, 257.5 x 228 um) holds its 16 charge and
19 divider units in one row of the filter's resistor unit, drawn by the
same generator in the same orientation with a dummy at each end, along the
cell's top edge, which faces the core's resistor row in the floor plan of
section 1.5. Its capacitors are built of the 145 fF bank unit: the fixed
part of 28 units and a 6.02 um trim piece, the bank and the tap capacitor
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
flops of the reset synchroniser and the flop that holds the passband mode
see the running clock, all three held in reset by pd.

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
Magic (build/layout/NAME.lef). Each block has a script of its own,
layout/NAME.tcl, which places the kit's generated devices and kit cells and
wires them by hand; the five scripts share the drawing helpers of
layout/draw.tcl (rectangles, vias, wires, port labels, one generated device
a cell, and a transistor placed by its diffusion strips). Assembling the top cell is later work. The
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
     - 647.5 x 1203.8 um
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

1.6 Wide passband
~~~~~~~~~~~~~~~~~

With wide high at the release of pd, every time constant of the filter is
a quarter of its narrow value, so the passband edge moves from 75 to
300 kHz with the same Chebyshev shape, gain of two and ripple. Each filter
capacitor, its fixed part and every bank bit, is split into a quarter
section and a three-quarter section of equal MIM units, a unit being a
quarter of the capacitor's bank LSB, so bank bit k holds 2^k units in its
quarter section and 3 x 2^k units in its three-quarter section. The
quarter sections are the wide mode's filter and are switched as the banks
were: C1's and C3's bits at their bottom plates to vss, C2's on their n2
side. Each three-quarter section hangs from its node through a node-side
NMOS switch, which closes in the narrow mode only, and for a bank bit only
when its trim bit is set too. An open section leaves only its switch's
junction and overlap on the node, and no floating bottom plate, because
the replica tracks the product of resistor and MIM and nothing else: any
other capacitance on a node keeps the resistor's own corner error, which
the wide mode sees four times as strongly. The replica, the search and
the code are those of the narrow mode, so one code serves both. The
sections are given below.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Unit
     - Quarter section, fixed part
     - Three-quarter section, fixed part
     - Node-side switches, bits 0 to 4 and fixed part
   * - C1, n1 to vss
     - 24.48 um, 1.213 pF
     - 29 units and a 16.19 um trim unit
     - 91 units and a 2 um trim unit
     - 5, 10, 20, 40, 80 and 140 um
   * - C2, n2 to out
     - 12.46 um, 0.318 pF
     - 27 units and a 10.39 um trim unit
     - 87 units and a 12.3 um trim unit
     - 1.25, 2.5, 5, 10, 20 and 40 um
   * - C3, n3 to vss
     - 10.16 um, 0.213 pF
     - 24 units and a 9.93 um trim unit
     - 86 units and an 8.93 um trim unit
     - 1, 2, 4, 8, 16 and 24 um

The switches are NMOS of l = 0.15 um with their source at the node, sized
for Ron x C of 4.2 to 7.7 ns with the node at 0.65 V at ss_cold against a
limit of 10 ns at every corner. Row switch_ron_c holds every switch of
the banks and sections to that limit, the quarter bits' too, whose
bottom-plate switches reach 5.6 ns; C2's bit-0 quarter switch is 1 um
wide because at 0.5 um its narrow channel took it to 11.8 ns
(doc/failures.rst, 2.19). The fixed parts are
sized from the extraction of the drawn core at tt and code 12: the
quarter sections so that the model's wide response, with every stray of
the extraction, the amplifier's measured gain and input admittance and
each switch's own capacitance, fits the target shape scaled by four from
20 to 800 kHz, and then the three-quarter sections so that the narrow
response fits it from 5 to 200 kHz. The quarter sections of C1, C2 and
C3 come out 1.9, 1.0 and 1.3 pF below a quarter of 72 % of their
capacitor at tt, because the wide mode's strays are absorbed in them: the
amplifier's input on n3, the wires, the open switches' own capacitance,
and the amplifier's systematic share (section 7).

The amplifier's bias is raised in the wide mode by wide_bias: a second
tail leg of 20 uA (xm5w) and an output leg of 160 uA (xm7w), whose gate
follows amp_enable like the rest of the output source, switch on, and one
of two equal compensation branches (1.75 pF behind 9.7 kOhm each) opens,
so that Cc halves while the zero stays where it was. The loop then crosses
at a unity-gain frequency of 10.7 to 16.7 MHz over the CI corners
(13.6 MHz at tt) with a phase margin of 64.4 to 65.9 degrees, and the
closed amplifier v(outf)/v(n3) lags by 1.30 to 1.53 degrees at 300 kHz,
against about 1.7 degrees for 0.1 dB of the 300 kHz gain (loop, CI). Its narrow-mode devices and
currents are those of section 1.2.

cal_sar takes wide into a flop on the clock edge at which its search
leaves reset, and pd clears it, so the mode holds until the next
power-down. It drives trimn4 to trimn0 (trim_narrow), the three-quarter
sections of the bank bits, equal to the applied code in the narrow mode,
narrow for the fixed three-quarter sections, and wide_bias for the
amplifier. In power-down and until ready every section is closed, so
every capacitor charges with its node after release as in the narrow
mode, and at ready, in the wide mode, the three-quarter sections open in
the same step as the banks take the code, which can only open switches.

The DAC still samples at 2 MHz, so a response from codes droops by the
zero-order hold's sinc(f/2 MHz): 0.32 dB at 300 kHz and 0.02 dB at
40 kHz. The wide rows are taken from v(n1), as the narrow ones are, and
exclude it, and so does the wide model row. The first image of a 300 kHz
tone lies at 1.7 MHz, where the wide filter attenuates it by about 48 dB.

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
     - power-down, active high, also the asynchronous reset of the logic;
       held high while vdd ramps, until vdd is within 1.62 to 1.98 V
       (section 5)
   * - code7 to code0
     - input
     - DAC code, registered on the rising clock edge
   * - cal_bypass
     - input
     - high: the filter takes trim_in4 to trim_in0 and no search runs
   * - wide
     - input
     - high: the 300 kHz passband; taken on the clock edge at which the
       search leaves reset after pd falls, and held until the next
       power-down, so a change while the IP runs has no effect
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
     - 0.4 to 1.0 V (DAC node 0.2 to 0.5 V) with iref of 10 uA and R1 at
       its nominal value; it scales with R1's corner (section 4)

4 Results
---------

Every figure below names its source and the run that made it. The
sources are the model (cirta/model.py with parameters from block
simulations), the extracted blocks, and the schematic. Every analog block
(filter_core, replica, comparator, bias, dac and dac_register) is simulated
from the extraction of its drawn layout (capacitance only, fingers merged
into devices of their total width), and "extracted blocks" below means
that every block that the testbench holds is extracted. The logic cal_sar
is simulated from its synthesised netlist of kit cells and the testbenches'
own kit buffers from the kit's netlists; where a testbench holds them, the
source says "logic netlist", and signoff marks the row as met on the
schematic. In the tone's analysed period the logic is held as the levels
of its outputs (section 9). The nets between the blocks carry the
estimated wire loads of spice/cirta.spice, because the top cell is not
assembled. The runs are listed first.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - What ran
   * - CI
     - ``bash .ci/run`` on a clean clone of commit 1c5a906 on 8 cores, with
       an empty HOME and the locked limits beside it: ``make``, pytest,
       then ``signoff run`` on signoff/cirta.toml and on the configuration
       of each drawn block, then the CPU table. Every configuration ended
       SIGNOFF PASS
   * - CI, logic
     - the same on a clean clone of commit 1534572, whose tone testbenches
       held the logic on transistors in its state through the analysed
       period. Every configuration ended SIGNOFF PASS, and every figure
       but the tones' and the CPU times is the same as in CI
   * - CI, switches
     - the same on a clean clone of commit 41edeb4, after C2's bit-0
       quarter switch was widened from 0.5 to 1 um and the switches
       testbench was made to run every bank switch (doc/failures.rst,
       2.19). Every configuration ended SIGNOFF PASS in 17.6 minutes of wall
       time and 83.3 CPU-minutes; the response figures moved by at most
       0.002 dB against CI, and switch_ron_c is given from this run
   * - local
     - ``signoff sim`` of single testbenches in the working tree, named
       where they are used
   * - records
     - ``make model-records`` on the model testbench's parameter files of
       the CI run (section 6.3)
   * - crossings
     - ``make crossings``, ``make mismatch``, ``make release-sweep`` and
       ``make wake-wide`` on the tree of commit 1c5a906, recorded in
       doc/crossings.rst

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
     - 5.939 dB
     - 
     - 
     - extracted blocks
     - response, CI
   * - gain_75k
     - -1.5 to +1.0 dB
     - -0.420 dB
     - -0.423 dB
     - -0.743 dB
     - extracted blocks
     - response, CI
   * - atten_300k
     - at least 32 dB
     - 38.54 dB
     - 38.47 dB
     - 39.15 dB
     - extracted blocks
     - response, CI
   * - gain_75k_spread
     - at most 0.25 dB sigma
     - 0.042 dB, 30 samples
     - 
     - 
     - extracted blocks
     - response, CI
   * - tone_thd
     - at most -40 dBc
     - -58.70 dBc
     - -58.87 dBc
     - -58.65 dBc
     - extracted blocks, logic held
     - tone, CI
   * - wake_up
     - at most 70 us
     - 38.55 us
     - 44.94 us
     - 35.37 us
     - extracted blocks, logic netlist
     - wake, CI
   * - dnl
     - at most 0.6 LSB
     - 0.212 LSB, worst of 30 samples
     - 
     - 
     - extracted blocks
     - dnl, CI
   * - monotonic
     - step at least 0 LSB
     - 0.850 LSB, smallest of 30 samples
     - 
     - 
     - extracted blocks
     - dnl, CI
   * - active_power
     - at most 1.1 mW
     - 0.581 mW
     - 
     - 
     - extracted blocks, logic netlist
     - power, CI
   * - powerdown_current
     - at most 2 uA
     - 
     - 
     - 0.318 uA, clock running, logic cells simulated without junction
       or wiring capacitance, which raise the clock's share
     - extracted blocks, logic netlist
     - power, CI
   * - loop_phase_margin
     - at least 60 deg
     - 74.9 deg
     - 78.3 deg
     - 71.0 deg
     - extracted blocks
     - loop, CI
   * - model_agreement
     - at most 0.3 dB
     - 0.018 dB
     - 0.018 dB
     - 0.202 dB
     - model against extracted blocks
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
     - 297.5 ns
     - 
     - 
     - stock flow layout, slow and fast
     - flow, CI
   * - flow_hold_slack
     - at least 0 ns
     - 0.234 ns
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
     - 72.5 uVrms
     - 64.3 uVrms
     - 77.2 uVrms
     - extracted blocks, estimate from .noise
     - noise, CI
   * - sfdr (stretch)
     - at least 50 dBc
     - 69.34 dBc
     - 69.28 dBc
     - 69.55 dBc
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
     - 1.07 mV
     - 0.60 mV
     - 1.60 mV
     - extracted blocks
     - offset, CI
   * - amp_dc_gain
     - at least 60 dB at 0.15 and 0.65 V in
     - 70.4 dB
     - 72.7 dB
     - 64.0 dB
     - extracted blocks
     - loop, CI
   * - register_level_error
     - at most 0.1 LSB
     - 0.029 LSB
     - 0.027 LSB
     - 0.024 LSB
     - extracted blocks
     - register, CI
   * - dac_bias_settle
     - at most 10 us
     - 4.46 us
     - 4.70 us
     - 4.25 us
     - extracted blocks
     - settle, CI
   * - wake_trim_error
     - at most 1 code
     - 0
     - 0
     - 0
     - extracted blocks, logic netlist
     - wake, CI
   * - level_tracking
     - within 1 %
     - 0.11 %
     - -0.11 %
     - 0.32 %
     - extracted blocks
     - levels, CI
   * - switch_ron_c
     - at most 10 ns
     - 4.72 ns
     - 7.73 ns
     - 3.97 ns
     - extracted blocks
     - switches, CI, switches

The rows of the wide passband (section 1.6) are the project's own too.
The response rows come from the same .ac runs of the extracted core as
the narrow ones, at the code of the same search, and from v(n1), without
the zero-order hold.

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
   * - wide_gain_40k
     - 5.5 to 6.5 dB
     - 5.941 dB
     - 
     - 
     - extracted blocks
     - response, CI
   * - wide_gain_300k
     - -1.5 to +1.0 dB
     - -0.392 dB
     - -0.581 dB
     - -0.123 dB
     - extracted blocks
     - response, CI
   * - wide_atten_1200k
     - at least 32 dB
     - 38.52 dB
     - 38.31 dB
     - 39.13 dB
     - extracted blocks
     - response, CI
   * - wide_gain_300k_spread
     - at most 0.25 dB sigma
     - 0.042 dB, 30 samples
     - 
     - 
     - extracted blocks
     - response, CI
   * - wide_tone_thd
     - at most -40 dBc
     - -54.05 dBc
     - -54.32 dBc
     - -48.53 dBc
     - extracted blocks, logic held
     - wide_tone, CI
   * - wide_loop_phase_margin
     - at least 60 deg
     - 65.9 deg
     - 65.0 deg
     - 64.4 deg
     - extracted blocks
     - loop, CI
   * - wide_amp_dc_gain
     - at least 60 dB at 0.15 and 0.65 V in
     - 74.0 dB
     - 76.9 dB
     - 68.9 dB
     - extracted blocks
     - loop, CI
   * - wide_active_power
     - at most 1.1 mW
     - 0.886 mW
     - 
     - 
     - extracted blocks, logic held
     - wide_tone, CI
   * - wide_model_agreement
     - at most 0.3 dB
     - 0.031 dB
     - 0.033 dB
     - 0.125 dB
     - model against extracted blocks, from v(n1)
     - model, CI

Each drawn block is judged on its own by its configuration (kind analog)
in the same CI run, with DRC in the kit's KLayout deck and Magic's full
rules, LVS, its LEF, its extraction and one row at every corner, given
below. All five ended SIGNOFF PASS, and the planted layout faults of the
filter core and the replica were caught by LVS.

.. list-table::
   :header-rows: 1
   :widths: 20 16 22 14 14 14

   * - Row
     - Block
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - core_gain_10k
     - filter_core
     - 5.5 to 6.5 dB
     - 5.942 dB
     - 5.940 dB
     - 5.940 dB
   * - replica_time
     - replica
     - within 0.6 % of its design value
     - -0.01 %
     - -0.37 %
     - +0.39 %
   * - comparator_offset
     - comparator
     - within 3 mV
     - 1.06 mV
     - 0.60 mV
     - 1.59 mV
   * - bias_sink_error
     - bias
     - within 3 %
     - -0.14 %
     - -0.51 %
     - +0.26 %
   * - dac_fullscale
     - dac
     - within 2 % of 255 x iref / 170
     - -0.59 %
     - -0.80 %
     - -0.45 %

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
     - 25
     - response, CI
   * - Trim code found by the logic in the whole circuit
     - 12
     - 4
     - 25
     - wake, CI
   * - Trim code that the model predicts
     - 12
     - 4
     - 24
     - model, CI
   * - Gain at 20 kHz of the streamed tone, from the code amplitude
     - 5.75 dB
     - 5.74 dB
     - 5.74 dB
     - tone, CI
   * - Harmonics 2 and 3 of the tone at the output
     - -78.6, -60.8 dBc
     - -78.1, -61.5 dBc
     - -72.1, -60.4 dBc
     - tone, CI
   * - THD of v(vdac), the DAC node
     - -64.0 dBc
     - -63.7 dBc
     - -64.2 dBc
     - tone, CI
   * - Gain at 80 kHz of the wide tone, from the code amplitude
     - 5.74 dB
     - 5.71 dB
     - 5.78 dB
     - wide_tone, CI
   * - Harmonics 2 and 3 of the wide tone at the output
     - -71.9, -54.9 dBc
     - -64.6, -55.7 dBc
     - -55.0, -50.5 dBc
     - wide_tone, CI
   * - THD of v(vdac) with the wide tone
     - -59.3 dBc
     - -58.5 dBc
     - -58.5 dBc
     - wide_tone, CI
   * - Supply power while streaming the tone, narrow and wide
     - 0.580, 0.886 mW
     - 0.514, 0.781 mW
     - 0.633, 0.943 mW
     - tone and wide_tone, CI
   * - Output after release, peak (time after release)
     - 0.100 V (0.08 us)
     - 0.120 V (0.11 us)
     - 0.084 V (0.06 us)
     - wake, CI
   * - Crossover of the amplifier loop, narrow and wide
     - 4.58, 9.07 MHz
     - 5.14, 10.47 MHz
     - 4.24, 7.98 MHz
     - loop, CI
   * - Lag of v(outf)/v(n3) at 300 kHz, wide
     - 1.45 deg
     - 1.30 deg
     - 1.53 deg
     - loop, CI
   * - Output noise of the ladder, Rf and Rg, amplifier, DAC and bias
     - 51.7, 18.1, 42.0, 22.0, 1.2 uVrms
     - 47.8, 16.7, 33.0, 21.7, 1.6 uVrms
     - 52.3, 18.3, 49.3, 21.3, 1.2 uVrms
     - noise, CI
   * - Largest INL over the 30 samples
     - 0.37 LSB
     -
     -
     - dnl, CI

The THD at every corner sits at the floor that the quantised -1 dBFS
codes give through an ideal filter (-59.6 dBc), within 1 dB. The wide
tone's THD is set by the amplifier, whose third harmonic at the output
lies 5 to 8 dB above the DAC node's; at ff_hot, where the amplifier's DC
gain is lowest, its second and third harmonics reach -55.0 and -50.5 dBc
and the THD -48.5 dBc, 8.5 dB inside its row. The noise figures are
estimates from .noise at code 128, and the stretch limit of 60 uVrms is
out of reach in this architecture, because the ladder, Rf and Rg and the
amplifier alone give 57 to 75 uVrms over the CI corners (section 7).

At ff_hot the search on the drawn replica and comparator ends at code 25,
one above the code that the model predicts from its ideal replica, and
model_agreement reads 0.20 dB there against 0.3 dB, and the wide mode's
0.125 dB; at the other corners the codes agree and the model is within
0.033 dB in both modes.

The output levels at codes 0, 128 and 255 are given below (levels, CI, on
the extracted blocks at the code that the search finds). The design values
follow from 170 pedestal units and code units of iref / 170 each into R1
of 20 kOhm, and the filter's DC gain of 2: 0.400, 0.701 and 1.000 V. The
offset is the output at code 0 against 0.4 V, and the gain error the span
from code 0 to 255 against 0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Code 0
     - Code 128
     - Code 255
     - LSB
     - Offset
     - Gain error
     - Tracking
   * - tt
     - 0.3966 V
     - 0.6955 V
     - 0.9921 V
     - 2.335 mV
     - -3.5 mV (-0.86 %)
     - -0.75 %
     - +0.11 %
   * - ss_cold
     - 0.4337 V
     - 0.7600 V
     - 1.0835 V
     - 2.548 mV
     - +33.7 mV (+8.42 %)
     - +8.31 %
     - -0.11 %
   * - ff_hot
     - 0.3526 V
     - 0.6191 V
     - 0.8835 V
     - 2.082 mV
     - -47.4 mV (-11.84 %)
     - -11.52 %
     - +0.32 %

Offset and gain error have one cause. The DAC's currents are set by iref,
which the host supplies as a fixed 10 uA, and are within 0.8 % of their
design value at every corner (dac_fullscale of signoff/dac.toml), while R1
is a res_high_po resistor, whose sheet resistance follows the resistor
corner and its temperature coefficient: about +9 % at ss_cold (resistors
high, -40 C) and -11 % at ff_hot (resistors low, 85 C). Every level is
iref times R1 times a ratio of unit counts, so the offset and the gain
error are the same fraction to within the tracking error, the gain error
less the offset error (row level_tracking, within 1 %), which the code
units against the pedestal and the amplifier's offset leave. At ss_cold
the top code reaches 1.08 V, above the nominal swing of 0.4 to 1.0 V.

A host that needs the nominal levels makes iref from a reference voltage
across a resistor of the same res_high_po kind, iref = Vref / Rref, on the
same die and at the same temperature. The levels are then 2 x (R1 / Rref) x
Vref x (170 + code) / 170, which depends on the ratio of two resistors of
one kind and not on their corner: from a 1.2 V reference, Rref is 120 kOhm,
six units of the filter's 20 kOhm unit, for 10 uA at every corner. A host
that keeps a fixed iref gets the levels of the table and sets its laser
bias for them; the filter's response and the trim code do not depend on
them.

5 Calibration and wake-up
-------------------------

pd must be held high while vdd ramps, and released once vdd is within
1.62 to 1.98 V, because the logic has no power-on reset. Released
earlier, the logic can stop with ready low and the filter at code 31, from
which only pd recovers it, or calibrate on a supply that is still rising.
No testbench of the project ramps vdd: each holds it at its final value
from the start, and those that release pd start with it high.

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
   * - amp_enable rises, the amplifier's output source comes on
     - at the last edge of the wait
     - 4 us
   * - Five bits, each 1 reset, 4 charge and 1 compare
     - 30
     - 19 us
   * - Filter takes the code, ready and dac_filter rise
     - at the last edge
     - 19 us

The replica is switched on at the first edge of the gated clock, so it has
6 periods before the first charge. The comparator output cmp_fast is high
when the replica is above the threshold at the compare edge, so its RC is
too small and the trial bit stays set. With cal_bypass high, the filter
takes trim_in once the bias wait is over and ready rises there, while the
logic runs the five bits' periods with the replica held off, so that
dac_filter rises at the same edge in both modes. A sweep of the release
instant over one clock period at tt ended with ready high and code 12 at
all ten instants (doc/crossings.rst), and the SAR testbench releases pd at
every phase of the clock and checks when amp_enable and dac_filter rise
(section 8).

amp_enable keeps 84 of the amplifier output source's 86 fingers off until
the bias wait has ended, so the first stage's cascode bias is up before the
output stage can source its full current. The output after release peaks
at 0.100 V at tt, 0.120 V at ss_cold and 0.084 V at ff_hot, within
0.11 us of release (wake, CI), against 0.41 to 0.51 V before (doc/failures.rst,
5.10 and 2.15). dac_filter closes the DAC's gate-line filter once the
search has ended, so the sources' gates follow the reference line as it
comes up and the filter's slow pole does not lengthen the wake-up. The
settling time and the output at mid-scale at each corner are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Settling within 1 LSB
     - Output at code 128
     - Peak after release
   * - tt
     - 12
     - 38.55 us
     - 0.6956 V
     - 0.100 V at 0.08 us
   * - ss_cold
     - 4
     - 44.94 us
     - 0.7602 V
     - 0.120 V at 0.11 us
   * - ff_hot
     - 25
     - 35.37 us
     - 0.6189 V
     - 0.084 V at 0.06 us

The figures come from the wake testbench of the CI run, on the extracted
blocks and the logic's netlist. The whole circuit runs until 22 us after
release, 3 us after ready, and the analog path alone from its state then
(section 9); on the netlists of commit eff506f a run of the whole circuit
over the full record gave settling times within 0.006 us of the two-part
runs (doc/failures.rst, 5.16), and that check was not repeated on the
present core. The settling time is the last time that the output leaves the band
of 1 LSB around its final value, so it moves in steps of half a period of
the filter's ringing (doc/failures.rst, 5.17).

With wide high the same testbench (``make wake-wide``, on the tree of
commit 1c5a906, outside CI) gives the times below. The logic takes the
same code, the release peak is the same, and the wide filter settles
about four times faster once ready has opened its three-quarter sections.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Settling within 1 LSB, wide
     - Output at code 128
     - Peak after release
   * - tt
     - 12
     - 25.11 us
     - 0.6955 V
     - 0.100 V at 0.08 us
   * - ss_cold
     - 4
     - 24.23 us
     - 0.7600 V
     - 0.120 V at 0.11 us
   * - ff_hot
     - 25
     - 24.69 us
     - 0.6188 V
     - 0.084 V at 0.06 us

The output stays below 0.13 V until amp_enable rises, apart from a pulse
of under 0.2 us at release, then rises with the amplifier, overshoots its
final level in the narrow mode by 57 to 64 mV 13 to 19 us after release
and rings down at the filter's complex pole (wake, CI). A user who needs a
quiet output holds the laser bias off until ready.

6 Model
-------

6.1 Equations
~~~~~~~~~~~~~

The model (cirta/model.py) solves the filter core as Y(jw) v = i over its
named nodes n1, n2, n3, fb, out and the two mid-points of R2 and R3, and
every bank and section net, which stays a node whatever its switch does.
Each resistor unit is a series conductance with half of its body
capacitance at each end. Each filter capacitor is its quarter and
three-quarter sections, each a fixed array with its trim unit, and the
bank bits' sections, each between its own nets. Each switch is a separate
element: closed, its conductance between its ends and its own capacitance
on its outer end, open, only its off capacitance there. The logic's lines
decide which switches close at a code and mode. Every capacitor of the
extracted core is added between the nodes that it joins, where the nets
of the supply, bias, trim lines and amplifier internals count as ground
and the pair's tail, which follows the inputs in the closed loop, is left
out. The amplifier is a voltage source out = A(jw) (v(n3) - v(fb)) with
the input admittance of each input to ground, measured in each mode. The
DAC is a current into n1, and the gain is referred to that current times
R1. The elements that the replica does not track (the amplifier, its
input admittances, the switches' capacitances and the switches
themselves) can each be left out, to give its share of an error.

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
simulations at the corner that it runs, through the extracted blocks.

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
   * - Amplifier gain A(jw) and input admittances, in each mode
     - .ac of the extracted core at the searched code, with 0 V sources
       between each input and its pair's gates, in the narrow and then
       the wide mode
   * - Each switch's conductance and capacitances
     - every bank and section switch of the extracted core alone, its ends
       at the nodes' level: closed and driven from its outer end, closed
       and driven from both ends together, and open
   * - DAC levels
     - operating points of the DAC core into 20 kOhm at 20 codes, each
       checked for convergence and its decoder lines read back

The testbench writes the parameters into model_parameters.json of its run
folder, reads them back through the model's own loader, and prints the
model's code, its gain figures at that code in both modes,
gain_75k_error_db (the absolute difference between the model's and the
transistors' 75 kHz gain after calibration), gain_300k_error_db (the same
of the wide mode's 300 kHz gain, both from v(n1) and without the
zero-order hold), the wide mode's shares of each untracked element, and
sfdr_dbc (a full-scale tone of 4096 samples near 20 kHz, spurs up to
500 kHz). The closed switch's capacitance is taken with both of its ends
driven together, because through its few ohms its section side moves with
the node: taken from one end alone, with the other held, it missed half
of the channel and the far junction, and the model read the narrow gain
0.09 dB high at tt (doc/failures.rst, 7.6).

6.3 Agreement and long records
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model testbench's figures are given below at each CI corner (model,
CI). The model's code equals the transistors' search at tt and ss_cold,
where its 75 kHz gain agrees within 0.018 dB and its wide 300 kHz gain
within 0.033 dB. At ff_hot the search on the drawn replica and comparator
ends at code 25, one above the model's 24, and the agreement is 0.20 dB
and 0.125 dB there.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trim code, transistors and model
     - 12, 12
     - 4, 4
     - 25, 24
   * - 75 kHz gain re 10 kHz, transistors
     - -0.420 dB
     - -0.423 dB
     - -0.743 dB
   * - 75 kHz gain re 10 kHz, model
     - -0.402 dB
     - -0.404 dB
     - -0.541 dB
   * - gain_75k_error_db
     - 0.018 dB
     - 0.018 dB
     - 0.202 dB
   * - 10 kHz gain, model
     - 5.939 dB
     - 5.938 dB
     - 5.937 dB
   * - 300 kHz attenuation, model
     - 38.54 dB
     - 38.47 dB
     - 38.67 dB
   * - Wide 300 kHz gain re 40 kHz, transistors
     - -0.392 dB
     - -0.581 dB
     - -0.123 dB
   * - Wide 300 kHz gain re 40 kHz, model
     - -0.423 dB
     - -0.614 dB
     - +0.002 dB
   * - gain_300k_error_db
     - 0.031 dB
     - 0.033 dB
     - 0.125 dB
   * - Wide 1.2 MHz attenuation, model
     - 38.54 dB
     - 38.33 dB
     - 38.67 dB

The model's replica has an ideal header and comparator, so a code
boundary that lies within a few millivolts of the threshold can fall
either way; the crossings are given in doc/crossings.rst.

The records below are too long for CI and come from ``make
model-records`` (scripts/model_records.py) on the parameters of the CI
run of commit 1c5a906. Unit mismatch is drawn with the plan's budget of 2 % sigma a unit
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
     - 68.8 dBc
     - 68.8 dBc
     - 69.0 dBc
   * - SFDR over 100 unit mismatch draws, worst and median
     - 58.5, 66.6 dBc
     - 58.5, 66.6 dBc
     - 58.5, 66.4 dBc
   * - Largest DNL over 1000 unit mismatch draws (median of the draws)
     - 0.46 LSB (0.20)
     - 0.55 LSB (0.23)
     - 0.51 LSB (0.24)
   * - Largest INL over the same draws (median)
     - 0.64 LSB (0.27)
     - 0.63 LSB (0.28)
     - 0.65 LSB (0.29)
   * - Monotonic draws
     - 1000 of 1000
     - 1000 of 1000
     - 1000 of 1000
   * - Codes over 1000 comparator offsets
     - 11 to 13
     - 3 to 5
     - 23 to 26
   * - 75 kHz gain over the same offsets, mean and sigma
     - -0.431 dB, 0.084 dB
     - -0.410 dB, 0.062 dB
     - -0.597 dB, 0.088 dB
   * - 75 kHz gain over the same offsets, range
     - -0.63 to -0.24 dB
     - -0.69 to -0.25 dB
     - -0.91 to -0.38 dB
   * - Resistors' thermal noise, 1 to 150 kHz
     - 54.9 uVrms
     - 50.7 uVrms
     - 56.0 uVrms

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
     - one code moves the gain by 0.16 to 0.23 dB at tt, 0.16 to 0.28 dB
       at ss_cold and 0.18 to 0.19 dB at ff_hot, so rounding leaves half
       of that
     - model, CI parameters
   * - Comparator offset, random 5 mV sigma and systematic 3 mV
     - 0.07 dB sigma, 0.04 dB
     - 0.062 to 0.088 dB sigma over 1000 offsets; systematic offset 0.60
       to 1.60 mV
     - model, records; offset, CI
   * - Replica against filter, Rf/Rg mismatch
     - 0.03 and 0.06 dB sigma
     - 0.042 dB sigma at tt, all mismatch included; ss_cold and ff_hot in
       doc/crossings.rst
     - response, CI and crossings
   * - Amplifier GBW and DC gain
     - under 0.1 dB and 0.08 dB
     - DC gain 64.0 to 72.7 dB over the input range; the model takes the
       amplifier's measured A(jw) and agrees within 0.018 dB where its code
       is the transistors' own
     - loop and model, CI
   * - Code step at a supply change, ff at 85 C
     - up to 0.2 dB
     - code 25 at 1.98 V and at 1.62 V (doc/crossings.rst)
     - response, CI and crossings
   * - Untrimmed parasitics of n2 and n3
     - up to 0.3 dB
     - the fixed parts absorb the strays at code 12, and the gain is
       -0.42 to -0.74 dB at the CI corners
     - response, CI
   * - All sources
     - -1.5 to +1.0 dB
     - -0.420 to -0.743 dB at the CI corners; the crossings in
       doc/crossings.rst
     - response, CI and crossings

The wide mode's budget (Cirta architecture, section 10) is given below against the
model's shares and the transistors' figures at each CI corner. A share is
the difference that an element makes to the wide 300 kHz gain relative to
40 kHz, by the model at the corner's code: the element left out of the
model against the whole model. The shares at tt are absorbed in the
quarter sections' sizing (section 1.6), so what counts against the limits
is their spread over the corners.

.. list-table::
   :header-rows: 1
   :widths: 30 18 13 13 13 13

   * - Source
     - Budget on the 300 kHz gain
     - tt
     - ss_cold
     - ff_hot
     - Source, run
   * - Trim code
     -
     - 12
     - 4
     - 25
     - response, CI
   * - One code step about the found code
     - +-0.15 dB after rounding
     - 0.15, 0.18 dB
     - -0.03, 0.21 dB
     - 0.15, 0.12 dB
     - model, CI parameters
   * - Amplifier, finite gain and lag with the wide bias
     - 0.1 dB
     - +0.207 dB
     - +0.209 dB
     - +0.236 dB
     - model, CI
   * - Lag of v(outf)/v(n3) at 300 kHz (0.1 dB is 1.7 deg)
     - 1.7 deg
     - 1.45 deg
     - 1.30 deg
     - 1.53 deg
     - loop, CI
   * - Amplifier input admittance on n3 and fb
     - 0.32 dB over the corners
     - -0.776 dB
     - -0.900 dB
     - -0.674 dB
     - model, CI
   * - Switch capacitance on the nodes
     - with the next row
     - -0.227 dB
     - -0.241 dB
     - -0.213 dB
     - model, CI
   * - Switches, capacitance and resistance
     - 0.02 to 0.27 dB
     - -0.250 dB
     - -0.256 dB
     - -0.240 dB
     - model, CI
   * - 300 kHz gain re 40 kHz, model
     -
     - -0.423 dB
     - -0.614 dB
     - +0.002 dB
     - model, CI
   * - 300 kHz gain re 40 kHz, transistors
     - -1.5 to +1.0 dB
     - -0.392 dB
     - -0.581 dB
     - -0.123 dB
     - response, CI

The amplifier's share moves by 0.03 dB over the corners, the input
admittance's by 0.23 dB and the switches' by 0.02 dB, within the plan's
0.1, 0.32 and 0.27 dB. The amplifier's share of 0.21 dB at tt is more
than its phase lag alone gives (1.45 deg, about 0.08 dB), because its
finite gain at 40 kHz and its common-mode response count too; it is
absorbed at tt with the rest. The lag alone meets its 1.7 degrees at the
CI corners but reaches 1.78 and 1.81 degrees at two crossings
(doc/crossings.rst), so the item stands in signoff/pending as
wide-amp-lag. The spread of the 300 kHz gain over the
CI corners, 0.46 dB, holds the input admittance's 0.23 dB and the code
step's rounding, which lands the filter up to half a code either side of
its ideal RC; the crossings, where the resistor moves against the MIM,
are given in doc/crossings.rst.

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
     - 51.7 uVrms
     - 54.9 uVrms with Rf and Rg
   * - Rf and Rg
     - 18 uVrms
     - 18.1 uVrms
     -
   * - Amplifier
     - about 7 nV/rtHz needed
     - 42.0 uVrms (about 18 nV/rtHz)
     - not modelled
   * - DAC sources
     -
     - 22.0 uVrms
     - not modelled
   * - Bias, through the DAC's gate line
     - to be cut at its source
     - 1.2 uVrms, behind the gate-line filter
     - not modelled
   * - Total
     - 60 uVrms (stretch)
     - 72.5 uVrms
     -

The amplifier misses its share. The bias block's lower devices were made
32 x 16 um, which halved the bias path's share, and the DAC's gate-line
filter, the third attempt on the row, cut it from 46.2 to 1.2 uVrms, so
the total fell from 86.5 to 72.2 uVrms at tt in the run of commit
eff506f, and it is 72.5 uVrms at tt, 64.3 at ss_cold and 77.2 at ff_hot
in CI. What is left is the resistors' 54.5 uV and the amplifier's 33 to
50 uV, so the row is out of reach in this architecture (doc/failures.rst,
2.10, 2.13, 3.6 and 5.15). The stretch row is printed as missed and stands
in signoff/pending as noise-stretch.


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
   * - Passband mode alternated between releases, in search and bypass
     - every release
   * - wide toggled three times a period through a whole search, search
       and bypass
     - 6
   * - wide changed one period before the release edge (the new mode taken)
     - 4
   * - wide changed at the release edge (either mode, the same on all three
       lines and held until pd)
     - 4

It checks that each charge lasts exactly 4 periods, the code at each
compare, the final trim_rep and trim_filter, that trim_filter holds 31
until ready and then changes once, rep_off, that amp_enable rises at
the end of the bias wait and dac_filter at the end of the five bits'
periods in both modes, and the power-down values
10 ns after pd is asserted and at every period while it is held. In every
release it checks the mode's lines too: trimn4 to trimn0 and narrow closed
until ready and then, in the wide mode, open, each changing once and in
the same step as trim_filter, and wide_bias from the release edge until
pd. Both runs end with failures = 0, cases = 32 (the target codes
searched) and runs = 102 (every release checked). At the release edge
the RTL took the new mode and the netlist the old one, both allowed.

The reset test (bench/sar/sar_reset_tb.sv, run by bench/sarreset.py)
starts two copies from unknown states, one with pd asserted on a running
clock and one with its clock still unknown, and then drives unknown
inputs, inputs toggling in power-down, a search, a pd pulse and bypass,
with wide random or unknown in power-down and unknown during a search once
it has been taken. It counts every unknown bit of the 23 output bits,
sampled every eighth of a period, on the RTL and on the netlist. It ends
with unknown_outputs = 0.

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
     - 297.8
     - the final step, each corner reported alone after the parasitics
   * - hold_slack_ns
     - 0.207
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
tt where a row asks for them. Every analog block (filter_core, replica,
comparator, bias, dac and dac_register) takes its extracted netlist there,
with capacitance only and the fingers of each transistor merged into one
device of their total width (``make extract``, cirta/merge_fingers.py). The
logic, cal_sar, takes its synthesised netlist of kit cells, and the
testbenches' own kit buffers take the kit's netlists, so signoff marks the
rows whose benches hold them (tone_thd, wake_up, active_power,
powerdown_current, wake_trim_error, comparator_offset, wide_tone_thd and
wide_active_power) as met on the schematic. Each drawn block has a configuration of its own (kind analog),
which judges its DRC (the kit's KLayout deck and Magic's full rules), LVS,
LEF, extraction and one row on that block alone at every corner; they are
listed in section 1.5. Whole-circuit testbenches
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
     - trim_code, gain_10k_db, gain_75k_rel_db, atten_300k_db, and at the
       same code in the wide mode wide_gain_40k_db, wide_gain_300k_rel_db,
       wide_atten_1200k_db
   * - switches
     - every bank and section switch of the extracted core alone in series
       with its own MIM units, the node at 0.15 and 0.65 V, gate at vdd,
       series R and C from the admittance at 1 MHz
     - ron_c_max_ns and the worst switch on each node
   * - tone
     - the response search, then the analog path alone with the decoder's
       inputs switching as the register drives them for the first 52.25 us
       of the 20 kHz tone at -1 dBFS, then cirta with that code on the trim
       pins from the analog path's node voltages and the register's flops
       in their state, one period analysed from 56 us; the logic, whose
       sequence has ended and whose clock is gated off, is held there as the
       levels of its outputs through 1 kOhm (TONE_LOGIC=transistors keeps it
       on transistors in its state)
     - thd_db, vdac_thd_db, harmonics 2 to 5, gain_20k_db, active_mw of
       the analysed period
   * - wide_tone
     - the tone testbench in the wide mode (bench/tone.py --wide): an
       80 kHz tone at -1 dBFS, the analog path for 13.75 us, then cirta from
       its state with wide on its pin and the mode flop set, one period
       analysed from 15 us
     - thd_db, harmonics 2 to 5, gain_80k_db, active_mw
   * - wake
     - the response search, then cirta released from power-down at code 128
       with the logic running the search, for 22 us, then the analog path
       alone from its node voltages with the code and trim code as levels,
       to 70 us after release; the run fails unless ready, amp_enable and
       dac_filter are high at the hand-over, because the analog path holds
       the enables high
     - settle_us, trim_code, trim_error_codes, spike_peak_v,
       handover_step_mv
   * - levels
     - the response search, then operating points of the analog path at
       codes 0, 128 and 255 with every decoder line and level read back
     - out_code0_v, out_code128_v, out_code255_v, offset_mv,
       gain_error_pct, tracking_error_pct
   * - model
     - block simulations, then the model (section 6)
     - gain_75k_error_db, gain_300k_error_db, the wide mode's shares,
       sfdr_dbc, model_code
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
       0.15 and 0.65 V too, in the narrow and then the wide mode
     - phase_margin_deg, amp_gain_min_db, phase_margin_wide_deg,
       amp_gain_min_wide_db, lag_300k_wide_deg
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
rebuilding the layout and extraction where the patch touches them, and
each must fail the check named below. No design was changed so that a
fault gets caught.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Must fail
   * - rg_unit_on_outs
     - one Rg unit wired to outs in the layout script
     - LVS of signoff/filter_core.toml
   * - swapped_register_bits
     - register bits 2 and 3 swapped, in the schematic and the drawn
       register alike
     - row register_level_error of signoff/cirta.toml
   * - replica_unit_missing
     - the replica's resistor string one unit short (15 of 16), in the
       schematic and the layout alike
     - row model_agreement of signoff/cirta.toml
   * - sar_charge_five_periods
     - the search charges the replica for 5 periods instead of 4
     - row sar_failures of signoff/cirta.toml
   * - sar_wide_live
     - the mode flop takes wide at every clock edge instead of only at
       the release edge
     - row sar_failures of signoff/cirta.toml
   * - section_switch_wrong_bit
     - the node-side switch of C3's bit-4 three-quarter section on trimn3,
       in the schematic and the layout alike
     - row gain_75k of signoff/cirta.toml
   * - replica_unit_missing_row
     - the drawn replica's vrep riser climbs to the top pad of the first
       charge unit, which shorts that unit
     - LVS of signoff/replica.toml

Runs outside CI are recorded in doc/crossings.rst: each block's shortest
testbenches, the model testbench among them, at the five crossings of the
supply, temperature and passive ranges (``make crossings``), the response
over 30 mismatch samples at ss_cold and ff_hot in both passbands (``make
mismatch``), a sweep of the pd release instant over one clock period
(``make release-sweep``), and the wake-up in the wide passband (``make
wake-wide``). The model's long records are made by ``make
model-records`` (section 6.3).


10 Plots
--------

The plots are drawn by ``make plots`` from the run folders of the CI run
(commit 1c5a906) and by ``make model-records`` from its model parameters.
The filter's response in both passbands at the three corners, from v(n1)
at 1 Hz to the output on the extracted blocks at the code of the search,
is shown below, the narrow mode drawn solid and the wide mode dashed.

.. image:: response.png

The spectrum of the tone streamed through the whole circuit at tt, one
period from 56 us, is shown below.

.. image:: tone.png

The output after release from power-down at mid-scale code, with the
logic running the search, is shown below at the three corners: the whole
circuit until 22 us after release (24.1 us on the axis), then the analog
path from its state.

.. image:: wake.png

The DAC core's DNL and INL over the 30 mismatch samples at tt are shown
below.

.. image:: linearity.png

The model's long record is shown in section 6.3 and the drawn blocks in
sections 1.1 to 1.4.


11 CPU time
-----------

The CPU time of every simulation of a CI run is given below, as each
testbench prints it from its own child processes, with signoff's own work
(netlists, extraction, faults, checks) as other, and each drawn block's
whole run under its name (``make cpu``). Three clean-clone runs on all 8
cores of the machine are listed: the last before the wide passband
(commit eff506f), the first with it (commit 1534572), and CI (commit
1c5a906), where the tone holds the idle logic as levels.

::

    bench       eff506f            1534572            1c5a906
                runs  CPU  long    runs  CPU  long    runs  CPU  long
    bias           1   0.17  0.17     1   0.15  0.15     1   0.20  0.20
    comparator     1   1.74  1.74     1   1.51  1.51     1   1.96  1.96
    dac            1   0.80  0.80     1   0.82  0.82     1   1.02  1.02
    dnl           30   9.49  0.39    30  10.27  0.48    30  10.31  0.49
    filter_core    1   0.91  0.91     1   1.03  1.03     1   1.29  1.29
    flow           1   1.78  1.78     1   2.34  2.34     1   1.85  1.85
    levels         3   0.89  0.35     3   0.78  0.27     3   0.76  0.28
    loop           3   0.05  0.02     3   0.13  0.06     3   0.15  0.07
    model          3   0.69  0.26     3   0.92  0.33     3   0.66  0.24
    noise          3   0.81  0.29     3   1.06  0.38     3   0.78  0.27
    offset         3   1.34  0.51     3   1.94  0.70     3   1.27  0.44
    other          1   3.75  3.75     1   5.79  5.79     1   6.04  6.04
    power          2  14.61  7.50     2  23.44 12.53     2  20.03 10.73
    register       3   1.06  0.45     3   1.56  0.59     3   1.05  0.40
    replica        1   0.55  0.55     1   0.50  0.50     1   0.60  0.60
    response      33   6.22  0.26    33   6.46  0.23    33   6.52  0.27
    sarbench       1   0.04  0.04     1   0.04  0.04     1   0.04  0.04
    sarreset       1   0.04  0.04     1   0.04  0.04     1   0.03  0.03
    settle         3   0.56  0.20     3   0.63  0.23     3   0.54  0.19
    switches       -     -     -      3   0.02  0.01     3   0.02  0.01
    tone           3  31.36 10.94     3  45.77 16.17     3  13.16  4.60
    wake           3  20.07  7.24     3  24.94  8.85     3  22.67  7.94
    wide_tone      -     -     -      3  13.72  4.69     3   4.60  1.84
    all          101  96.91         107 143.84         107  95.57

CI took 95.6 CPU-minutes and 22.2 minutes of wall time, within the plan's
budget of 100 CPU-minutes and the aim of 30 minutes. The wide passband
made every whole-circuit run slower: the first run with it took 143.8
CPU-minutes and 24.5 minutes of wall time, with tone runs of 14.6 to
16.2 CPU-minutes, because the core's new switches and amplifier legs and
the logic's mode lines cost 16 % more iterations and 13 % more time an
iteration (doc/failures.rst, 5.19). Holding the calibration logic, which
does not act in the tone's analysed period, as the levels of its outputs
took the tone to 4.6 and the wide tone to 1.8 CPU-minutes a run, with
the same THD within 0.012 dB at tt. The two power runs, 10.7 and 9.3
CPU-minutes, stay over the cap of 9 a run, because their deck holds the
whole circuit with the logic acting for 70 us; the item stands in
signoff/pending as cpu-budget. The model, the Icarus testbenches and the
flow add 2.6 CPU-minutes.

Drawing and extracting the blocks made the whole-circuit runs slower:
with Magic's extraction finger by finger, a whole-circuit run on the
extracted DAC took about nine times as long as on its schematic
(doc/failures.rst, 4.13), because its 1,412 fingers each became a device.
Merging the fingers of each transistor into one device of its total width
(never m, whose copies would share one mismatch draw) left 264 devices in
the DAC and 72 in the core, and signoff's LVS matches each merged netlist
against its schematic. The tone and wake then run their whole circuit
only where the logic or the register acts: the tone from the analog path's
state 3.75 us before its analysed period (1.25 us in the wide mode), and
the wake until 3 us after ready (doc/failures.rst, 5.16).

One whole clean-clone run of commit eff506f was pinned to 2 cores
(``taskset -c 0,1 bash .ci/run``, with an empty HOME). It ended SIGNOFF
PASS on every configuration and took 46.4 minutes of wall time and 88.7
CPU-minutes. No run of the wide passband was pinned to 2 cores; at 95.6
CPU-minutes, one would take about 48 minutes of wall time or more on 2
cores, judging by the runs of commit eff506f, under the 100 minutes that
keep CI's limit of 120.

CPU time on this machine moves with its load by about a third for the
same circuit: clean-clone runs of the same circuits as commit eff506f took
71.6 to 96.9 CPU-minutes. The row cpu-budget stands while recorded runs
miss it, and ``make cpu`` reports a run that meets both the budget and
the cap while the row stands without failing it (doc/failures.rst,
5.18).
