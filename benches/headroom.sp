* headroom: bias voltages of the core at one code, test mode off

.include ../spice/lna.sp
.include ibias.sp
.param code=8 lp=0 sleep=0

vdd vdd 0 {vdd}
xibias ibias ibias_source
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*floor(code/8)}
vtest_en test_en 0 0
vlp lp 0 {vdd*lp}
vsleep sleep 0 {vdd*sleep}
vsel0 test_sel0 0 0
vsel1 test_sel1 0 0
ratest atest 0 10meg
catest atest 0 5p
rsource rfin 0 50
rload rfout 0 50
xlna vdd 0 rfin rfout ibias trim0 trim1 trim2 trim3 test_en test_sel0 test_sel1 atest lp sleep lna

.control
op
let m1_vds_v = v(xlna.x) - v(xlna.s)
let m1_vgs_v = v(xlna.g1) - v(xlna.s)
let dac_vsd_v = v(vdd) - v(xlna.vg)
let vcas_vsd_v = v(vdd) - v(xlna.vcas)
let m2_vds_v = v(xlna.d) - v(xlna.x)
let supply_ma = -i(vdd)*1e3
print m1_vds_v m1_vgs_v dac_vsd_v vcas_vsd_v m2_vds_v supply_ma
.endc

.end
