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
source and DC meters. A low-power mode halves every bias current, and a sleep
mode turns every current off between packets. The serial register lna_ctrl
holds the code, the test mode and the two modes.

```
                                   vdd
                                    |
                                   Ld            Cout
                                    +---- d -----||----+---- rfout (50 ohm)
                         vcas --Rg2-- M2               |
                                    |          Cdet/Csh tap
 rfin --||-- Lg --+--Rg-- g1 ------ M1                 |
        Cin       |                 s            lna_det ---- vdet --+
                  Rb || start-up    |                                |
                  |     switch      Ls           lna_detref - vref --+-- lna_mux -- atest
                  vg               vss                               |
                  |                              vg, vcas -----------+
 ibias -[sleep]- lna_bias: mirror with low-power units, replica M2r over M1r (1:36),
                 vcas branch, detector sinks, sleep pull-downs
 trim0..3 ----- lna_dac: base and binary-weighted units into the replica
 test_en, test_sel0..1 ---------------------------------> lna_mux, detector bias
 lp, sleep -------------> lna_bias, start-up timer
 sclk, sdata, sload, rst_n --> lna_ctrl --> trim0..3, test_en, test_sel0..1, lp, sleep
```

lna_core, the drawn core, holds the cascode pair, the replica bias and the
trim dac. The inductors, Cin, Cout, Rg, Rg2, Rb and the vcas bypass are lumped
parts of the top level, and the detector, its reference, the mux and the
start-up switch are schematics.

## Results

Figures from `signoff run signoff/lna.toml` and `signoff run
signoff/lna_core.toml`, run by `.ci/run` with an empty HOME in a clean clone of
commit c5c8f2d (`make test` took 62 min 7 s of wall time on 8 cores, of which
signoff's spec group of lna took 59 min), worst over the four corners tt, ss
(1.62 V, 85 C, res and cap high), ss_cold (1.62 V, -40 C) and ff (1.98 V,
-40 C). Both runs end in
SIGNOFF PASS, and `signoff/pending` is empty. The datasheet
(`doc/datasheet.rst`) gives least, typical and greatest of every row from the
same run.

Every bench of `signoff/lna.toml` simulates lna_core as extracted from its
layout (wiring capacitance), with the resistance of the s and d wiring that
the layout notes count as two resistors of the top level, and with the
detector, its reference, the mux, the start-up switch and the lumped parts of
the top level as schematics. signoff's table calls these figures "on the
schematic", because part of the circuit is. f_k is of M1 as the schematic
writes it, the same definition as the cascode's, biased at the operating
point of the whole amplifier with the extracted core. The model rows come from
the Python model, fed by block runs at the same corner, and the register's
rows from Icarus and the OpenROAD flow.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| S21 with the picked code | at least 10 dB | 14.05 dB | ss | met |
| S21 after trim less typical | within 1.5 dB | +0.74 dB | ff | met |
| worst S11, 2.40 to 2.48 GHz | at most -7 dB | -13.7 dB | ff | met |
| NF at 2.44 GHz with the picked code | at most 4.5 dB | 4.48 dB | ss (code 7) | met |
| least k, 0.1 to 12 GHz, codes 0, 8, 15 | above 1 | 2.44 | ff, code 15 | met |
| greatest abs(delta), same | below 1 | 0.985 | ss, code 0 | met |
| f_k of the bare M1 | at most 2.4 GHz | 2.38 GHz | tt | met |
| test-pin gain less S21, -30 dBm | within 1 dB | -0.052 dB | ff at 27 C | met |
| the same over 10 mismatch samples | within 1 dB | +0.015 dB | tt at 27 C | met |
| supply power, code 8 | at most 15 mW | 14.88 mW | tt | met |
| gain of the whole circuit from power-up, code 8 loaded by lna_ctrl, tt | at least 10 dB | 14.21 dB | tt | met |
| the same at every corner | at least 10 dB | 14.12 dB | ss | met |
| model S21 less transistors | within 0.5 dB | -0.0012 dB | ss_cold | met |
| register bench failures | 0 | 0 | RTL and Yosys netlist | met |
| outputs unknown after reset | 0 | 0 | RTL and Yosys netlist | met |
| violations after detailed routing | 0 | 0 | flow | met |
| setup slack, slow and fast, 5 % derate | at least 0 ns | 27.83 ns | slow | met |
| hold slack, slow and fast, 5 % derate | at least 0 ns | 0.098 ns | fast | met |
| S21 at code 8, lna_core's own configuration | at least 10 dB | 14.18 dB | ss | met |
| NF at tt (stretch) | at most 3 dB | 3.48 dB | tt | missed, gates nothing |
| IIP3 of the model (stretch) | at least -10 dBm | +2.8 dBm | ss_cold | met |

lna_core's own configuration passes DRC (KLayout and Magic's full rules), LVS
and extraction. All four planted faults are caught: the vcas bypass drawn 5 by
5 um fails S21 at code 8, the replica drawn one finger short fails LVS, the
dac's bits 2 and 3 drawn with each other's unit counts fail the model's trim
step, and a shift register that also shifts on the load edge fails the
register bench.

