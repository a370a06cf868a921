* lna_cascode: input device and cascode

.subckt lna_cascode d g1 g2 s vss

* input device, 72 fingers of 14.5 um at L 0.15 (shortest L for the highest
* fT). The device tables put the 2.2 GHz f_k contour at 14.2 to 14.3 um
* fingers for vds 0.5 V and gm/ID 12.5 to 15, and f_k does not depend on the
* finger count, so 14.5 um sits just inside it. vds is held near 0.5 V
* because the vcas branch can keep it there at every corner. 72 fingers give
* Cg near 1.3 pF and gm near 100 mS at 7 mA (gm/ID 14), and Rg of 21.6 ohm
* with one-end contact. 54 fingers at the same current read the same NF at ss
* (4.92 against 4.93 dB in scratch .noise runs), so the count was left at 72
xm1 x g1 s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1044 nf=72 ad=151.4 as=155.6 pd=1065 ps=1094

* cascode, same fingers as m1 so the pair shares diffusion. Its gate is
* contacted at both ends, so Rg2 is a quarter of Rg. Low vt, because its vgs
* and vds of m1 must fit under vcas with the vcas source's headroom at 1.62 V
xm2 d g2 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1044 nf=72 ad=151.4 as=155.6 pd=1065 ps=1094

* estimated wire loads
cx x vss 15f
cd d vss 40f
cg1 g1 vss 10f
cg2 g2 vss 10f
cs s vss 10f

.ends lna_cascode
