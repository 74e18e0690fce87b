* core  Gain of the extracted filter core at 10 kHz after a trim search

* ==============================================================================
* Supplies
* ==============================================================================
vdd    vdd     0  {vdd}
vpd    pd      0  0
ven    amp_en  0  {vdd}
ibias  ibias   0  10u

* ==============================================================================
* Filter core with the DAC as a current source on n1
* ==============================================================================
vt0    trim0   0  dc 0
vt1    trim1   0  dc 0
vt2    trim2   0  dc 0
vt3    trim3   0  dc 0
vt4    trim4   0  dc 0

* narrow mode: every three-quarter section follows its trim bit
vnarrow narrow  0  {vdd}
vwide   wide    0  0

* 17.5 uA puts n1 at mid-scale, and 0.18 pF stands for the DAC's own drains and wire
idac   0  n1  dc 17.5u ac 1
cdac   n1 0   0.18p
xcore  n1 out out trim0 trim1 trim2 trim3 trim4 trim0 trim1 trim2 trim3 trim4 narrow
+      ibias pd amp_en wide vdd 0 filter_core
cload  out 0  5p

* ==============================================================================
* Search and gain
* ==============================================================================
* The search keeps the largest code whose 75 kHz gain, relative to 10 kHz,
* is still at or above the nominal -0.41 dB, as an ideal calibration would.
.control
save v(out) v(n1)
let vsup   = @vdd[dc]
let target = -0.41
let code   = 0
let bit    = 16
let index  = 5

while index >= 0
  if index > 0
    let trial = code + bit
  else
    let trial = code
  end
  let l0 = (floor(trial / 1)  - 2 * floor(trial / 2))  * vsup
  let l1 = (floor(trial / 2)  - 2 * floor(trial / 4))  * vsup
  let l2 = (floor(trial / 4)  - 2 * floor(trial / 8))  * vsup
  let l3 = (floor(trial / 8)  - 2 * floor(trial / 16)) * vsup
  let l4 = (floor(trial / 16) - 2 * floor(trial / 32)) * vsup
  alter vt0 dc = $&l0
  alter vt1 dc = $&l1
  alter vt2 dc = $&l2
  alter vt3 dc = $&l3
  alter vt4 dc = $&l4

  ac dec 50 1 1meg
  let out_db    = db(v(out))
  let source_db = db(v(n1))
  meas ac source_1 find source_db at=1
  meas ac out_10k  find out_db at=10e3
  meas ac out_75k  find out_db at=75e3
  let relative = out_75k - out_10k
  if index > 0
    if relative >= target
      let code = trial
    end
    let bit = bit / 2
  end
  let index = index - 1
end

let trim_code       = code
let gain_10k_db     = out_10k - source_1
let gain_75k_rel_db = relative
print trim_code gain_10k_db gain_75k_rel_db
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
