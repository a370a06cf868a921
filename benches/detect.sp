* detect: gain read through the test pin against the gain at rfout, -30 dBm

.include ../spice/lna.sp
.include ibias.sp
.param code=8 lp=0 sleep=0 pin_dbm=-30 f0=2.44e9 vdd_step=0
.param emf={2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))}
.csparam vdd_low={vdd} vdd_high={vdd+0.01}

* supply stepped by vdd_step between the tone-off and tone-on reads
vdd vdd 0 dc {vdd} pwl(0 {vdd} 30n {vdd} 40n {vdd+vdd_step})
xibias ibias ibias_source
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*floor(code/8)}
vtest_en test_en 0 {vdd}
vlp lp 0 {vdd*lp}
vsleep sleep 0 {vdd*sleep}
vsel0 test_sel0 0 0
vsel1 test_sel1 0 0
ratest atest 0 10meg
catest atest 0 5p

* tone off until 20 ns, then -30 dBm available from 50 ohm
vtone src 0 dc 0 sin(0 {emf} {f0} 20n)
rsource src rfin 50
rload rfout 0 50

xlna vdd 0 rfin rfout ibias trim0 trim1 trim2 trim3 test_en test_sel0 test_sel1 atest lp sleep lna

.options method=trap reltol=1e-5
.save v(atest) v(rfout) v(xlna.vdet)
.tran 20p 170n 0 20p

* reads in the production procedure's windows, the tone-on read once atest has settled
.control
run
meas tran tone_off avg v(atest) from=5n to=20n
meas tran tone_on avg v(atest) from=145n to=170n
meas tran rfout_pp pp v(rfout) from=145n to=170n
print tone_off tone_on rfout_pp > detect.txt

* vdet of the tone-off state at two supplies 10 mV apart
dc vdd $&vdd_low $&vdd_high 0.01
let vdet_supply_vv = (v(xlna.vdet)[1] - v(xlna.vdet)[0]) / (vdd_high - vdd_low)
let vdet_v = v(xlna.vdet)[0]
print vdet_v vdet_supply_vv > supply.txt
.endc

.end
