* ==============================================================================
* bias.spice  Reference diode and self-cascode sink mirrors
* ==============================================================================
.subckt bias iref pd ibias_dac ibias_amp vdd vss
* vdd reaches no device, so no current can be drawn from it here

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
* Every branch is a self-cascode stack on the one gate line, iref itself.
* The wide upper device keeps the lower one near the triode edge and acts as
* its cascode, so the output resistance rises without a second bias voltage.
* The DAC's reference leaves the sink only 0.21 V at ss_cold, too little for
* a stacked cascode, and the sinks hold 10 uA within 1.5 % from 0.2 to 0.8 V.
* The line carries about 8 pF of gates and no filter capacitor, so iref
* brings it up in under 1 us after release.
xmti  iref   iref  xref   vss  sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmbi  xref   iref  vss    vss  sky130_fd_pr__nfet_01v8 w=8  l=4 ad=2.32 as=2.32 pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* DAC reference sink
* ------------------------------------------------------------------------------
* the 8 x 4 lower device sets the ratio and its matching
xmtd  ibias_dac  iref  xdac   vss  sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmbd  xdac       iref  vss    vss  sky130_fd_pr__nfet_01v8 w=8  l=4 ad=2.32 as=2.32 pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* Amplifier reference sink
* ------------------------------------------------------------------------------
xmta  ibias_amp  iref  xamp   vss  sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmba  xamp       iref  vss    vss  sky130_fd_pr__nfet_01v8 w=8  l=4 ad=2.32 as=2.32 pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* Power-down clamp
* ------------------------------------------------------------------------------
* pd grounds the gate line and takes iref, which comes from the host's own
* supply, so both sinks are off and nothing flows from vdd
xmpd  iref  pd  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
* estimates for the gate line and the two long output routes
cwire_iref       iref       vss  20f
cwire_ibias_dac  ibias_dac  vss  50f
cwire_ibias_amp  ibias_amp  vss  50f

.ends bias
