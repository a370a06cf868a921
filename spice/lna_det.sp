* rf level detector

.subckt lna_det rfout vb vdet vdd vss

* tap series leg, five 100 fF units over one shunt unit set the tap ratio near 0.8 from matched units
Xcdet1 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet2 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet3 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet4 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet5 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* tap shunt leg, one unit, over six times the follower gate so the mim corners barely move the ratio
Xcsh gate vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* gate bias, 50 kohm is far above the 100 ohm of the tap at 2.44 GHz and lets the gate follow vb within 1 us
Xrbias vb gate vss sky130_fd_pr__res_high_po W=0.35 L=53

* follower, W/L of 200 keeps 10 uA in weak inversion with only 16 fF of gate
Xmfollow vdd gate vdet vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* output filter, 2 pF against the 4 kohm follower output holds the carrier ripple near 0.3 mV with an 8 ns time constant
Xcfilt vdet vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* estimated wire load
Cwire_rfout rfout vss 5f
* estimated wire load
Cwire_gate gate vss 2f
* estimated wire load
Cwire_vdet vdet vss 10f

.ends lna_det
