* lna_dac: 4-bit binary-weighted current dac into the replica

.subckt lna_dac pbias trim0 trim1 trim2 trim3 iout vdd vss

* base current, 45 units (150 uA at 20 uA ibias in high sensitivity), sets code 0 at 0.65 of
* the code-8 current. three units above the first cut's 42 raise m1's
* current by 4.5 percent, which nf at ss needs with the counted wiring
xpb iout pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=180 nf=45 ad=26.68 as=26.68 pd=197.34 ps=197.34

* binary units, 3 units (10 uA) an lsb, so a step moves the replica
* current by 4.3 percent of its code-8 value
xpu0 n0 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpu1 n1 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xpu2 n2 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xpu3 n3 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=96 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5

* code switches, widths scaled with the weight so each drops under 20 mV
xps0 iout b0 n0 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps1 iout b1 n1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps2 iout b2 n2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps3 iout b3 n3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* switch inverters, trim high turns its unit on
xpi0 b0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni0 b0 trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi1 b1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 b1 trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi2 b2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 b2 trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi3 b3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni3 b3 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends lna_dac
