* detector reference and follower bias

.subckt lna_detref test_en vb vref vdd vss

* enable inverter, minimum size because it only drives two small gates
Xminvn test_en_b test_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enable inverter, twice the nmos width for a balanced edge
Xminvp test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias generator
* a kit-resistor divider around a diode-connected replica of the follower was chosen because it puts the
* follower sources at half of (vdd - Vgs), which stays between 0.4 and 0.7 V at every corner without a reference

* header, 2 um drops about 15 mV at 9 uA and leaks well under a nanoampere when off
Xmhead top test_en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* upper leg, 60 kohm so the generator draws about 9 uA at 1.8 V and under 12 uA at 1.98 V
Xrtop top vb vss sky130_fd_pr__res_high_po W=0.35 L=64

* replica, the follower device at nearly the follower current so the two Vgs match
Xmrep vb vb rep vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* lower leg, equal to the upper leg to set the sources at half of (vdd - Vgs)
Xrbot rep vss vss sky130_fd_pr__res_high_po W=0.35 L=64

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
