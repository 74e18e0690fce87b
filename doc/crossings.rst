.. ============================================================================
.. crossings.rst  Crossings, mismatch and release sweep outside CI
.. ============================================================================

Runs outside CI
===============

1 Crossings
-----------

CI signs off at tt, ss_cold and ff_hot. The supply (1.62 to 1.98 V),
temperature (-40 to 85 C) and passive ranges also allow the five corners
below, which signoff/crossings.toml adds to the locked ones. Each block's
shortest testbenches ran once at each of them with ``make crossings``
(``signoff sim signoff/crossings.toml ... --samples 0``, and dnl with two
fixed-seed samples), on the working tree of commit 1c5a906 with every
analog block extracted from its drawn layout, fingers merged, and the
logic's netlist of kit cells. The response in both passbands and the
switches testbench ran first at ss_hot_low, the largest RC, where the
design review found the wide mode failing with bottom-plate switches.
Figures are printed by the testbenches, from that run unless a table says
otherwise, and failures are kept.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.62 V
     - 85 C
     - high (largest RC)
   * - ff_cold_high
     - ff
     - 1.98 V
     - -40 C
     - low (smallest RC)
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_rlow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_rhigh
     - ff
     - 1.98 V
     - 85 C
     - high

The wide passband's response, switches and loop figures are given below
(the response and switches columns from a rerun after C2's bit-0 quarter
switch was widened, doc/failures.rst, 2.19, when the switches testbench
ran over every bank switch; the response moved by at most 0.002 dB),
with the limits of their rows (wide_gain_300k -1.5 to +1.0 dB,
wide_atten_1200k at least 32 dB, switch_ron_c at most 10 ns,
wide_loop_phase_margin at least 60 degrees, wide_amp_dc_gain at least
60 dB). Every row holds at every crossing. At ss_hot_low, the case of the
design review, the 300 kHz gain is -0.77 dB, against -1.61 dB that the
review worked out for bottom-plate switches. The lag of the closed
amplifier at 300 kHz, whose design target is 1.7 degrees (0.1 dB), reaches
1.78 and 1.81 degrees at ss_hot_low and ff_hot_rhigh, the hot crossings
with the passives high, and misses that target there; it carries no row,
and its share is absorbed with the rest of the amplifier's (datasheet,
section 7).

============  =========  ================  ================  ===========  ============  =============  ===============
corner        trim_code  wide_gain_40k_db  wide_300k_rel_db  atten_1.2M   ron_c_max_ns  margin_wide    lag_300k_wide
============  =========  ================  ================  ===========  ============  =============  ===============
ss_hot_low    2          5.934             -0.771            38.25        8.14          68.1           1.78 (target)
ff_cold_high  28         5.941             +0.029            38.70        2.80          62.2           1.10
ff_hot_low    25         5.952             -0.147            39.19        4.64          65.1           1.62
ss_cold_rlow  30         5.939             -0.110            39.16        5.99          61.7           1.10
ff_hot_rhigh  1          5.938             -0.579            37.75        5.05          67.4           1.81 (target)
============  =========  ================  ================  ===========  ============  =============  ===============

The narrow passband's response, loop and settle figures are given below,
with the limits of their rows (gain_75k -1.5 to +1.0 dB, atten_300k at
least 32 dB, loop_phase_margin at least 60 degrees, amp_dc_gain at least
60 dB, dac_bias_settle at most 10 us). The amplifier's DC gain in the
wide mode is given beside it (wide_amp_dc_gain).

============  =========  ==============  ===============  =============  ============  ==============  ==============  =========
corner        trim_code  gain_10k_db     gain_75k_rel_db  atten_300k_db  phase_margin  amp_gain_min    gain_min_wide   settle_us
============  =========  ==============  ===============  =============  ============  ==============  ==============  =========
ss_hot_low    2          5.938           -0.410           38.47          78.8          70.8            72.5            5.00
ff_cold_high  28         5.932           -0.655           38.78          69.5          68.1            75.0            3.97
ff_hot_low    25         5.936           -0.744           39.18          71.4          62.8            65.4            4.28
ss_cold_rlow  30         5.929           -0.842           39.24          69.2          66.8            75.0            4.70
ff_hot_rhigh  1          5.941           -0.243           37.97          78.9          69.3            70.2            4.26
============  =========  ==============  ===============  =============  ============  ==============  ==============  =========

