.. ============================================================================
.. failures.rst  Design failures met while building, with cause and fix
.. ============================================================================

Design failures
===============

1 Use
-----

Each note gives what failed, its cause and the fix that the design now
carries. Figures come from schematic runs of ``signoff sim`` at the corner
named. A limit that is still missed says so and stands in signoff/pending.

2 Filter amplifier and core
---------------------------

2.1 Open-loop gain of 38 dB
   An input pair of L = 0.5 um had low output resistance and about 0.2 V of
   drain-source room. Fixed with an L = 3 um pair, long lvt loads and then a
   wide-swing cascoded load (70 dB at tt, loop bench).

2.2 Input capacitance of 0.56 pF at n3
   The pair's bulk on vdd loaded n3 with its well. The bulk is now on the
   tail, which bootstraps it down to 0.024 pF.

2.3 Input pair in triode at 0.15 V in at ff_hot
   The lvt PMOS threshold drops more than the lvt NMOS one at ff_hot, so the
   pair leaves saturation at the bottom of the input range and the loop gain
   fell to 27 dB. The pair's W/L was held to 53 and the loads and second
   stage widened, which gives 45.9 dB of DC gain at 0.15 V in. The block
   budget of 60 dB over the whole input range is still missed there. The
   filter's own input only reaches 0.18 V at ff_hot (code 0, pedestal only),
   and no locked row is missed by it at the CI corners.

2.4 Phase margin of 64 degrees and GBW of 8.4 MHz in the first cut
   Fixed with Rz raised to 2.8 kOhm, which moves the compensation zero into
   the left half plane, and Cc cut to 4.4 pF (74 degrees and 11 MHz at tt).

2.5 Phase margin of 57 degrees at 1.3 V out at ff_hot
   A large second-stage gate pulled the second pole down. Fixed with a
   smaller device and Rz retuned (61 degrees).

2.6 75 kHz gain 0.3 dB low at ff_hot
   An open-loop gain of 55 dB put a -0.36 % error on the gain of two, which
   the replica does not see. The cascoded load brought it to -0.25 %.

2.7 C2 bank switch Ron x C of 16 ns at ss_cold
   With n2 at 0.65 V the body effect raised Ron. The switches are twice as
   wide (5.5 ns) for 0.12 pF of stray on n2, within its 0.5 pF budget.

2.8 Cascode bias left 0.08 V across the cascode at ff_hot
   Fixed by widening the bias diode from 1 to 2 um.

2.9 Standard-Vt NMOS loads tried for noise
   Flicker noise rose to 97 nV/rtHz at 1 kHz and the input range at ff_hot
   broke, so the lvt loads were kept.

2.10 Amplifier white input noise of 17.9 nV/rtHz against 5
   The lvt PMOS pair reaches a gm/Id of only 15 to 17 per volt, so 5 nV/rtHz
   needs about 2 mS, at least 120 uA a side, which the 280 uA budget cannot
   hold beside a class-A output that sources up to 130 uA. Not fixed. The
   stretch row output_noise is missed (see the results), and the budget of
   the plan for the amplifier's share is optimistic.

2.11 DC gain of 46 dB at 0.15 V in at ff_hot
   With the pair's bulk on the tail, d2 (held at the output device's Vgs)
   sat above the input plus the pair's threshold at the bottom of the input
   range, and the output device was starved at 1.3 V out, which also left
   58 to 60 dB at 0.65 V in with resistors low. The pair's bulk is now on
   vdd, which raises its threshold by about 0.27 V at the bottom of the range
   and 0.03 V at the top, the pair is halved to 80/3 to hold its input
   capacitance (0.28 to 0.41 pF at n3), and the output source carries
   215 uA. The loop testbench gives at least 63.8 dB over the range at the
   CI corners and the crossings (row amp_dc_gain).

2.12 GBW of 7.45 MHz at ss_hot_low after the pair change
   Fixed with Cc cut from 4.4 to 3.5 pF and Rz raised from 2.8 to 4.9 kOhm.

2.13 Mirror load setting the amplifier's noise
   The load's gm was 2.5 times the pair's, so its channel noise set the
   floor. The load sources are degenerated with 2.8 kOhm, which cuts the
   input noise from 19 to 16 nV/rtHz at 100 kHz. A 3.5 kOhm try cut the DC
   gain to 58.8 dB at ff_hot_low, so the cascode bias lift was held to
   0.08 V. A scaled run with the first stage doubled cut the amplifier's
   share of the output noise from 41 to 29 uVrms (80 uVrms in all at tt),
   at 350 uA, 0.82 pF at n3 and 56 degrees of phase margin, so that current
   was not spent.

2.14 Response of the drawn core 0.5 dB below the schematic
   The first extracted core gave a 75 kHz gain of -1.67 dB at tt, because
   Magic counted metal4 over metal3 inside every MIM unit as capacitance
   between the plates (70 fF a 28.29 um unit, 4.5 %). The generator's
   contact stripe setting (ccov 2) leaves 5 fF a unit, and the gain came
   back to -1.21 dB. Tracks that ran the full width of the arrays and the
   amplifier cost another 0.06 dB and were cut at their last tap. The rest
   was the amplifier's input capacitance and the stray on n3, which the
   fixed part of C3 did not allow for.

