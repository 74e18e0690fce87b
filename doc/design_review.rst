.. ============================================================================
.. design_review.rst  Findings of the design review and their cover
.. ============================================================================

Design review
=============

1 Scope
-------

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second reading of the plan added two cases on
the calibration logic (R1 and R2). The first build was then read block by
block, with the sign-off report of a clean-clone run, and its findings are
R3 to R11. The third review read a clean-clone run of the finished
specification and the plan's sections on the rest of the IP drawn and the
wide passband, and its findings are R12 to R14. Each finding below holds
the failing case, its severity, the fix that the design carries, and the
test or run that covers it. Where the cover
is not built yet, the table says so and the item stands in signoff/pending.

2 Findings
----------

The table lists every finding. Severity S is serious, M is minor.

.. list-table::
   :header-rows: 1
   :widths: 6 30 5 30 29

   * - Id
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - S1
     - The CPU plan exceeded its own budget of 90 CPU-minutes (94 before
       faults and the analog configuration), and a tone run at the wake
       bench's rate took 6 CPU-minutes against the cap of 5.
     - S
     - The response bench is a trim search over the replica and comparator
       with the bench keeping the SAR's bookkeeping, then .ac of the core.
       The tone run is cut to 150 us.
     - Every bench prints the CPU time of its ngspice process as cpu_s, and
       ``make cpu`` (run by CI after sign-off) tabulates every run. It fails
       on a run without the figure, over 100 CPU-minutes in all or over 9 a
       run, unless the row cpu-budget stands in signoff/pending (see R3).
   * - S2
     - The host clock may run in power-down. At ff_100C_1v95 each flop's
       clock pin takes 50 nA at 2 MHz, so 33 free-running flops and leakage
       reach 2.5 to 2.9 uA against 2 uA.
     - S
     - The DAC register and cal_sar are clocked through the kit's
       latch-based clock gate (sky130_fd_sc_hd__dlclkp_1). Only the two flops
       of the reset synchroniser see the free-running clock.
     - The power bench keeps clk running at 2 MHz through power-down. Row
       powerdown_current at ff_hot.
   * - S3
     - Comparator kickback of about 3.6 fC onto the divider tap (88 kOhm,
       45 fF) moves it by up to 80 mV in the decision window, one-sided, so
       the replica looks fast and the filter RC comes out high.
     - S
     - A MIM capacitor on the tap equal to the replica capacitor makes the
       kick common mode, the bias wait is 6 periods so that the tap settles,
       and the systematic offset budget is 3 mV with the real sources.
     - The offset bench drives the comparator from the replica and divider
       and finds the flip point by bisection of the compare instant. The
       project's row comparator_offset (within 3 mV) runs it at every
       corner on the drawn replica and comparator (0.60 mV at ss_cold, 1.07
       at tt and 1.60 at ff_hot in the sign-off run), as does the
       comparator's own configuration, and ``make offset`` runs it at
       ss_cold alone. Rows
       gain_75k and gain_75k_spread.
   * - M1
     - Keeping the largest fast code truncates. The RC error is 0 to -1 step
       (up to -3.2 % at low codes), with a bimodal spread of 0.11 dB sigma
       at tt.
     - M
     - The replica's fixed capacitor is smaller by half a bank LSB, which
       turns the truncation into rounding.
     - trim_code of the response bench at each corner, against the code that
       the corner's RC factor of one resistor unit and one MIM unit predicts
       (12, 4 and 24 at tt, ss_cold and ff_hot). The model testbench
       predicts the code from its block runs and prints it beside the
       transistors' (model_code and trim_code), and row model_agreement
       judges the gain at the model's code. On the drawn replica and
       comparator the search ends at 25 at ff_hot, one above the model's
       24, and model_agreement reads 0.24 dB there against 0.3 dB.
   * - M2
     - The replica carries parasitics that the filter barely sees (poly body
       to substrate, comparator gate, switches), 2 to 4 % of its RC, and the
       poly part follows its own corner.
     - M
     - The replica capacitor is sized to absorb its estimated parasitics.
     - Response at ss_cold and ff_hot, with 30 mismatch samples at each
       (``make mismatch``), and at the five crossings (``make crossings``),
       recorded in doc/crossings.rst.
   * - M3
     - One res_high_po unit of 0.5 um width gives an Rf/Rg ratio sigma of
       0.8 % (0.34 dB), failing the spread row alone.
     - M
     - Units of res_high_po_1p41, and Rf and Rg of four units each in common
       centroid (0.13 % ratio sigma).
     - Row gain_75k_spread (30 samples at tt).
   * - M4
     - Amplifier and Rf/Rg noise is shaped by the loop, whose noise gain
       rises from 2 to 11.8 near 80 kHz, so Rf = Rg = 20 kOhm gave 66 uV in
       all against the stretch limit of 60 uV.
     - M
     - Rf = Rg = 5 kOhm and an amplifier input noise of 5 nV/rtHz, for about
       59 uV, with the stretch row marked marginal.
     - The noise testbench and stretch row output_noise (72.2 uVrms at tt,
       63.7 to 78.1 over the CI corners, missed). The ladder, Rf and Rg and
       the amplifier alone give 69 uVrms at tt, so the budget of 59 uV does
       not hold with the amplifier's input noise at 16 nV/rtHz (failures
       2.10, 2.13 and 5.15, R4, R8 and R9, signoff/pending noise-stretch).
   * - M5
     - Capacitance on one node costs more than a common RC error (2 % on C3
       is -0.47 dB at 75 kHz, stray from n2 to ground -0.34 dB per pF).
     - M
     - Per-node budgets (n2 and n3 at most 0.5 pF), C2's bottom plate on
       out, the amplifier's effective input capacitance at most 0.5 pF.
     - Rows gain_75k, atten_300k and gain_75k_spread on the extracted core,
       and core_gain_10k of signoff/filter_core.toml. The drawn core with
       the wide passband's arrays has 0.19 pF of wire on n2 (0.06 pF of it
       to vss) and 0.27 pF on n3, besides the switches' own capacitance and
       the off bank bits' bottom plates, which the fixed sections absorb in
       each mode (failure 6.4, datasheet section 1.6). The model takes
       every stray of the extraction per node and each switch as an element
       of its own, and rows model_agreement and wide_model_agreement compare
       it with the extracted core at every corner. The planted fault
       replica_unit_missing must fail the first.
   * - M6
     - The CI corners miss the RC extremes (x1.31 and x0.735). At code 0 with
       res low at -40 C a step overshoots to 0.29 V at the output.
     - M
     - Both points are crossings run by ``make crossings``, and the
       amplifier's output range reaches 0.25 V.
     - ``make crossings`` runs response, loop, wake and the other short
       testbenches at both extremes and three more crossings (codes 2 and
       1, 28 and 29), recorded in doc/crossings.rst. The loop testbench
       holds the amplifier's gain at 0.15 and 0.65 V in (0.3 and 1.3 V
       out).
   * - M7
     - With code 31 held until the search ends, the state-space estimate
       settles in 43 us at ss_cold, not 39 us.
     - M
     - The estimate was corrected. The 70 us row still holds.
     - Row wake_up at every corner.
   * - R1
     - If the logic charged the replica for 5 periods instead of 4, the
       search would aim at 2.5 us and the filter RC would come out 25 % high
       (-4.7 dB at 75 kHz), while the response bench, which keeps its own
       bookkeeping, and the wake bench's settling row would both still pass.
     - S
     - The wake bench first runs the response bench's search at the same
       corner, and prints no settling time unless ready is high and the
       logic's code lies within one step of that search's code.
     - Rows wake_up and the project's wake_trim_error (at most 1 code) at
       every corner. The SAR testbench in Icarus checks that every charge
       lasts exactly 4 periods, on the RTL and the synthesised netlist
       (row sar_failures), and the planted fault sar_charge_five_periods,
       this very case, must fail that row.
   * - R2
     - pd is asynchronous to the running clock. Released just before an
       edge, some flops leave reset on that edge and others on the next, and
       a plain AND clock gate can pass a runt pulse, so the search can start
       in an illegal state, never end, and leave the filter at code 31.
     - S
     - pd resets the logic asynchronously, but the release passes a two-flop
       synchroniser on the free-running clock, and the search clock passes
       the kit's latch-based clock gate enabled by the synchronised release.
       The 6-period wait counts from that release.
     - The wake bench releases pd between clock edges, through the
       synthesised logic on transistors, at every corner. ``make
       release-sweep`` releases pd at ten instants over one clock period at
       tt, two of them within 2 ns of each clock edge (section 4 of the
       crossings record). The SAR testbench releases pd at 32 instants
       over one period, and at 0, 1 ps and 1 ns either side of an edge,
       and asserts it during a search (row sar_failures), and the reset
       test fails on any unknown output (row sar_reset).
   * - R3
     - The clean-clone CI run took 125 CPU-minutes on a quiet machine and
       195 on a busy one, a tone run up to 23, and a machine of 2 cores
       would come near CI's limit of 120 minutes.
     - S
     - DNL from one operating point a code on the DAC core, with the
       register checked by its own short transient. The tone streams one
       analysed period after 56 us. The trim search runs on the replica and
       comparator alone, apart from the filter core, whose extracted netlist
       made it several times slower. ``make cpu`` holds the whole run to
       100 CPU-minutes and every run to 9.
     - The CPU table of every CI run (``make cpu``), which counts the
       signoff runs' own work too (datasheet, section 11). The row
       cpu-budget stands in signoff/pending while the whole run or one run
       misses its budget in a recorded run (R13).
   * - R4
     - .noise of the whole circuit needed gmin stepping, which lost the
       flops' state, so the noise row had no figure.
     - S
     - The noise testbench runs .noise on the analog path alone (DAC core
       at code 128, bias, filter core at the search's code), checks its
       operating point, and prints each group's share.
     - Stretch row output_noise at every corner, with the shares printed
       by the noise testbench.
   * - R5
     - The tone ran at code 12 at every corner, so the filter was about
       20 % off its corner at ss_cold and ff_hot.
     - M
     - The tone testbench is a command testbench that runs the response
       search first and streams at its code.
     - Row tone_thd at every corner, with trim_code printed. A rerun of the
       first build at ff_hot at code 24 gave -46.9 dBc against -48.7 at code
       12, so the code was not the cause of its 12 dB (see R7).
   * - R6
     - About 0.2 to 0.5 us after release the output rises to about 0.5 V
       for under 1 us.
     - M
     - Two small changes were tried and did not remove it (failure 5.10).
       The third attempt keeps 84 of the output source's 86 fingers off
       until amp_enable rises at the end of the logic's bias wait and then
       brings their gate down over about a microsecond, while two fingers
       keep the loop closed (failure 2.15).
     - spike_peak_v and spike_at_us of the wake testbench at every corner:
       0.086 to 0.123 V within 0.1 us of release, against 0.41 to 0.51 V
       before (datasheet, sections 4 and 5).
   * - R7
     - The amplifier's DC gain fell to 46 dB at 0.15 V in at ff_hot.
     - S
     - The pair's bulk moved to vdd, the pair halved, the output source
       raised to 215 uA (failure 2.11). The ff_hot THD of the first build
       was the amplifier's second harmonic, 13 dB weaker at the DAC node.
     - The project's row amp_dc_gain (at least 60 dB at 0.15 and 0.65 V in)
       of the loop testbench at every corner, and the crossings.
   * - R8
     - The bias block's flicker noise, carried by the DAC's gate line, gave
       about 87 uVrms at the output.
     - S
     - The bias block's lower devices are 32 x 16 um (failure 3.6), and
       the DAC's unit and pedestal gates sit behind a gate-line filter of
       about 100 MOhm in weak inversion, bypassed in power-down and until
       dac_filter rises at the end of the logic's sequence (failures 4.11
       and 5.15).
     - The noise testbench's bias share at every corner, and the stretch
       row output_noise, which stays missed (signoff/pending,
       noise-stretch).
   * - R9
     - More amplifier current buys little noise while the mirror load sets
       it.
     - M
     - The load is degenerated (failure 2.13). A scaled run with the first
       stage doubled showed 80 against 86 uVrms at tt, at 350 uA and 56
       degrees of margin, so the current was not spent.
     - The noise testbench's amplifier share.
   * - R10
     - Operating points alone miss the register. A register with bits 2
       and 3 swapped gives 8 LSB of DNL while the THD stays inside its row.
     - S
     - The dac netlist is split into dac_register and the core dac. The DNL
       testbench checks each point's convergence and reads back the decoder
       outputs, and the register testbench compares the levels through the
       register with operating points of the core.
     - Rows dnl and monotonic (30 samples), the project's row
       register_level_error (0.1 LSB) at every corner and at the three hot
       crossings, where the gate-line filter brought it from 0.104 to 0.144
       LSB down to 0.031 to 0.038 LSB (failure 4.9, doc/crossings.rst), and
       the planted fault swapped_register_bits, drawn in the schematic and
       the register's layout alike, which must fail that row.
   * - R11
     - The amplifier's closed-loop error is 2/A, 1 % at 46 dB (0.42 dB at
       75 kHz), which the replica does not see.
     - M
     - 60 dB over the input range at every corner (R7).
     - Row amp_dc_gain and the crossings.
   * - R-rep
     - The replica's 35 resistor units have no common centroid with the
       filter's, so its 0.6 % budget against the filter rests on unit and
       orientation alone.
     - M
     - The replica is drawn (layout/replica.tcl) with its units in one row
       of the filter's unit, generator and orientation, along the edge
       that faces the core's resistor row in the floor plan.
     - The replica's own row replica_time in signoff/replica.toml at every
       corner on its extraction (R14), rows gain_75k and gain_75k_spread
       of signoff/cirta.toml on the extracted blocks, and the planted
       layout fault replica_unit_missing_row, which LVS must catch.
   * - R-lev
     - The DAC's output levels move with the resistor corner, because iref
       comes from the host and R1 is res_high_po: mid-scale settles at
       0.70, 0.77 and 0.62 V at tt, ss_cold and ff_hot.
     - M
     - No change to the circuit: offset and gain error share the one cause,
       iref times R1, so the datasheet gives the levels at codes 0, 128 and
       255 at each corner and tells the host to make iref from a reference
       voltage over a res_high_po resistor of the same kind, which tracks
       R1.
     - The levels testbench at every corner (datasheet, section 4) and the
       project's row level_tracking (gain error less offset error within
       1 %), which holds the two errors to one scale.
   * - R12
     - With bottom-plate switches for the wide passband's three-quarter
       sections, the floating plates leave capacitance on the nodes that
       the replica does not track, and at ss, 1.62 V, 85 C the wide 300 kHz
       gain reaches -1.61 dB against -1.5 dB.
     - S
     - Every three-quarter section, fixed part and bank bit, hangs from its
       node through a node-side NMOS switch (spice/trim_bank.spice and
       spice/filter_core.spice), so an open section leaves only the
       switch's own junction and overlap on the node. The quarter sections
       are sized from the extraction in the wide mode at code 12 and the
       three-quarter sections from the narrow mode, by a fit of the model
       to the target response in each mode. The amplifier's bias is raised
       in the wide mode (a second tail leg, an output leg and half of Cc).
     - Rows wide_gain_300k and wide_atten_1200k at every CI corner on the
       extracted core, wide_gain_300k_spread (30 samples at tt),
       wide_model_agreement, whose model keeps the amplifier's input
       admittance and each switch's junction as separate elements, and
       switch_ron_c (Ron x C of every bank and section switch within
       10 ns). In CI the
       wide 300 kHz gain is -0.58 to -0.12 dB at the CI corners, and
       ``make crossings`` gives -0.77 dB at ss, 1.62 V, 85 C, the failing
       case, where it runs first (doc/crossings.rst).
   * - R12-m
     - Minor findings of the third review on the wide passband: the
       amplifier's input capacitance spreads the wide gain by 0.32 dB over
       the corners; switch resistance costs up to 0.27 dB; the zero-order
       hold droops 0.32 dB at 300 kHz; the replica's bank step is smaller
       than any wide-mode unit; open bottom plates would be driven below
       vss when n1 falls.
     - M
     - The quarter sections absorb the systematic part at tt. The switches
       are sized for Ron x C of at most 7.7 ns. Both sides of the wide
       model row are taken from v(n1), without the hold. The replica keeps
       its own 145 fF unit. Node-side switches leave no open bottom plate.
     - The model testbench's shares of the wide 300 kHz gain (amplifier,
       inputs, junctions, switches) at every corner (datasheet, section
       7), row switch_ron_c, and row wide_model_agreement.
   * - R13
     - The CPU table summed to 100.5 against its own 100, and with the
       measured tone, wake and small testbenches it came to about 145, with
       every drawn block adding to each whole-circuit run.
     - S
     - The budget stands with its miss listed, the CPU of each run is
       listed before and after the blocks are drawn, the drawn blocks are
       simulated with their fingers merged into devices of their total
       width, and the tone starts the whole circuit from the analog path's
       state at its first sample of interest (failure 5.16).
     - The CPU table of every CI run (datasheet, section 11), which lists
       the runs before and after the blocks were drawn: 167.6 CPU-minutes
       before, 112.0 with the blocks drawn and the tone in two parts, and
       96.9 with the wake in two parts too. The wide passband took the
       first run with it to 143.8 CPU-minutes (failure 5.19), and holding
       the idle logic as levels in the tones brought it to 95.6, where only
       the two power runs stay over the cap of 9 a run (signoff/pending,
       cpu-budget). One whole run of the narrow IP pinned to 2 cores is
       recorded there: 46.4 minutes of wall time and 88.7 CPU-minutes,
       SIGNOFF PASS.
   * - R14
     - The replica's own row compared it with 320 kOhm x C(12), but its
       fixed capacitor is half a bank step small on purpose, so it read
       1.16 % short at tt against a window of 1 %.
     - M
     - The row is referred to the design value C x (0.72 + 0.0232 x
       11.5) x ln(19/7) x 320 kOhm, with the resistor and capacitor from
       unit runs at the same corner, within the 0.6 % of the error budget.
     - Row replica_time of signoff/replica.toml at every corner (datasheet,
       section 4).
   * - R-pup
     - pd low while vdd ramps: without power-on reset the logic can stop
       with ready low or calibrate on a rising supply.
     - M
     - Datasheet, sections 2 and 5: pd high until vdd is in range.
     - None: no testbench ramps vdd (signoff/pending).
