* ==============================================================================
* cirta.spice  Cirta transmit DAC and filter, top level
* ==============================================================================
.subckt cirta vdd vss clk pd code7 code6 code5 code4 code3 code2 code1 code0
+ cal_bypass wide trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 iref out ready
+ trim4 trim3 trim2 trim1 trim0 vdac

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias     iref pd ibias_dac ibias_amp vdd vss                  bias

* ------------------------------------------------------------------------------
* DAC into the filter's first node
* ------------------------------------------------------------------------------
xregister code0 code1 code2 code3 code4 code5 code6 code7 clk pd
+         b0 b1 b2 b3 m0 m1 m2 m3 vdd vss                       dac_register
xdac      b0 b1 b2 b3 m0 m1 m2 m3 pd dac_filter ibias_dac vdac vdd vss dac

* ------------------------------------------------------------------------------
* Filter, output and feedback sense tied at the pin
* ------------------------------------------------------------------------------
xcore     vdac out out trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 narrow
+         ibias_amp pd amp_enable wide_bias vdd vss             filter_core

* ------------------------------------------------------------------------------
* Replica and comparator
* ------------------------------------------------------------------------------
xreplica  trim_rep0 trim_rep1 trim_rep2 trim_rep3 trim_rep4 rep_reset rep_off
+         vrep vtap vdd vss                                     replica
xcmp      vrep vtap cmp_clk cmp_fast vdd vss                    comparator

* ------------------------------------------------------------------------------
* Calibration logic
* ------------------------------------------------------------------------------
xsar      clk pd cal_bypass wide trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 cmp_fast
+         trim4 trim3 trim2 trim1 trim0 trimn4 trimn3 trimn2 trimn1 trimn0 narrow wide_bias
+         trim_rep4 trim_rep3 trim_rep2 trim_rep1 trim_rep0
+         rep_reset cmp_clk rep_off ready amp_enable dac_filter vdd vss
+                                                               cal_sar

* ------------------------------------------------------------------------------
* Wire loads between blocks (estimates)
* ------------------------------------------------------------------------------
* Trim lines run from the logic across the capacitor array to every bank,
* the narrow mode's lines beside them.
* n1 (vdac) has none: the DAC abuts the core's n1 in the floor plan, and
* the DAC's extraction holds its own 0.12 pF of wire on n1.
cwire_trim0  trim0      vss  60f
cwire_trim1  trim1      vss  60f
cwire_trim2  trim2      vss  60f
cwire_trim3  trim3      vss  60f
cwire_trim4  trim4      vss  60f
cwire_trimn0 trimn0     vss  60f
cwire_trimn1 trimn1     vss  60f
cwire_trimn2 trimn2     vss  60f
cwire_trimn3 trimn3     vss  60f
cwire_trimn4 trimn4     vss  60f
cwire_narrow narrow     vss  60f
cwire_wbias  wide_bias  vss  30f
cwire_rep0   trim_rep0  vss  15f
cwire_rep1   trim_rep1  vss  15f
cwire_rep2   trim_rep2  vss  15f
cwire_rep3   trim_rep3  vss  15f
cwire_rep4   trim_rep4  vss  15f
cwire_reset  rep_reset  vss  15f
cwire_cclk   cmp_clk    vss  15f
cwire_fast   cmp_fast   vss  10f
cwire_roff   rep_off    vss  15f
cwire_ibdac  ibias_dac  vss  30f
cwire_ibamp  ibias_amp  vss  30f
.ends cirta
