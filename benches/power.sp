* power: supply power after a supply ramp, code 8, test mode off

.include ../spice/lna.sp
.include ibias.sp
.param code=8 lp=0 sleep=0

vdd vdd 0 pwl(0 0 100n {vdd})
xibias ibias ibias_source
vtrim0 trim0 0 pwl(0 0 100n {vdd*(code-2*floor(code/2))})
vtrim1 trim1 0 pwl(0 0 100n {vdd*(floor(code/2)-2*floor(code/4))})
vtrim2 trim2 0 pwl(0 0 100n {vdd*(floor(code/4)-2*floor(code/8))})
vtrim3 trim3 0 pwl(0 0 100n {vdd*floor(code/8)})
vtest_en test_en 0 0
vlp lp 0 pwl(0 0 100n {vdd*lp})
vsleep sleep 0 pwl(0 0 100n {vdd*sleep})
vsel0 test_sel0 0 0
vsel1 test_sel1 0 0
ratest atest 0 10meg
catest atest 0 5p
rsource rfin 0 50
rload rfout 0 50
xlna vdd 0 rfin rfout ibias trim0 trim1 trim2 trim3 test_en test_sel0 test_sel1 atest lp sleep lna

.save i(vdd) v(xlna.vcas) v(xlna.vg)
.tran 1n 1u uic

.meas tran supply_ma avg par('-i(vdd)*1e3') from=800n to=1u
.meas tran supply_mw avg par('-i(vdd)*vdd*1e3') from=800n to=1u
.meas tran supply_start_ma avg par('-i(vdd)*1e3') from=600n to=700n
.meas tran vcas_v find v(xlna.vcas) at=1u
.meas tran vg_v find v(xlna.vg) at=1u

.end