The project's own rows in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| S21 at code 8 before trim | at least 12.5 dB | 14.18 dB | ss | met |
| NF at code 8 before trim | at most 4.5 dB | 4.45 dB | ss | met |
| NF with M1 as one instance (stretch) | at most 4.5 dB | 4.60 dB | ss | missed, a pessimistic bound |
| worst S22, 2.40 to 2.48 GHz, codes 0, 8, 15 | at most -10 dB | -11.6 dB | ff, code 15 | met |
| largest trim step read by the procedure | at most 0.5 dB | 0.29 dB | ss | met |
| read gain less S21 at the picked code, 27 C, 1.8 V | within 0.5 dB | -0.061 dB | ff | met |
| NF at ss with the code that the settled reads pick, ibias at 20 uA | at most 4.5 dB | 4.48 dB | ss (code 7) | met |
| test-pin gain less S21 with vdd stepped 2 mV between the reads | within 1 dB | +0.079 dB | tt at 27 C | met |
| vds of M1 at codes 0 and 15 | at least 0.35 V | 0.409 V | ss, code 15 | met |
| the same at ff, 85 C, 1.62 V | at least 0.35 V | 0.386 V | code 15 | met |
| vdd less vg, vdd less vcas | at least 0.3 V | 0.791 V, 0.345 V | ss_cold | met |
| settling after a supply ramp from 0 V, timer discharged | at most 680 ns | 413 ns | ff | met |
| code, test and mode pins after lna_ctrl's frame of code 8 | code 8, the rest low | 8, none high | every corner | met |
| gain change after a frame of code 15 | at least 0.5 dB | +0.67 dB | ff | met |
| code after a frame of code 15 | code 15 | 15 | every corner | met |
| settling after the load edge of that frame | at most 500 ns | 444 ns | ss | met |
| supply current in sleep, through lna_ctrl | at most 1 uA | 0.063 uA | tt | met |
| gain after wake less gain before sleep, through lna_ctrl | within 0.5 dB | -0.002 dB | tt | met |
| supply current in sleep | at most 1 uA | 0.067 uA | tt | met |
| the same at ff, 85 C, 1.98 V, test_en low and high | at most 10 uA | 0.990 uA | test_en high | met |
| wake time, current within 2 % and gain within 0.5 dB | at most 1 us | 685 ns | ff | met |
| S21 in low power with the picked code | at least 10 dB | 10.96 dB | ss | met |
| worst S11 in low power, 2.40 to 2.48 GHz | at most -10 dB | -12.3 dB | ff | met |
| NF in low power with the picked code | at most 6 dB | 5.43 dB | ss | met |
| least k and greatest abs(delta) in low power, codes 0, 8, 15 | above 1, below 1 | 3.34, 0.986 | ff, ss | met |
| supply power in low power, code 8 | at most 8 mW | 7.91 mW | tt | met |
| vds of M1 in low power at codes 0 and 15 | at least 0.35 V | 0.375 V | ss, code 15 | met |
| the same at ff, 85 C, 1.62 V | at least 0.35 V | 0.358 V | code 15 | met |
| model NF less .noise | within 0.05 dB | +0.011 dB | ss | met |
| largest step of the model's S21 | at most 0.5 dB | 0.31 dB | ss_cold | met |
| model S21 less transistors at codes 3 and 12 | within 0.5 dB | -0.0019 dB | tt | met |
| model S21 less transistors in low power, code 8 | within 0.5 dB | -0.0012 dB | tt | met |
| largest step of the model's S21 in low power | at most 0.5 dB | 0.41 dB | ss_cold | met |
| S21 at code 8, 10 mismatch samples | at least 10 dB | 13.87 dB | tt | met |
| mean less and plus 3 sigma of the same | 13.39 to 15.84 dB | 13.77 to 14.56 dB | tt | met |
| smallest and largest dac step, 10 samples | 0.5 to 1.5 LSB | 0.93, 1.16 LSB | tt | met |
| k and abs(delta) with test_en high, code 8 | above 1, below 1 | 2.68, 0.986 | ff, ss | met |
| change of S21 with test_en high | within 0.2 dB | +0.007 dB | ss_cold | met |
| f_k at every corner (stretch) | at most 2.4 GHz | 2.75 GHz | ff | missed, gates nothing |
| f_k at the low-power operating point (stretch) | at most 2.4 GHz | 2.36 GHz | tt | met |
| supply power in low power at every corner (stretch) | at most 8 mW | 7.94 mW | ff | met |
| supply power at tt, 10 mismatch samples (stretch) | at most 15 mW | 15.01 mW | tt | missed, 1 of 10 samples above |

