* device: f_k of the bare input device at its operating point in the lna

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

* the input device of the cascode with its gate resistance, both by the cells' own definitions
xbare drain gate 0 0 lna_input
xrgbare port1 gate lna_gate_m1
* port sources carry their 50 ohm at dc too, so the bias comes in through tees
vgate gatebias 0 0.7
vdrain drainbias 0 0.5
lgate gatebias port1 1
ldrain drainbias drain 1
cgate port1 gport 1
cdrain drain dport 1
vport1 gport 0 dc 0 ac 1 portnum 1 z0 50
vport2 dport 0 dc 0 ac 1 portnum 2 z0 50

.control
op
let vgs = v(xlna.g1) - v(xlna.s)
let vds = v(xlna.x) - v(xlna.s)
print vgs vds
alter vgate dc = vgs
alter vdrain dc = vds
sp lin 400 0.05e9 12e9
let Rbase = 50
wrs2p bare.s2p
.endc

.end
