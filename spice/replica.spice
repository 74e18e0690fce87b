* ==============================================================================
* replica.spice  Trimmed replica RC and divider threshold
* ==============================================================================
.subckt replica trim0 trim1 trim2 trim3 trim4 rep_reset pd vrep vtap vdd vss

* ------------------------------------------------------------------------------
* Headers
* ------------------------------------------------------------------------------
* pd opens both headers. vrep is then clamped to vss by xmpd, and vtap falls
* to vss through the lower 12 divider units, so no path from vdd is left.
* hvt at l = 0.35, because the two thin-oxide headers at l = 0.15 leaked
* 0.69 uA in power-down at ff_hot; Ron is near 0.3 % of the chain
xmhr  rtop  pd  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmhd  dtop  pd  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Replica resistor, 16 units
* ------------------------------------------------------------------------------
* l = 85.63 gives 20.0 kOhm a unit at tt, the unit of the filter
xr1   rtop  r1    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr2   r1    r2    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr3   r2    r3    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr4   r3    r4    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr5   r4    r5    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr6   r5    r6    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr7   r6    r7    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr8   r7    r8    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr9   r8    r9    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr10  r9    r10   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr11  r10   r11   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr12  r11   r12   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr13  r12   r13   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr14  r13   r14   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr15  r14   r15   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xr16  r15   vrep  vss  sky130_fd_pr__res_high_po_1p41 l=85.63

* ------------------------------------------------------------------------------
* Reset and power-down clamps
* ------------------------------------------------------------------------------
* l = 0.5 keeps off leakage below 0.1 % of the charge current at ff_hot
xmrs  vrep  rep_reset  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd  vrep  pd         vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Fixed replica capacitor
* ------------------------------------------------------------------------------
* 28 bank units and a trim piece, 4.14 pF of MIM, which is 0.7084 x 6.25 pF
* less about 0.29 pF of strays on vrep at code 12 in the extracted layout
* (wiring, bottom plates of the off bits, resistor body, comparator gate,
* switches and header). Units of the bank's size let the fixed part interleave
* with the tap in one array. xcft was sized on the extracted layout so that
* the threshold time's error against its design value is centred over the
* CI corners and the crossings (-0.53 to +0.55 %).
xcf1   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf2   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf3   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf4   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf5   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf6   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf7   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf8   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf9   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf10  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf11  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf12  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf13  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf14  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf15  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf16  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf17  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf18  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf19  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf20  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf21  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf22  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf23  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf24  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf25  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf26  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf27  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcf28  vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcft   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=6.02 l=6.02

* ------------------------------------------------------------------------------
* Trim bank, 145 fF units
* ------------------------------------------------------------------------------
* bits are built from equal units so that the binary ratio holds over the
* edge term of the MIM model
xcb0a   vrep  b0  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb1a   vrep  b1  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb1b   vrep  b1  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb2a   vrep  b2  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb2b   vrep  b2  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb2c   vrep  b2  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb2d   vrep  b2  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb3a   vrep  b3  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb3b   vrep  b3  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb3c   vrep  b3  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb3d   vrep  b3  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb3e   vrep  b3  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb3f   vrep  b3  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb3g   vrep  b3  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb3h   vrep  b3  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4a   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4b   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4c   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4d   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4e   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4f   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4g   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4h   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4i   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4j   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4k   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4l   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4m   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4n   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4o   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xcb4p   vrep  b4  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36

* ------------------------------------------------------------------------------
* Bank switches
* ------------------------------------------------------------------------------
* Ron x bit capacitance stays under 10 ns at ss_cold, far below the 2 us RC
xms0  b0  trim0  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1  b1  trim1  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2  b2  trim2  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3  b3  trim3  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4  b4  trim4  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Threshold divider, 7 units over 12
* ------------------------------------------------------------------------------
xd1   dtop  d1    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd2   d1    d2    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd3   d2    d3    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd4   d3    d4    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd5   d4    d5    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd6   d5    d6    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd7   d6    vtap  vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd8   vtap  d8    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd9   d8    d9    vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd10  d9    d10   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd11  d10   d11   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd12  d11   d12   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd13  d12   d13   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd14  d13   d14   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd15  d14   d15   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd16  d15   d16   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd17  d16   d17   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd18  d17   d18   vss  sky130_fd_pr__res_high_po_1p41 l=85.63
xd19  d18   vss   vss  sky130_fd_pr__res_high_po_1p41 l=85.63

* ------------------------------------------------------------------------------
* Tap capacitor
* ------------------------------------------------------------------------------
* 42 units, equal to vrep at the tt code, so comparator kickback is common mode
xct1   vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct2   vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct3   vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct4   vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct5   vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct6   vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct7   vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct8   vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct9   vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct10  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct11  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct12  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct13  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct14  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct15  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct16  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct17  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct18  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct19  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct20  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct21  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct22  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct23  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct24  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct25  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct26  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct27  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct28  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct29  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct30  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct31  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct32  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct33  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct34  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct35  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct36  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct37  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct38  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct39  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct40  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct41  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
xct42  vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36

.ends replica
