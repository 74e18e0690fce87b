* replica_time  Threshold time of the replica at code 12 against its design value

* ------------------------------------------------------------------------------
* Supply and trim levels
* ------------------------------------------------------------------------------
* code 12, the tt result of the search
vdd   vdd    0  {vdd}
vt0   trim0  0  dc 0
vt1   trim1  0  dc 0
vt2   trim2  0  dc {vdd}
vt3   trim3  0  dc {vdd}
vt4   trim4  0  dc 0

* ------------------------------------------------------------------------------
* Control lines through kit buffers
* ------------------------------------------------------------------------------
* pd falls at 0.1 us and rep_reset falls at 10 us, so the tap has settled to
* well within 0.01 % at every corner when the charge starts. The comparator's
* clock is held low, which keeps it in precharge as it is while the replica
* charges.
vpd   pd_src   0  pwl(0 {vdd} 0.1u {vdd} 0.102u 0)
vrs   rst_src  0  pwl(0 {vdd} 10u {vdd} 10.002u 0)
vck   clk_src  0  dc 0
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
* Unit runs at the same corner
* ------------------------------------------------------------------------------
* one resistor unit at a small bias, and one bank unit on a 1 V/us ramp
vru   ru_top  0  dc 0.1
xru   ru_top  0  0  sky130_fd_pr__res_high_po_1p41 l=85.63
vcu   cu_top  0  pwl(0 0 1u 0 2u 1)
xcu   cu_top  0  sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36

* ------------------------------------------------------------------------------
* Threshold time against 320 kOhm x C x (0.72 + 0.0232 x 11.5) x ln(19/7)
* ------------------------------------------------------------------------------
.control
save v(vrep) v(vtap) v(rep_reset) i(vru) i(vcu)
let half = @vdd[dc] / 2
tran 1n 14u
meas tran t_release when v(rep_reset)=$&half fall=1
meas tran t_cross   when v(vrep)=v(vtap) rise=1 td=10u
meas tran i_unit    avg i(vru) from=0.2u to=0.8u
meas tran i_ramp    avg i(vcu) from=1.2u to=1.8u
let r_unit_kohm    = -0.1 / i_unit / 1e3
let c_unit_ff      = -i_ramp / 1e6 * 1e15
let time_us        = (t_cross - t_release) * 1e6
let design_us      = 16 * r_unit_kohm * 1e3 * c_unit_ff * 1e-15 / 0.0232 * (0.72 + 0.0232 * 11.5) * ln(19 / 7) * 1e6
let time_error_pct = (time_us / design_us - 1) * 100
print r_unit_kohm c_unit_ff time_us design_us time_error_pct
shell sh $ROOT/scripts/cpu_time.sh
.endc

.end
