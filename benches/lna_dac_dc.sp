* lna_dac DC bench: output current of every code against the output voltage
.option num_threads=1

Vsupply vdd 0 {vdd}
Iref vdd iref 20u
Vout out 0 0.6
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Xdac iref out trim0 trim1 trim2 trim3 trim4 vdd sleep vdd 0 lna_dac

.control
op
set keep = $curplot
let supply = v(vdd)
let iref_v = v(iref)
let stop = supply - 0.3
let limit = supply - 0.37 + 1e-6
let current = vector(32) * 0
let worst = 0
let worst_sweep = 0
let code = 0

* Sweep the output once for every code. Each sweep leaves its own plot, so the
* results are copied back to the operating-point plot and the sweep is dropped.
while code < 32
  let bit = 0
  while bit < 5
    let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    set bitname = $&bit
    alter vtrim{$bitname} dc = $&level
    let bit = bit + 1
  end
  dc vout 0.6 $&stop 0.01
  set sweep = $curplot
  setplot $keep
  let iout = {$sweep}.vout#branch
  let vo = {$sweep}.out
  let deviation = 100 * abs(iout / iout[0] - 1)
  let current[code] = iout[0]
  let candidate = vecmax(deviation * (vo le limit))
  let worst = candidate gt worst ? candidate : worst
  let candidate = vecmax(deviation)
  let worst_sweep = candidate gt worst_sweep ? candidate : worst_sweep
  destroy $sweep
  let code = code + 1
end

* Results
let current_ua = current * 1e6
let lsb = (current[31] - current[0]) / 31
let step = (current[1] - current[0]) / lsb
let step_min = step
let dnl_max = abs(step - 1)
let code = 2
while code < 32
  let step = (current[code] - current[code - 1]) / lsb
  let step_min = step lt step_min ? step : step_min
  let dnl_max = abs(step - 1) gt dnl_max ? abs(step - 1) : dnl_max
  let code = code + 1
end
let step16 = (current[16] - current[15]) / lsb
let lsb_ua = lsb * 1e6

let code = 0
while code < 32
  let value = current_ua[code]
  set number = $&code
  echo "dac_code{$number}_ua = $&value"
  let code = code + 1
end
echo "dac_iref_v = $&iref_v"
echo "dac_lsb_ua = $&lsb_ua"
echo "dac_step16_lsb = $&step16"
echo "dac_step_min_lsb = $&step_min"
echo "dac_dnl_max_lsb = $&dnl_max"
echo "dac_error_pct = $&worst"
echo "dac_error_sweep_pct = $&worst_sweep"
.endc

.end