The search lands inside the trim range at both RC extremes (codes 2 and 1
where the plan estimated about 1, and 28 and 30 where it estimated about
27). The DAC, register, comparator and noise figures are given below.
register_level_error has a limit of 0.1 LSB, comparator_offset 3 mV, and
output_noise is a stretch row of 60 uVrms.

============  ===========  ============  ==================  =============  ===============
corner        dnl_max_lsb  step_min_lsb  register_error_lsb  cmp_offset_mv  out_noise_uvrms
============  ===========  ============  ==================  =============  ===============
ss_hot_low    0.229        0.973         0.038               0.89           83.9 (missed)
ff_cold_high  0.187        0.813         0.024               1.37           59.1
ff_hot_low    0.150        0.850         0.031               1.06           78.3 (missed)
ss_cold_rlow  0.252        0.970         0.019               0.78           56.8
ff_hot_rhigh  0.150        0.850         0.038               1.29           86.7 (missed)
============  ===========  ============  ==================  =============  ===============

The DNL figures are the worse of two samples. The levels through the
register hold the project's 0.1 LSB at every crossing. At the three hot
crossings they missed it before the DAC's gate-line filter was built, at
0.111, 0.104 and 0.144 LSB (ss_hot_low, ff_hot_low, ff_hot_rhigh, at
commit 03cfb64), because the 0 to 255 step read 480 ns after its edge
found the DAC's gate line still settling; the filter holds the sources'
gates while the reference line recovers (doc/failures.rst, 4.9). The
stretch row output_noise is missed at three of the five crossings and
stands in signoff/pending as noise-stretch.

The wake testbench ran the logic's search on transistors at each crossing
in the narrow mode, the whole circuit until 22 us after release and the
analog path from its state after that. Row wake_up (at most 70 us) and
the project's wake_trim_error (at most one code) hold at every crossing.
At ff_cold_high the logic's search ends at code 29, one above the
response search's 28, within the row's one code.

============  =========  ================  =========  ============
corner        trim_code  trim_error_codes  settle_us  spike_peak_v
============  =========  ================  =========  ============
ss_hot_low    2          0                 45.96      0.096
ff_cold_high  29         1                 34.39      0.103
ff_hot_low    25         0                 39.78      0.084
ss_cold_rlow  30         0                 34.27      0.107
ff_hot_rhigh  1          0                 45.68      0.087
============  =========  ================  =========  ============

The model testbench's figures are given below. Rows model_agreement and
wide_model_agreement (at most 0.3 dB) hold at each crossing. At
ff_hot_low and ss_cold_rlow the transistors' search ends one code above
the model's, whose replica has an ideal header and comparator, and the
narrow agreement falls to 0.20 and 0.14 dB.

============  =========  ==========  ===============  =================  =====================  ==================  ========
corner        trim_code  model_code  gain_75k_rel_db  gain_75k_error_db  wide_300k_rel_db       gain_300k_error_db  sfdr_dbc
============  =========  ==========  ===============  =================  =====================  ==================  ========
ss_hot_low    2          2           -0.410           0.019              -0.770, model -0.805   0.035               69.25
ff_cold_high  28         28          -0.655           0.017              +0.030, model +0.005   0.025               69.68
ff_hot_low    25         24          -0.744           0.204              -0.145, model -0.015   0.131               69.56
ss_cold_rlow  30         29          -0.842           0.136              -0.109, model -0.124   0.015               69.71
ff_hot_rhigh  1          1           -0.243           0.017              -0.578, model -0.614   0.036               68.91
============  =========  ==========  ===============  =================  =====================  ==================  ========

The output levels of the levels testbench are given below, with the
project's row level_tracking (within 1 %). They scale with R1 as at the
CI corners (datasheet, section 4), from -18.9 % at ss_cold_rlow to
+18.2 % at ff_hot_rhigh.

