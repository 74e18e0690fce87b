* register  DAC levels through the input register against operating points

* ------------------------------------------------------------------------------
* Supplies, reference and clock
* ------------------------------------------------------------------------------
vdd      vdd    0      {vdd}
vss      vss    0      0
iref     ibias  vss    dc 10u

vpd      pdsrc  vss    0
rpd      pdsrc  pd     1k

* gate-line filter on, as after the wake-up
vfon     fonsrc vss    {vdd}
rfon     fonsrc filter_on 1k

vclk     clksrc vss    pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk     clksrc clk    1k

* ------------------------------------------------------------------------------
* Codes through 1 kOhm
* ------------------------------------------------------------------------------
* Walking ones, 0, 255, 15 then 16, 127 then 128. Each code is presented
* half a period after a rising edge and taken at the next.
vcode_src0  code_src0  0 pwl(0 0  2.5e-07 0  2.52e-07 {vdd}  7.5e-07 {vdd}
+                         7.52e-07 0  4.75e-06 0  4.752e-06 {vdd}  5.75e-06 {vdd}
+                         5.752e-06 0  6.25e-06 0  6.252e-06 {vdd}  6.75e-06 {vdd}
+                         6.752e-06 0)
vcode_src1  code_src1  0 pwl(0 0  7.5e-07 0  7.52e-07 {vdd}  1.25e-06 {vdd}
+                         1.252e-06 0  4.75e-06 0  4.752e-06 {vdd}  5.75e-06 {vdd}
+                         5.752e-06 0  6.25e-06 0  6.252e-06 {vdd}  6.75e-06 {vdd}
+                         6.752e-06 0)
vcode_src2  code_src2  0 pwl(0 0  1.25e-06 0  1.252e-06 {vdd}  1.75e-06 {vdd}
+                         1.752e-06 0  4.75e-06 0  4.752e-06 {vdd}  5.75e-06 {vdd}
+                         5.752e-06 0  6.25e-06 0  6.252e-06 {vdd}  6.75e-06 {vdd}
+                         6.752e-06 0)
vcode_src3  code_src3  0 pwl(0 0  1.75e-06 0  1.752e-06 {vdd}  2.25e-06 {vdd}
+                         2.252e-06 0  4.75e-06 0  4.752e-06 {vdd}  5.75e-06 {vdd}
+                         5.752e-06 0  6.25e-06 0  6.252e-06 {vdd}  6.75e-06 {vdd}
+                         6.752e-06 0)
vcode_src4  code_src4  0 pwl(0 0  2.25e-06 0  2.252e-06 {vdd}  2.75e-06 {vdd}
+                         2.752e-06 0  4.75e-06 0  4.752e-06 {vdd}  5.25e-06 {vdd}
+                         5.252e-06 0  5.75e-06 0  5.752e-06 {vdd}  6.75e-06 {vdd}
+                         6.752e-06 0)
vcode_src5  code_src5  0 pwl(0 0  2.75e-06 0  2.752e-06 {vdd}  3.25e-06 {vdd}
+                         3.252e-06 0  4.75e-06 0  4.752e-06 {vdd}  5.25e-06 {vdd}
+                         5.252e-06 0  6.25e-06 0  6.252e-06 {vdd}  6.75e-06 {vdd}
+                         6.752e-06 0)
vcode_src6  code_src6  0 pwl(0 0  3.25e-06 0  3.252e-06 {vdd}  3.75e-06 {vdd}
+                         3.752e-06 0  4.75e-06 0  4.752e-06 {vdd}  5.25e-06 {vdd}
+                         5.252e-06 0  6.25e-06 0  6.252e-06 {vdd}  6.75e-06 {vdd}
+                         6.752e-06 0)
vcode_src7  code_src7  0 pwl(0 0  3.75e-06 0  3.752e-06 {vdd}  4.25e-06 {vdd}
+                         4.252e-06 0  4.75e-06 0  4.752e-06 {vdd}  5.25e-06 {vdd}
+                         5.252e-06 0  6.75e-06 0  6.752e-06 {vdd})
rcode0   code_src0 code0  1k
rcode1   code_src1 code1  1k
rcode2   code_src2 code2  1k
rcode3   code_src3 code3  1k
rcode4   code_src4 code4  1k
rcode5   code_src5 code5  1k
rcode6   code_src6 code6  1k
rcode7   code_src7 code7  1k