The trim procedure picks code 8 at tt, code 7 at ss and ss_cold and code 12
at ff. f_k of the bare M1 is held to 2.4 GHz at tt, where the specification
states it. At ff (res low, -40 C) it reads 2.75 GHz, while the amplifier's
least k there is above 2. Supply power at tt is 14.88 mW on the nominal die
and 13.58 to 15.01 mW over 10 mismatch samples (sigma 0.41 mW), which
includes the mismatch of the bench's ibias mirror. The specification bounds
the typical die, and the NF rows cannot give up the current (datasheet,
section Electrical characteristics). The model's IIP3 keeps only the core's
own third-order term (the notes Model, section Third-order intercept).

![S21, S11, k and abs(delta) at tt, code 8](doc/sparams_tt.png)

The plot is made by `python3 doc/plot_sparams.py` from the Touchstone file of
the tt, code 8 sparams run of the same CI run.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |
| rfin | in | 50 ohm RF input, AC coupled inside |
| rfout | out | 50 ohm RF output, AC coupled inside |
| ibias | in | 20 uA at 27 C sunk by the SoC's bias generator, rising as (T/300 K)^0.76; cut off from the mirror in sleep |
| trim0..trim3 | in | trim code, 1.8 V CMOS, trim3 is the MSB, code 8 nominal |
| test_en | in | high: detector and reference biased, mux enabled |
| test_sel0, test_sel1 | in | mux input: 0 vdet, 1 vref, 2 vg, 3 vcas |
| atest | out | analog test pin, high impedance when test_en is low |
| lp | in | high: low power, every mirrored current halved |
| sleep | in | high: every current off, vg and vcas at vss |

The trim, test and mode pins are driven by lna_ctrl, a 3-wire serial register
(rst_n, sclk, sdata, sload). A frame is sixteen rising sclk edges with sload
low, MSB first, then one with sload high that loads the register. The
outputs change only at that load edge.

| Bits | Field | Reset |
|---|---|---|
| 15:9 | spare, driven out as written | 0 |
| 8 | sleep | 0 |
| 7 | lp | 0 |
| 6:5 | test_sel | 0 |
| 4 | test_en, forced low while sleep is set | 0 |
| 3:0 | trim | 8 |

The reset word 0x0008 gives code 8, the test mode off, high sensitivity and
awake. The notes Control register and Place and route of lna_ctrl give the
protocol, the testbench and the flow.

## Modes

| Mode | lp, sleep | What changes |
|---|---|---|
| high sensitivity | 0, 0 | every row of the specification |
| low power | 1, 0 | six more pmos units in the ibias mirror's diode halve the dac, vcas and detector currents, so the code keeps its meaning |
| sleep | x, 1 | the ibias pin is cut off from the mirror, the mirror's gate is pulled to vdd, vg and vcas are pulled to vss, and the start-up timer is rearmed |

The code picked in high sensitivity is kept in low power. When sleep falls,
the ibias current pulls the mirror's gate down from vdd in 150 to 200 ns, and
the rearmed start-up timer shorts Rb for about 200 ns so that the gate of M1
follows vg.

