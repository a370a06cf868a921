* sparams: s-parameters of the whole lna at one trim code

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

xlna vdd 0 rfin rfout ibias trim0 trim1 trim2 trim3 test_en test_sel0 test_sel1 atest lp sleep lna

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 240 0.1e9 12e9
let Rbase = 50
wrs2p lna.s2p

* 5 mhz steps over the band for s11, s22 and the tilt
sp lin 17 2.40e9 2.48e9
let Rbase = 50
wrs2p band.s2p
.endc

.end
