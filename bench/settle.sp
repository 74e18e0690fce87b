* settle  DAC current after power-down release, bias block and DAC core

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The reference comes from a host supply of its own, so it keeps flowing
* through power-down as it does in the top level.
vdd    vdd     0  {vdd}
vhost  host    0  {vdd}
iref   host    iref  10u

* Released at 1 us with a 2 ns edge. The gate-line filter comes on 18.5 us
* later, the earliest that the logic turns it on. The DC values are the
* settled state, which the operating point after the transient takes.
vpd    pd_src  0  dc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd    pd_src  pd 1k
vfon   fon_src 0  dc {vdd} pwl(0 0 19.5u 0 19.502u {vdd})
rfon   fon_src filter_on 1k

* ------------------------------------------------------------------------------
* Mid-scale code through 1 kOhm each
* ------------------------------------------------------------------------------
vb0    s_b0    0  0
vb1    s_b1    0  0
vb2    s_b2    0  0
vb3    s_b3    0  0
vm0    s_m0    0  0
vm1    s_m1    0  0
vm2    s_m2    0  0
vm3    s_m3    0  {vdd}
rb0    s_b0    b0 1k
rb1    s_b1    b1 1k
rb2    s_b2    b2 1k
rb3    s_b3    b3 1k
rm0    s_m0    m0 1k
rm1    s_m1    m1 1k
rm2    s_m2    m2 1k
rm3    s_m3    m3 1k

* ------------------------------------------------------------------------------
* Bias, DAC core and loads
* ------------------------------------------------------------------------------
xbias  iref pd ibias_dac ibias_amp vdd 0                 bias
xdac   b0 b1 b2 b3 m0 m1 m2 m3 pd filter_on ibias_dac n1 vdd 0   dac

* One resistor unit alone keeps n1's time constant near 10 ns, so the level
* follows the DAC's current, not the filter.
xload  n1 0 0 sky130_fd_pr__res_high_po_1p41 l=85.63

* the amplifier's bias diode as the other sink's load
xmamp  ibias_amp ibias_amp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
cwire_ibdac  ibias_dac  0  30f
cwire_ibamp  ibias_amp  0  30f

* ------------------------------------------------------------------------------
* Settling to 0.3 %
* ------------------------------------------------------------------------------
.control
optran 1 1 1 0 10u 0
save n1 ibias_dac
tran 5n 24u
set tranplot = $curplot
op
let final_v = v(n1)
let sink_v  = v(ibias_dac)
set opplot = $curplot
setplot $tranplot
let error = abs(v(n1) / {$opplot}.final_v - 1)
meas tran last_out when error=0.003 fall=last
meas tran end_error find error at=24u
let final_v       = {$opplot}.final_v
let sink_v        = {$opplot}.sink_v
let settle_us     = last_out * 1e6 - 1.002
let end_error_pct = end_error * 100
print final_v sink_v settle_us end_error_pct
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
