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
ven   amp_en 0 {vdd}
ibias ibias 0 10u

* ------------------------------------------------------------------------------
* Trim code as DC levels
* ------------------------------------------------------------------------------
vt0   trim0 0 {b0*vdd}
vt1   trim1 0 {b1*vdd}
vt2   trim2 0 {b2*vdd}
vt3   trim3 0 {b3*vdd}
vt4   trim4 0 {b4*vdd}

* narrow mode: every three-quarter section follows its trim bit
vtn0  trimn0 0 {b0*vdd}
vtn1  trimn1 0 {b1*vdd}
vtn2  trimn2 0 {b2*vdd}
vtn3  trimn3 0 {b3*vdd}
vtn4  trimn4 0 {b4*vdd}
vnar  narrow 0 {vdd}
vwide wide   0 0

* ------------------------------------------------------------------------------
* DAC stand-in, probe and load
* ------------------------------------------------------------------------------
idac  0     n1   dc {idac} ac 0
cdac  n1    0    0.18p
xdut  n1 outf outs trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 narrow
+     ibias pd amp_en wide vdd 0 filter_core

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
save outf outs xdut.n3 vinj#branch
let vsupply = @vdd[dc]
let current = @idac[dc]
set vsupply = "$&vsupply"
set idac_nominal = "$&current"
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

* ------------------------------------------------------------------------------
* Amplifier gain at the ends of the input range
* ------------------------------------------------------------------------------
* The DAC current is scaled from an operating point so that n3 lands on each
* end, because R1 moves with the resistor corner. The loop gain at 10 Hz over
* the feedback factor of 1/2 (Rf and Rg of equal units) is then the
* amplifier's gain with its real load and input level. Results are carried
* between plots in variables, because plot numbers are not fixed.
op
let current = @idac[dc] * 0.15 / v(xdut.n3)
set current = "$&current"
alter idac dc = $current
op
let current = $current * 0.15 / v(xdut.n3)
set current = "$&current"
alter idac dc = $current
op
let n3_low_v   = v(xdut.n3)
let outf_low_v = v(outf)
set n3_low_v   = "$&n3_low_v"
set outf_low_v = "$&outf_low_v"
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac lin 1 10 10
let tv = -v(outf) / v(outs)
let tv_re = real(tv)
let tv_im = imag(tv)
set tv_re = "$&tv_re"
set tv_im = "$&tv_im"
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 10 10
let tv = $tv_re + j($tv_im)
let ti = -i(vinj) / (i(vinj) + 1)
let gain_low = db((tv*ti - 1) / (tv + ti + 2)) + 20*log10(2)
set amp_gain_low_db = "$&gain_low"

let current = $current * 0.65 / 0.15
set current = "$&current"
alter idac dc = $current
op
let current = $current * 0.65 / v(xdut.n3)
set current = "$&current"
alter idac dc = $current
op
let n3_high_v   = v(xdut.n3)
let outf_high_v = v(outf)
set n3_high_v   = "$&n3_high_v"
set outf_high_v = "$&outf_high_v"
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac lin 1 10 10
let tv = -v(outf) / v(outs)
let tv_re = real(tv)
let tv_im = imag(tv)
set tv_re = "$&tv_re"
set tv_im = "$&tv_im"
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 10 10
let tv = $tv_re + j($tv_im)
let ti = -i(vinj) / (i(vinj) + 1)
let gain_high = db((tv*ti - 1) / (tv + ti + 2)) + 20*log10(2)
set amp_gain_high_db = "$&gain_high"

let n3_low_v         = $n3_low_v
let outf_low_v       = $outf_low_v
let n3_high_v        = $n3_high_v
let outf_high_v      = $outf_high_v
let amp_gain_low_db  = $amp_gain_low_db
let amp_gain_high_db = $amp_gain_high_db
let amp_gain_min_db  = min(amp_gain_low_db, amp_gain_high_db)
print n3_low_v outf_low_v n3_high_v outf_high_v
print amp_gain_low_db amp_gain_high_db amp_gain_min_db

