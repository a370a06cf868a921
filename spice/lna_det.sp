* rf level detector

.subckt lna_det rfout vb vdet vdd vss

* tap series leg, five 100 fF units over one shunt unit set the tap ratio near 0.8 from matched units
Xcdet1 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet2 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet3 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet4 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Xcdet5 gate rfout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* tap shunt leg, one unit, about twice the follower gate, so a mim corner of 10 % moves the ratio under 0.7 %
Xcsh gate vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* gate bias, about 6 kohm, still far above the 100 ohm of the tap at 2.44 GHz. With the stiff vb it lets
* the kick that the tone's onset gives the gate decay with about 20 ns, well before the procedure's read
Xrbias vb gate vss sky130_fd_pr__res_high_po W=0.35 L=5.3

* follower, W/L of 600 keeps 30 uA in weak inversion. 30 uA charges the filter and atest's 5 pF fast
* enough that the read settles within 0.001 dB 150 ns after the tone starts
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