2.15 Output spike at wake-up, third attempt
   The earlier notes (5.10) left a jump of the output to 0.41 to 0.51 V
   within 0.3 us of release at every corner, because the output source and
   the tail share one gate line and the source came up before the cascode
   bias of the mirror load. The logic now raises amp_enable at the end of
   its bias wait, 6 periods after its first gated edge. Holding the whole
   output source off until then moved the spike to the enable (0.27 V at
   4.1 us after release, tt, schematic): with the source off the loop was
   open, the first stage drove d2 low, and nothing sank the source's
   current when it came on. Two of the 86 source fingers now stay on and
   keep the loop closed through the wait, and the other 84 take their gate
   from the bias line through two long switches that bring it down over
   about a microsecond, which the loop follows. The wake testbench gives
   a peak of 0.123 V at ss_cold and 0.086 V at ff_hot about 0.1 us after
   release (extracted core, ``signoff sim`` of the wake testbench), and
   the settling times 45.9 and 40.7 us. A peak of 0.18 V at tt came from a
   first cut with 8 fingers on. The CI run of commit eff506f, with every
   block extracted, gives 0.104, 0.123 and 0.086 V at tt, ss_cold and
   ff_hot, 0.06 to 0.10 us after release.

2.16 Amplifier lag of 3.1 degrees at 300 kHz in the wide mode
   With every filter capacitor at a quarter of its value, the closed
   amplifier's gain K = v(outf)/v(n3) lagged by 3.1 degrees at 300 kHz at
   tt (schematic, code 12), which raises the 300 kHz gain by about 0.18 dB,
   because the signed-off amplifier's unity-gain frequency is about
   10 MHz (8.5 MHz at ff_hot). The wide mode now switches on a second tail
   leg of 20 uA and an output leg of 80 uA and opens one of two equal
   compensation branches, so Cc halves while the zero stays where it was.
   The lag is 1.22 to 1.44 degrees at the CI corners and at most 1.71
   degrees at the crossings (loop testbench, schematic), against about 1.7
   degrees for 0.1 dB, with a phase margin of at least 62.9 degrees on the
   schematic. The drawn core needed more (2.18).

2.17 Narrow-mode gain 0.3 dB low at ff_hot from the wide-mode pass switches
   The wide-mode output leg takes its gate from g7 through a pass gate. With
   switches of l = 0.15 um their leakage from vdd into g7 at ff_hot lifted
   the output source's gate and cost 0.3 dB of amplifier gain at 1.3 V out
   in the narrow mode. The two pass switches are l = 1 um, and the narrow
   mode's loop figures are those of the signed-off amplifier within 0.05
   degrees (loop testbench, schematic).

2.18 Wide-mode phase margin of 60.4 degrees on the drawn core
   With the 80 uA output leg of 2.16, the extracted core gave a wide-mode
   phase margin of 62.0, 60.4 and 60.9 degrees at tt, ss_cold and ff_hot
   (loop testbench), 5 to 7 degrees below the schematic, against a
   narrow-mode loss of 2 to 3 degrees: with Cc halved the wiring on d2 and
   outf weighs twice as much against it. A what-if on the extracted netlist
   gave 62.8 to 64.2 degrees with a leg of 480 um and 64.3 to 66.0 with
   640 um, while a larger zero resistor cost up to 5.5 degrees and a
   smaller one moved the margin by corner either way. The output leg is now
   640 um (160 uA, 16 fingers of 40 um), for 64.4 to 65.9 degrees at the CI
   corners and at least 61.7 at the crossings, at 0.886 mW in the wide
   mode at tt.

2.19 C2's bit-0 quarter switch over its Ron x C limit at ss_cold
   The switches testbench first checked the three-quarter sections' switches
   only. Run over every bank switch, it found C2's bit-0 quarter switch,
   scaled from the old bank to 0.5 um, at 32.7 kOhm with n2 at 0.65 V at
   ss_cold, 11.8 ns on its 0.36 pF against 10 ns: the narrow channel's
   threshold rise at the cold slow corner took Ron far above the 1/W law
   (10.6 kOhm at 1 um, 3.6 kOhm at 2 um). Its width is now 1 um, which
   adds about 0.3 fF of junction on n2, and the worst switch is 7.7 ns
   there (switches testbench, local runs at the CI corners and the
   crossings).

3 Replica, comparator and bias
------------------------------

3.1 Wrong latch decisions in simulation
   Trapezoidal integration rings across the regeneration of the StrongARM
   latch, which takes under 1 ns, and returned code 10 at tt and 31 at
   ff_hot. Every deck that takes a comparator decision now runs gear with
   trtol = 1, which agrees within 0.25 mV with a run at a fixed 0.05 ns step.

3.2 Systematic offset over 10 mV from the output latch
   A NAND latch directly on the StrongARM outputs loaded the two sides
   differently depending on its state. Two inverters now buffer the outputs
   into a NOR latch (0.6 to 1.2 mV, offset bench).

