* ==============================================================================
* opamp.spice  Two-stage Miller amplifier of the filter
* ==============================================================================
.subckt opamp inp inn outf ibias pd vdd vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* W/L of 40 for 10 uA keeps the ibias pin above 0.4 V for the sink at ss_cold
xm9  ibias ibias vdd  vdd  sky130_fd_pr__pfet_01v8     w=40  l=1   nf=4  ad=7.25   as=7.25   pd=51.45  ps=51.45
* tail of 80 uA, which with 180 uA below and 12.5 uA of bias makes 272 uA
xm5  tail  ibias vdd  vdd  sky130_fd_pr__pfet_01v8     w=320 l=1   nf=32 ad=47.85  as=47.85  pd=339.57 ps=339.57
* 180 uA source, so 50 uA is left in xm6 with 130 uA into Rf and Rg at 1.3 V
xm7  outf  ibias vdd  vdd  sky130_fd_pr__pfet_01v8     w=720 l=1   nf=72 ad=105.85 as=105.85 pd=751.17 ps=751.17

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* lvt with bulk on the tail, so the gate-bulk capacitance is bootstrapped.
* W/L is held to 53 to raise Vsg: ff_hot drops the pfet threshold more than
* the nfet one, and a wider pair leaves its drains in triode at 0.15 V in.
xm1  d1    inn   tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=3   nf=8  ad=26.1   as=26.1   pd=182.61 ps=182.61
xm2  d2    inp   tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=3   nf=8  ad=26.1   as=26.1   pd=182.61 ps=182.61

* ------------------------------------------------------------------------------
* Cascoded mirror load
* ------------------------------------------------------------------------------
* lvt at W/L of 320 keeps d1 near 0.42 V for the input pair's headroom.
* The wide-swing cascode adds 4 to 7 dB of amplifier gain, which matters
* because the 75 kHz gain moves 0.4 dB for 1 % of closed-loop gain error.
xm3  s3    d1    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=640 l=2   nf=64 ad=94.25  as=94.25  pd=668.85 ps=668.85
xm4  s4    d1    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=640 l=2   nf=64 ad=94.25  as=94.25  pd=668.85 ps=668.85
xm3c d1    vbc   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=320 l=1   nf=16 ad=49.3   as=49.3   pd=344.93 ps=344.93
xm4c d2    vbc   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=320 l=1   nf=16 ad=49.3   as=49.3   pd=344.93 ps=344.93

* cascode bias near 0.64 V from 2.5 uA leaves about 0.2 V on each device at ff_hot
xm8  vbc   ibias vdd  vdd  sky130_fd_pr__pfet_01v8     w=10  l=1         ad=2.9    as=2.9    pd=20.58  ps=20.58
xm10 vbc   vbc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2   l=4         ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* W/L three times that of xm3 for 110 uA at mid-scale, so d2 sits with d1
xm6  outf  d2    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=960 l=1   nf=48 ad=142.1  as=142.1  pd=994.21 ps=994.21

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Rz of 2.8 kOhm is several times 1/gm6 on purpose: the left-half-plane zero
* adds about 15 deg at crossover, and gain margin stays above 13 dB
xrz  d2    cz    vss       sky130_fd_pr__res_high_po_1p41 l=11
* 4.4 pF for a GBW near 10 MHz
xcc1 cz    outf            sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc2 cz    outf            sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc3 cz    outf            sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* The pull-up on ibias is safe only because the bias block stops sinking in
* power-down; every mirror then has Vsg = 0 and both gain nodes sit at vss.
xmi1 pdb   pd    vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
xmi2 pdb   pd    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
xmp1 ibias pdb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmp2 d2    pd    vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmp3 d1    pd    vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmp4 vbc   pd    vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends opamp