* ------------------------------------------------------------------------------
* Wide mode
* ------------------------------------------------------------------------------
* The three-quarter sections open and the amplifier takes its wide bias. The
* nominal DAC current puts n3 back at code 12's operating point.
alter vtn0 dc = 0
alter vtn1 dc = 0
alter vtn2 dc = 0
alter vtn3 dc = 0
alter vtn4 dc = 0
alter vnar dc = 0
alter vwide dc = $vsupply
alter idac dc = $idac_nominal

* margins, with the voltage run's plot named, because plot numbers are not fixed
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 10 1e9
set voltage_plot = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1e9

let tv = -{$voltage_plot}.v(outf) / {$voltage_plot}.v(outs)
let ti = -i(vinj) / (i(vinj) + 1)
let loop = (tv*ti - 1) / (tv + ti + 2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let loopmag = abs(loop)

meas ac crossover_wide_hz when loopdb=0 fall=1
meas ac phase_at_cross_wide find loopph when loopdb=0 fall=1
meas ac phase_180_wide_hz when loopph=-180
meas ac loop_at_180_wide_db find loopdb when loopph=-180
meas ac loop_1meg_wide find loopmag at=1e6
let phase_margin_wide_deg = 180 + phase_at_cross_wide
let gain_margin_wide_db   = -loop_at_180_wide_db
let gbw_wide_hz           = 2 * loop_1meg_wide * 1e6
print phase_margin_wide_deg
print gain_margin_wide_db
print gbw_wide_hz

* Lag of the closed amplifier's gain of two, v(outf)/v(n3), at 300 kHz with
* the drive on n1 as from the DAC. It adds to the 300 kHz gain error.
alter @iinj[acmag] = 0
alter @idac[acmag] = 1
ac lin 1 300k 300k
let lag_300k_wide_deg = -180/pi*ph(v(outf) / v(xdut.n3))
print lag_300k_wide_deg
alter @idac[acmag] = 0

* amplifier gain at the ends of the input range, as above
op
let current = @idac[dc] * 0.15 / v(xdut.n3)
set current = "$&current"
alter idac dc = $current
op
let current = $current * 0.15 / v(xdut.n3)
set current = "$&current"
alter idac dc = $current
op
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac lin 1 10 10
let tv = -v(outf) / v(outs)
let tv_re = real(tv)
let tv_im = imag(tv)
set tv_re = "$&tv_re"
set tv_im = "$&tv_im"
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 10 10
let tv = $tv_re + j($tv_im)
let ti = -i(vinj) / (i(vinj) + 1)
let gain_low = db((tv*ti - 1) / (tv + ti + 2)) + 20*log10(2)
set amp_gain_low_wide_db = "$&gain_low"

let current = $current * 0.65 / 0.15
set current = "$&current"
alter idac dc = $current
op
let current = $current * 0.65 / v(xdut.n3)
set current = "$&current"
alter idac dc = $current
op
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac lin 1 10 10
let tv = -v(outf) / v(outs)
let tv_re = real(tv)
let tv_im = imag(tv)
set tv_re = "$&tv_re"
set tv_im = "$&tv_im"
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 10 10
let tv = $tv_re + j($tv_im)
let ti = -i(vinj) / (i(vinj) + 1)
let gain_high = db((tv*ti - 1) / (tv + ti + 2)) + 20*log10(2)
set amp_gain_high_wide_db = "$&gain_high"

let amp_gain_low_wide_db  = $amp_gain_low_wide_db
let amp_gain_high_wide_db = $amp_gain_high_wide_db
let amp_gain_min_wide_db  = min(amp_gain_low_wide_db, amp_gain_high_wide_db)
print amp_gain_low_wide_db amp_gain_high_wide_db amp_gain_min_wide_db
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
