* detector reference and follower bias

.subckt lna_detref test_en pbias vb vref vdd vss

* enable inverter
Xminvn test_en_b test_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enable inverter, twice the nmos width for a balanced edge
Xminvp test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* source gates on pbias in the test mode only, since their 0.7 pF slowed the mirror at power-up
Xmtien pgate test_en pbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmtiep pgate test_en_b pbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmgoff pgate test_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias generator
* vb is the replica's vgs over an ibias-derived current in a kit resistor, not a share of the supply,
* so the follower sources move with vdd only through the followers' own output conductance

* source, eighteen units (60 uA), so that vb sits near 7 kohm and the gates settle fast
Xmsrc src pgate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=72 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8

* cascode, the source's width at minimum length, so its vsg sits 0.22 to 0.35 V under the
* mirror diode's and leaves the source saturated
Xmcas cas pgate src vdd sky130_fd_pr__pfet_01v8 L=0.15 W=72 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8

* header, under 50 mV at 27 C
Xmhead vb test_en_b cas vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* replica, twice the follower at twice its current
Xmrep vb vb rep vss sky130_fd_pr__nfet_01v8 L=0.15 W=180 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201

* level, about 6.3 kohm, follower sources near 0.4 V and 0.15 V across the cascode at ss, 85 C
Xrset rep vss vss sky130_fd_pr__res_high_po W=0.35 L=5.55

* pull-down, minimum size because it only holds vb and the tap gates at vss when test_en is low
Xmpull vb test_en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference tap series leg, the detector units with the rfout side on vss
Xcdet1 gate vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet2 gate vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet3 gate vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet4 gate vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet5 gate vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
* reference tap shunt leg, the detector unit
Xcsh gate vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* gate bias, the detector value so both gates settle together
Xrbias vb gate vss sky130_fd_pr__res_high_po W=0.35 L=5.3

* reference follower, the detector device so vref tracks the quiet vdet
Xmfollow vdd gate vref vss sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8

* output filter, the detector value
Xcfilt vref vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* estimated wire load
Cwire_gate gate vss 2f
* estimated wire load
Cwire_vref vref vss 10f
* estimated wire load
Cwire_vb vb vss 20f

.ends lna_detref
