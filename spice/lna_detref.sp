* detector reference and follower bias

.subckt lna_detref test_en pbias vb vref vdd vss

* enable inverter, minimum size because it only drives two small gates
Xminvn test_en_b test_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enable inverter, twice the nmos width for a balanced edge
Xminvp test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias generator
* vb is the replica's vgs over an ibias-derived current in a kit resistor, not a share of the supply,
* so the follower sources move with vdd only through the followers' own output conductance

* source, three units on the mirror's gate as for the detector sinks, 9.7 uA at 27 C;
* off in sleep with the mirror, whatever test_en
Xmsrc src pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* cascode, the source's width at minimum length, so its vsg sits 0.22 to 0.35 V under the
* mirror diode's and leaves the source saturated
Xmcas cas pbias src vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* header, 4 um drops under 60 mV at 27 C and leaks well under a nanoampere when off
Xmhead vb test_en_b cas vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica, the follower device at the follower current so the two vgs match
Xmrep vb vb rep vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* level, about 39 kohm puts the follower sources near 0.4 V at 27 C and keeps vb low enough
* for the cascode to stay saturated at ss, 85 C and 1.62 V
Xrset rep vss vss sky130_fd_pr__res_high_po W=0.35 L=38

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
Xrbias vb gate vss sky130_fd_pr__res_high_po W=0.35 L=53

* reference follower, the detector device so vref tracks the quiet vdet
Xmfollow vdd gate vref vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* output filter, the detector value
Xcfilt vref vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* estimated wire load
Cwire_gate gate vss 2f
* estimated wire load
Cwire_vref vref vss 10f
* estimated wire load
Cwire_vb vb vss 20f

.ends lna_detref
