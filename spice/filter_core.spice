* ==============================================================================
* filter_core.spice  Third-order single-amplifier lowpass with trimmed capacitors
* ==============================================================================
.subckt filter_core n1 outf outs trim0 trim1 trim2 trim3 trim4 ibias pd vdd vss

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
* Each fixed part is 72 % of its capacitor at code 12, less the strays on its
* node. C1 gives 0.18 pF to the DAC and 0.1 pF to wire, resistor ends and
* open bank switches. C3 gives 0.06 pF to the amplifier input and the same strays.
* MIM units are capped at 30 um, so m with a matching mf makes up the array.
xc1   n1   vss  sky130_fd_pr__cap_mim_m3_1 w=30    l=30    m=82 mf=82
xc1r  n1   vss  sky130_fd_pr__cap_mim_m3_1 w=24.57 l=24.57
* top plate on n2, so the bottom plate's stray lands on out
xc2   n2   outs sky130_fd_pr__cap_mim_m3_1 w=30    l=30    m=21 mf=21
xc2r  n2   outs sky130_fd_pr__cap_mim_m3_1 w=25.04 l=25.04
xc3   n3   vss  sky130_fd_pr__cap_mim_m3_1 w=30    l=30    m=14 mf=14
xc3r  n3   vss  sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85

* ------------------------------------------------------------------------------
* Trim banks
* ------------------------------------------------------------------------------
xb1   n1   trim0 trim1 trim2 trim3 trim4 vss trim_bank_c1
xb2   n2   outs  trim0 trim1 trim2 trim3 trim4 vss trim_bank_c2
xb3   n3   trim0 trim1 trim2 trim3 trim4 vss trim_bank_c3

* ------------------------------------------------------------------------------
* Amplifier and gain of two
* ------------------------------------------------------------------------------
xamp  n3   fb   outf ibias pd vdd vss opamp

* four units in parallel on each side, drawn in common centroid for the ratio
xrf1  outs fb   vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrf2  outs fb   vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrf3  outs fb   vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrf4  outs fb   vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrg1  fb   vss  vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrg2  fb   vss  vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrg3  fb   vss  vss sky130_fd_pr__res_high_po_1p41 l=85.63
xrg4  fb   vss  vss sky130_fd_pr__res_high_po_1p41 l=85.63

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimates until the core is extracted. n1 is the long run from the DAC, and
* out also carries an estimate of C2's bottom plate over substrate.
cwire_n1   n1   vss 50f
cwire_n2   n2   vss 10f
cwire_n3   n3   vss 10f
cwire_out  outs vss 400f
cwire_outf outf vss 10f
.ends filter_core
