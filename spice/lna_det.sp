* rf level detector

.subckt lna_det rfout vb vdet vdd vss

* tap series leg, five 100 fF units over one shunt unit set the tap ratio near 0.8 from matched units
Xcdet1 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet2 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet3 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet4 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet5 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* tap shunt leg, one unit
Xcsh gate vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* gate bias, about 6 kohm, so the gate's kick at the tone's onset decays in about 20 ns
Xrbias vb gate vss sky130_fd_pr__res_high_po W=0.35 L=5.3

* follower, W/L of 600 keeps its 30 uA in weak inversion
Xmfollow vdd gate vdet vss sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8

* output filter, 2 pF holds the carrier ripple near 2 mV peak to peak at vdet and under 0.1 mV at atest
Xcfilt vdet vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* estimated wire load
Cwire_rfout rfout vss 5f
* estimated wire load
Cwire_gate gate vss 2f
* estimated wire load
Cwire_vdet vdet vss 10f

.ends lna_det