3.3 Replica 1.9 % fast
   The fixed capacitor was sized for 0.205 pF of estimated parasitics on
   vrep, but their effective value is 0.087 pF. The trim piece of the fixed
   capacitor was resized so that the crossing at code 12 matches an ideal
   320 kOhm and 6.25 pF x (0.7084 + 0.0232 code) within 0.1 % at tt.

3.4 Power-down leakage of 0.69 uA at ff_hot
   The two replica headers (W = 10, L = 0.15) leaked. They are hvt devices at
   L = 0.35 now (0.32 nA).

3.5 DAC bias sink of 9.15 uA at ss_cold
   The DAC's reference leaves about 0.21 V on the sink there. The mirror
   stacks were resized (upper device 64/4, lower 8/4) for 9.88 uA.

3.6 Bias flicker noise dominant at the output
   The bias block's 8 x 4 um lower devices gave about 84 uVrms at the
   output through the DAC's gate line. They are 32 x 16 um now, in all three
   stacks, because an amplifier sink left at 8 x 4 ran 8 % low. The density
   at n1 fell from 465, 190 and 32 to 163, 97 and 28 nV/rtHz at 1, 10 and
   100 kHz (noise testbench at tt).

3.7 DAC settling of 4.8 us with the larger bias devices
   The larger gate line took longer to charge after release. The line now
   stays biased in power-down, from iref on the host's own supply, and
   switches open the two sink outputs instead, which gives 3.6 to 4.1 us
   (settle testbench, row dac_bias_settle).

3.8 Power-down leakage of 50 nA from the bias block's inverter
   A minimum-size inverter for the sink switches leaked at ff_hot. It is
   0.42/1 now.

3.9 Replica row failed with the replica and tap capacitors interleaved by unit
   The first drawn array joined the top plates on metal5 lines across every
   gap between rows, which put 200 fF of wiring on vrep. Wiring does not
   follow the MIM's corner shift of about 13 %, and the replica's own row
   read -0.64 and +0.74 % against its limit of 0.6 %. The top plates are now
   joined by columns on metal4 with buses between the tiers and a short
   vrep route (80 fF), so the replica and tap capacitors interleave by
   columns of four units rather than by unit.

3.10 Replica row failed with the old fixed capacitor
   Two 30 um plates and an 18.62 um plate shift about 2 % less at the
   capacitor corners than the 8.36 um bank unit, because of the MIM's edge
   term, and the row read -0.99 and +1.06 %. The fixed part is now 28 bank
   units and a trim piece (6.22 um then, 6.02 um since note 3.14).

3.11 Replica 4.65 % fast at tt after drawing
   The extracted strays on vrep came to about 0.45 pF against the 0.087 pF
   that the schematic allowed for. One fixed unit was removed and the trim
   piece resized, which gives +0.004 % at tt, -0.344 % at ss_cold and
   +0.395 % at ff_hot (signoff/replica.toml). The search then finds codes
   12, 4 and 25 at the CI corners, against 12, 4 and 24 before. Without its
   layout key the schematic replica runs 3.5 % fast, so the schematic and
   its layout are sized together. The CI run of commit eff506f, with the
   merged extraction and the comparator as finally drawn on vrep and vtap,
   reads +0.07, -0.29 and +0.47 %, and the trim piece of note 3.14 moves
   that to -0.01, -0.37 and +0.39 %.

3.12 Comparator offset from unbalanced wiring
   A single ABBA row with dp above and dn below the tail line raised the
   systematic offset from 1.05 mV (schematic) to 1.51 mV, and to 4.74 mV
   after the wire totals were evened. The latch moves about 10 mV per fF of
   unbalanced coupling to the tail and vss. The input pair is now a cross
   quad with dummies and the whole core an exact mirror image with dp and
   dn exchanged, and both gate lines run on metal2 (1.19, 0.69 and 1.78 mV
   at tt, ss_cold and ff_hot, signoff/comparator.toml, and 1.06, 0.60 and
   1.59 mV in the CI run of commit eb81e3f with the merged extraction).

3.13 Bias stacks too far from a tap
   The middle of the 16 um fingers lay more than 15 um from a tap (Magic's
   rule LU.2). The substrate ring now also crosses the gap between the rows.

3.14 Replica row missed at the crossing ff_cold_high
   The replica's own row (within 0.6 % of its design value) read +0.63 % at
   ff_cold_high and +0.50 % at ss_cold_rlow, the two crossings with the
   passives low, where the MIM unit is smallest and the strays on vrep that
   do not follow its corner (wiring, the header's drain, the comparator's
   gate) weigh most (doc/crossings.rst). The whole circuit's rows held
   there, gain_75k at -0.485 and -0.706 dB. Over the CI corners and the
   crossings the row spanned -0.45 to +0.63 %, 1.08 % in all, so the trim
   piece of the fixed part was made 6.02 um square instead of 6.22 um,
   about 5 fF less. The row now reads -0.53 to +0.55 % over the three CI
   corners and the five crossings (``signoff sim`` of signoff/replica.toml
   with the crossings added, not kept), and the response search finds the
   same code as before at all eight.

4 DAC
-----

