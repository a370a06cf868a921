* lna_bias: ibias mirror with its sleep switch and low-power units, wide-swing
* replica, vcas branch, detector sinks, sleep pull-downs

.subckt lna_bias ibias pbias vg vcas idet idetref test_en lp sleep vdd vss

* sleep switch from the ibias pin to the mirror's diode. The pin sits 0.38 to
* 0.90 V over vss, so an nmos with vdd on its gate passes 23 uA with 10 to
* 33 mV across it
xnsl ibias sleep_b pbias vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up of the mirror's gate in sleep, which turns every pmos source off.
* minimum width lifts the gates to within 0.12 V of vdd in 7 to 27 ns
xpup pbias sleep_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ibias input, six pmos units of 4/1 um. Every pmos current leg of the
* bias and the dac is a whole number of these units
xp0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* low power: six more units switched into the diode, so every mirrored
* current halves and the code keeps its meaning. the switch carries 10 uA
* with a few mV across it, in the units' drains so their vsg is the diode's
xp0lp nlp pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xplp pbias lp_b nlp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of the cascode pair at 1:36 (2 fingers of 12.75 um each), fed by
* the dac at vg. m1r's gate is tied to m2r's drain, so vds of m1r is set
* by vcas exactly as for m1, and m1 copies m1r's current at every code
xm1r xr vg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=25.5 nf=2 ad=3.6975 as=7.395 pd=26.08 ps=52.16
xm2r vg vcas xr vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=25.5 nf=2 ad=3.6975 as=7.395 pd=26.08 ps=52.16

* vcas branch: vcas sits one low-vt diode above m2c's source. m2c is 8
* fingers of m2 near a ninth of m2's current density, so vcas less vgs of m2
* (vds of m1) is the diode's vgs less the vgs step between the two densities,
* near 0.45 V, and a short poly resistor adds about 35 mV. The diode's fall
* with temperature offsets the rise of the ibias-derived current, so vds of m1
* stays within 0.40 to 0.54 V at the corners and vcas leaves the pmos 0.35 V
* at 1.62 V, -40 C. The branch's 29 units also charge the vcas bypass at
* power-up before the replica can hold vg, which 15 units did too slowly at
* ss, -40 C
xpc vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=116 nf=29 ad=17.4 as=17.4 pd=128.7 ps=128.7
xm2c vcas vcas xc vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=104 nf=8 ad=15.08 as=18.85 pd=106.3 ps=132.9
xrc xc xk vss sky130_fd_pr__res_high_po w=2.85 l=1.01
xmk xk xk vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5

* detector bias: 10 uA into an nmos diode, mirrored at 1:3 so that each follower settles within the read
xpd nd0 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpden nd test_en_b nd0 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmndoff nd test_en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1 ns1 nd vss vss sky130_fd_pr__nfet_01v8 l=2 w=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmsw1 idet test_en ns1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 ns2 nd vss vss sky130_fd_pr__nfet_01v8 l=2 w=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmsw2 idetref test_en ns2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* test_en inverter
xpi test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni test_en_b test_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sleep pull-downs: vg and vcas at vss turn m1, m2 and the replica off. 1 um
* brings the 5 pF bypass under 50 mV within 40 ns and, through the start-up
* switch, cin within 85 ns, and leaks under 20 pA into the awake bias
xnpg vg sleep vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpc vcas sleep vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sleep and lp inverters, as for test_en
xpis sleep_b sleep vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnis sleep_b sleep vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpil lp_b lp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnil lp_b lp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends lna_bias
