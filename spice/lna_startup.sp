* start-up of the gate bias: shorts rb while the supply comes up or sleep falls

.subckt lna_startup vg n2 sleep vdd vss

* sleep inverter, minimum size: it feeds only rpor, about 9 uA
xmsp sleep_b sleep vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn sleep_b sleep vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-on timer: p charges through rpor, and the switch stays closed for
* about 0.7*rpor*cpor after the supply ramp or the fall of sleep (160 to
* 300 ns after sleep falls), longer than vg takes to settle. rpor hangs from
* the inverse of sleep, so in sleep both its ends sit at vss and it draws nothing
xrpor sleep_b p vss sky130_fd_pr__res_high_po w=0.35 l=200
xcpor p vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* holds p at vss in sleep, which rearms the timer. 1 um brings cpor under
* 0.1 V within 13 ns
xmrst p sleep vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverter, long channels to keep the crossover current of the slow input small
xmpn fast p vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpp fast p vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch across rb: low vt, as its source sits near 0.8 V with the body at vss
* and the gate at vdd (vgs - vt about 0.15 V at ss, -40 C, 1.62 V); 8 um keeps
* the gate of m1 within about 5 ns of vg and adds about 10 fF to it. closed in
* sleep, so the gate of m1 follows vg to vss
xmsw vg fast n2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends lna_startup
