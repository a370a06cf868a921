* function: the whole lna from a supply ramp, code 8, -30 dBm into 50 ohm

.include ../spice/lna.sp
.include ibias.sp
.param code=8 pin_dbm=-30 f0=2.44e9
.param emf={2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))}

vdd vdd 0 pwl(0 0 100n {vdd})
xibias ibias ibias_source
vtrim0 trim0 0 pwl(0 0 100n {vdd*(code-2*floor(code/2))})
vtrim1 trim1 0 pwl(0 0 100n {vdd*(floor(code/2)-2*floor(code/4))})
vtrim2 trim2 0 pwl(0 0 100n {vdd*(floor(code/4)-2*floor(code/8))})
vtrim3 trim3 0 pwl(0 0 100n {vdd*floor(code/8)})
vtest_en test_en 0 0
vsel0 test_sel0 0 0
vsel1 test_sel1 0 0
ratest atest 0 10meg
catest atest 0 5p

vtone src 0 dc 0 sin(0 {emf} {f0} 0)
rsource src rfin 50
rload rfout 0 50
xlna vdd 0 rfin rfout ibias trim0 trim1 trim2 trim3 test_en test_sel0 test_sel1 atest lna

.save v(rfout) v(src) i(vdd) v(xlna.vcas) v(xlna.vg) v(xlna.d)
.tran 20p 700n uic 0 20p

* gain against the available source wave, peak of emf/2
.meas tran out_pp pp v(rfout) from=680n to=700n
.meas tran gain_db param='20*log10(out_pp/emf)'
.meas tran vcas_v avg v(xlna.vcas) from=680n to=700n
.meas tran supply_early_ma avg par('-i(vdd)*1e3') from=580n to=600n
.meas tran supply_ma avg par('-i(vdd)*1e3') from=680n to=700n

.end
