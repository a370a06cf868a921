* sleep: supply current in sleep and the wake after sleep falls, code 8, -30 dBm into 50 ohm

.include ../spice/lna.sp
.include ibias.sp
.param code=8 lp=0 sleep=1 test=0 pin_dbm=-30 f0=2.44e9 wake=200n stop=1.25u
.param emf={2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))}

* asleep from the supply ramp, so vg, vcas and cin start empty, as the
* pull-downs leave them
vdd vdd 0 pwl(0 0 100n {vdd})
xibias ibias ibias_source
vtrim0 trim0 0 pwl(0 0 100n {vdd*(code-2*floor(code/2))})
vtrim1 trim1 0 pwl(0 0 100n {vdd*(floor(code/2)-2*floor(code/4))})
vtrim2 trim2 0 pwl(0 0 100n {vdd*(floor(code/4)-2*floor(code/8))})
vtrim3 trim3 0 pwl(0 0 100n {vdd*floor(code/8)})
vtest_en test_en 0 pwl(0 0 100n {vdd*test})
vlp lp 0 pwl(0 0 100n {vdd*lp})
vsleep sleep 0 pwl(0 0 100n {vdd*sleep} {wake} {vdd*sleep} {wake+1n} 0)
vsel0 test_sel0 0 0
vsel1 test_sel1 0 0
ratest atest 0 10meg
catest atest 0 5p

* the tone starts as sleep falls, so that its displacement current stays out
* of the sleep reading
vtone src 0 dc 0 sin(0 {emf} {f0} {wake})
rsource src rfin 50
rload rfout 0 50
xlna vdd 0 rfin rfout ibias trim0 trim1 trim2 trim3 test_en test_sel0 test_sel1 atest lp sleep lna

.csparam emf_v={emf} f0_hz={f0} wake_s={wake} stop_s={stop}
.save v(rfout) i(vdd)
.tran 20p {stop} uic 0 20p

.control
run
linearize i(vdd) v(rfout)
let supply = -i(vdd)
let rf = v(rfout)
let step = time[1] - time[0]
let points = length(time)
let last = points - 1

* sleep current over the 50 ns before sleep falls
let asleep = (time ge (wake_s - 50e-9))*(time lt wake_s)
let sleep_ua = mean(supply*asleep)/mean(asleep)*1e6
print sleep_ua

* running means over whole periods of the tone: the supply current carries a
* ripple at the tone near half its dc value peak to peak
let span = floor(10/(f0_hz*step) + 0.5)
let first = last - span
let window_end = time[span, last]
let running = avg(supply)*(vector(points) + 1)
let supply_smooth = (running[span, last] - running[0, first])/span
let running = avg(rf)*(vector(points) + 1)
let rf_mean = (running[span, last] - running[0, first])/span
let running = avg(rf*rf)*(vector(points) + 1)
let rf_square = (running[span, last] - running[0, first])/span
let rf_amplitude = sqrt(abs(rf_square - rf_mean*rf_mean) + 1e-30)*sqrt(2)
let gain_smooth_db = 20*log10(rf_amplitude/(emf_v/2))

* settled values over the last window
let supply_end_ma = supply_smooth[last - span]*1e3
let gain_end_db = gain_smooth_db[last - span]
let tail = time ge (stop_s - 20e-9)
let rf_pp = vecmax(rf*tail) - vecmin(rf*tail)
let gain_db = 20*log10(rf_pp/emf_v)
print supply_end_ma gain_end_db gain_db

* wake: the last window end after sleep falls with either figure outside its band
let supply_out = abs(supply_smooth - supply_end_ma*1e-3) gt 0.02*supply_end_ma*1e-3
let gain_out = abs(gain_smooth_db - gain_end_db) gt 0.5
let awake = (window_end - wake_s)*(window_end ge wake_s)
let supply_wake_ns = vecmax(awake*supply_out)*1e9
let gain_wake_ns = vecmax(awake*gain_out)*1e9
let wake_ns = (supply_wake_ns + gain_wake_ns + abs(supply_wake_ns - gain_wake_ns))/2
print supply_wake_ns gain_wake_ns wake_ns

* both errors 1 us after sleep falls
let at_1us = floor((wake_s + 1e-6)/step + 0.5) - span
let supply_error_1us_pct = (supply_smooth[at_1us]/(supply_end_ma*1e-3) - 1)*100
let gain_error_1us_db = gain_smooth_db[at_1us] - gain_end_db
print supply_error_1us_pct gain_error_1us_db
.endc

.end
