* search  Trim search on the replica and comparator

* The latch regenerates in under 1 ns, and trapezoidal integration rings
* across it, so gear with a tight truncation tolerance is used throughout.
.option method=gear trtol=1

* ==============================================================================
* Supplies
* ==============================================================================
vdd    vdd     0  {vdd}

* ==============================================================================
* Replica, comparator and the logic's input
* ==============================================================================
vrt0   rtrim0  0  dc 0
vrt1   rtrim1  0  dc 0
vrt2   rtrim2  0  dc 0
vrt3   rtrim3  0  dc 0
vrt4   rtrim4  0  dc 0

* pd falls at 0.1 us, six periods later rep_reset is high for one period,
* and cmp_clk rises four periods after its fall
vpd    pd_src   0  pwl(0 {vdd} 0.1u {vdd} 0.102u 0)
vrs    rst_src  0  pwl(0 0 3.1u 0 3.102u {vdd} 3.6u {vdd} 3.602u 0)
vck    clk_src  0  pwl(0 0 5.6u 0 5.602u {vdd} 5.85u {vdd} 5.852u 0)
rpd    pd_src   pd_in   1k
rrs    rst_src  rst_in  1k
rck    clk_src  clk_in  1k
xbpd   pd_in    0 0 vdd vdd  rep_off    sky130_fd_sc_hd__buf_2
xbrs   rst_in   0 0 vdd vdd  rep_reset  sky130_fd_sc_hd__buf_2
xbck   clk_in   0 0 vdd vdd  cmp_clk    sky130_fd_sc_hd__buf_2

xrep   rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rep_reset rep_off vrep vtap vdd 0 replica
xcmp   vrep vtap cmp_clk cmp_fast vdd 0                                     comparator
xload  cmp_fast 0 0 vdd vdd cmp_load                                        sky130_fd_sc_hd__inv_1

* ==============================================================================
* Search, with the bench keeping the SAR's bookkeeping
* ==============================================================================
* Every trial restarts from power-down, so the tap has only its six periods
* to settle, fewer than the later trials of the real search.
.control
save v(cmp_fast) v(vrep) v(vtap) v(rep_reset)
let vsup  = @vdd[dc]
let half  = vsup / 2
let code  = 0
let bit   = 16
let index = 4

while index >= 0
  let trial = code + bit
  let l0 = (floor(trial / 1)  - 2 * floor(trial / 2))  * vsup
  let l1 = (floor(trial / 2)  - 2 * floor(trial / 4))  * vsup
  let l2 = (floor(trial / 4)  - 2 * floor(trial / 8))  * vsup
  let l3 = (floor(trial / 8)  - 2 * floor(trial / 16)) * vsup
  let l4 = (floor(trial / 16) - 2 * floor(trial / 32)) * vsup
  alter vrt0 dc = $&l0
  alter vrt1 dc = $&l1
  alter vrt2 dc = $&l2
  alter vrt3 dc = $&l3
  alter vrt4 dc = $&l4

  tran 1n 6.2u
  meas tran decision find v(cmp_fast) at=6.1u
  set fast = "$&decision"
  setplot const
  if $fast > $&half
    let code = trial
  end
  let bit   = bit / 2
  let index = index - 1
end

let trim_code = code
print trim_code
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
