# sculpted-lna

sculpted-lna is a 2.44 GHz low-noise amplifier IP on SKY130 for a short-range
radio receiver. It is an inductively degenerated cascode whose input device is
sized for stability by its bias and geometry: finger width, finger count,
length and drain bias of M1 put f_k, the frequency above which the bare
device's stability factor k exceeds 1, below 2.4 GHz, and the degeneration and
input match then hold the amplifier's k above 1 from 0.1 to 12 GHz with no
resistive stabilizer and no neutralizing inductor. A wide-swing replica bias
with a 4-bit trim dac, an envelope detector with its replica reference and an
analog test mux let a production tester trim the gain at 27 C with one CW
source and DC meters.

```
                                   vdd
                                    |
                                   Ld            Cout
                                    +---- d -----||----+---- rfout (50 ohm)
                         vcas --Rg2-- M2               |
                                    |          Cdet/Csh tap
 rfin --||-- Lg --+--Rg-- g1 ------ M1                 |
        Cin       |                 s            lna_det ---- vdet --+
                  Rb                |                                |
                  |                 Ls           lna_detref - vref --+-- lna_mux -- atest
                  vg               vss                               |
                  |                              vg, vcas -----------+
 ibias -------- lna_bias: replica M2r over M1r (1:18), vcas branch, detector sinks
 trim0..3 ----- lna_dac: base and binary-weighted units into the replica
 test_en, test_sel0..1 ---------------------------------> lna_mux, detector bias
```

## Results

Figures from `signoff run signoff/lna.toml`, run by `.ci/run` in a clean clone of
commit 7f8cbb4, on the schematic
(cells with estimated wire loads, no layout yet), worst over the four corners
tt, ss (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff (1.98 V, -40 C).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| S21 with the picked code | at least 10 dB | 13.71 dB | ss | met |
| S21 after trim less typical | within 1.5 dB | +0.68 dB | ff | met |
| worst S11, 2.40 to 2.48 GHz | at most -7 dB | -13.2 dB | ff | met |
| NF at 2.44 GHz | at most 4.5 dB | 5.10 dB | ss | missed, in `signoff/pending` |
| least k, 0.1 to 12 GHz, codes 0, 8, 15 | above 1 | 2.97 | ff, code 15 | met |
| greatest abs(delta), same | below 1 | 0.992 | ss, code 0 | met |
| f_k of the bare M1 | at most 2.4 GHz | 2.13 GHz | tt | met |
| test-pin gain less S21, -30 dBm | within 1 dB | +0.18 dB | ff at 27 C | met |
| the same over 10 mismatch samples | within 1 dB | -0.014 dB | tt at 27 C | met |
| supply power, code 8 | at most 15 mW | 13.85 mW | tt | met |
| gain of the whole circuit from power-up | at least 10 dB | 13.62 dB | ss | met |
| NF at tt (stretch) | at most 3 dB | 4.09 dB | tt | missed, gates nothing |

f_k of the bare M1 is held to 2.4 GHz at tt only. At ff (res low, -40 C) it
reads 2.48 GHz, printed by a stretch row, while the amplifier's least k there
is 2.97.

The project's own rows in the same run: S21 at code 8 before trim 13.71 dB at
least (ss), vds of M1 at codes 0 and 15 0.436 V at least (ss), vdd less vg 0.81
V at least (ss_cold), vdd less vcas 0.335 V at least (ss_cold), and the largest
trim step 0.46 dB (ss). The model, IIP3, the register and its flow are not
built yet.

![S21, S11, k and abs(delta) at tt, code 8](doc/sparams_tt.png)

The plot is made by `python3 doc/plot_sparams.py` from the Touchstone file of
the tt, code 8 sparams run of the same `signoff run`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |
| rfin | in | 50 ohm RF input, AC coupled inside |
| rfout | out | 50 ohm RF output, AC coupled inside |
| ibias | in | 20 uA at 27 C sunk by the SoC's bias generator, rising as (T/300 K)^0.76 |
| trim0..trim3 | in | trim code, 1.8 V CMOS, trim3 is the MSB, code 8 nominal |
| test_en | in | high: detector and reference biased, mux enabled |
| test_sel0, test_sel1 | in | mux input: 0 vdet, 1 vref, 2 vg, 3 vcas |
| atest | out | analog test pin, high impedance when test_en is low |

## Blocks

| File | Contents |
|---|---|
| spice/lna_cascode.sp | M1 (72 fingers of 14.5/0.15 um) and the low-vt cascode M2 |
| spice/lna_bias.sp | ibias mirror, wide-swing replica, vcas branch, detector sinks |
| spice/lna_dac.sp | 4-bit dac of pmos units with its switch inverters |
| spice/lna_core.sp | the three above, the future drawn core |
| spice/lna_det.sp | two-MIM tap of rfout, weak-inversion follower, 2 pF filter |
| spice/lna_detref.sp | identical follower with no RF, and the switched vb generator |
| spice/lna_mux.sp | four transmission gates with their decoder and enable |
| spice/lna_top.sp | inductors (series R for Q 10, 10, 8), Rg, Rg2, Cin, Cout, Rb, vcas bypass |
| spice/lna.sp | the cells and the top level, included by the benches |

M1's gate resistance is the poly of 72 fingers of 14.5 um contacted at one
end, 48.2 ohm/sq times 14.5/(3 x 0.15) over 72, or 21.6 ohm. It is placed as a
res_generic_po of 0.45 squares so that it follows the res corner and makes
noise. M2's gate is contacted at both ends, a quarter of that.

The replica copies M1 and M2 at 1:18 and is fed by the dac at vg. M1r's gate is
tied to M2r's drain, so vds of M1r is vcas less vgs of M2r, exactly as for M1.
vcas comes from 8 fingers of M2 at an eighth of M2's current density over a
low-vt diode, which holds vds of M1 between 0.43 and 0.56 V at every corner and
code, well past the knee of the short device, and leaves the dac and the vcas
source their headroom at 1.62 V. The dac sources 70 units of ibias/6 at code
0 and 6 units an LSB, so code 8 gives 118 units (393 uA into the replica and
7.1 mA in M1).

## Trim procedure

At 27 C and 1.8 V, with test_en high and test_sel at 0, the tester reads atest
for each code with the tone off and then with -30 dBm at 2.44 GHz. The shift is
converted to the gain at rfout by the detector law shift = U_T ln I0(c A / U_T)
with one detector constant c = 0.5575 for every process, and the code nearest
G_typ = 13.815 dB is taken (of two codes equally near, the lower). Both
constants are in `lna/procedure.py` with the runs that made them. The code is
then held over supply and temperature.

## Use

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45, the sky130A PDK under `$PDK_ROOT` and Python 3.11. Only a last
line of SIGNOFF PASS from `signoff run` is signed off.

    make sparams        # S21, S11, k, |delta| and NF of the whole LNA at the typical corner
    make test           # pytest, then signoff run on each configuration

Both install the Python package and its pinned dependencies first. `make
sparams CORNER=ss` and `make trim CORNER=ff` run one bench at another corner,
and `make tables` writes the device tables in `tables/`.

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI
prints. The Python model, the register lna_ctrl with its flow, the layout of
lna_core and their planted faults are not built yet.