4.1 First DNL deck too slow
   A three-period hold with 10 pF on n1 took about 8.5 CPU-minutes a run.
   The bench now holds each code one clock period with 2 pF on n1, which
   keeps the time constant near 45 ns (about ten time constants a sample),
   and the settled level does not depend on the capacitor.

4.2 Samples read from the wrong points
   .option interp did not give the grid that the samples were indexed on.
   The levels are now interpolated onto a vector of sample times.

4.3 Overshoot of 368 % after release in a bias check
   The register loaded a new code on the first clock after release, and the
   switch charge went into the ideal source that held n1. The check now runs
   the DAC before power-down, so release moves no switch.

4.4 DNL of 1 to 226 LSB from the simulator, not the circuit
   With device bypass the settled levels came out wrong by about 1 LSB at
   ff_hot (DNL 1.19 LSB). Without bypass, and with the codes changing half
   a period before the clock, 15 of the 30 mismatch samples still read
   DNL of 4 to 226 LSB in a whole sign-off run, because a long timestep
   across a clock edge left a register flop in the wrong state (every even
   code from 128 up lost its MSB in one sample). A step limit of 5 ns did
   not cure it, and breakpoints 1 to 4 ns after every clock edge left 11 of
   30 samples wrong. The DNL deck now runs trtol = 1 with those breakpoints,
   which read every one of the first 8 samples right (DNL 0.064 to 0.155
   LSB, sample 8 among them, which had read 81 LSB). The staircase runs at
   8 MHz, because the run time follows the number of edges and the levels
   are static.

4.5 Corner DNL of 0.09 LSB at the 15 to 16 step
   In the kit's models the corner threshold shift follows a device's whole
   width, not its finger width, so a 16-finger segment and 15 single units
   shift differently at ss_cold and ff_hot. The figure is well inside the
   0.6 LSB limit, and the sizing was kept.

4.6 DNL operating points slow to converge
   214 of 257 operating points fell back to gmin stepping, because Newton
   started with the gate line at 0 V and swung n1 and the source drains
   between the rails (52 CPU-s a sample). Nodesets on the gate and cascode
   lines, the reference and pedestal nodes and the source drains bring it to
   about 19 s. A gmin of 1e-10 would also do it but moves steps by 0.027
   LSB, so it is not used.

4.7 A failed operating point that does not look failed
   By default ngspice falls back to a 10 us transient operating point and
   reports success, and optran with a step kept the previous solution. A
   failed point still creates a plot, with empty vectors. The DNL testbench
   turns the transient fallback off (optran with step 0), and each point
   carries its own supply level as its converged flag, so that a failed
   point fails the run.

4.8 Register levels 0.07 to 0.08 LSB off the operating points
   The largest difference is at the 0 to 255 step, 480 ns after the edge,
   most likely the gate line's settling. The row register_level_error
   (0.1 LSB) is met with 16 to 29 % margin.

4.9 Register levels 0.104 to 0.144 LSB off at the hot crossings
   At the 0 to 255 step the switching sources' drains kick the cascode line
   by about 3 mV for some 30 ns, and its 20 kOhm resistor passes that charge
   to the reference line, whose 40 pF on the diode's 1/gm recover with
   about 0.4 us, so the level read 480 ns after the edge was still 0.2 mV
   low at ff_hot_rhigh. The unit and pedestal gates now sit on vg, which
   follows the reference line through the gate-line filter (4.11), so the
   reference line's recovery no longer reaches the sources. The register
   testbench gives 0.027, 0.018 and 0.022 LSB at ss_hot_low, ff_hot_low and
   ff_hot_rhigh (schematic DAC, ``signoff sim signoff/crossings.toml
   register``), and 0.038, 0.031 and 0.038 LSB with the drawn DAC and
   register extracted (``make crossings``, doc/crossings.rst).

4.10 Gate-line filter released too early in bypass
   Released at ready, which in bypass comes at the end of the bias wait
   (3.5 to 4 us after release), vg froze 0.9 mV away from its settled level
   at ff_hot, because the reference line was still settling, and the DAC's
   current stayed 0.59 % low for milliseconds. The logic now raises
   dac_filter at the end of the search's periods in both modes, 18.5 to
   19 us after release, and the settle testbench gives 0.015 to 0.028 %
   from the settled operating point after the filter has come on.

4.11 Resistor of the gate-line filter
   The noise of the bias path falls only where the filter's own resistor
   is large: with the 28 pF of the source gates, 1 MOhm gave 94 uVrms at
   the output and 100 MOhm 71.8 uVrms at tt (ideal resistors in a scaled
   noise run). An NMOS of 0.42/20 with its gate on vdd gives only 0.4 to
   0.6 MOhm, and a PMOS with its gate on vss from 14 MOhm at ff_hot to over
   1 GOhm at ss_cold, where the simulator's junction gmin of about 1 pA
   would move vg by millivolts. The resistor is now an NMOS of 0.5/20 in
   weak inversion whose gate sits one weak-inversion Vgs above the
   reference line, set by a diode of W/L 5 on one unit's current, so its
   resistance follows kT/q and that current (near 100 MOhm). An NMOS of
   0.42/20 has no valid model at the ss corner, and the operating point
   failed there, so the devices are 0.5 um wide.

