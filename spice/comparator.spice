* ==============================================================================
* comparator.spice  StrongARM latch with set-reset output
* ==============================================================================
.subckt comparator inp inn cmp_clk out vdd vss

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
xmt   tail  cmp_clk  vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 um2 a device holds the pair's share of the offset near 2.5 mV sigma
xm1   dp    inp      tail  vss  sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2   dn    inn      tail  vss  sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Cross-coupled latch
* ------------------------------------------------------------------------------
* l = 0.3 halves the latch's mismatch against minimum length at little speed cost
xm3   on    op       dp    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4   op    on       dn    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5   on    op       vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6   op    on       vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------
* dp and dn are precharged too, so no charge from the last decision is left
xm7   on    cmp_clk  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8   op    cmp_clk  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9   dp    cmp_clk  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10  dn    cmp_clk  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Output buffers and set-reset latch
* ------------------------------------------------------------------------------
* Inverters give on and op equal loads in every latch state. A NAND latch
* placed directly on them loads the two sides unequally, which moved the
* decision by more than 10 mV in simulation.
xbn   on    vss  vss  vdd  vdd  set     sky130_fd_sc_hd__inv_1
xbp   op    vss  vss  vdd  vdd  reset   sky130_fd_sc_hd__inv_1
xsr1  reset outb vss  vss  vdd  vdd  out   sky130_fd_sc_hd__nor2_1
xsr2  set   out  vss  vss  vdd  vdd  outb  sky130_fd_sc_hd__nor2_1

.ends comparator
