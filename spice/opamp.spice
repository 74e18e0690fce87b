* ==============================================================================
* opamp.spice  Two-stage Miller amplifier of the filter
* ==============================================================================
.subckt opamp inp inn outf ibias pd en wide vdd vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* W/L of 40 for 10 uA keeps the ibias pin above 0.4 V for the sink at ss_cold
xm9  ibias ibias vdd  vdd  sky130_fd_pr__pfet_01v8     w=40  l=1   nf=4  ad=7.25   as=7.25   pd=51.45  ps=51.45
* tail of 60 uA, which with 215 uA below and 12.5 uA of bias makes 288 uA
xm5  tail  ibias vdd  vdd  sky130_fd_pr__pfet_01v8     w=240 l=1   nf=24 ad=36.25  as=36.25  pd=257.25 ps=257.25
* 20 uA more tail in the wide mode for the pair's gm, which with xm7w
* makes about 467 uA
xm5w tail  gt    vdd  vdd  sky130_fd_pr__pfet_01v8     w=80  l=1   nf=4  ad=14.5   as=14.5   pd=101.45 ps=101.45
* 215 uA source, so about 50 uA is left in xm6 with 160 uA into Rf and Rg at
* 1.3 V, which holds the second stage's gain at the top of the range. Two
* of its 86 fingers are always on and keep the loop closed through the
* logic's bias wait, the rest come on at its end (see below).
xm7a outf  ibias vdd  vdd  sky130_fd_pr__pfet_01v8     w=20  l=1   nf=2  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm7  outf  g7    vdd  vdd  sky130_fd_pr__pfet_01v8     w=840 l=1   nf=84 ad=121.8  as=121.8  pd=873.6  ps=873.6
* 160 uA more in the wide mode, so gm6 and the output pole keep the faster
* loop's phase margin above 60 degrees
xm7w outf  g7w   vdd  vdd  sky130_fd_pr__pfet_01v8     w=640 l=1   nf=16 ad=98.6   as=98.6   pd=684.93 ps=684.93

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* lvt with bulk on vdd. The reverse body bias is largest at the bottom of the
* input range, where it raises the threshold by about 0.27 V at ff_hot and
* keeps d2 out of triode at 0.15 V in. At 0.65 V in and 1.62 V it adds only
* 0.03 V, which the tail can take. With its well at AC ground the pair loads
* inp with 0.28 to 0.41 pF, so it is kept to 240 um2 of gate.
xm1  d1    inn   tail vdd  sky130_fd_pr__pfet_01v8_lvt w=80  l=3   nf=4  ad=14.5   as=14.5   pd=101.45 ps=101.45
xm2  d2    inp   tail vdd  sky130_fd_pr__pfet_01v8_lvt w=80  l=3   nf=4  ad=14.5   as=14.5   pd=101.45 ps=101.45

* ------------------------------------------------------------------------------
* Cascoded mirror load
* ------------------------------------------------------------------------------
* lvt at W/L of 320 keeps d1 at 0.44 to 0.55 V for the input pair's headroom.
* The wide-swing cascode adds 4 to 7 dB of amplifier gain, which matters
* because the 75 kHz gain moves 0.4 dB for 1 % of closed-loop gain error.
xm3  s3    d1    deg3 vss  sky130_fd_pr__nfet_01v8_lvt w=640 l=2   nf=64 ad=94.25  as=94.25  pd=668.85 ps=668.85
xm4  s4    d1    deg4 vss  sky130_fd_pr__nfet_01v8_lvt w=640 l=2   nf=64 ad=94.25  as=94.25  pd=668.85 ps=668.85
xm3c d1    vbc   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=320 l=1   nf=16 ad=49.3   as=49.3   pd=344.93 ps=344.93
xm4c d2    vbc   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=320 l=1   nf=16 ad=49.3   as=49.3   pd=344.93 ps=344.93

* Degeneration of 2.8 kOhm drops 0.08 V. The load's gm is 2.5 times the
* pair's, so its channel noise set the amplifier's floor, and the resistors
* cut the input noise in a gain of two from 19 to 16 nV/rtHz at 100 kHz.
xrs3 deg3  vss   vss       sky130_fd_pr__res_high_po_1p41 l=11
xrs4 deg4  vss   vss       sky130_fd_pr__res_high_po_1p41 l=11

