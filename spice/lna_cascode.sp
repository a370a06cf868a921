* lna_cascode: input device and cascode
* typed out by spice/lna_cascode.py, edit that script and run it again

* input device, 72 fingers of 12.75/0.15 um with two poly contacts at one end
* of each finger. 12.75 um puts f_k of the bare device near 2.38 GHz at tt with
* the contacts counted in Rg, and the count sets Cg near 1.2 pF for the match.
* Written one instance per finger because the kit gives every instance its
* own 50 ohm body network, and the extraction writes one device per stripe
.subckt lna_input d g s vss
xm1_0 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_1 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_2 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_3 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_4 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_5 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_6 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_7 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_8 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_9 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_10 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_11 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_12 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_13 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_14 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_15 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_16 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_17 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_18 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_19 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_20 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_21 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_22 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_23 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_24 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_25 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_26 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_27 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_28 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_29 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_30 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_31 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_32 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_33 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_34 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_35 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_36 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_37 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_38 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_39 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_40 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_41 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_42 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_43 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_44 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_45 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_46 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_47 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_48 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_49 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_50 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_51 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_52 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_53 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_54 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_55 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_56 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_57 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_58 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_59 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_60 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_61 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_62 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_63 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_64 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_65 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_66 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_67 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_68 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_69 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_70 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
xm1_71 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.75 nf=1 ad=2.6456 pd=13.165 as=1.8487 ps=13.04
.ends lna_input

.subckt lna_cascode d g1 g2 s x vss
xm1 x g1 s vss lna_input

* cascode, one finger stacked on each finger of m1 in the same diffusion, so
* that x is a bare strip between the two gates, gate contacted at both ends.
* Low vt, because its vgs and vds of m1 must fit under vcas with the vcas
* source's headroom at 1.62 V
xm2_0 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_1 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_2 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_3 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_4 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_5 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_6 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_7 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_8 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_9 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_10 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_11 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_12 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_13 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_14 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_15 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_16 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_17 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_18 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_19 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_20 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_21 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_22 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_23 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_24 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_25 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_26 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_27 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_28 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_29 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_30 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_31 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_32 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_33 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_34 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_35 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_36 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_37 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_38 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_39 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_40 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_41 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_42 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_43 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_44 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_45 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_46 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_47 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_48 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_49 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_50 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_51 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_52 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_53 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_54 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_55 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_56 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_57 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_58 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_59 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_60 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_61 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_62 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_63 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_64 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_65 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_66 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_67 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_68 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_69 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_70 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
xm2_71 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12.75 nf=1 ad=1.8487 pd=13.04 as=2.6456 ps=13.165
.ends lna_cascode
