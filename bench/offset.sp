* offset  Comparator offset with the replica and divider as sources

* The latch regenerates in under 1 ns. Trapezoidal integration rings across
* it and returned wrong decisions, and Gear at the default trtol put the
* offset 6 mV off a run at a fixed 0.05 ns step. Gear with trtol = 1 agrees
* with that run within 0.25 mV.
.option method=gear trtol=1

* ------------------------------------------------------------------------------
* Supply and trim levels
* ------------------------------------------------------------------------------
* code 12, the tt result of the search
.param tck = 5.6u
vdd   vdd    0  {vdd}
vt0   trim0  0  dc 0
vt1   trim1  0  dc 0
vt2   trim2  0  dc {vdd}
vt3   trim3  0  dc {vdd}
vt4   trim4  0  dc 0

* ------------------------------------------------------------------------------
* Control lines through kit buffers
* ------------------------------------------------------------------------------
* pd falls at 0.1 us and rep_reset is high from 3.1 to 3.6 us, as in the
* search; the compare instant tck is moved by the bisection
vpd   pd_src   0  pwl(0 {vdd} 0.1u {vdd} 0.102u 0)
vrs   rst_src  0  pwl(0 0 3.1u 0 3.102u {vdd} 3.6u {vdd} 3.602u 0)
vck   clk_src  0  pulse(0 {vdd} {tck} 2n 2n 250n 20u)
rpd   pd_src   pd_in   1k
rrs   rst_src  rst_in  1k
rck   clk_src  clk_in  1k
xbpd  pd_in   0 0 vdd vdd  pd        sky130_fd_sc_hd__buf_2
xbrs  rst_in  0 0 vdd vdd  rep_reset sky130_fd_sc_hd__buf_2
xbck  clk_in  0 0 vdd vdd  cmp_clk   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Replica, comparator and the logic's input
* ------------------------------------------------------------------------------
xrep  trim0 trim1 trim2 trim3 trim4 rep_reset pd vrep vtap vdd 0  replica
xcmp  vrep vtap cmp_clk out vdd 0                                  comparator
xld   out 0 0 vdd vdd  out_load                                    sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Bisection of the compare instant
* ------------------------------------------------------------------------------
* The window runs from the end of the reset to 9.3 us, so that the flip lies
* inside it at every code and corner, and 14 steps resolve it to 0.34 ns,
* about 0.15 mV of input. A flip outside the window gives no figure.
.control
set noaskquit
save v(out) v(vrep) v(vtap) v(cmp_clk)
let vsup  = @vdd[dc]
let half  = vsup/2
let early = 3.7e-6
let late  = 9.3e-6
let vd_early = 0
let vd_late  = 0
let got_low  = 0
let got_high = 0
let step = 0

while step < 14
  let tmid  = (early + late)/2
  let tstop = tmid + 0.25e-6
  let tread = tmid + 0.2e-6
  alterparam tck = $&tmid
  reset
  tran 1n $&tstop
  meas tran tedge when v(cmp_clk)=$&half rise=1
  let tbefore = tedge - 0.5e-9
  let vd = v(vrep) - v(vtap)
  meas tran vdiff find vd at=$&tbefore
  meas tran outv find v(out) at=$&tread
  set decision = "$&outv"
  set vdiff = "$&vdiff"
  setplot const

  if $decision > $&half
    let late     = tmid
    let vd_late  = $vdiff
    let got_high = 1
  else
    let early    = tmid
    let vd_early = $vdiff
    let got_low  = 1
  end
  let step = step + 1
end

let flip_us = (early + late)/2*1e6
if got_low * got_high > 0
  let cmp_offset_mv = (vd_early + vd_late)/2*1000
  print cmp_offset_mv flip_us
else
  echo "offset: the flip lies outside the bisection window"
end
shell sh $ROOT/scripts/cpu_time.sh
.endc

.end