* Cascode bias near 0.73 V from 2.5 uA. 30 kOhm under the diode lifts it by
* the degeneration's drop, so the load keeps its drain-source voltage.
xm8  vbc   ibias vdd  vdd  sky130_fd_pr__pfet_01v8     w=10  l=1         ad=2.9    as=2.9    pd=20.58  ps=20.58
xm10 vbc   vbc   degb vss  sky130_fd_pr__nfet_01v8_lvt w=2   l=4         ad=0.58   as=0.58   pd=4.58   ps=4.58
xrsb degb  vss   vss       sky130_fd_pr__res_high_po_1p41 l=130

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* W/L three times that of xm3 for 190 uA at the bottom of the range
xm6  outf  d2    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=960 l=1   nf=48 ad=142.1  as=142.1  pd=994.21 ps=994.21

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Rz of 4.9 kOhm is several times 1/gm6 on purpose: the left-half-plane zero
* holds the phase margin at 1.3 V out, where xm6 runs at its least current,
* and gain margin stays above 15 dB. 3.5 pF gives a GBW near 10 MHz.
*
* The network is built as two equal branches of 1.75 pF behind 9.7 kOhm,
* which in parallel are the single 3.5 pF and 4.9 kOhm with the same zero.
* The wide mode opens the second branch, so Cc halves while the zero stays
* put. With the added tail, the lag of the closed amplifier at 300 kHz falls
* from 3.1 to 1.4 degrees at tt.
xrza d2    cza   vss       sky130_fd_pr__res_high_po_1p41 l=41
xcca cza   outf            sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
xrzb d2    czb   vss       sky130_fd_pr__res_high_po_1p41 l=41
xccb ccb   outf            sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43

* closed in the narrow mode, 100 to 200 Ohm against the branch's 9.7 kOhm
xmcs czb   wideb ccb  vss  sky130_fd_pr__nfet_01v8     w=10  l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
* Parks the open branch's top plate on outf. Left floating, it would follow
* the output swing and could be driven below vss.
xmcp ccb   wide  outf vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58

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

* ------------------------------------------------------------------------------
* Output source enable
* ------------------------------------------------------------------------------
* Most of the output source is held off until en rises at the end of the
* logic's bias wait. Released with the tail, the whole source came up about
* 0.2 us after pd fell, before the cascode bias of the load, and with
* nothing to sink it the output jumped to 0.5 V. Switched fully off instead,
* the open loop drove d2 low during the wait and the output jumped at en.
* The long switches bring the gate down over about a microsecond, which the
* loop follows, and load the bias line with a few microamps meanwhile.
xme1 enb   en    vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
xme2 enb   en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
xmgn g7    en    ibias vss sky130_fd_pr__nfet_01v8     w=0.5 l=8          ad=0.145  as=0.145  pd=1.58   ps=1.58
xmgp g7    enb   ibias vdd sky130_fd_pr__pfet_01v8     w=0.5 l=8          ad=0.145  as=0.145  pd=1.58   ps=1.58
xmgu g7    en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Wide-mode bias
* ------------------------------------------------------------------------------
* The added legs' gates sit at vdd unless wide is high, so the narrow mode and
* power-down draw as before. The output leg takes its gate from g7, so it
* waits for en with the rest of the source. Its pass switches are long
* because short ones leaked from vdd into g7 at ff_hot and cost 0.3 dB of
* narrow-mode gain at 1.3 V out.
xmw1 wideb wide  vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
xmw2 wideb wide  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
xmtn gt    wide  ibias vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
xmtp gt    wideb ibias vdd sky130_fd_pr__pfet_01v8     w=0.5 l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
xmtu gt    wide  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
xmon g7w   wide  g7   vss  sky130_fd_pr__nfet_01v8     w=0.5 l=1          ad=0.145  as=0.145  pd=1.58   ps=1.58
xmop g7w   wideb g7   vdd  sky130_fd_pr__pfet_01v8     w=0.5 l=1          ad=0.145  as=0.145  pd=1.58   ps=1.58
xmou g7w   wide  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends opamp
