* noise: noise figure of the whole lna at one trim code

.include ../spice/lna.sp
.include ibias.sp
.param code=8

vdd vdd 0 {vdd}
xibias ibias ibias_source
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*floor(code/8)}
vtest_en test_en 0 0
vsel0 test_sel0 0 0
vsel1 test_sel1 0 0
ratest atest 0 10meg
catest atest 0 5p
xlna vdd 0 rfin rfout ibias trim0 trim1 trim2 trim3 test_en test_sel0 test_sel1 atest lna

* the source resistor runs at the circuit temperature, lna.noise refers it to 290 K
vsource src 0 dc 0 ac 1
rsource src rfin 50
rload rfout 0 50 noisy=0
.options sparse

.control
noise v(rfout) vsource lin 1 2.44e9 2.44e9 1
print onoise_spectrum onoise_rsource > noise.txt
.endc

.end
