* bias_sinks  Sink currents of the bias block into their loads' diode stacks

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The host's reference runs from a supply of its own. The 20 MOhm stands for
* the output resistance of the host's mirror, so the current into iref is
* measured rather than taken as 10 uA.
vdd    vdd     0      {vdd}
vhost  host    0      {vdd}
iref   host    iref_h 10u
rhost  host    iref_h 20meg
vmref  iref_h  iref   0

* active, pd low through 1 kOhm
vpd    pd_src  0      0
rpd    pd_src  pd     1k

* ------------------------------------------------------------------------------
* Bias block
* ------------------------------------------------------------------------------
xbias  iref pd ibias_dac ibias_amp vdd 0  bias

* ------------------------------------------------------------------------------
* Loads, each through a 0 V source
* ------------------------------------------------------------------------------
* DAC reference stack on its ibias pin, as in the DAC
vmdac  ndac    ibias_dac  0
xmref  sref  ndac  vdd   vdd  sky130_fd_pr__pfet_01v8     w=71.4  l=20   nf=170 ad=10.353 as=10.475 pd=120.70 ps=122.12
xmcref ndac  ndac  sref  vdd  sky130_fd_pr__pfet_01v8_lvt w=170   l=1    nf=170 ad=24.65  as=24.94  pd=219.30 ps=221.88

* amplifier bias diode, as in the amplifier
vmamp  namp    ibias_amp  0
xm9    namp  namp  vdd   vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    nf=4   ad=7.25   as=7.25   pd=51.45  ps=51.45

* ------------------------------------------------------------------------------
* Sink errors
* ------------------------------------------------------------------------------
* The figure is the sink error of larger magnitude, with its sign.
.control
op
let iref_ua       = i(vmref) * 1e6
let dac_error_pct = (i(vmdac) / i(vmref) - 1) * 100
let amp_error_pct = (i(vmamp) / i(vmref) - 1) * 100
let dac_load_v    = v(ibias_dac)
let amp_load_v    = v(ibias_amp)
if abs(dac_error_pct) > abs(amp_error_pct)
  let sink_error_pct = dac_error_pct
else
  let sink_error_pct = amp_error_pct
end
print sink_error_pct dac_error_pct amp_error_pct iref_ua dac_load_v amp_load_v
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
