* dac_fullscale  Full-scale current of the DAC core from two operating points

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
* Code bits through 1 kOhm, all low or all high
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
vload    n1     load   0
xrload   load   vss    vss    sky130_fd_pr__res_high_po_1p41 l=85.63

* ------------------------------------------------------------------------------
* Starting point of both operating points
* ------------------------------------------------------------------------------
* Newton starts with the gate lines at 0 V, where every source is fully on.
* Starting the gate lines and source drains near their levels saves most of
* the gmin stepping.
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
* Codes 0 and 255, then the error against 255 x iref / 170
* ------------------------------------------------------------------------------
* The transient operating point is deselected, so a point that fails leaves
* no plot and the error is not printed. Each point's supply level marks it
* as converged.
.control
optran 1 1 1 0 10u 0
option klu
op
let supply = v(vdd)
set store = $curplot
let current   = vector(2) * 0
let converged = vector(2) * 0

let index = 0
while index < 2
  let level = index * supply
  alter vb0 dc = level
  alter vb1 dc = level
  alter vb2 dc = level
  alter vb3 dc = level
  alter vm0 dc = level
  alter vm1 dc = level
  alter vm2 dc = level
  alter vm3 dc = level
  op
  set point = $curplot
  setplot $store
  strcmp same $point $store
  if $same <> 0
    let converged[index] = {$point}.v(vdd) / supply
    let current[index]   = {$point}.vload#branch
    destroy $point
  end
  let index = index + 1
end

if converged[0] * converged[1] > 0.5
  let zero_ua      = current[0] * 1e6
  let fullscale_ua = (current[1] - current[0]) * 1e6
  let error_pct    = ((current[1] - current[0]) / (255 * 10u / 170) - 1) * 100
  echo "zero_ua = $&zero_ua"
  echo "fullscale_ua = $&fullscale_ua"
  echo "error_pct = $&error_pct"
end
shell sh $ROOT/scripts/cpu_time.sh
.endc
