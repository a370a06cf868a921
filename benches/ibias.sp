* ibias: the SoC's bias current into the ibias pin

* 20 uA at 27 C rising as (T/300 K)^alpha; alpha 0.76 from make tables holds
* gm of m1 over temperature at its operating point. The pin is the drain of
* a kit nmos mirror fed by that current, as the SoC's bias generator would
* sink it, so the pin has real compliance when the sleep switch cuts it off
.subckt ibias_source ibias alpha=0.76
bibias 0 nref i={20u*pow((temper+273.15)/300, alpha)}
* 32/4 um a side: vdsat near 0.1 V leaves the pin saturated down to 0.2 V,
* and 128 um2 a device keeps the mirror's mismatch near 1 percent
xmref nref nref 0 0 sky130_fd_pr__nfet_01v8 l=4 w=32 nf=2 ad=4.64 as=9.28 pd=34.32 ps=68.64
xmout ibias nref 0 0 sky130_fd_pr__nfet_01v8 l=4 w=32 nf=2 ad=4.64 as=9.28 pd=34.32 ps=68.64
.ends ibias_source

* the documented current itself, sunk at the pin, for the trim procedure,
* which never opens the sleep switch
.subckt ibias_documented ibias alpha=0.76
bibias ibias 0 i={20u*pow((temper+273.15)/300, alpha)}
.ends ibias_documented