============  =========  ===========  ===========  =========  ==============  ==============
corner        code 0 V   code 128 V   code 255 V   offset %   gain error %    tracking %
============  =========  ===========  ===========  =========  ==============  ==============
ss_hot_low    0.4619     0.8097       1.1544       +15.46     +15.43          -0.04
ff_cold_high  0.3316     0.5820       0.8307       -17.10     -16.82          +0.28
ff_hot_low    0.3510     0.6166       0.8800       -12.24     -11.84          +0.40
ss_cold_rlow  0.3249     0.5693       0.8116       -18.77     -18.89          -0.12
ff_hot_rhigh  0.4706     0.8265       1.1795       +17.66     +18.15          +0.49
============  =========  ===========  ===========  =========  ==============  ==============

The drawn blocks' own rows were not rerun at the crossings with the wide
passband. The replica, comparator, bias and DAC are unchanged since they
ran there on the tree of commit eb81e3f (replica_time -0.53 to +0.55 %,
cmp_offset_mv 0.72 to 1.30, bias_sink_error -0.51 to +0.26 %,
dac_fullscale -0.79 to -0.35 %, all within their rows); the filter core's
own row, core_gain_10k, did not run at the crossings, and the
whole-circuit and response rows above hold its extraction there.

2 Mismatch at the extreme CI corners
------------------------------------

``make mismatch`` ran the response testbench over 30 fixed-seed mismatch
samples at ss_cold and ff_hot, on the working tree of commit 1c5a906
with every analog block extracted, in both passbands. Rows
gain_75k_spread and wide_gain_300k_spread (at most 0.25 dB sigma) hold
at both.

========  ==========  ====================  ===============  ====================  ===============
corner    trim_code   gain_75k_rel_db       sigma            wide_300k_rel_db      sigma
========  ==========  ====================  ===============  ====================  ===============
ss_cold   3 or 4      -0.515 to -0.239      0.069 dB         -0.735 to -0.529      0.043 dB
ff_hot    25          -0.887 to -0.693      0.043 dB         -0.274 to -0.067      0.046 dB
========  ==========  ====================  ===============  ====================  ===============

At ss_cold the search splits between codes 3 and 4, which spreads the
narrow gain there to 0.069 dB sigma, inside the row. The attenuation
rows hold in every sample (at least 37.48 dB at 300 kHz and 37.20 dB at
1.2 MHz, at ss_cold).

3 Release sweep
---------------

``make release-sweep`` released pd at ten instants over one clock period
of the wake testbench at tt, with the run stopped once the search is over
(WAKE_SEARCH_ONLY), on the working tree of commit 1c5a906 with every
analog block extracted and the logic with its passband mode. The clock
rises at 0 ns and falls at 250 ns of the period. Every point ended with
ready high and the response search's code.

==========  =========  =============  ================  ============
release ns  ready_end  trim_code      trim_error_codes  spike_peak_v
==========  =========  =============  ================  ============
0.5         1          12             0                 0.101
2.5         1          12             0                 0.101
62.5        1          12             0                 0.100
125         1          12             0                 0.100
187.5       1          12             0                 0.101
249         1          12             0                 0.101
252         1          12             0                 0.100
312.5       1          12             0                 0.100
375         1          12             0                 0.100
437.5       1          12             0                 0.101
==========  =========  =============  ================  ============

The peak of the output after release lies between 0.1002 and 0.1013 V,
0.081 to 0.083 us after release, at every instant. Before amp_enable was
built it was 0.46 to 0.48 V (commit 3614c2a).

4 Wake-up in the wide passband
------------------------------

``make wake-wide`` ran the wake testbench with wide high at the three CI
corners, on the working tree of commit 1c5a906: the logic takes the mode
at its release edge, runs the same search, and opens the three-quarter
sections at ready. Row wake_up (at most 70 us, which the specification
sets for the narrow mode) and wake_trim_error hold.

========  =========  ================  =========  ============
corner    trim_code  trim_error_codes  settle_us  spike_peak_v
========  =========  ================  =========  ============
tt        12         0                 25.11      0.100
ss_cold   4          0                 24.23      0.120
ff_hot    25         0                 24.69      0.084
========  =========  ================  =========  ============
