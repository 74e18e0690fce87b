* ==============================================================================
* fixture.spice  Whole-circuit fixture shared by the testbenches
* ==============================================================================
* The including deck defines the sources clk_src, pd_src, byp_src, wide_src,
* trim_src0 to 4 and code_src0 to 7, each referred to ground, and a clock period of
* 500 ns with edges at 0 and 250 ns.

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
xdut vdd 0 clk pd code7 code6 code5 code4 code3 code2 code1 code0
+ bypass wide trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 iref out ready
+ trim4 trim3 trim2 trim1 trim0 vdac cirta
cload out 0 5p

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The host's cells and reference run from a supply of their own, so that
* i(vdd) is the IP's current alone.
vdd   vdd   0 {vdd}
vhost host  0 {vdd}
iref  host  iref 10u

* ------------------------------------------------------------------------------
* Clock through a kit buffer
* ------------------------------------------------------------------------------
rclk    clk_src clk_in 1k
xclkbuf clk_in 0 0 host host clk sky130_fd_sc_hd__clkbuf_2

* Timestep aid: breakpoints 1 to 4 ns after each clock edge, where the logic
* switches and the comparator decides. Without them long steps across the
* edges left flops in the wrong state at ff_hot, in the DAC register (THD
* -24 dBc) and in the search (code 27 against 24).
vaid1   aid1 0 pulse(0 1 1.2n 0.2n 0.2n 0.3n 250n)
vaid2   aid2 0 pulse(0 1 2.1n 0.5n 0.5n 0.6n 250n)
raid1   aid1 0 1meg
raid2   aid2 0 1meg

* ------------------------------------------------------------------------------
* Controls and codes through 1 kOhm each
* ------------------------------------------------------------------------------
rpd    pd_src    pd        1k
rbyp   byp_src   bypass    1k
rwide  wide_src  wide      1k
rtrim4 trim_src4 trim_in4  1k
rtrim3 trim_src3 trim_in3  1k
rtrim2 trim_src2 trim_in2  1k
rtrim1 trim_src1 trim_in1  1k
rtrim0 trim_src0 trim_in0  1k
rcode7 code_src7 code7     1k
rcode6 code_src6 code6     1k
rcode5 code_src5 code5     1k
rcode4 code_src4 code4     1k
rcode3 code_src3 code3     1k
rcode2 code_src2 code2     1k
rcode1 code_src1 code1     1k
rcode0 code_src0 code0     1k
