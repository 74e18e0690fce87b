* ==============================================================================
* trim_bank.spice  Binary MIM trim banks of the three filter capacitors
* ==============================================================================
* MIM units are capped at 30 um, so each bit is a group of equal units given
* as m with a matching mf, which scales the group's mismatch to its area.
* Terminal c0 of the MIM is the top plate.

* ------------------------------------------------------------------------------
* C1 bank, n1 to vss, LSB 4.85 pF
* ------------------------------------------------------------------------------
.subckt trim_bank_c1 node trim0 trim1 trim2 trim3 trim4 vss

* units of 1.617 pF, three to an LSB
xc0  node b0 sky130_fd_pr__cap_mim_m3_1 w=28.29 l=28.29 m=3  mf=3
xc1  node b1 sky130_fd_pr__cap_mim_m3_1 w=28.29 l=28.29 m=6  mf=6
xc2  node b2 sky130_fd_pr__cap_mim_m3_1 w=28.29 l=28.29 m=12 mf=12
xc3  node b3 sky130_fd_pr__cap_mim_m3_1 w=28.29 l=28.29 m=24 mf=24
xc4  node b4 sky130_fd_pr__cap_mim_m3_1 w=28.29 l=28.29 m=48 mf=48

* width follows the bit, so Ron x C is 4.6 ns or less at every corner
xm0  b0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xm1  b1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm2  b2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xm3  b3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xm4  b4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
.ends trim_bank_c1

* ------------------------------------------------------------------------------
* C2 bank, n2 to out, LSB 1.27 pF
* ------------------------------------------------------------------------------
.subckt trim_bank_c2 node out trim0 trim1 trim2 trim3 trim4 vss

* bottom plates on out, away from n2
xc0  t0 out sky130_fd_pr__cap_mim_m3_1 w=25.06 l=25.06 m=1  mf=1
xc1  t1 out sky130_fd_pr__cap_mim_m3_1 w=25.06 l=25.06 m=2  mf=2
xc2  t2 out sky130_fd_pr__cap_mim_m3_1 w=25.06 l=25.06 m=4  mf=4
xc3  t3 out sky130_fd_pr__cap_mim_m3_1 w=25.06 l=25.06 m=8  mf=8
xc4  t4 out sky130_fd_pr__cap_mim_m3_1 w=25.06 l=25.06 m=16 mf=16

* Switches sit on the n2 side. Body effect and ss_cold leave little overdrive
* with n2 at 0.65 V, so they are twice the width of the C1 law (Ron x C of 5.5 ns
* there, 2.5 ns at 0.5 V), which costs 0.1 pF of junction on n2.
xm0  node trim0 t0 vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm1  node trim1 t1 vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xm2  node trim2 t2 vss sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xm3  node trim3 t3 vss sky130_fd_pr__nfet_01v8 w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
xm4  node trim4 t4 vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 ad=9.28  as=9.28  pd=64.58 ps=64.58
.ends trim_bank_c2

* ------------------------------------------------------------------------------
* C3 bank, n3 to vss, LSB 0.85 pF
* ------------------------------------------------------------------------------
.subckt trim_bank_c3 node trim0 trim1 trim2 trim3 trim4 vss

xc0  node b0 sky130_fd_pr__cap_mim_m3_1 w=20.46 l=20.46 m=1  mf=1
xc1  node b1 sky130_fd_pr__cap_mim_m3_1 w=20.46 l=20.46 m=2  mf=2
xc2  node b2 sky130_fd_pr__cap_mim_m3_1 w=20.46 l=20.46 m=4  mf=4
xc3  node b3 sky130_fd_pr__cap_mim_m3_1 w=20.46 l=20.46 m=8  mf=8
xc4  node b4 sky130_fd_pr__cap_mim_m3_1 w=20.46 l=20.46 m=16 mf=16

* near minimum width; Ron x C is 2 ns or less
xm0  b0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xm1  b1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xm2  b2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm3  b3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4  b4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
.ends trim_bank_c3
