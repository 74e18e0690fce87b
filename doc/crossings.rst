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
fixed-seed samples), on the working tree of commit eff506f with every
analog block extracted from its drawn layout, fingers merged, and the
logic's netlist of kit cells. Figures are printed by the testbenches, and
failures are kept. The drawn blocks' own rows are given at the end of
this section.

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

The response, loop and settle figures are given below, with the limits of
their rows (gain_75k -1.5 to +1.0 dB, atten_300k at least 32 dB,
loop_phase_margin at least 60 degrees, amp_dc_gain at least 60 dB,
dac_bias_settle at most 10 us).

============  =========  ==============  ===============  =============  ===============  ==============  =========
corner        trim_code  gain_10k_db     gain_75k_rel_db  atten_300k_db  phase_margin     amp_gain_min    settle_us
============  =========  ==============  ===============  =============  ===============  ==============  =========
ss_hot_low    2          5.946           -0.560           39.16          78.8             70.8            5.00
ff_cold_high  28         5.942           -0.485           39.12          69.4             68.1            3.97
ff_hot_low    25         5.946           -0.588           39.51          71.3             62.8            4.28
ss_cold_rlow  30         5.939           -0.706           39.59          69.0             66.8            4.70
ff_hot_rhigh  1          5.948           -0.363           38.74          78.9             69.3            4.26
============  =========  ==============  ===============  =============  ===============  ==============  =========

The search lands inside the trim range at both RC extremes (codes 2 and 1
where the plan estimated about 1, and 28 and 30 where it estimated about
27). The DAC, register, comparator and noise figures are given below.
register_level_error has a limit of 0.1 LSB, comparator_offset 3 mV, and
output_noise is a stretch row of 60 uVrms.

============  ===========  ============  ==================  =============  ===============
corner        dnl_max_lsb  step_min_lsb  register_error_lsb  cmp_offset_mv  out_noise_uvrms
============  ===========  ============  ==================  =============  ===============
ss_hot_low    0.229        0.973         0.038               0.87           83.2 (missed)
ff_cold_high  0.187        0.813         0.024               1.30           59.7
ff_hot_low    0.150        0.850         0.031               1.10           79.3 (missed)
ss_cold_rlow  0.252        0.970         0.019               0.73           57.4
ff_hot_rhigh  0.150        0.850         0.038               1.26           85.8 (missed)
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

The wake testbench ran the logic's search on transistors at each crossing,
the whole circuit until 22 us after release and the analog path from its
state after that. Row wake_up (at most 70 us) and the project's
wake_trim_error (at most one code) hold at every crossing. At ff_cold_high
the logic's search ends at code 29, one above the response search's 28,
within the row's one code.

============  =========  ================  =========  ============
corner        trim_code  trim_error_codes  settle_us  spike_peak_v
============  =========  ================  =========  ============
ss_hot_low    2          0                 47.18      0.099
ff_cold_high  29         1                 35.17      0.105
ff_hot_low    25         0                 41.30      0.085
ss_cold_rlow  30         0                 35.09      0.110
ff_hot_rhigh  1          0                 46.93      0.089
============  =========  ================  =========  ============

The model testbench's figures are given below. Row model_agreement (at
most 0.3 dB) holds at each crossing. At ff_hot_low and ss_cold_rlow the
transistors' search ends one code above the model's, whose replica has an
ideal header and comparator, and the agreement falls to 0.24 and 0.25 dB.

============  =========  ==========  ===============  =====================  =================  ========
corner        trim_code  model_code  gain_75k_rel_db  model_gain_75k_rel_db  gain_75k_error_db  sfdr_dbc
============  =========  ==========  ===============  =====================  =================  ========
ss_hot_low    2          2           -0.560           -0.505                 0.054              69.71
ff_cold_high  28         28          -0.485           -0.438                 0.047              69.73
ff_hot_low    25         24          -0.588           -0.344                 0.244              69.62
ss_cold_rlow  30         29          -0.706           -0.456                 0.250              69.70
ff_hot_rhigh  1          1           -0.363           -0.313                 0.049              69.48
============  =========  ==========  ===============  =====================  =================  ========

The output levels of the levels testbench are given below, with the
project's row level_tracking (within 1 %). They scale with R1 as at the
CI corners (datasheet, section 4), from -18.8 % at ss_cold_rlow to
+18.2 % at ff_hot_rhigh.

