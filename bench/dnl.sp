* dnl  DAC core linearity from one operating point a code

* ------------------------------------------------------------------------------
* Supplies, reference and control
* ------------------------------------------------------------------------------
vdd      vdd    0      {vdd}
vss      vss    0      0
iref     ibias  vss    dc 10u

vpd      pdsrc  vss    0
rpd      pdsrc  pd     1k

* gate-line filter on, as after the wake-up
vfon     fonsrc vss    {vdd}
rfon     fonsrc filter_on 1k

* ------------------------------------------------------------------------------
* Code bits through 1 kOhm, set by the loop below
* ------------------------------------------------------------------------------
vb0      sb0    vss    0
vb1      sb1    vss    0
vb2      sb2    vss    0
vb3      sb3    vss    0
vm0      sm0    vss    0
vm1      sm1    vss    0
vm2      sm2    vss    0
vm3      sm3    vss    0
rb0      sb0    b0     1k
rb1      sb1    b1     1k
rb2      sb2    b2     1k
rb3      sb3    b3     1k
rm0      sm0    m0     1k
rm1      sm1    m1     1k
rm2      sm2    m2     1k
rm3      sm3    m3     1k

* ------------------------------------------------------------------------------
* DAC core and load
* ------------------------------------------------------------------------------
xdac     b0 b1 b2 b3 m0 m1 m2 m3 pd filter_on ibias n1 vdd vss dac

* l = 85.63 um gives 20.0 kOhm at tt and 0.35 V
xrload   n1     vss    vss    sky130_fd_pr__res_high_po_1p41 l=85.63

* ------------------------------------------------------------------------------
* Starting point of every operating point
* ------------------------------------------------------------------------------
* Newton starts with the gate line at 0 V, where every source is fully on,
* and then swings n1 and the source drains between the rails. Starting the
* gate lines and source drains near their levels saves most of the gmin
* stepping.
.nodeset v(ibias)={vdd-1.2}  v(xdac.vcas)={vdd-1.2} v(xdac.vg)={vdd-1.2}
.nodeset v(xdac.lpg)={vdd-0.6}
.nodeset v(xdac.sref)={vdd-0.65} v(xdac.sp)={vdd-0.65}
.nodeset v(xdac.ss_b0)={vdd-0.65} v(xdac.ss_b1)={vdd-0.65}
.nodeset v(xdac.ss_b2)={vdd-0.65} v(xdac.ss_b3)={vdd-0.65}
.nodeset v(xdac.ss_t1)={vdd-0.65} v(xdac.ss_t2)={vdd-0.65}
.nodeset v(xdac.ss_t3)={vdd-0.65} v(xdac.ss_t4)={vdd-0.65}
.nodeset v(xdac.ss_t5)={vdd-0.65} v(xdac.ss_t6)={vdd-0.65}
.nodeset v(xdac.ss_t7)={vdd-0.65} v(xdac.ss_t8)={vdd-0.65}
.nodeset v(xdac.ss_t9)={vdd-0.65} v(xdac.ss_t10)={vdd-0.65}
.nodeset v(xdac.ss_t11)={vdd-0.65} v(xdac.ss_t12)={vdd-0.65}
.nodeset v(xdac.ss_t13)={vdd-0.65} v(xdac.ss_t14)={vdd-0.65}
.nodeset v(xdac.ss_t15)={vdd-0.65}

* ------------------------------------------------------------------------------
* One operating point a code
* ------------------------------------------------------------------------------
* The transient operating point is deselected, so a point that fails leaves
* an empty plot and errors instead of a stale level. Each point's supply
* level marks it as converged, and the decoder lines are read back with the
* level, because an operating point with the wrong thermometer state is a
* valid solution too.
.control
optran 1 1 1 0 10u 0
option klu
op
let supply = v(vdd)
set store = $curplot
let codes     = vector(256)
let level     = vector(256) * 0
let converged = vector(256) * 0
let line_t1   = vector(256) * 0
let line_t2   = vector(256) * 0
let line_t3   = vector(256) * 0
let line_t4   = vector(256) * 0
let line_t5   = vector(256) * 0
let line_t6   = vector(256) * 0
let line_t7   = vector(256) * 0
let line_t8   = vector(256) * 0
let line_t9   = vector(256) * 0
let line_t10  = vector(256) * 0
let line_t11  = vector(256) * 0
let line_t12  = vector(256) * 0
let line_t13  = vector(256) * 0
let line_t14  = vector(256) * 0
let line_t15  = vector(256) * 0
let line_b0n  = vector(256) * 0
let line_b1n  = vector(256) * 0
let line_b2n  = vector(256) * 0
let line_b3n  = vector(256) * 0

let code = 0
while code < 256
  alter vb0 dc = (floor(code / 1) % 2) * supply
  alter vb1 dc = (floor(code / 2) % 2) * supply
  alter vb2 dc = (floor(code / 4) % 2) * supply
  alter vb3 dc = (floor(code / 8) % 2) * supply
  alter vm0 dc = (floor(code / 16) % 2) * supply
  alter vm1 dc = (floor(code / 32) % 2) * supply
  alter vm2 dc = (floor(code / 64) % 2) * supply
  alter vm3 dc = (floor(code / 128) % 2) * supply
  op
  set point = $curplot
  setplot $store
  strcmp same $point $store
  if $same <> 0
    let converged[code] = {$point}.v(vdd) / supply
    let level[code]     = {$point}.v(n1)
    let line_t1[code]   = {$point}.v(xdac.t1)
    let line_t2[code]   = {$point}.v(xdac.t2)
    let line_t3[code]   = {$point}.v(xdac.t3)
    let line_t4[code]   = {$point}.v(xdac.t4)
    let line_t5[code]   = {$point}.v(xdac.t5)
    let line_t6[code]   = {$point}.v(xdac.t6)
    let line_t7[code]   = {$point}.v(xdac.t7)
    let line_t8[code]   = {$point}.v(xdac.t8)
    let line_t9[code]   = {$point}.v(xdac.t9)
    let line_t10[code]  = {$point}.v(xdac.t10)
    let line_t11[code]  = {$point}.v(xdac.t11)
    let line_t12[code]  = {$point}.v(xdac.t12)
    let line_t13[code]  = {$point}.v(xdac.t13)
    let line_t14[code]  = {$point}.v(xdac.t14)
    let line_t15[code]  = {$point}.v(xdac.t15)
    let line_b0n[code]  = {$point}.v(xdac.b0n)
    let line_b1n[code]  = {$point}.v(xdac.b1n)
    let line_b2n[code]  = {$point}.v(xdac.b2n)
    let line_b3n[code]  = {$point}.v(xdac.b3n)
    destroy $point
  end
  let code = code + 1
end

setscale codes
wrdata dnl_points.txt converged level line_t1 line_t2 line_t3 line_t4 line_t5 line_t6 line_t7 line_t8 line_t9 line_t10 line_t11 line_t12 line_t13 line_t14 line_t15 line_b0n line_b1n line_b2n line_b3n
shell sh $ROOT/scripts/cpu_time.sh
.endc
