* ctrl_tester: a tester loading one frame into lna_ctrl after the supply ramp

* frame: reset held through the ramp, then eight bits at 20 MHz, msb first
* (spare, test_sel1, test_sel0 and test_en all low, then trim3 to trim0), data
* changed on the falling edge, and a ninth rising edge at 525 ns with sload high
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

vrst_n rst_n_drive 0 pwl(0 0 105n 0 107n {vdd})
vsclk sclk_drive 0 pwl(0 0
+ 124n 0 126n {vdd} 149n {vdd} 151n 0 174n 0 176n {vdd} 199n {vdd} 201n 0
+ 224n 0 226n {vdd} 249n {vdd} 251n 0 274n 0 276n {vdd} 299n {vdd} 301n 0
+ 324n 0 326n {vdd} 349n {vdd} 351n 0 374n 0 376n {vdd} 399n {vdd} 401n 0
+ 424n 0 426n {vdd} 449n {vdd} 451n 0 474n 0 476n {vdd} 499n {vdd} 501n 0
+ 524n 0 526n {vdd} 549n {vdd} 551n 0)
vsdata sdata_drive 0 pwl(0 0
+ 300n 0 302n {vdd*bit3} 350n {vdd*bit3} 352n {vdd*bit2}
+ 400n {vdd*bit2} 402n {vdd*bit1} 450n {vdd*bit1} 452n {vdd*bit0}
+ 500n {vdd*bit0} 502n 0)
vsload sload_drive 0 pwl(0 0 500n 0 502n {vdd} 550n {vdd} 552n 0)

* tester drivers of 50 ohm into the pads
rrst_n rst_n_drive rst_n 50
rsclk sclk_drive sclk 50
rsdata sdata_drive sdata 50
rsload sload_drive sload 50
crst_n rst_n 0 1p
csclk sclk 0 1p
csdata sdata 0 1p
csload sload 0 1p

* lna_ctrl in Icarus, compiled by the control section before the run
apads [rst_n sclk sdata sload] [rst_n_d sclk_d sdata_d sload_d] ctrl_in
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
actrl [rst_n_d sclk_d sdata_d sload_d] [spare_d sel1_d sel0_d en_d trim3_d trim2_d trim1_d trim0_d] ctrl_register
.model ctrl_register d_cosim simulation="ivlng" sim_args=["lna_ctrl.vvp"]
aword [sel1_d sel0_d en_d trim3_d trim2_d trim1_d trim0_d] [sel1_b sel0_b en_b trim3_b trim2_b trim1_b trim0_b] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high=1.8 t_rise=200p t_fall=200p)

* the register's output buffers on the lna's supply, so that its outputs follow the ramp
.subckt ctrl_buffer a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 y m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctrl_buffer
xbtrim0 trim0_b trim0 vdd 0 ctrl_buffer
xbtrim1 trim1_b trim1 vdd 0 ctrl_buffer
xbtrim2 trim2_b trim2 vdd 0 ctrl_buffer
xbtrim3 trim3_b trim3 vdd 0 ctrl_buffer
xben en_b test_en vdd 0 ctrl_buffer
xbsel0 sel0_b test_sel0 vdd 0 ctrl_buffer
xbsel1 sel1_b test_sel1 vdd 0 ctrl_buffer
