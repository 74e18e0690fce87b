* ==============================================================================
* bias.spice  Reference diode and self-cascode sink mirrors
* ==============================================================================
.subckt bias iref pd ibias_dac ibias_amp vdd vss

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
* Every branch is a self-cascode stack on the one gate line, iref itself.
* The wide upper device keeps the lower one near the triode edge and acts as
* its cascode, so the output resistance rises without a second bias voltage.
* The DAC's reference leaves the sink about 0.39 V at ss_cold, too little
* for a stacked cascode, and the sinks hold 10 uA within 1.2 % from 0.21 to
* 0.8 V there.
* The lower devices carry the line's noise into the DAC's gate line. At 32 x 16
* their flicker noise is a quarter of that at 8 x 4, and the same W/L keeps
* the sinks' headroom. What is left is mostly their channel noise.
xmti  iref      iref  xref   vss  sky130_fd_pr__nfet_01v8 w=64  l=4   ad=18.56 as=18.56 pd=128.58 ps=128.58
xmbi  xref      iref  vss    vss  sky130_fd_pr__nfet_01v8 w=32  l=16  ad=9.28  as=9.28  pd=64.58  ps=64.58

* ------------------------------------------------------------------------------
* DAC reference sink
* ------------------------------------------------------------------------------
* the lower device sets the ratio and its matching
xmtd  sink_dac  iref  xdac   vss  sky130_fd_pr__nfet_01v8 w=64  l=4   ad=18.56 as=18.56 pd=128.58 ps=128.58
xmbd  xdac      iref  vss    vss  sky130_fd_pr__nfet_01v8 w=32  l=16  ad=9.28  as=9.28  pd=64.58  ps=64.58

* ------------------------------------------------------------------------------
* Amplifier reference sink
* ------------------------------------------------------------------------------
* same lengths as the diode, because a shorter stack runs 8 % low
xmta  sink_amp  iref  xamp   vss  sky130_fd_pr__nfet_01v8 w=64  l=4   ad=18.56 as=18.56 pd=128.58 ps=128.58
xmba  xamp      iref  vss    vss  sky130_fd_pr__nfet_01v8 w=32  l=16  ad=9.28  as=9.28  pd=64.58  ps=64.58

* ------------------------------------------------------------------------------
* Power-down switches
* ------------------------------------------------------------------------------
* The gate line stays biased in power-down by iref, which comes from the
* host's own supply, and switches open both sink outputs instead. The line
* then needs no charging after release, which saves 0.75 us of the DAC's
* settling at ss_cold against a grounded line.
* long inverter, because a minimum one leaks 50 nA at ff_hot in power-down
xmpn  pdb       pd    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
xmpp  pdb       pd    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
* about 4 mV across each at 10 uA
xmsd  ibias_dac pdb   sink_dac vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58
xmsa  ibias_amp pdb   sink_amp vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58

.ends bias
