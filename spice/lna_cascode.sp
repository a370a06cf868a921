* lna_cascode: input device and cascode

.subckt lna_cascode d g1 g2 s vss

* input device, 72 fingers of 14 um at L 0.15. Taken on the f_k = 2.2 GHz
* contour of the device tables at vds 0.5 V and 7 mA (gm near 80 mS,
* cgg near 0.7 pF), where the finger width and count give Rg near 20 ohm
* from one-end gate contact; f_k falls with vds, so vcas sets vds, not vgs
xm1 x g1 s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1008 nf=72 ad=146.2 as=150.2 pd=1029 ps=1057

* cascode, same fingers as m1 so the pair shares diffusion; its gate is
* contacted at both ends, so Rg2 is a quarter of Rg
xm2 d g2 x vss sky130_fd_pr__nfet_01v8 l=0.15 w=1008 nf=72 ad=146.2 as=150.2 pd=1029 ps=1057

* estimated wire loads
cx x vss 15f
cd d vss 40f
cg1 g1 vss 10f
cg2 g2 vss 10f
cs s vss 10f

.ends lna_cascode