4.12 DAC layout
   LVS split all 19 source-drain nets where a via's centre fell half a grid
   step off the 5 nm grid, so Magic drew the contact without a cut. Every
   via centre is now snapped. A fill cell overlapped the next slice's tap,
   two metal2 tracks ended too close to pd's riser, the register's rails
   were not in its top cell, and unequal channel widths had moved the
   paired columns 2.75 um off their mirror positions. Each was fixed in the
   script.

4.13 Whole-circuit runs nine times slower with the DAC extracted
   Magic extracts 1,413 transistors from the drawn DAC, one a unit finger,
   against 264 devices of the schematic. The register testbench took
   120 s against 14 s and a DNL sample 156 s against 17 s at tt. The
   drawn blocks are now simulated from their extraction with the fingers
   of each transistor merged into one device of their total width
   (cirta.merge_fingers, section 5.16), which signoff matches against the
   schematic. The kit's corner shift follows a device's whole width, so
   the merged DAC's full-scale current is -0.80 and -0.45 % off its design
   value at ss_cold and ff_hot, where a finger-by-finger run gives -0.63
   and -0.63 % (signoff/dac.toml, row dac_fullscale).

5 Whole circuit and testbenches
-------------------------------

5.1 Whole-circuit transient too slow for the CPU budget
   The first tone run took 8.3 CPU-minutes against the cap of 5, with 4.7
   Newton iterations a timepoint over about 3,000 devices, most of them in
   the logic. The logic's clock is now gated off once ready is set, its
   trim register was folded into the search register (24 flops to 19), and
   the whole-circuit decks run KLU, which cut a 10 us segment from 41 s to
   25 s. Device bypass cut it to 18 s but left flops in wrong states (5.6),
   so only the power testbench keeps it.

5.2 CPU figure lost to ngspice's variable substitution
   A shell line with awk fields ($14) in a control block was read by ngspice
   as variables and failed the run. The CPU time is now printed by a script
   that finds the ngspice process above it.

5.3 Logic netlist without its kit cells
   Listed as a netlist cell, the logic was included as it is, without the
   kit's cells under it. It is listed by its schematic instead, so the kit's
   SPICE is pulled in as for the DAC.

5.4 Wrong trim code in the whole circuit
   With trapezoidal integration the wake testbench's search ended at code 16,
   and with gear at the default truncation tolerance at code 8, against 12
   from the response testbench. The project's row wake_trim_error caught
   both. The wake testbench runs gear with trtol = 1, like every deck that
   takes a comparator decision, and finds code 12.

5.5 Command testbenches without their own kit cells
   A command testbench gets the cells of its listed blocks only, so the
   clock buffer of the fixture and the buffers of the search were undefined.
   The kit's definitions of the cells that a deck uses and the netlist lacks
   are now added from the kit's library.

5.6 Tone THD of -20 dBc at ff_hot
   The register flops of the DAC took wrong codes at ff_hot, with bypass
   (THD -19.9 dBc) and without it (-24.4 dBc). The whole-circuit fixture
   now places breakpoints 1 to 4 ns after each clock edge, as in the DNL
   deck, which gave -45.2 dBc. A run at trtol = 1 gave -48.4 dBc, and
   because the breakpoints alone did not hold every flop in the DNL deck,
   the tone testbench runs both.

5.7 Search of the whole circuit at ff_hot ending at code 27 or never
   Against code 24 from the response testbench, the whole circuit ended at
   27 with gear at trtol = 1, and at 31 with ready low (a compare period
   skipped) with gear at the default tolerance and the timestep aid. Only
   gear at trtol = 1 with the aid gives 24 (settling in 36.8 us). The wake
   testbench runs that setting, at about 6 to 11 CPU-minutes a corner, over
   the plan's cap of 5 CPU-minutes a run.

5.8 No operating point for .noise
   An operating point of the whole circuit, or of the bias, DAC and filter
   alone, converges only through gmin stepping, which loses the register's
   nodesets (code 0 instead of 128, trim 31 instead of 12), and the
   operating point that .noise computes then fails. Fixed: the noise
   testbench now runs .noise on the analog path alone (DAC core at a static
   code, bias, filter core), which holds no flop, and checks the operating
   point that it reads back.

5.9 CPU budget of 90 CPU-minutes missed
   The plan's budget assumed whole-circuit runs of 3 to 5 CPU-minutes. With
   the settings that the kit's flops and the comparator need (KLU, trtol =
   1, breakpoints after each clock edge, gear for the comparator), a tone
   or wake run takes 10 to 14 CPU-minutes and a DNL sample about 2, so the
   whole run takes 125 to 147 CPU-minutes. Attempts: KLU with device
   bypass (about half the time, wrong flop states), breakpoints without the
   tight tolerance (60 % of the time, 11 of 30 DNL samples wrong), and a
   faster DNL staircase (no gain, the run time follows the number of
   edges). The figure stands in signoff/pending as cpu-budget, and the CPU
   table of every run is printed by CI.

