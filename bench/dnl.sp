* dnl  DAC static linearity from a 256-code staircase into a 20 kOhm load

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Codes change half a period before a rising clock edge and are held one
* period. The staircase runs the clock at 8 MHz, four times the product's
* rate, to cut the run time of the 30 mismatch samples. The levels are static
* and settle for about six time constants (under 0.03 LSB of a 16 LSB step).
.param thold = 125n
.param ta    = 1.9125u
.param trf   = 2n

* ------------------------------------------------------------------------------
* Supplies, reference and control
* ------------------------------------------------------------------------------
vdd      vdd    0      {vdd}
vss      vss    0      0
iref     ibias  vss    dc 10u

vpd      pdsrc  vss    0
rpd      pdsrc  pd     1k

vclk     clksrc vss    pulse(0 {vdd} 0.1u {trf} {trf} {thold/2-trf} {thold})
rclk     clksrc clk    1k

* ------------------------------------------------------------------------------
* Binary counter of the code, one pulse source a bit
* ------------------------------------------------------------------------------
vc0      s0     vss    pulse(0 {vdd} {ta+1*thold-trf/2}   {trf} {trf} {1*thold-trf}   {2*thold})
vc1      s1     vss    pulse(0 {vdd} {ta+2*thold-trf/2}   {trf} {trf} {2*thold-trf}   {4*thold})
vc2      s2     vss    pulse(0 {vdd} {ta+4*thold-trf/2}   {trf} {trf} {4*thold-trf}   {8*thold})
vc3      s3     vss    pulse(0 {vdd} {ta+8*thold-trf/2}   {trf} {trf} {8*thold-trf}   {16*thold})
vc4      s4     vss    pulse(0 {vdd} {ta+16*thold-trf/2}  {trf} {trf} {16*thold-trf}  {32*thold})
vc5      s5     vss    pulse(0 {vdd} {ta+32*thold-trf/2}  {trf} {trf} {32*thold-trf}  {64*thold})
vc6      s6     vss    pulse(0 {vdd} {ta+64*thold-trf/2}  {trf} {trf} {64*thold-trf}  {128*thold})
vc7      s7     vss    pulse(0 {vdd} {ta+128*thold-trf/2} {trf} {trf} {128*thold-trf} {256*thold})
rc0      s0     code0  1k
rc1      s1     code1  1k
rc2      s2     code2  1k
rc3      s3     code3  1k
rc4      s4     code4  1k
rc5      s5     code5  1k
rc6      s6     code6  1k
rc7      s7     code7  1k

* ------------------------------------------------------------------------------
* DAC and load
* ------------------------------------------------------------------------------
xdac     code0 code1 code2 code3 code4 code5 code6 code7 clk pd ibias n1 vdd vss dac

* l = 85.63 um gives 20.0 kOhm at tt and 0.35 V
xrload   n1     vss    vss    sky130_fd_pr__res_high_po_1p41 l=85.63

* The filter's 209 pF would set a 4.2 us time constant, so 256 settled codes
* would need several ms of transient. 0.5 pF with the DAC's own 0.18 pF
* keeps the time constant near 14 ns, every sample sits 90 ns after its
* clock edge, and the settled level does not depend on the capacitor.
cfilter  n1     vss    0.5p

* ------------------------------------------------------------------------------
* Staircase and samples
* ------------------------------------------------------------------------------
* KLU for speed. Device bypass must stay off, because it leaves errors of
* about 1 LSB in the settled levels. The tight truncation tolerance and the
* breakpoints after each clock edge are both needed: with the breakpoints
* alone, 11 of 30 mismatch samples still had a register flop in the wrong
* state.
.option klu trtol=1

* Timestep aid: breakpoints 1 to 4 ns after each clock edge, where the
* flops switch.
vaid1    aid1   vss    pulse(0 1 {0.1u+trf+0.1n} 0.2n 0.2n 0.3n {thold})
vaid2    aid2   vss    pulse(0 1 {0.1u+trf+1.2n} 0.5n 0.5n 0.8n {thold})
raid1    aid1   vss    1meg
raid2    aid2   vss    1meg
.save v(n1)
.tran 5n 34.0u 0 25n

* One sample a code, 35 ns before the rising edge that loads the next code
.control
run
set tranplot = $curplot
set polydegree = 1
setplot new
let sampletime = 2.065e-6 + 0.125e-6*vector(256)
setscale sampletime
let level = interpolate({$tranplot}.v(n1))
wrdata dnl_levels.txt level
shell sh $ROOT/scripts/cpu_time.sh
.endc