| Parameter | Mode | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| supply current, code 8 | high sensitivity | 8.27 mA | 8.98 mA | 6.49 mA | 7.51 mA |
| | low power | 4.39 mA | 4.76 mA | 3.46 mA | 4.01 mA |
| S21, picked code | high sensitivity | 14.25 dB | 14.05 dB | 14.24 dB | 14.97 dB |
| | low power | 11.30 dB | 10.96 dB | 10.98 dB | 12.67 dB |
| worst S11, 2.40 to 2.48 GHz | high sensitivity | -14.8 dB | -16.3 dB | -15.5 dB | -13.7 dB |
| | low power | -13.2 dB | -14.9 dB | -13.8 dB | -12.3 dB |
| NF, picked code | high sensitivity | 3.48 dB | 4.48 dB | 3.04 dB | 2.26 dB |
| | low power | 4.25 dB | 5.43 dB | 3.77 dB | 2.71 dB |
| least k, codes 0, 8, 15 | high sensitivity | 2.78 | 2.97 | 2.64 | 2.44 |
| | low power | 4.28 | 4.97 | 4.28 | 3.34 |
| supply current | sleep | 0.067 uA | 0.102 uA | 0.050 uA | 0.046 uA |
| wake time | sleep | 211 ns | 166 ns | 295 ns | 685 ns |

The table is from the same CI run. At ff, 85 C and 1.98 V the sleep current
is 0.81 uA with test_en low and 0.99 uA with it high. The sleep current at
ss, ss_cold and ff and the wake time come from the sleep bench's wake runs,
whose only judged figure there is the wake time. The datasheet's section
Modes gives the same table and the curves of both modes.

## Blocks

| File | Contents |
|---|---|
| spice/lna_cascode.sp | M1 and the low-vt cascode M2, 72 fingers of 12.75/0.15 um each, one instance per finger; typed out by spice/lna_cascode.py |
| spice/lna_bias.sp | ibias mirror with its sleep switch and low-power units, wide-swing replica at 1:36, vcas branch, detector sinks, sleep pull-downs |
| spice/lna_dac.sp | 4-bit dac of pmos units with its switch inverters |
| spice/lna_core.sp | the three above, the drawn core |
| spice/lna_det.sp | two-MIM tap of rfout, weak-inversion follower, 2 pF filter |
| spice/lna_detref.sp | identical follower with no RF, and the switched vb generator fed from the ibias mirror's gate |
| spice/lna_mux.sp | four transmission gates with their decoder and enable |
| spice/lna_startup.sp | power-on timer, rearmed by sleep, and a low-vt switch that shorts Rb while the supply comes up or sleep falls |
| spice/lna_top.sp | inductors (series R for Q 10, 10, 8), Rg, Rg2, Cin, Cout, Rb, vcas bypass, the counted s and d wiring |
| spice/lna.sp | the cells and the top level, included by the benches |
| layout/lna_core.py | the layout of lna_core, drawn with gdstk |
| rtl/lna_ctrl.sv | the serial register lna_ctrl, SystemVerilog |
| flow/config.mk, flow/lna_ctrl.sdc | lna_ctrl's setup and constraints for the stock OpenROAD flow on sky130hd |

M1's gate resistance is the poly of 72 fingers of 12.75 um contacted at one
end, 48.2 ohm/sq times 12.75/(3 x 0.15) over 72, or 18.97 ohm, plus the drawn
gate path of two poly contacts a finger, the head poly, li, vias and the g1
bus (2.16 ohm), 21.13 ohm in all. It is a res_generic_po, so it follows the
res corner and makes noise. M2's gate is contacted at both ends, 6.37 ohm with
its paths. The s and d wiring of the core (0.260 and 0.373 ohm, counted in
the notes Layout) are first-metal resistors of the kit in the top level.

The replica copies M1 and M2 at 1:36 and is fed by the dac at vg. M1r's gate
is tied to M2r's drain, so vds of M1r is vcas less vgs of M2r, exactly as for
M1. vcas comes from 8 fingers of M2 near a ninth of M2's current density over
a low-vt diode, which holds vds of M1 between 0.40 and 0.54 V at the corners
and codes (0.38 V at ff, 85 C and 1.62 V), and leaves the dac and the vcas
source their headroom at 1.62 V. The dac sources 45 units of ibias/6 at code
0 and 3 units an LSB, so code 8 gives 69 units (230 uA into the replica and
about 7.9 mA in M1).

Cin is 12.8 pF, so that Lg can be 2.5 nH, whose series loss is the largest
noise of the match. The gate of M1 is biased from vg through Rb (10 kohm), and
Rb times Cin is about 130 ns, so the start-up switch shorts Rb for about
200 ns after the supply is up. This holds for a supply that rises from 0 V
with the timer's capacitor discharged. A supply that rises much more slowly
than 100 ns leaves the switch open, and the gate then settles through Rb
alone in about 0.7 us. So does a supply that falls to 0 V and returns within
tens of microseconds: the timer's capacitor can discharge only through rpor
into sleep_b, which the sleep inverter's pmos clamps to its well, so it keeps
its charge and the switch stays open. The 680 ns of the start-up row
are then missed at tt and ss_cold.

