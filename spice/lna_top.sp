* lna_top: 2.44 GHz low-noise amplifier, top level without its cells

.include lna_startup.sp

* lumped inductor, series loss for its q at 2.44 GHz
.subckt lna_inductor a b lval=1n q=10
l1 a m {lval}
r1 m b {6.2832*2.44e9*lval/q}
.ends lna_inductor

* gate resistance of m1, shared with the device bench
.subckt lna_gate_m1 a b
xr a b sky130_fd_pr__res_generic_po w=10 l=4.3624
.ends lna_gate_m1

.subckt lna vdd vss rfin rfout ibias trim0 trim1 trim2 trim3 test_en test_sel0 test_sel1 atest lp sleep

* input match: cin, lg and ls resonate the 1.2 pF gate of m1 near 2.44 GHz,
* and ls with the device's wT brings the real part of the loop near 50 ohm.
* cin is 12.8 pF, so that lg can be 2.5 nH: lg's loss is the match's largest
* noise, and the start-up switch keeps rb times cin out of the settling
xcin rfin n1 sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xlg n1 n2 lna_inductor lval=2.5n q=10
xls sl vss lna_inductor lval=0.3n q=10

* gate resistance of m1 and m2, counted in the layout notes (21.13 and
* 6.37 ohm), as drawn resistors so they follow the res corner and make noise
xrg n2 g1 lna_gate_m1
xrg2 vcas g2 sky130_fd_pr__res_generic_po w=10 l=1.3012

* gate bias feed, 10 kohm is well above the 50 ohm input
xrb vg n2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1

* cascode gate bypass, 5 pF
xcbyp vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* output: ld and cout centre the match on 2.44 ghz with the extracted core's
* drain capacitance, which the older 3.8 nh left tuned near 2.14 ghz
xld vdd dl lna_inductor lval=3.3n q=8
xcout dl rfout sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* drawn s and d paths of the core, as counted in the layout notes (s 0.260
* and d 0.373 ohm at 30 c), as first metal so they follow temperature and
* make noise
rwire_s s sl sky130_fd_pr__res_generic_m1 w=10 l=20.78
rwire_d dl d sky130_fd_pr__res_generic_m1 w=10 l=29.84

* x, the cascode's middle node, is a port of the core only so that the
* benches can read vds of m1 on the extracted core
xcore g1 g2 s d x vg vcas ibias trim0 trim1 trim2 trim3 test_en vdet vref lp sleep pbias vdd vss lna_core
xdet rfout vb vdet vdd vss lna_det
xdetref test_en pbias vb vref vdd vss lna_detref
xmux vdet vref vg vcas test_en test_sel0 test_sel1 atest vdd vss lna_mux
xstart vg n2 sleep vdd vss lna_startup

* estimated wire loads
cwrfin rfin vss 20f
cwrfout rfout vss 20f
cwn2 n2 vss 10f

.ends lna
