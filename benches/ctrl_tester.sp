* ctrl_tester: a tester loading frames into lna_ctrl after the supply ramp

* timing: reset held through the ramp, sclk at 20 MHz from 125 ns on, data
* changed on the falling edge, a frame of sixteen bits msb first and its load
* edge with sload high. The first frame carries code, lp and sleep, and sets
* sleep when the bench sets sleep_wake to 1. The second, sent only then,
* clears it again
.param bit_ns=50n first_edge=125n
.param load1={first_edge + 16*bit_ns}
.param load2={first_edge + 33*bit_ns}
.param word1={code + 128*lp + 256*min(sleep + sleep_wake, 1)}
.param word2={code + 128*lp}
.func bit(w, k) {floor(w/pow(2, k)) - 2*floor(w/pow(2, k + 1))}
.csparam load1_s={load1} load2_s={load2} sleep_wake={sleep_wake}

* one frame of sdata and sload; the frames' sources are in series, each at 0 V outside its own frame
.subckt ctrl_frame data data_next load load_next start=125n word=8 level=1.8
vbits data data_next pwl(0 0
+ {start - 25n} 0 {start - 23n} {level*bit(word, 15)}
+ {start + 25n} {level*bit(word, 15)} {start + 27n} {level*bit(word, 14)}
+ {start + 75n} {level*bit(word, 14)} {start + 77n} {level*bit(word, 13)}
+ {start + 125n} {level*bit(word, 13)} {start + 127n} {level*bit(word, 12)}
+ {start + 175n} {level*bit(word, 12)} {start + 177n} {level*bit(word, 11)}
+ {start + 225n} {level*bit(word, 11)} {start + 227n} {level*bit(word, 10)}
+ {start + 275n} {level*bit(word, 10)} {start + 277n} {level*bit(word, 9)}
+ {start + 325n} {level*bit(word, 9)} {start + 327n} {level*bit(word, 8)}
+ {start + 375n} {level*bit(word, 8)} {start + 377n} {level*bit(word, 7)}
+ {start + 425n} {level*bit(word, 7)} {start + 427n} {level*bit(word, 6)}
+ {start + 475n} {level*bit(word, 6)} {start + 477n} {level*bit(word, 5)}
+ {start + 525n} {level*bit(word, 5)} {start + 527n} {level*bit(word, 4)}
+ {start + 575n} {level*bit(word, 4)} {start + 577n} {level*bit(word, 3)}
+ {start + 625n} {level*bit(word, 3)} {start + 627n} {level*bit(word, 2)}
+ {start + 675n} {level*bit(word, 2)} {start + 677n} {level*bit(word, 1)}
+ {start + 725n} {level*bit(word, 1)} {start + 727n} {level*bit(word, 0)}
+ {start + 775n} {level*bit(word, 0)} {start + 777n} 0)
vload load load_next pwl(0 0 {start + 775n} 0 {start + 777n} {level} {start + 825n} {level} {start + 827n} 0)
.ends ctrl_frame

vrst_n rst_n_drive 0 pwl(0 0 105n 0 107n {vdd})
vsclk sclk_drive 0 pulse(0 {vdd} {first_edge - 1n} 2n 2n 23n {bit_ns})
xframe1 sdata_drive sdata_2 sload_drive sload_2 ctrl_frame start={first_edge} word={word1} level={vdd}
xframe2 sdata_2 0 sload_2 0 ctrl_frame start={first_edge + 17*bit_ns} word={word2} level={vdd*sleep_wake}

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
actrl [rst_n_d sclk_d sdata_d sload_d] [sleep_d lp_d sel1_d sel0_d en_d trim3_d trim2_d trim1_d trim0_d] ctrl_register
.model ctrl_register d_cosim simulation="ivlng" sim_args=["lna_ctrl.vvp"]
aword [sleep_d lp_d sel1_d sel0_d en_d trim3_d trim2_d trim1_d trim0_d]
+ [sleep_b lp_b sel1_b sel0_b en_b trim3_b trim2_b trim1_b trim0_b] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high=1.8 t_rise=200p t_fall=200p)

* the register's output buffers, on a supply of their own with the lna's ramp
* so that their outputs follow it while the lna's supply current stays its own
vio vio 0 pwl(0 0 100n {vdd})
.subckt ctrl_buffer a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 y m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctrl_buffer
xbtrim0 trim0_b trim0 vio 0 ctrl_buffer
xbtrim1 trim1_b trim1 vio 0 ctrl_buffer
xbtrim2 trim2_b trim2 vio 0 ctrl_buffer
xbtrim3 trim3_b trim3 vio 0 ctrl_buffer
xben en_b test_en vio 0 ctrl_buffer
xbsel0 sel0_b test_sel0 vio 0 ctrl_buffer
xbsel1 sel1_b test_sel1 vio 0 ctrl_buffer
xblp lp_b lp vio 0 ctrl_buffer
xbsleep sleep_b sleep vio 0 ctrl_buffer
