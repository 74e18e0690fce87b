* power  Supply power in power-down with the clock running, then streaming
.include ../build/bench/tone_codes.spice
.include ../spice/cirta.spice
.include fixture.spice

* KLU and device bypass cut the run time by about half. Bypass can leave a
* register flop in the wrong state, which moves the DAC's share of the
* supply current by a few uA at most, so it is kept here alone.
.option klu bypass=1

* ==============================================================================
* Stimulus
* ==============================================================================
vclk   clk_src   0 pulse(0 {vdd} 0 1n 1n 249n 500n)

* Power-down for 8 us with the clock running, then the tone
vpd    pd_src    0 pwl(0 {vdd} 8.1u {vdd} 8.102u 0)

* Trim code 12 on the pins, narrow mode
vbyp   byp_src   0 {vdd}
vwide  wide_src  0 0
vtrim4 trim_src4 0 0
vtrim3 trim_src3 0 {vdd}
vtrim2 trim_src2 0 {vdd}
vtrim1 trim_src1 0 0
vtrim0 trim_src0 0 0

* ==============================================================================
* Run
* ==============================================================================
.control
save vdd#branch v(vdd)
tran 100n 70u
let supply_power = -v(vdd) * i(vdd)
meas tran pd_current avg i(vdd) from=3u to=8u
meas tran active_power avg supply_power from=20u to=70u
let pd_ua = -pd_current * 1e6
let active_mw = active_power * 1e3
print pd_ua active_mw
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
