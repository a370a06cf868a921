* dac: current of m1 at every trim code, lna_core alone at dc

.include ../spice/lna.sp
.include ibias.sp
.param code=8 lp=0

vdd vdd 0 {vdd}
xibias ibias ibias_source
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*floor(code/8)}
vtest_en test_en 0 0
vlp lp 0 {vdd*lp}

* m1's drain at the supply through a meter, the detector sinks off at vdd
vdrain vdd d 0
xcore vg vcas 0 d x vg vcas ibias trim0 trim1 trim2 trim3 test_en vdd vdd lp 0 pbias vdd 0 lna_core

.control
setplot new
set store = $curplot
let current = vector(16)

* sweep the codes
let code = 0
while code < 16
  alterparam code = $&code
  reset
  op
  set run = $curplot
  setplot $store
  let current[code] = {$run}.vdrain#branch
  let code = code + 1
end

* steps in units of the mean step
let steps = current[1,15] - current[0,14]
let mean_step = (current[15] - current[0]) / 15
let step_max_lsb = vecmax(steps) / mean_step
let step_min_lsb = vecmin(steps) / mean_step
let dnl_max_lsb = vecmax(abs(steps / mean_step - 1))
let code0_ma = current[0] * 1e3
let code8_ma = current[8] * 1e3
let code15_ma = current[15] * 1e3
let mean_step_ua = mean_step * 1e6
print code0_ma code8_ma code15_ma mean_step_ua step_max_lsb step_min_lsb dnl_max_lsb
.endc

.end