## Layout

`make layout` draws lna_core into `build/layout/lna_core.gds`, and `make
extract` runs `signoff extract signoff/lna_core.toml`, which checks the layout
against `spice/lna_core.sp` and writes the extracted netlist. Every bench of
`signoff/lna.toml` simulates that netlist in place of lna_core's schematic.
The cell is 119 by 120 um: the cascode in twelve groups of stacked pairs with
tap strips between them and the replica between the sixth and seventh groups,
a row of bias, switch, sleep and inverter devices, and the pmos units of the
mirror's diode, its low-power units and the dac in a common-centroid array at
the top. The notes Layout give the placement, the gate paths and the
extraction's limits.

![lna_core](doc/lna_core_layout.png)

The picture is drawn by `python3 doc/plot_layout.py build/layout/lna_core.gds
doc/lna_core_layout.png` after `make layout`.

The extraction carries wiring capacitance and no resistance. The drawn gate
paths are counted in Rg and Rg2 by hand, and the s and d paths in two
resistors of the top level. Runs with Magic's resistance extraction on an
earlier drawing put the resistance of the substrate and of the s, d and x
wiring at up to 0.46 dB of NF at ss, and on the present drawing the s and d
paths read 0.588 and 0.788 ohm against the hand count's 0.260 and 0.373 ohm,
for NF at ss 0.11 dB higher. Both are upper bounds, since that extraction
joins every terminal to its wire at one point (Layout, section Resistance
cross-check).

## Trim procedure

At 27 C and 1.8 V, with test_en high and test_sel at 0, the tester reads atest
for each code with the tone off and then with -30 dBm at 2.44 GHz. atest is
read once it has settled, from 125 ns after the tone starts: there it lies
within 0.001 dB of its level 500 ns after the tone, and a later read gives the
same gain. The shift is converted to the gain at rfout by the detector law
shift = U_T ln I0(c A / U_T) with one detector constant c = 0.4933 for every
process, and the code nearest G_typ = 14.230 dB is taken (of two codes equally
near, the lower). Both constants are in `lna/procedure.py` with the runs that
made them: c from the detect bench at tt with `--samples 0` and G_typ as the
procedure's own reading at code 8 from the trim bench at tt, both read 125 to
150 ns after the tone starts on the extracted core with the counted wiring,
and in the trim bench with ibias at its documented 20 uA. The code is then
held over supply and temperature.

The read's own noise, from `.noise` at atest with the tone off over 0.1 Hz to
1 kHz, is 0.046 dB at one sigma for a tone-on less tone-off pair. Over 90 % of
it at 1 Hz is the flicker noise of the pmos units of the ibias mirror's diode
and of the vb source, which vb carries as a current times its resistor. A
noisy read can therefore move a pick by one code, and the trim bench prints NF
at the code below the picked one beside NF at the picked code. In the CI run
of the Results the ss die's read at code 7 lies 0.015 dB above G_typ and
0.074 dB inside the midpoint to code 6. NF at ss is 4.48 dB with code 7 and
4.53 dB with code 6, so a read about 0.07 dB high (1.6 sigma) moves the ss die
to a code where NF misses 4.5 dB; with the read's noise drawn independently
for every code, a calculation puts 1.4 % of nominal ss dies there.

The trim bench checks the reading against sp. At the picked code, the read
gain less S21 from an sp run on the same process at 27 C and 1.8 V must lie
within 0.5 dB at every corner (own row trim_read_error). In the CI run of the
Results it lies between -0.061 dB (ff) and +0.009 dB (ss).

## Use

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 (with its d_cosim bridge to Icarus), Magic, netgen, KLayout,
Icarus Verilog, Yosys, the OpenROAD flow scripts under `$FLOW_HOME`, the
sky130A PDK under `$PDK_ROOT` and Python 3.11. Only a last line of SIGNOFF
PASS from `signoff run` is signed off.

