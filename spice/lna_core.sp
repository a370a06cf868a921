* lna_core: cascode pair, bias replica and trim dac

.include lna_cascode.sp
.include lna_bias.sp
.include lna_dac.sp

.subckt lna_core g1 g2 s d x vg vcas ibias trim0 trim1 trim2 trim3 test_en idet idetref lp sleep pbias vdd vss
xcascode d g1 g2 s x vss lna_cascode
xbias ibias pbias vg vcas idet idetref test_en lp sleep vdd vss lna_bias
xdac pbias trim0 trim1 trim2 trim3 vg vdd vss lna_dac
.ends lna_core
