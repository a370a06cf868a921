* ibias: the SoC's bias current into the ibias pin

* 20 uA at 27 C rising as (T/300 K)^alpha; alpha 0.76 from make tables holds
* gm of m1 over temperature at its operating point
.subckt ibias_source ibias alpha=0.76
bibias ibias 0 i={20u*pow((temper+273.15)/300, alpha)}
.ends ibias_source
