* ==============================================================================
* filter_core.spice  Third-order single-amplifier lowpass with trimmed capacitors
* ==============================================================================
.subckt filter_core n1 outf outs trim0 trim1 trim2 trim3 trim4 ibias pd amp_enable vdd vss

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
* Each fixed part is 72 % of its capacitor less the strays on its node at
* code 12, taken from the extracted core, and is drawn in its bank's unit so
* that the columns interleave, with one smaller trim unit for the remainder.
* C1 gives 2.42 pF to wire and bank bottom plates and 0.18 pF to the DAC,
* C2 gives 0.33 pF to wire across it, and C3 gives 0.74 pF to wire and bank
* bottom plates and 0.31 pF to the amplifier input.
* MIM units are capped at 30 um, so m with a matching mf makes up the array.
xc1   n1   vss  sky130_fd_pr__cap_mim_m3_1 w=28.29 l=28.29 m=91 mf=91
xc1t  n1   vss  sky130_fd_pr__cap_mim_m3_1 w=13.61 l=13.61
* top plate on n2, so the bottom plate's stray lands on out
xc2   n2   outs sky130_fd_pr__cap_mim_m3_1 w=25.06 l=25.06 m=30 mf=30
xc2t  n2   outs sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85
xc3   n3   vss  sky130_fd_pr__cap_mim_m3_1 w=20.46 l=20.46 m=29 mf=29
xc3t  n3   vss  sky130_fd_pr__cap_mim_m3_1 w=17.70 l=17.70

* ------------------------------------------------------------------------------
* Trim banks
* ------------------------------------------------------------------------------
xb1   n1   trim0 trim1 trim2 trim3 trim4 vss trim_bank_c1
xb2   n2   outs  trim0 trim1 trim2 trim3 trim4 vss trim_bank_c2
xb3   n3   trim0 trim1 trim2 trim3 trim4 vss trim_bank_c3

* ------------------------------------------------------------------------------
* Amplifier and gain of two
* ------------------------------------------------------------------------------
xamp  n3   fb   outf ibias pd amp_enable vdd vss opamp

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
