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
fixed-seed samples), on the schematics with the drawn filter core's
extraction, at commit 03cfb64. Figures are printed by the testbenches, and
failures are kept.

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
ss_hot_low    2          5.946           -0.578           39.15          77.6             70.8            4.22
ff_cold_high  28         5.942           -0.492           39.12          67.4             68.1            3.46
ff_hot_low    25         5.945           -0.604           39.50          69.3             63.8            3.66
ss_cold_rlow  29         5.941           -0.524           39.16          66.9             66.8            4.06
ff_hot_rhigh  1          5.948           -0.383           38.72          78.1             69.4            3.65
============  =========  ==============  ===============  =============  ===============  ==============  =========

The search lands inside the trim range at both RC extremes (codes 2 and 1
where the plan estimated about 1, and 28 and 29 where it estimated about
27). The DAC, register, comparator and noise figures are given below.
register_level_error has a limit of 0.1 LSB, comparator_offset 3 mV, and
output_noise is a stretch row of 60 uVrms.

============  ===========  ============  ==================  =============  ===============
corner        dnl_max_lsb  step_min_lsb  register_error_lsb  cmp_offset_mv  out_noise_uvrms
============  ===========  ============  ==================  =============  ===============
ss_hot_low    0.167        0.965         0.111 (missed)      0.81           100.8
ff_cold_high  0.195        0.805         0.048               1.15           70.5
ff_hot_low    0.158        0.842         0.104 (missed)      1.05           90.1
ss_cold_rlow  0.186        0.959         0.051               0.65           69.0
ff_hot_rhigh  0.158        0.842         0.144 (missed)      1.08           103.6
============  ===========  ============  ==================  =============  ===============

The DNL figures are the worse of two samples. The levels through the
register miss the project's 0.1 LSB at the three hot crossings, at the 0 to
255 step read 480 ns after its edge, where the DAC's gate line has not
quite settled. The DAC still works there (DNL and monotonicity hold with a
wide margin), and the item stands in signoff/pending as
crossings-register-level. The first offset run read 12.8 and 15.5 mV at
ff_cold_high and ss_cold_rlow, because the flip lay outside the bisection
window (doc/failures.rst, 5.14). The figures given for those two and for
ff_hot_low come from the widened testbench (``signoff sim
signoff/crossings.toml offset``, at commit bb43c0b), those of ss_hot_low
and ff_hot_rhigh from the first run, whose window held the flip.

The wake testbench ran the logic's search on transistors at each crossing.
Row wake_up (at most 70 us) and the project's wake_trim_error (at most one
code) hold at every crossing.

============  =========  ================  =========  ============
corner        trim_code  trim_error_codes  settle_us  spike_peak_v
============  =========  ================  =========  ============
ss_hot_low    2          0                 47.14      0.462
ff_cold_high  28         0                 34.93      0.451
ff_hot_low    25         0                 36.26      0.409
ss_cold_rlow  29         0                 34.82      0.478
ff_hot_rhigh  1          0                 46.89      0.427
============  =========  ================  =========  ============

In the first run the wake testbench's record ended 62 us after release,
and at ss_hot_low and ff_hot_rhigh the output still moved by 1.4 and 1.5 mV
over its last 10 us, so no settling time was given. The record is back at
70 us (doc/failures.rst, 5.11), and those two rows come from a rerun at
commit bb43c0b (``signoff sim signoff/crossings.toml wake --corner
ss_hot_low,ff_hot_rhigh``).

The model testbench was added later and ran at the five crossings at
commit 9fca0c7 (``signoff sim signoff/crossings.toml model --corner ...
--samples 0``), on the drawn core's extraction and the schematics of the
other blocks. Row model_agreement (at most 0.3 dB) holds at each. At
ff_hot_low the transistors' search ends one code above the model's, whose
replica has an ideal header and comparator, and the agreement falls to
0.24 dB.

============  =========  ==========  ===============  =====================  =================  ========
corner        trim_code  model_code  gain_75k_rel_db  model_gain_75k_rel_db  gain_75k_error_db  sfdr_dbc
============  =========  ==========  ===============  =====================  =================  ========
ss_hot_low    2          2           -0.579           -0.525                 0.054              69.71
ff_cold_high  28         28          -0.492           -0.446                 0.047              69.73
ff_hot_low    25         24          -0.604           -0.361                 0.243              69.63
ss_cold_rlow  29         29          -0.524           -0.465                 0.059              69.70
ff_hot_rhigh  1          1           -0.383           -0.334                 0.049              69.49
============  =========  ==========  ===============  =====================  =================  ========

2 Mismatch at the extreme CI corners
------------------------------------

``make mismatch`` ran the response testbench over 30 fixed-seed mismatch
samples at ss_cold and ff_hot, at commit 03cfb64. Row gain_75k_spread
(at most 0.25 dB sigma) holds at both.

========  ==========  ====================  ===============  ====================
corner    trim_code   gain_75k_rel_db       sigma            atten_300k_db
========  ==========  ====================  ===============  ====================
ss_cold   4           -0.627 to -0.475      0.042 dB         38.92 to 39.04
ff_hot    24 or 25    -0.671 to -0.350      0.099 dB         38.97 to 39.54
========  ==========  ====================  ===============  ====================

At ff_hot the search splits between codes 24 and 25, which doubles the
spread there. It stays well inside the row.

3 Release sweep
---------------

``make release-sweep`` released pd at ten instants over one clock period
of the wake testbench at tt, with the run stopped once the search is over
(WAKE_SEARCH_ONLY). It ran on the working tree that became commit 3614c2a,
while the bias block was still being finished, so its spike figures are
not those of the final design, while ready and the code do not depend on
it.
The clock rises at 0 ns and falls at 250 ns of the period. Every point
ended with ready high and the response search's code.

==========  =========  =============  ================  ============
release ns  ready_end  trim_code      trim_error_codes  spike_peak_v
==========  =========  =============  ================  ============
0.5         1          12             0                 0.476
2.5         1          12             0                 0.476
62.5        1          12             0                 0.477
125         1          12             0                 0.478
187.5       1          12             0                 0.477
249         1          12             0                 0.477
252         1          12             0                 0.477
312.5       1          12             0                 0.477
375         1          12             0                 0.460
437.5       1          12             0                 0.461
==========  =========  =============  ================  ============

The points at 375 and 437.5 ns ran once the drawn core's extraction had
replaced the schematic core, with its first capacitor values, which moves
only the spike. The spike of the last CI run is given in the datasheet.
