* loop  Tian probe of the amplifier loop inside the filter core
.param code = 12
.param idac = 17.5u
.param b0 = {floor(code/1)  - 2*floor(code/2)}
.param b1 = {floor(code/2)  - 2*floor(code/4)}
.param b2 = {floor(code/4)  - 2*floor(code/8)}
.param b3 = {floor(code/8)  - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vpd   pd    0 0
ibias ibias 0 10u

* ------------------------------------------------------------------------------
* Trim code as DC levels
* ------------------------------------------------------------------------------
vt0   trim0 0 {b0*vdd}
vt1   trim1 0 {b1*vdd}
vt2   trim2 0 {b2*vdd}
vt3   trim3 0 {b3*vdd}
vt4   trim4 0 {b4*vdd}

* ------------------------------------------------------------------------------
* DAC stand-in, probe and load
* ------------------------------------------------------------------------------
idac  0     n1   {idac}
cdac  n1    0    0.18p
xdut  n1 outf outs trim0 trim1 trim2 trim3 trim4 ibias pd vdd 0 filter_core

* voltage injection in series, current injection into the sense side
vinj  outf  outs dc 0 ac 1
iinj  0     outs dc 0 ac 0
cload outs  0    5p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Tian probe: T = (Tv Ti - 1) / (Tv + Ti + 2), where Tv is
* the voltage return ratio and Ti the current return ratio at the break.
.control
save outf outs vinj#branch
ac dec 40 10 1e9
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1e9

let tv = -ac1.v(outf) / ac1.v(outs)
let ti = -ac2.i(vinj) / (ac2.i(vinj) + 1)
let loop = (tv*ti - 1) / (tv + ti + 2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let loopmag = abs(loop)

* margins
meas ac dc_loop_db find loopdb at=10
meas ac crossover_hz when loopdb=0 fall=1
meas ac phase_at_cross find loopph when loopdb=0 fall=1
meas ac phase_180_hz when loopph=-180
meas ac loop_at_180_db find loopdb when loopph=-180
let phase_margin_deg = 180 + phase_at_cross
let gain_margin_db = -loop_at_180_db
print phase_margin_deg
print gain_margin_db

* GBW in place, from the one-pole slope at 1 MHz with a feedback factor of 1/2
meas ac loop_1meg find loopmag at=1e6
let gbw_hz = 2 * loop_1meg * 1e6
print gbw_hz
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