5.10 Output spike at wake-up
   About 0.2 us after release the output rises to 0.48 V for under 1 us at
   tt (wake testbench, spike_peak_v). The amplifier's output source and its
   tail share one gate line, which comes down first, while the cascode bias
   of the mirror load, fed by 2.5 uA, takes about 1 us to come up. Until
   then the first stage cannot pull d2 up, so nothing sinks the source's
   current. Two small changes were tried on a copy of the whole circuit with
   the first build's amplifier and bias, over the first 4 us after release.
   A pull-up of d2 in power-down in place of the pull-down forward-biased
   the pair's drain junction into the tail and left a DC path in power-down,
   with a peak of 0.33 V. Five resistor units (100 kOhm) in series with the
   source's gate cut the peak from 0.45 to 0.24 V but did not remove it.
   Neither was adopted. The spike ends about 18 us before ready and 35 us
   before the output settles, and the datasheet states it.

5.11 Wake testbench near the cap of 9 CPU-minutes a run
   A wake run at tt took 9.7 CPU-minutes on a loaded machine. A larger
   output step (100 ns) or a maximum step of 250 ns gave the same code,
   settling time within 0.004 us and no saving, because the run time
   follows the clock edges. A record cut from 70 to 62 us after release
   failed at the crossing ss_hot_low, where the output still moved by
   1.4 mV over the last 10 us, so the record stays at 70 us.

5.12 Tone runs over the cap of 9 CPU-minutes
   The tone took 12.6 to 20.7 CPU-minutes a run on a shared machine and 17
   to 23 in a run pinned to 2 cores, against 9. About 165 timepoints of 3.9
   Newton iterations each are spent in every clock period, set by the
   breakpoints after each edge and trtol = 1 that the kit's flops need, and
   the extracted core adds about 35 %. Three attempts were made. The record
   was cut from 150 us with two analysed periods to 106 us with one, from
   56 us, because a window from 46 us read the THD 1.3 dB off its steady
   state. A start that puts the filter at the tone's steady state from the
   first codes was modelled and dropped, because it does not hold against
   the trim error and the DAC's own start-up. The trim search was moved to a
   deck without the filter core, which saved about 75 s a run. The miss
   stands in signoff/pending as cpu-budget.

5.13 Tone THD 12 dB worse at ff_hot in the first build
   A rerun of the first build at ff_hot gave -48.7 dBc at code 12 and
   -46.9 dBc at code 24, the code that the search finds there, so the trim
   code was not the cause. The output's second harmonic (-47.9 dBc) came
   from the amplifier's low DC gain at the bottom of its input range
   (2.11); it was 13 dB weaker at the DAC node. With the present amplifier
   every corner reads -58.7 to -59.5 dBc, at the floor that the quantised
   -1 dBFS codes give through an ideal filter (-59.6 dBc).

5.14 Comparator offset read outside its window at two crossings
   The offset testbench holds code 12 and bisected the compare instant
   between 5.1 and 7.1 us. At ff_cold_high and ss_cold_rlow the replica
   crossed the threshold before 5.1 us, every decision was high, and the
   testbench printed 12.8 and 15.5 mV from one side of the window. The
   window now runs from 3.7 to 9.3 us in 14 steps, and the testbench prints
   no figure unless it saw both decisions (1.15 and 0.65 mV there).

5.15 Output noise over the stretch limit, third attempt
   The stretch row output_noise (60 uVrms) was missed at 86.5 uVrms at tt,
   with the bias path's flicker noise, carried by the DAC's gate line, the
   second largest share (46.2 uV). The DAC's gate-line filter (4.11) cuts
   that share to about 1 uV and gives 72.3, 63.9 and 78.6 uVrms at tt,
   ss_cold and ff_hot (noise testbench, schematic DAC). What is left is the
   ladder's 47 to 53 uV and the amplifier's 33 to 50 uV, so the row stays
   out of reach in this architecture, as the notes 2.10 and 2.13 found,
   and stands in signoff/pending as noise-stretch with its best figure.
   The testbench's own CPU time was printed by a shell command between
   ngspice's lines, which cut a figure in half once, so the noise
   testbench now takes its CPU time from its child processes only.

