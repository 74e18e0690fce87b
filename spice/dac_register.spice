* ==============================================================================
* dac_register.spice  Input register of the DAC with its clock gate
* ==============================================================================
.subckt dac_register code0 code1 code2 code3 code4 code5 code6 code7 clk pd
+ b0 b1 b2 b3 m0 m1 m2 m3 vdd vss

* ------------------------------------------------------------------------------
* Clock gate
* ------------------------------------------------------------------------------
* The kit's latch gate stops the clock in power-down, so the flops draw no
* clock power while the host's clock keeps running.
xpdinv   pd           vss vss vdd vdd pdb   sky130_fd_sc_hd__inv_1
xcg      clk   pdb    vss vss vdd vdd gclk  sky130_fd_sc_hd__dlclkp_1

* ------------------------------------------------------------------------------
* Input register
* ------------------------------------------------------------------------------
xreg0    gclk  code0  vss vss vdd vdd b0    sky130_fd_sc_hd__dfxtp_1
xreg1    gclk  code1  vss vss vdd vdd b1    sky130_fd_sc_hd__dfxtp_1
xreg2    gclk  code2  vss vss vdd vdd b2    sky130_fd_sc_hd__dfxtp_1
xreg3    gclk  code3  vss vss vdd vdd b3    sky130_fd_sc_hd__dfxtp_1
xreg4    gclk  code4  vss vss vdd vdd m0    sky130_fd_sc_hd__dfxtp_1
xreg5    gclk  code5  vss vss vdd vdd m1    sky130_fd_sc_hd__dfxtp_1
xreg6    gclk  code6  vss vss vdd vdd m2    sky130_fd_sc_hd__dfxtp_1
xreg7    gclk  code7  vss vss vdd vdd m3    sky130_fd_sc_hd__dfxtp_1

.ends dac_register
