* ==============================================================================
* trim_bank.spice  Binary MIM trim banks of the three filter capacitors
* ==============================================================================
* Every bit is split into a quarter section, the wide mode's bit, and a
* three-quarter section that hangs from the node through a node-side switch.
* A unit is a quarter of the bank LSB, so bit k holds 2^k units in its
* quarter section and 3 x 2^k in its three-quarter section. MIM units are
* capped at 30 um, so each group of equal units is given as m with a
* matching mf, which scales the group's mismatch to its area. Terminal c0
* of the MIM is the top plate.
*
* The node-side switches close on trimn, the trim line gated by the narrow
* mode. They are sized for Ron x C of 4.2 to 7.7 ns with the node at 0.65 V
* at ss_cold, 1.62 V, against a limit of 10 ns.

* ------------------------------------------------------------------------------
* C1 bank, n1 to vss, LSB 4.85 pF
* ------------------------------------------------------------------------------
.subckt trim_bank_c1 node trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 vss

* quarter sections, units of 1.213 pF, bottom-plate switches as before
xq0  node b0 sky130_fd_pr__cap_mim_m3_1 w=24.48 l=24.48 m=1  mf=1
xq1  node b1 sky130_fd_pr__cap_mim_m3_1 w=24.48 l=24.48 m=2  mf=2
xq2  node b2 sky130_fd_pr__cap_mim_m3_1 w=24.48 l=24.48 m=4  mf=4
xq3  node b3 sky130_fd_pr__cap_mim_m3_1 w=24.48 l=24.48 m=8  mf=8
xq4  node b4 sky130_fd_pr__cap_mim_m3_1 w=24.48 l=24.48 m=16 mf=16

* width follows the bit, so Ron x C is 5.6 ns or less at every corner
xm0  b0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xm1  b1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xm2  b2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xm3  b3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm4  b4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* three-quarter sections, bottom plates on vss
xt0  s0 vss sky130_fd_pr__cap_mim_m3_1 w=24.48 l=24.48 m=3  mf=3
xt1  s1 vss sky130_fd_pr__cap_mim_m3_1 w=24.48 l=24.48 m=6  mf=6
xt2  s2 vss sky130_fd_pr__cap_mim_m3_1 w=24.48 l=24.48 m=12 mf=12
xt3  s3 vss sky130_fd_pr__cap_mim_m3_1 w=24.48 l=24.48 m=24 mf=24
xt4  s4 vss sky130_fd_pr__cap_mim_m3_1 w=24.48 l=24.48 m=48 mf=48

* node-side switches, fingers of 5 um
xn0  node trimn0 s0 vss sky130_fd_pr__nfet_01v8 w=5  l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xn1  node trimn1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2  ad=2.175 as=2.175 pd=15.87  ps=15.87
xn2  node trimn2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4  ad=3.625 as=3.625 pd=26.45  ps=26.45
xn3  node trimn3 s3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8  ad=6.525 as=6.525 pd=47.61  ps=47.61
xn4  node trimn4 s4 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=12.325 as=12.325 pd=89.93 ps=89.93
.ends trim_bank_c1

* ------------------------------------------------------------------------------
* C2 bank, n2 to out, LSB 1.27 pF
* ------------------------------------------------------------------------------
.subckt trim_bank_c2 node out trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 vss

* quarter sections, units of 0.318 pF, bottom plates on out, away from n2
xq0  t0 out sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46 m=1  mf=1
xq1  t1 out sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46 m=2  mf=2
xq2  t2 out sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46 m=4  mf=4
xq3  t3 out sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46 m=8  mf=8
xq4  t4 out sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46 m=16 mf=16

* Switches sit on the n2 side. Body effect and ss_cold leave little overdrive
* with n2 at 0.65 V, so Ron x C reaches 7.7 ns there. Bit 0 takes 1 um,
* because at 0.5 um the narrow channel raised its Ron to 33 kOhm (11.8 ns).
xm0  node trim0 t0 vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xm1  node trim1 t1 vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xm2  node trim2 t2 vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm3  node trim3 t3 vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4  node trim4 t4 vss sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

* three-quarter sections, bottom plates on out
xt0  s0 out sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46 m=3  mf=3
xt1  s1 out sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46 m=6  mf=6
xt2  s2 out sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46 m=12 mf=12
xt3  s3 out sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46 m=24 mf=24
xt4  s4 out sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46 m=48 mf=48

xn0  node trimn0 s0 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08  ps=3.08
xn1  node trimn1 s1 vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58
xn2  node trimn2 s2 vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xn3  node trimn3 s3 vss sky130_fd_pr__nfet_01v8 w=10   l=0.15 nf=2 ad=2.175  as=2.175  pd=15.87 ps=15.87
xn4  node trimn4 s4 vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 nf=4 ad=3.625  as=3.625  pd=26.45 ps=26.45
.ends trim_bank_c2

* ------------------------------------------------------------------------------
* C3 bank, n3 to vss, LSB 0.85 pF
* ------------------------------------------------------------------------------
.subckt trim_bank_c3 node trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 vss

* quarter sections, units of 0.212 pF
xq0  node b0 sky130_fd_pr__cap_mim_m3_1 w=10.16 l=10.16 m=1  mf=1
xq1  node b1 sky130_fd_pr__cap_mim_m3_1 w=10.16 l=10.16 m=2  mf=2
xq2  node b2 sky130_fd_pr__cap_mim_m3_1 w=10.16 l=10.16 m=4  mf=4
xq3  node b3 sky130_fd_pr__cap_mim_m3_1 w=10.16 l=10.16 m=8  mf=8
xq4  node b4 sky130_fd_pr__cap_mim_m3_1 w=10.16 l=10.16 m=16 mf=16

* near minimum width; Ron x C is 2 ns or less
xm0  b0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xm1  b1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xm2  b2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xm3  b3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xm4  b4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* three-quarter sections, bottom plates on vss
xt0  s0 vss sky130_fd_pr__cap_mim_m3_1 w=10.16 l=10.16 m=3  mf=3
xt1  s1 vss sky130_fd_pr__cap_mim_m3_1 w=10.16 l=10.16 m=6  mf=6
xt2  s2 vss sky130_fd_pr__cap_mim_m3_1 w=10.16 l=10.16 m=12 mf=12
xt3  s3 vss sky130_fd_pr__cap_mim_m3_1 w=10.16 l=10.16 m=24 mf=24
xt4  s4 vss sky130_fd_pr__cap_mim_m3_1 w=10.16 l=10.16 m=48 mf=48

* n3 is the most sensitive node in the wide mode (2.4 dB per pF at 300 kHz),
* so these are kept to Ron x C of at most 7.7 ns and no wider
xn0  node trimn0 s0 vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xn1  node trimn1 s1 vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xn2  node trimn2 s2 vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xn3  node trimn3 s3 vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2 ad=1.74  as=1.74  pd=12.87 ps=12.87
xn4  node trimn4 s4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.9   as=2.9   pd=21.45 ps=21.45
.ends trim_bank_c3