5.16 CPU budget, fourth attempt
   A tone run at tt on the circuit of the last clean-clone run (extracted
   core) took 869 CPU-s for 106 us: 35,129 timepoints (166 a clock period,
   30,840 accepted), 3.9 Newton iterations a timepoint, 10,027 equations,
   and 75 % of the analysis time in loading the devices. Of its 1,846
   transistors the logic holds 1,036 (56 %), the register 214 (12 %), the
   DAC core 257 (14 %) and the extracted core 297 (16 %), and every one is
   evaluated at every timepoint, although the logic is still once its
   sequence has ended. Two techniques were built. The drawn blocks are
   simulated from their extraction with the fingers of each transistor
   merged into one device of their total width (never m), which signoff
   matches against the schematic: the core's 302 fingers become 42
   devices and the DAC's 1,412 become 264. The tone now runs in two
   parts: the analog path alone, without flops and at default tolerances,
   streams the first 104.5 periods, and the whole circuit starts from its
   node voltages, with the register and the logic set to their state at
   that instant, for 3.75 us and the analysed period. At tt this took 482
   CPU-s against 1,015 for a full 106 us record of the same netlist, and
   read THD -58.34 against -58.75 dBc, with harmonics 2 to 5 within 4 dB
   of the full record's at -60 to -79 dBc. Both records are periodic to
   2.4 uV rms in their analysed period, so the difference is not a
   start-up left over. A local run of the whole test with the blocks drawn
   then took 112.0 CPU-minutes, with the wake runs at 13.1 to 14.7
   CPU-minutes each. The wake now runs in two parts the other way round:
   the whole circuit from power-down until 22 us after release, 3 us after
   ready, when the logic's clock is gated off, and then the analog path
   alone from the state of its 171 inner nodes and the nets between its
   blocks, with the code and the trim code as levels, until the end of the
   record. The first part must end with ready, amp_enable and dac_filter
   high, or the run fails, because the analog path holds both enables
   high. On the same netlists it read 43.605, 46.044 and 40.618 us at tt,
   ss_cold and ff_hot against 43.611, 46.050 and 40.623 us for the whole
   circuit over the full record, with the two records within 7.5 uV of
   each other after the hand-over, and took 273 to 323 CPU-s a run against
   786 to 882. The whole run's figures are in the datasheet's CPU section.
   The tone stays over the cap of 9 CPU-minutes a run, so the miss stands
   in signoff/pending as cpu-budget.

5.17 Wake-up time at ss_cold of 46.1 us on the extracted core
   The schematic core settled in 41.8 us at ss_cold and the extracted core
   in 46.1 us. The output rings at the filter's complex pole, with peaks
   6.7 us apart at ss_cold, and the settling time is the last time the
   output leaves the band of 1 LSB, so it moves in steps of one half
   period of the ringing. On the extracted core the peak 45.3 us after
   release reads 1.03 LSB (wake testbench, current design), just outside
   the band, where the schematic core's peak stayed inside it. The small
   change in the ringing comes from the strays of the extracted core at
   code 4, where the off bank bits' bottom plates leave more stray on n1
   and n3 than the fixed parts absorbed at code 12 (note 6.4).

5.18 CPU gate that followed the machine's load
   The CPU table failed a run that met the budget while the row cpu-budget
   stood in signoff/pending, so that the row would go once the budget was
   met. The clean-clone run of commit eb81e3f, pinned to 6 cores with two
   more simulations on the other two, took 71.6 CPU-minutes with its
   longest tone run at 7.7, while the runs of commit eff506f on all 8
   cores took 96.9 and on 2 cores, with the other six busy, 88.7, with
   tone runs of 9.9 to 10.9 and 10.4 to 10.6 CPU-minutes. CPU time here
   moves with the machine's load by a third for the same circuit, so that
   rule made CI pass or fail by the load. A run that meets the budget and
   the cap while the row stands now says so and passes; a run that misses
   them fails unless the row stands, as before, and the row stays while a
   recorded run misses. The next clean-clone run, of commit c2216fb on all
   8 cores with nothing else running, took 74.8 CPU-minutes with its
   longest tone run at 8.0.

5.19 Whole-circuit runs a quarter slower with the wide passband
   The clean-clone run of commit 1534572, the first with the wide
   passband, met every row and took 24.5 minutes of wall time on 8 cores,
   but 143.8 CPU-minutes, with tone runs of 14.6 to 16.2 and power runs of
   10.9 and 12.5 CPU-minutes, against 96.9 and a cap of 9 a run. The
   wide tone added 13.7. A 6 us piece of the tone's whole-circuit run at
   tt, on one core beside one other run, took 62 CPU-seconds with the
   blocks of commit 99918cd and 80 with the new ones: 16 % more
   iterations and 13 % more load time an iteration, from the core's 30
   more transistors and the logic's mode lines. The larger MIM arrays and
   the extraction's 766 wire capacitors cost nothing measurable (the same
   run without them, or with the MIM units merged by net, took the same
   time). The calibration logic held 1,251 of the whole circuit's 1,850
   or so transistors while it did not act: in the tone's analysed period
   its sequence has ended and its clock is gated off. The tone now holds
   it as the levels of its outputs through 1 kOhm (Cirta architecture,
   section 11). At tt that gave a THD of -58.698 dBc and 0.5802 mW
   against -58.700 dBc and 0.5803 mW with the logic on transistors in its
   state, and -54.054 dBc and 0.8856 mW against -54.066 dBc and 0.8857 mW
   in the wide mode, on the same netlists (``signoff sim`` at tt, local
   runs), at 254 and 75 CPU-seconds against 800 and 231. The clean-clone
   run of commit 1c5a906 then took 95.6 CPU-minutes and 22.2 minutes of
   wall time, with tone runs of 4.6 and wide tone runs of 1.8 CPU-minutes
   at most; its two power runs, 10.7 and 9.3, stay over the cap.
   ``TONE_LOGIC=transistors`` runs the tone with the logic on transistors
   for that check.

6 Layout of the filter core
---------------------------

6.1 Serpentine resistor open in LVS
   The kit's serpentine resistor (snake 1) comes without end metal. The
   script paints the contacts and metal1 heads.

6.2 Metal3 spacing errors between the device rows
   Risers coming down from the PMOS row met risers going up from the NMOS
   row. The script checks the placement so that they never share a column.