============  =========  ===========  ===========  =========  ==============  ==============
corner        code 0 V   code 128 V   code 255 V   offset %   gain error %    tracking %
============  =========  ===========  ===========  =========  ==============  ==============
ss_hot_low    0.4619     0.8097       1.1544       +15.47     +15.43          -0.04
ff_cold_high  0.3316     0.5820       0.8307       -17.10     -16.82          +0.28
ff_hot_low    0.3510     0.6166       0.8800       -12.24     -11.84          +0.40
ss_cold_rlow  0.3249     0.5693       0.8116       -18.77     -18.89          -0.12
ff_hot_rhigh  0.4707     0.8265       1.1796       +17.66     +18.15          +0.49
============  =========  ===========  ===========  =========  ==============  ==============

The rows of the drawn blocks' own configurations ran at the crossings
too, each with ``signoff sim`` on a copy of its configuration with the
five corners added, not kept, on the same tree. replica_time first missed
its 0.6 % at ff_cold_high (+0.63 %), where the passives are low and the
replica's strays that do not follow the MIM's corner weigh most, so its
trim piece was made 6.02 um square instead of 6.22 um (doc/failures.rst,
3.14). Both figures are given. The bias and DAC rows do not depend on the
change; the comparator's offset, whose testbench takes the replica as its
source, ran with the 6.22 um piece only. The response search's codes above
are unchanged by it at all five crossings and the three CI corners, and
the wake testbench at ff_cold_high, rerun with the new piece, gave the
same code, 29, and settling time, 35.17 us.

============  ==================  ===================  =================  ===================  ==================
corner        replica_time %,     replica_time %,      cmp_offset_mv      bias_sink_error %    dac_fullscale %
              6.22 um piece       6.02 um piece        (within 3)         (within 3)           (within 2)
============  ==================  ===================  =================  ===================  ==================
ss_hot_low    -0.45               -0.53                0.87               -0.33                -0.75
ff_cold_high  +0.63 (missed)      +0.55                1.30               +0.08                -0.35
ff_hot_low    +0.35               +0.27                1.10               -0.23                -0.49
ss_cold_rlow  +0.50               +0.42                0.72               -0.51                -0.79
ff_hot_rhigh  -0.32               -0.40                1.26               +0.26                -0.46
============  ==================  ===================  =================  ===================  ==================

The figures of this section above the last table ran with the 6.22 um
piece.

2 Mismatch at the extreme CI corners
------------------------------------

``make mismatch`` ran the response testbench over 30 fixed-seed mismatch
samples at ss_cold and ff_hot, on the working tree of commit eff506f with
every analog block extracted, and its command ran again once the
replica's trim piece was made smaller (commit eb81e3f). Row
gain_75k_spread (at most 0.25 dB sigma) holds at both.

========  ============  ==========  ====================  ===============  ====================
corner    trim piece    trim_code   gain_75k_rel_db       sigma            atten_300k_db
========  ============  ==========  ====================  ===============  ====================
ss_cold   6.22 um       3 or 4      -0.657 to -0.242      0.142 dB         38.17 to 39.02
ss_cold   6.02 um       3 or 4      -0.657 to -0.242      0.127 dB         38.17 to 39.02
ff_hot    6.22 um       25          -0.698 to -0.526      0.038 dB         39.42 to 39.53
ff_hot    6.02 um       25          -0.698 to -0.526      0.038 dB         39.42 to 39.53
========  ============  ==========  ====================  ===============  ====================

At ss_cold the search splits between codes 3 and 4, which spreads the
gain there to 0.127 dB sigma with the present trim piece, inside the row. Before the blocks were drawn
the split lay at ff_hot (codes 24 and 25, 0.099 dB, commit 03cfb64).

3 Release sweep
---------------

``make release-sweep`` released pd at ten instants over one clock period
of the wake testbench at tt, with the run stopped once the search is over
(WAKE_SEARCH_ONLY), on the working tree of commit eff506f with every
analog block extracted. The clock rises at 0 ns and falls at 250 ns of the
period. Every point ended with ready high and the response search's code.

==========  =========  =============  ================  ============
release ns  ready_end  trim_code      trim_error_codes  spike_peak_v
==========  =========  =============  ================  ============
0.5         1          12             0                 0.104
2.5         1          12             0                 0.104
62.5        1          12             0                 0.104
125         1          12             0                 0.104
187.5       1          12             0                 0.104
249         1          12             0                 0.104
252         1          12             0                 0.104
312.5       1          12             0                 0.104
375         1          12             0                 0.104
437.5       1          12             0                 0.104
==========  =========  =============  ================  ============

The peak of the output after release lies between 0.1036 and 0.1043 V,
0.077 to 0.079 us after release, at every instant. Before amp_enable was
built it was 0.46 to 0.48 V (commit 3614c2a).