Every target runs from the project's root. The Makefile exports PYTHONPATH
as the checkout, so the benches import this checkout's `lna` package whatever
an editable install elsewhere points at. Before anything runs, a target that
needs the PDK checks that `$PDK_ROOT/sky130A` exists, and a target that runs
one corner checks that CORNER (tt unless given) is one of tt, ss, ss_cold and
ff. Either check stops make with one line that names the wrong setting.

| Command | Function | Time at tt |
|---|---|---|
| `make setup` | installs the package and its pinned dependencies (`pip install -e`) | 21 s |
| `make layout` | draws lna_core into `build/layout/lna_core.gds` | 0.5 s |
| `make drc` | KLayout and Magic DRC of lna_core, one line of verdict | 9 s |
| `make extract` | extracts lna_core for the benches and prints the LVS verdict | 6 s |
| `make sparams` | S21, S11, S22, k and abs(delta) at codes 0, 8 and 15 and over 10 mismatch samples, then NF | 31 s |
| `make detect` | test-pin gain against S21 at 27 C, nominal and 10 mismatch samples | 11 min 24 s |
| `make trim` | the trim procedure, then S21, S11 and NF at the picked code | 9 min 1 s |
| `make model` | the Python model of errors and noise against the transistors | 38 s |
| `make sleep` | supply current in sleep and the wake time, with the hot runs of sleep_current_hot | not timed |
| `make ctrl` | lna_ctrl's testbench and reset test in Icarus, RTL and Yosys netlist | 1.5 s |
| `make flow` | lna_ctrl placed and routed on sky130hd, timed at the slow and fast corners | 55 s |
| `make test` | pytest, then `signoff run` on each configuration | see Results |
| `make datasheet` | tables and plots of `doc/datasheet.rst` from the last signoff run | not timed |
| `make tables` | the device tables in `tables/` | not timed |

Each time was measured once, one target after another, with `time taskset
-c 0,1 make TARGET CORNER=tt` in a checkout of the change that added these
targets, before the core's last sizing, with the layout drawn and extracted,
on two cores of the 8-core machine while other simulations shared it. `make setup` was measured with
`PYTHON=venv/bin/python3` for a fresh virtual environment, so its time
includes the download of every dependency. The benches that simulate draw the
layout and install the package first if needed, and signoff extracts the core
for them. `make sparams CORNER=ss` or `make trim CORNER=ff` runs one bench at
another corner, and `make ctrl` and `make flow` always run at tt.

`make drc` and `make extract` run signoff's checks of lna_core into
`build/check`, so that the last sign-off run in `build/signoff` stays for the
datasheet. Each prints one line a check, for example `lvs on lna_core: pass
(188 devices and 20 ports match)`, and fails unless the check passed. `make
trim` prints a line for each code (code, shift in mV, read gain in dB) with the
picked code marked, then the picked code's read gain against G_typ and
signoff's verdict on each trim row.

`make datasheet` reads `build/signoff/lna` and `build/signoff/lna_core`, so it
follows `make test`, and without both runs it stops and asks for `make test`.
`RUN="..."` names the run in the generated tables.

## Open items

`signoff/pending`, which CI prints, is empty: every row, cell and fault of the
specification is built and met. Four stretch rows are missed and gate
nothing: NF at tt (3.48 dB against 3 dB), NF with M1 as one instance (4.60 dB
at ss), f_k at ff (2.75 GHz) and supply power over 10 mismatch samples at tt
(up to 15.01 mW, with the bench's ibias mirror drawing its own mismatch). NF
at ss holds for the code that the procedure picks on the nominal ss die
(4.48 dB, code 7), but not one code lower (4.53 dB, code 6), which the read's
own noise gives to about 1.4 % of such dies (section Trim procedure). The
extraction carries no wiring resistance. The s and d paths are carried as
the hand count of the layout notes (0.260 and 0.373 ohm), and a scratch
extraction with resistance on the drawing before the last change of finger
width reads 0.588 and 0.788 ohm, for NF at ss 0.11 dB higher (Layout, section
Resistance cross-check). lna_det, lna_detref, lna_mux and lna_startup are
still schematics.

CI took 62 minutes on this machine, against the aim of 30: the procedure's
sixteen runs and the other benches are bound by memory traffic here (one code
of the procedure took 114 s alone and 200 s with eight copies side by side),
so the trim bench may run 60 minutes (design failures, section Trim bench past
signoff's time-out). The flow's own `make lvs` fails as installed on a cell of the platform's
netlist, so the routed lna_ctrl is checked by the router's DRC count and by
timing alone (the notes Place and route of lna_ctrl).