* ------------------------------------------------------------------------------
* Register, DAC core and load
* ------------------------------------------------------------------------------
xregister code0 code1 code2 code3 code4 code5 code6 code7 clk pd
+         b0 b1 b2 b3 m0 m1 m2 m3 vdd vss dac_register
xdac     b0 b1 b2 b3 m0 m1 m2 m3 pd filter_on ibias n1 vdd vss dac

* l = 85.63 um gives 20.0 kOhm at tt and 0.35 V
xrload   n1     vss    vss    sky130_fd_pr__res_high_po_1p41 l=85.63

* ------------------------------------------------------------------------------
* Forcing sources for the operating points
* ------------------------------------------------------------------------------
* Open (1 TOhm) during the transient. For the operating points they drop to
* 1 Ohm and hold the core's inputs at the code whatever state Newton leaves
* the flops in.
vforce_b0  force_b0  vss    0
vforce_b1  force_b1  vss    0
vforce_b2  force_b2  vss    0
vforce_b3  force_b3  vss    0
vforce_m0  force_m0  vss    0
vforce_m1  force_m1  vss    0
vforce_m2  force_m2  vss    0
vforce_m3  force_m3  vss    0
rforce_b0  force_b0  b0     1e12
rforce_b1  force_b1  b1     1e12
rforce_b2  force_b2  b2     1e12
rforce_b3  force_b3  b3     1e12
rforce_m0  force_m0  m0     1e12
rforce_m1  force_m1  m1     1e12
rforce_m2  force_m2  m2     1e12
rforce_m3  force_m3  m3     1e12

* ------------------------------------------------------------------------------
* Timestep aid
* ------------------------------------------------------------------------------
* Breakpoints 1 to 4 ns after each clock edge, where the flops switch
vaid1    aid1   vss    pulse(0 1 1.2n 0.2n 0.2n 0.3n 250n)
vaid2    aid2   vss    pulse(0 1 2.1n 0.5n 0.5n 0.6n 250n)
raid1    aid1   vss    1meg
raid2    aid2   vss    1meg

* ------------------------------------------------------------------------------
* Transient, then one operating point a code
* ------------------------------------------------------------------------------
* KLU for speed. Device bypass stays off and the truncation tolerance is
* tight, because the kit's flops took wrong states without them. Each code
* is sampled 20 ns before the rising edge that follows the one that took it.
* The transient operating point is deselected, so a failed point leaves an
* empty plot and errors instead of the previous level.
.control
option klu trtol=1
optran 1 1 1 0 10u 0
save v(n1) v(vdd)
tran 2n 7.5u 0 20n
set tranplot = $curplot
let supply = v(vdd)[0]
set polydegree = 1
setplot new
set store = $curplot
compose codes values 1 2 4 8 16 32 64 128 0 255 15 16 127 128
let sampletime = 0.98e-6 + 0.5e-6 * vector(14)
setscale sampletime
let clocked = interpolate({$tranplot}.v(n1))
let supply = {$tranplot}.supply
let static = vector(14) * 0
let converged = vector(14) * 0

alter rforce_b0 resistance = 1
alter rforce_b1 resistance = 1
alter rforce_b2 resistance = 1
alter rforce_b3 resistance = 1
alter rforce_m0 resistance = 1
alter rforce_m1 resistance = 1
alter rforce_m2 resistance = 1
alter rforce_m3 resistance = 1
let index = 0
while index < 14
  let code = codes[index]
  alter vforce_b0 dc = (floor(code / 1) % 2) * supply
  alter vforce_b1 dc = (floor(code / 2) % 2) * supply
  alter vforce_b2 dc = (floor(code / 4) % 2) * supply
  alter vforce_b3 dc = (floor(code / 8) % 2) * supply
  alter vforce_m0 dc = (floor(code / 16) % 2) * supply
  alter vforce_m1 dc = (floor(code / 32) % 2) * supply
  alter vforce_m2 dc = (floor(code / 64) % 2) * supply
  alter vforce_m3 dc = (floor(code / 128) % 2) * supply
  op
  set point = $curplot
  setplot $store
  strcmp same $point $store
  if $same <> 0
    let converged[index] = {$point}.v(vdd) / supply
    let static[index]    = {$point}.v(n1)
    destroy $point
  end
  let index = index + 1
end

wrdata register_levels.txt codes converged clocked static
shell sh $ROOT/scripts/cpu_time.sh
.endc