6.3 Rebuilds kept the old layout
   Rerunning the script in an old build/layout drew onto the loaded cells,
   so the GDS did not change. make layout clears the folder first.

6.4 Response of the extracted core 0.33 to 0.61 dB low at 75 kHz
   After 2.14 the extracted core at the replica's codes 12, 4 and 24 still
   gave -1.14, -1.38 and -0.94 dB, and its own search wanted codes 8, 0 and
   20. The fixed parts were exactly 72 % with no allowance for the strays
   of the drawn core: 2.4 pF on n1 (mostly the bottom plates of the off bank
   bits, about 20 fF a unit on C1 and 15 fF on C3), 0.33 pF across C2, and
   0.74 pF on n3 with 0.31 pF of amplifier input. Each fixed part was
   reduced by its node's stray at code 12, as bank units plus one trim unit,
   which gives -0.48, -0.56 and -0.41 dB. About -0.08 dB at code 4 and
   +0.1 dB at code 24 are left, because the off bits' bottom plates make
   the stray depend on the code.

6.5 Response of the first drawn wide-passband core 0.35 to 0.45 dB low
   The first drawing, with fixed sections estimated from the old core's
   strays, gave -0.76 dB at 75 kHz and -0.85 dB at 300 kHz in the wide
   mode at tt and code 12 (response testbench), against -0.41 dB for the
   ideal shape, because the strays of the wide mode weigh four times as
   much and the estimate left out the switches' own capacitance and the
   amplifier's share. The fixed sections were then fitted with the model
   to the target shape in each mode, quarter sections first, and redrawn;
   a second pass moved them by under 0.1 pF, and the gains came to -0.42
   and -0.39 dB.

7 Model and calibration logic
-----------------------------

7.1 Model 75 kHz gain 0.2 dB above the transistors in its first cut
   The first model gave -0.27 dB at tt and code 12 against -0.48 dB from
   the extracted core. Two parts were missing. Strays from a node to the
   bottom plate of a bank bit that is switched on were dropped, where they
   go to ground, and the amplifier's input capacitance was taken as the
   pair's gate-to-bulk and gate-to-drain capacitance of the operating
   point (0.19 pF). A balance of the currents at each node, from the
   transistors' node voltages, showed about 0.13 pF more at n3 and at fb.
   The strays to an on bit's bottom plate now count as ground, and the
   model testbench measures the amplifier's input admittance in place
   with a 0 V source between each input and its pair's gates. The
   agreement is 0.042, 0.043 and 0.045 dB at tt, ss_cold and ff_hot.

7.2 Per-corner slack report stopped in the final step of the flow
   The first report script of the flow stopped with an invalid command
   name, sta::corners, because this OpenROAD build groups its corners as
   scenes. The script now reads each corner with find_timing_paths
   -scenes.

7.3 A failed flow step taken as done on a rerun
   Rerunning the flow in the same folder skipped the failed final report
   and returned 0, because the flow leaves a failed step's log in place and
   make takes it as done. flow/run.sh clears the flow's output folders
   before each run.

7.4 Flow synthesis hung in a CI run
   In one clean-clone CI run the stock flow's synthesis stopped for 25
   minutes at 0 % CPU, with Yosys waiting on the pipe of a reused ABC
   process and ABC waiting on its input. The same flow had passed three
   times by hand. The flow now skips its own synthesis and places the
   netlist of make logic (SYNTH_NETLIST_FILES), which is also the netlist
   that the whole-circuit testbenches simulate.

7.5 The mode flop's state not reachable by name in the logic's netlist
   The whole-circuit tone sets every flop of cal_sar by the name of the net
   that it drives. With wide_bias taken straight from the flop that holds
   the mode, synthesis named the flop's output net wide_bias, and the tone
   testbench could not find the flop wide_mode. The flop now drives
   wide_bias through a kit buffer, so that its own net keeps its name.

7.6 Model narrow gain 0.09 dB above the transistors with the section switches
   The first wide model took each closed switch's capacitance from a drive
   of its node end with the section end held at the same level, and read
   the narrow 75 kHz gain at tt 0.088 dB above the extracted core. The
   core with every switch replaced by its ideal state gave -0.348 dB
   against the model's -0.330 dB without switches, so the model's switches
   were at fault: through a closed switch's few ohms the section side moves
   with the node, and the held end hid half of the channel's capacitance
   and the far junction. The closed capacitance is now taken with both
   ends driven together, and the agreement is 0.018 dB in the narrow mode
   and 0.031 dB in the wide mode at tt (model testbench, local run).

7.7 Negative in-place amplifier gain in the wide mode
   The wide mode's in-place gain v(out)/(v(n3) - v(fb)) came out near
   -17,000 at low frequency, though the amplifier alone, in open loop with
   its real load, has +5,900 there. n3 and fb swing together at half the
   output, so the in-place ratio holds the amplifier's common-mode
   response too. The model stays right, because it uses the ratio under
   the same mix of modes, but a share that held the gain at its
   low-frequency value was meaningless. The amplifier's share is now the
   difference to an amplifier of very large gain.

