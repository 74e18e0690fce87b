* tone  20 kHz tone streamed from codes through the whole circuit
.include ../build/bench/tone_codes.spice
.include ../spice/cirta.spice
.include fixture.spice

* KLU for speed. Device bypass stays off, because it left register flops
* in the wrong state, and the fixture's timestep aid alone did not keep
* every flop right in the DNL testbench, so the truncation tolerance is
* tight as well.
.option klu trtol=1

* ==============================================================================
* Stimulus
* ==============================================================================
vclk   clk_src   0 pulse(0 {vdd} 0 1n 1n 249n 500n)

* pd is released 2.1 us in, away from a clock edge, to reset the logic first
vpd    pd_src    0 pwl(0 {vdd} 2.1u {vdd} 2.102u 0)

* Trim code 12 on the pins
vbyp   byp_src   0 {vdd}
vtrim4 trim_src4 0 0
vtrim3 trim_src3 0 {vdd}
vtrim2 trim_src2 0 {vdd}
vtrim1 trim_src1 0 0
vtrim0 trim_src0 0 0

* ==============================================================================
* Run
* ==============================================================================
.control
save v(out) v(vdac)
tran 100n 150u 40u
wrdata tone.txt v(out) v(vdac)
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
