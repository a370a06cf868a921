* function: the whole lna from a supply ramp, its code and modes loaded through lna_ctrl, -30 dBm into 50 ohm

.include ../spice/lna.sp
.include ibias.sp
.include ctrl_tester.sp
.param code=8 lp=0 sleep=0 sleep_wake=0 pin_dbm=-30 f0=2.44e9 stop=1.1u
.param emf={2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))}

vdd vdd 0 pwl(0 0 100n {vdd})
xibias ibias ibias_source
ratest atest 0 10meg
catest atest 0 5p

vtone src 0 dc 0 sin(0 {emf} {f0} 0)
rsource src rfin 50
rload rfout 0 50
xlna vdd 0 rfin rfout ibias trim0 trim1 trim2 trim3 test_en test_sel0 test_sel1 atest lp sleep lna

.csparam emf_v={emf} f0_hz={f0} stop_s={stop} vdd_v={vdd}
.save v(rfout) v(src) i(vdd) v(xlna.vcas) v(xlna.vg) v(xlna.d)
.save v(trim0) v(trim1) v(trim2) v(trim3) v(test_en) v(test_sel0) v(test_sel1) v(lp) v(sleep)
.save v(sclk) v(sload)
.tran 20p {stop} uic 0 20p

.control
shell iverilog -g2012 -o lna_ctrl.vvp -s lna_ctrl_cosim $ROOT/rtl/lna_ctrl.sv $ROOT/benches/lna_ctrl_cosim.sv
run

* gain against the available source wave, peak of emf/2, over the last 20 ns and
* over 20 ns ending 25 ns before the first frame's load edge
let read_from = stop_s - 20e-9
meas tran out_pp pp v(rfout) from=$&read_from to=$&stop_s
let gain_db = 20*log10(out_pp/emf_v)
let early_from = load1_s - 45e-9
let early_to = load1_s - 25e-9
meas tran early_pp pp v(rfout) from=$&early_from to=$&early_to
let gain_change_db = gain_db - 20*log10(early_pp/emf_v)
meas tran vcas_v avg v(xlna.vcas) from=$&read_from to=$&stop_s
let supply = -i(vdd)*1e3
meas tran supply_ma avg supply from=$&read_from to=$&stop_s
let supply_peak_ma = vecmax(supply)
let supply_peak_ns = vecmax(time*(supply ge supply_peak_ma))*1e9
print gain_db gain_change_db supply_peak_ma supply_peak_ns

* the code and test mode that the register drives at the end
meas tran trim0_v find v(trim0) at=$&read_from
meas tran trim1_v find v(trim1) at=$&read_from
meas tran trim2_v find v(trim2) at=$&read_from
meas tran trim3_v find v(trim3) at=$&read_from
meas tran test_en_v find v(test_en) at=$&read_from
meas tran test_sel0_v find v(test_sel0) at=$&read_from
meas tran test_sel1_v find v(test_sel1) at=$&read_from
meas tran lp_v find v(lp) at=$&read_from
meas tran sleep_v find v(sleep) at=$&read_from
let half = vdd_v/2
let code_read = (trim0_v gt half) + 2*(trim1_v gt half) + 4*(trim2_v gt half) + 8*(trim3_v gt half)
let test_bits = (test_en_v gt half) + (test_sel0_v gt half) + (test_sel1_v gt half)
let lp_pin = lp_v gt half
let sleep_pin = sleep_v gt half
let mode_bits = lp_pin + sleep_pin
print code_read test_bits lp_pin sleep_pin mode_bits

* sleep and wake, when the tester sends them: the gain awake is the early
* window's, before the sleep frame's load edge, and the supply current is read
* over 100 periods of the tone, so that its ripple cancels, ending 5 ns before
* the wake frame's load edge. The tone puts about 27 uA peak to peak on the
* supply current through the sleeping devices, against a sleep current near 0.1 uA
if sleep_wake > 0
  let gain_awake_db = 20*log10(early_pp/emf_v)
  let wake_gain_change_db = gain_db - gain_awake_db
  let asleep_to = load2_s - 5e-9
  let asleep_from = asleep_to - 100/f0_hz
  meas tran asleep_ma avg supply from=$&asleep_from to=$&asleep_to
  let sleep_supply_ua = asleep_ma*1e3
  print gain_awake_db wake_gain_change_db sleep_supply_ua
end

* the frame's load edge, where sclk rises with sload high. it is measured so
* that a frame without one voids the run, and kept in a variable because the
* vector does not reach the linearized plot
let clocking = v(sclk)*(v(sload) gt half)
meas tran load_edge_s when clocking=$&half rise=1
let load_edge_ns = load_edge_s*1e9
set load_edge = "$&load_edge_s"
print load_edge_ns

* start-up settling, from vectors alone so that no failed measure can leave a
* stale value. each wave is averaged over ten periods of the tone first, because
* the supply current carries a 2.44 GHz ripple near half its dc value peak to peak
linearize i(vdd) v(xlna.vcas) v(xlna.vg)
let points = length(time)
let span = floor(10/(f0_hz*(time[1] - time[0])) + 0.5)
let last = points - 1
let first = points - 1 - span
let window_end = time[span, last]
let tail = time ge (stop_s - 20e-9)

let settled = mean(-i(vdd)*tail)/mean(tail)
let running = avg(-i(vdd))*(vector(points) + 1)
let smooth = (running[span, last] - running[0, first])/span
let supply_out = abs(smooth - settled) gt 0.02*settled
let supply_settle_ns = vecmax(window_end*supply_out)*1e9

let settled = mean(v(xlna.vcas)*tail)/mean(tail)
let running = avg(v(xlna.vcas))*(vector(points) + 1)
let smooth = (running[span, last] - running[0, first])/span
let vcas_settle_ns = vecmax(window_end*(abs(smooth - settled) gt 0.02*settled))*1e9

let settled = mean(v(xlna.vg)*tail)/mean(tail)
let running = avg(v(xlna.vg))*(vector(points) + 1)
let smooth = (running[span, last] - running[0, first])/span
let vg_out = abs(smooth - settled) gt 0.02*settled
let vg_settle_ns = vecmax(window_end*vg_out)*1e9

let bias_settle_ns = (vcas_settle_ns + vg_settle_ns + abs(vcas_settle_ns - vg_settle_ns))/2
let settle_ns = (supply_settle_ns + bias_settle_ns + abs(supply_settle_ns - bias_settle_ns))/2
print supply_settle_ns vcas_settle_ns vg_settle_ns settle_ns

* settling after the code change, of supply current and vg, which set the
* gain. only excursions after the load edge count, so the figure is never negative
let since_edge = (window_end - $load_edge)*(window_end ge $load_edge)
let supply_code_ns = vecmax(since_edge*supply_out)*1e9
let vg_code_ns = vecmax(since_edge*vg_out)*1e9
let settle_code_ns = (supply_code_ns + vg_code_ns + abs(supply_code_ns - vg_code_ns))/2
print supply_code_ns vg_code_ns settle_code_ns

* the same from the wake frame's load edge
if sleep_wake > 0
  let since_wake = (window_end - load2_s)*(window_end ge load2_s)
  let supply_wake_ns = vecmax(since_wake*supply_out)*1e9
  let vg_wake_ns = vecmax(since_wake*vg_out)*1e9
  let settle_wake_ns = (supply_wake_ns + vg_wake_ns + abs(supply_wake_ns - vg_wake_ns))/2
  print supply_wake_ns vg_wake_ns settle_wake_ns
end
.endc

.end
