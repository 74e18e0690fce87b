* ==============================================================================
* filter_core.spice  Third-order single-amplifier lowpass with trimmed capacitors
* ==============================================================================
.subckt filter_core n1 outf outs trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 narrow
+ ibias pd amp_enable wide_bias vdd vss

* ------------------------------------------------------------------------------
* Ladder resistors
* ------------------------------------------------------------------------------
* one unit of 20.0 kOhm at tt, l tuned for it; R1 is the DAC's load
xr1   n1   vss  vss sky130_fd_pr__res_high_po_1p41 l=85.63
xr2a  n1   n12  vss sky130_fd_pr__res_high_po_1p41 l=85.63
xr2b  n12  n2   vss sky130_fd_pr__res_high_po_1p41 l=85.63
xr3a  n2   n23  vss sky130_fd_pr__res_high_po_1p41 l=85.63
xr3b  n23  n3   vss sky130_fd_pr__res_high_po_1p41 l=85.63

* ------------------------------------------------------------------------------
* Fixed capacitors
* ------------------------------------------------------------------------------
* Each capacitor is a quarter section, the whole of the wide mode's filter,
* and a three-quarter section that the narrow mode adds through a node-side
* switch, both in the bank's unit with one smaller trim unit each, so that
* the columns interleave. They are sized at code 12 and tt by fitting the
* model, with every stray of the extracted core, to the target response: the
* quarter sections in the wide mode, then the three-quarter sections in the
* narrow mode. Each mode's strays (the DAC's 0.18 pF on n1, the amplifier's
* input on n3, wires and switch junctions) and the amplifier's systematic
* share are absorbed that way, so the quarter sections sit 1.0 to 1.9 pF
* below a quarter of 72 % of their capacitor.
* MIM units are capped at 30 um, so m with a matching mf makes up the array.
xc1q  n1   vss  sky130_fd_pr__cap_mim_m3_1 w=24.48 l=24.48 m=29 mf=29
xc1qt n1   vss  sky130_fd_pr__cap_mim_m3_1 w=16.19 l=16.19
xc1t  s1   vss  sky130_fd_pr__cap_mim_m3_1 w=24.48 l=24.48 m=91 mf=91
xc1tt s1   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
* top plates on n2, so the bottom plates' stray lands on out
xc2q  n2   outs sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46 m=27 mf=27
xc2qt n2   outs sky130_fd_pr__cap_mim_m3_1 w=10.39 l=10.39
xc2t  s2   outs sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46 m=87 mf=87
xc2tt s2   outs sky130_fd_pr__cap_mim_m3_1 w=12.3  l=12.3
xc3q  n3   vss  sky130_fd_pr__cap_mim_m3_1 w=10.16 l=10.16 m=24 mf=24
xc3qt n3   vss  sky130_fd_pr__cap_mim_m3_1 w=9.93  l=9.93
xc3t  s3   vss  sky130_fd_pr__cap_mim_m3_1 w=10.16 l=10.16 m=86 mf=86
xc3tt s3   vss  sky130_fd_pr__cap_mim_m3_1 w=8.93  l=8.93

* node-side switches of the fixed three-quarter sections, closed in the
* narrow mode, Ron x C of 4.3 to 5.0 ns at 0.65 V and ss_cold
xs1   n1   narrow s1 vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=21.025 as=21.025 pd=153.41 ps=153.41
xs2   n2   narrow s2 vss sky130_fd_pr__nfet_01v8 w=40  l=0.15 nf=8  ad=6.525  as=6.525  pd=47.61  ps=47.61
xs3   n3   narrow s3 vss sky130_fd_pr__nfet_01v8 w=24  l=0.15 nf=6  ad=4.06   as=4.06   pd=30.03  ps=30.03

* ------------------------------------------------------------------------------
* Trim banks
* ------------------------------------------------------------------------------
xb1   n1   trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 vss trim_bank_c1
xb2   n2   outs  trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 vss trim_bank_c2
xb3   n3   trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 vss trim_bank_c3

* ------------------------------------------------------------------------------
* Amplifier and gain of two
* ------------------------------------------------------------------------------
xamp  n3   fb   outf ibias pd amp_enable wide_bias vdd vss opamp

* four units in parallel on each side, drawn in common centroid for the ratio
xrf1  outs fb   vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrf2  outs fb   vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrf3  outs fb   vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrf4  outs fb   vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrg1  fb   vss  vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrg2  fb   vss  vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrg3  fb   vss  vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrg4  fb   vss  vss sky130_fd_pr__res_high_po_1p41 l=85.63

.ends filter_core
