Layout
======

lna_core (the cascode pair, the bias replica and the trim dac) is drawn by
``layout/lna_core.py`` with gdstk and written to
``build/layout/lna_core.gds`` by ``make layout``. ``make extract`` runs
``signoff extract signoff/lna_core.toml``, which matches the layout against
``spice/lna_core.sp`` and writes the flat netlist with wiring capacitance to
``build/extracted/lna_core.spice``. Every bench of ``signoff/lna.toml``
simulates that netlist in place of the schematic of lna_core. The lumped parts
of ``spice/lna_top.sp`` (inductors, Rg, Rg2, Cin, Cout, the vcas bypass) are
not drawn, and the detector, its reference, the test mux and the start-up
switch stay schematics.

The cell is 119 um by 120 um (14364 um\ :sup:`2`). The cascode sits at the
bottom in one row of shared diffusion, the bias and switch devices in one row
above it, the main routing channel above that row, and the pmos unit array at
the top.

.. image:: lna_core_layout.png

The figure is drawn by ``python3 doc/plot_layout.py
build/layout/lna_core.gds doc/lna_core_layout.png`` after ``make layout``. The
right-hand panel is the lower end of the first group of the cascode, with the
buses below it.

Placement
---------

M1 and M2 are drawn as stacked pairs, twelve groups of 6 pairs, each group in
one diffusion 6.32 um wide and 12.75 um tall. Along the row every M1 finger
drains straight into the source of one M2 finger through a strip of bare
diffusion, so one period of two pairs reads s, M1, x, M2, d, M2, x, M1, and
the next period starts on the same s strip. The s and d strips are 0.29 um
wide and carry licons and li over the whole finger. The x strips are 0.415 um
wide and carry no li over the channel, because Magic's rule lvtn.3b keeps a
standard gate 0.415 um from an lvt gate across bare diffusion (KLayout's
lvtn.3a and lvtn.4b together ask 0.36 um). The extraction writes 72 devices of
12.75/0.15 um for each of M1 and M2, one per gate stripe, with 2.646 um\ :sup:`2`
(perimeter 13.165 um) on the x side of every finger and 1.849 um\ :sup:`2` on
the s or d side, or 3.698 um\ :sup:`2` where the s strip at a group's end
belongs to one finger.

Substrate tap strips stand between the groups and at both ends of the row,
14 in all, so no finger is more than 3.5 um from a tap. The replica stands
between the sixth and seventh groups, between two tap strips, and is drawn as
one stacked period of its own: a dummy finger, M1r,
M2r, M2r, M1r and a dummy finger, over the strips vss, vss, xr, vg, xr, vss,
vss. Both dummies have gate, source and drain at vss, so LVS drops them. The
two xr strips carry one licon each at their lower end and are joined in li
below the row.

The bias and switch devices stand in one row, left to right: xmk, xrc, xm2c,
the detector bias diode xmnd with xmndoff, the first detector sink xms1 and
xmsw1, the sleep
pull-downs xnpg and xnpc, a corridor for the replica's vg, vcas and vss
risers, xms2 and xmsw2, the nmos inverters (test_en, sleep, lp), the sleep
switch xnsl, the dac's nmos inverters, and in an n-well of their own the pmos
inverters of test_en, sleep and lp, those of the dac, the pull-up xpup, the
low-power switch xplp, xpden and the dac switches. xnpg and xnpc stand beside
the corridor, where the vg and vcas risers pass. The sinks xms1 and xms2 have
the two fingers of xmnd at 12 um in place of 4 um, so each mirrors three times
xmnd's current in the same place. Substrate taps stand between the nmos
devices. Every terminal rises in first metal to its own second-metal
track in the channel above the row. xrc is a res_high_po of 2.85 um by
1.01 um with four contact slots at each end. Each device geometry of the row
is one cell placed by reference, so the two sleep pull-downs, the inverters
and the dac switches of one size share a cell.

The ibias pin reaches only the drain of xnsl. The mirror's diode and the gate
of every pmos unit are the net pbias, which is a port of lna_core as well,
because lna_detref takes its bias from it at the level above.

The pmos units of 4/1 um of the dac and of the bias (the mirror's diode, its
low-power units, the vcas branch and the detector bias) form one array in one
n-well.

.. list-table::
   :header-rows: 1

   * - Leg
     - Net
     - Units
   * - dac base
     - vg
     - 45
   * - dac bits 0 to 3
     - n0 to n3
     - 3, 6, 12, 24
   * - mirror's diode
     - pbias
     - 6
   * - low-power units, switched into the diode by xplp
     - nlp
     - 6
   * - vcas branch
     - vcas
     - 29
   * - detector bias
     - nd0
     - 3
   * - dummies
     - vdd
     - 6 in the array, plus the edges

The array has five rows of 14 islands. An island holds two units that share
their vdd source strip. Each slot is paired with the slot a half turn away
about the array's centre, and the pairs are filled from the centre outwards:
the binary units first, then the base, the diode, the low-power units, the
vcas branch, the detector bias and the dummies. The diode's units and the
low-power units therefore sit side by side in the ring just outside the base,
and each set has its centroid at the array's centre. The six spare slots are dummies at the ends of the top
and bottom rows. A dummy island stands at both ends of every row and a row of
dummy islands above and below the array. The islands are drawn as three cells
(both units live, one live, both dummies) placed by reference. Each row has an n-tap rail below it and its own channel
above it, and the channel tracks run to one first-metal column per net at the
array's right-hand edge.

Straps and shields
------------------

Every s and d strip of M1 and M2, and every strip of the replica, carries li
and first metal over the whole finger: 37 licons at 0.34 um pitch, li 0.17 um
wide, 35 mcons at 0.36 um pitch and a first-metal strap 0.26 um wide and
12.53 um long. The extraction of ``signoff run`` holds capacitance only, so
the resistance of the s and d paths is counted here and carried by the top
level.

.. list-table::
   :header-rows: 1

   * - Part of one strip
     - Resistance (ohm)
   * - 37 licons in parallel (185 ohm each)
     - 5.00
   * - 35 mcons in parallel (9.3 ohm each)
     - 0.27
   * - first-metal strap, current spread along it, fed from one end
     - 2.01
   * - s strip: riser 0.14 um wide for 1.8 um, between the g1 stacks
     - 1.61
   * - s strip: riser 1.0 um wide (0.6 um at a group's end) for 1.9 um, below the g1 bus
     - 0.24 (0.30)
   * - s strip: 18 via1 (12 at a group's end) on the s bus
     - 0.25 (0.38)
   * - d strip: 0.26 um riser to the d bus, 6 via1
     - 1.47

A strip carries the current of one finger at the ends of a group and of two
fingers elsewhere. Weighted by the square of its share of the current, the 48
s strips (9.37 ohm each, 9.55 ohm at a group's end) add 0.218 ohm in series
with the source of M1 and the 36 d strips (8.74 ohm each) 0.243 ohm in series
with the drain of M2. With the buses (section Buses), the s path is 0.260 ohm
and the d path 0.373 ohm. Both stand in ``spice/lna_top.sp`` as first-metal
resistors of the kit (rwire_s and rwire_d), so that every bench carries them
with their temperature coefficient and their noise. x is bare shared diffusion
between the gates and has no wiring in series.

The s riser widens below the g1 stacks, as far as the drops of g2 beside it
(or the tap strip at a group's end) allow, and lands on the s bus with a grid
of via1. The narrow riser of the earlier drawing (0.14 um from the strap down
to the bus, 4.05 ohm a strip with its 6 via1) gave an s path of 0.37 ohm. Li alone (12.8 ohm/sq) would add
about 980 ohm along a strip.

A strap of d beside a strap of s couples d to s, and any capacitance from d to
s or to x closes a positive feedback loop around the cascode. A first-metal
shield 0.14 um wide at vss therefore runs over every x strip, on its g2 side,
0.14 um from the d strap, so that it stays 0.30 um clear of M1's gate. It
spans the x strip from 0.2 um above the diffusion's lower edge to 0.51 um
below its upper edge, clear of M1's heads below and of the x contact above.
The shields of a group meet one second-metal track 0.32 um wide across the
middle of the row, which lands on the tap strips at both sides of the group.
Without the shields (the track kept) the extraction reads 67.4 fF from d to
s, 21.3 fF from d to x and 6.4 fF from d to g1, and the least k at ss_cold
and code 15 is -0.05. With them it reads 27.8, 15.0 and 3.8 fF and k is 1.64,
for 0.9 fF more on g1 and 5.7 mdB more NF at ss. What remains from d to s is
the li of the strips, 0.835 um apart, which a shield in first metal does not
screen. On a draft with groups of 18 pairs, a shield in li over the x strip as
well took d to s below 2 fF and the least k from 1.63 to 2.69, but added
2.7 fF on g1 (about 6 mdB of NF), so it is not drawn.

Gate contacts
-------------

Every finger of M1 and M2 widens into its pad 0.075 um beyond the diffusion,
the least spacing that poly.4 allows between other poly and the diffusion, and
the first licon stands 0.19 um beyond the diffusion (licon.14). The two fingers
beside an s strip (M1) or a d strip (M2) share one pad 0.71 um wide.

.. list-table::
   :header-rows: 1

   * - Device
     - Ends contacted
     - Poly contacts per finger and end
     - Pads
   * - M1
     - one (bottom)
     - 2, 0.34 um apart along the finger
     - 0.705 um tall, one for the two fingers beside each s strip
   * - M2
     - both
     - 1
     - 0.365 um tall at both ends, one for the two fingers beside each d strip, the lower ones in the row of M1's
   * - M1r
     - one (top)
     - 1
     - second row
   * - M2r
     - one (top)
     - 1
     - first row, one pad for both fingers
   * - xm2c and the bias row
     - one (top)
     - 1
     - first row

``M1_CONTACTS`` and ``M2_CONTACTS`` in ``layout/lna_core.py`` hold the counts
of the cascode, ``GATE_CONTACTS`` those of the replica and the bias row.

Each finger of M1 has its own stack from the pad's li to the g1 bus, beside the
s riser that passes between the two fingers of a pad: two mcons, a first-metal
column 0.26 um wide, two via1, a second-metal pad 0.28 um wide and one via2.
The lower pads of M2 reach the lower g2 bus through two mcons and a
first-metal drop 0.59 um wide at the pad and 0.3 um below it, with four via1
in the bus. The upper pads rise beside the d riser in two first-metal columns
0.32 um wide, each with two mcons and three via1 to the upper g2 bus.

Buses
-----

The fingers span the 89.6 um of the row. The level above feeds each bus at
its middle, where its label stands, and the current leaves the bus spread
along it. A bus of end-to-end resistance R fed so adds R/12.

.. list-table::
   :header-rows: 1

   * - Net
     - Layers
     - Where
     - End to end (ohm)
     - Added (ohm)
   * - g1
     - met3, 1.25 um
     - over M1's pads, 0.05 um below the diffusion, reached by the stacks
     - 3.37
     - 0.28
   * - g2, upper
     - met2, 1.15 um, under met3, 1.0 um
     - 0.1 um above the diffusion, reached by the risers of the upper pads
     - 2.94
     - 0.25
   * - g2, lower
     - met2, 1.42 um, under met3, 0.82 um
     - 2.0 um below the diffusion, reached by the drops of the lower pads, fed at its middle by the trunk
     - 3.11
     - 0.26
   * - s
     - met2, 3 um, under met3, met4 and met5, 2 um each
     - at the bottom, over the vss rail, reached by the s risers; the upper metals keep to the lower 2 um
     - 0.50
     - 0.042
   * - x
     - met2, 0.33 um
     - along the top edge of the diffusion, over the single contact at the top end of every x strip
     -
     -
   * - d
     - met2, 2 um, under met3, 1.95 um
     - on top, reached by the d risers
     - 1.56
     - 0.13
   * - vss
     - met1 rail, 0.9 um, tap strips
     - bottom edge
     -
     -

The g2 label stands on the upper bus. The lower bus is fed from it by a trunk
4.4 um wide over the replica: third metal from the upper bus down to 0.35 um
above the diffusion, 66 via2, and second metal under the g1 bus. The side
bars (met2, 2 um wide) join both g2 buses at the ends of the row as well. The
vss rail is labelled at its middle too.

Each x strip is tied to the x bus by one licon, a li stub of 0.33 um by
0.17 um, one mcon and one via1, stacked at its top end. Every port of
lna_core is labelled on metal in the top cell: g1, g2, s, x, d and vss on the
buses above, the others on their tracks in the main channel.

Gate resistance
---------------

The gate path of every finger, from the edge of its channel to the label,
counted by hand with the resistances of Magic's tech file (poly 48.2 ohm/sq,
poly contact 152 ohm, li 12.8 ohm/sq, mcon 9.3 ohm, via1 4.5 ohm, via2
3.41 ohm, met1 and met2 0.125 ohm/sq, met3 0.047 ohm/sq). The figures are
those of the 72 fingers in parallel, and the poly of the channel itself
(18.97 ohm for M1 over 72 fingers of 12.75 um) is not included.

.. list-table::
   :header-rows: 1

   * - Part
     - M1 (ohm)
     - M2, upper path (ohm)
     - M2, lower path (ohm)
   * - poly contacts, 152 ohm each
     - 1.056
     - 2.111
     - 2.111
   * - head poly
     - 0.626
     - 0.552
     - 0.552
   * - li, pad to mcons
     - 0.055
     - 0.107
     - 0.036
   * - mcons
     - 0.065
     - 0.065
     - 0.129
   * - first metal, via1 and via2
     - 0.078
     - 0.024
     - 0.057
   * - bus, fed at its middle
     - 0.281
     - 0.245
     - 0.259
   * - trunk to the upper bus
     -
     -
     - 0.284
   * - total
     - 2.16
     - 3.10
     - 3.43

The head poly of a finger is the 0.075 um of the 0.15 um finger before the
pad (0.5 square, 24.1 ohm) and the 0.115 um from the pad's edge to the first
licon over the finger's half of the pad, 0.355 um wide (15.6 ohm). On M1 the
0.17 um of pad between the two licons (23.1 ohm) stands in series with the
second, so the pair reads 81.4 ohm in place of 76 ohm, and the 5.4 ohm are
counted as head poly. The li is counted as 0.6 square a finger on M1 (two
rows of 0.105 um by 0.17 um from licon to mcon in parallel), 0.6 square on
M2's upper pads and 0.2 square on its lower pads. M1 has two mcons, two via1
and one via2 a finger, M2 two mcons and three via1 a finger on top, and one
mcon and two via1 a finger below. The trunk is 66 via2 (0.052 ohm), 11.9 um
of third metal (0.127 ohm) and 3.7 um of second metal (0.105 ohm), each
4.4 um wide.

With every part counted, Rg of M1 is 18.97 + 2.16 = 21.13 ohm. The two gate
paths of M2 together make 1.63 ohm beside its channel poly.

Extracted capacitance
---------------------

Figures summing the capacitors of the extracted netlist that touch each net,
from the netlist of ``signoff run signoff/lna_core.toml --only
drc,lvs,pex`` on the present drawing (the same extraction as ``make
extract``). The whole wiring is 1709 fF (``lna_core.wiring_fF``), against
1493 fF before the sleep and low-power devices were drawn. The fingers of
12.75 um in place of 12.865 um moved no net below by more than 1.2 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Largest parts (fF)
   * - g1
     - 71.7
     - s 24.7, vss 20.6, g2 20.2, d 3.7, x 2.5
   * - x
     - 67.5
     - s 19.2, g2 17.3, d 14.5, vss 13.9, g1 2.5
   * - g2
     - 175.5
     - s 47.2, d 47.2, vss 41.8, g1 20.2, x 17.3
   * - d
     - 211.9
     - vss 116.6, g2 47.2, s 27.2, x 14.5, g1 3.7
   * - s
     - 279.6
     - vss 161.3, g2 47.2, d 27.2, g1 24.7, x 19.2
   * - vg
     - 137.7
     - pbias 31.0, vdd 24.5, n3 22.8, vcas 11.9, vss 11.7
   * - vcas
     - 127.1
     - xc 27.9, vdd 26.7, nlp 19.1, nd0 13.6, vss 12.9
   * - pbias
     - 191.0
     - vdd 97.8, vg 31.0, nlp 18.0, vcas 10.1, vss 8.0

Most of the coupling from d to s is the sidewall capacitance between the li
of the d and s strips, and most of d to vss is the shields beside the d
straps. The shields reach M1's gates through the fringe of their edges.

g1 carries 19.5 fF more than with one contact a head on pads 0.33 um tall.
Most of it is to g2 (13.4 fF), from the li and first metal of M2's lower pads
beside M1's and from the lower g2 bus below the g1 bus, and the rest is the
larger pads and the stacks beside the s risers. Scratch extractions read g1
at 68.4, 71.0 and 75.3 fF with the g1 bus 0.9, 1.25 and 1.65 um wide, for
0.39, 0.28 and 0.21 ohm, so 1.25 um is the best of the three at 2 mdB a fF
and 90 mdB an ohm. Fourth metal over the g1 bus would take it to 0.14 ohm but
added 7.8 fF in a scratch extraction, and is not drawn. Scratch runs of
the sparams deck at ss_cold and code 15 on the extracted netlist of an earlier
draft, with
the capacitors between one pair of nets removed at a time, raised the least k
by about 0.03 for each fF taken from d to s, d to x or d to g1, and left it
unchanged for x to s. The same runs of the noise deck at ss moved NF by about
2 mdB for each fF on g1 (to s, vss or g2) and by less than 0.3 mdB for each fF
on x.

Resistance cross-check
----------------------

The benches see the extracted capacitance and the counted s and d paths
only, so the wiring resistance was checked on an extraction with resistance.
The first runs were made on the earlier drawing with one contact a head (gate paths of 3.89 ohm beside M1's
channel poly) and have not been repeated on the present pads. They used a
scratch copy of the project that sets ``parasitics = "rc"`` on lna_core in ``signoff/lna.toml``
and ``signoff/lna_core.toml``. Magic's resistance extraction joins every
device to its wires at one point. A gate is joined at the middle of its
channel, so the netlist holds the poly of half of each finger (2089 ohm on a
13 um finger) besides the contact, where Rg counts a third of the poly (M1,
contacted at one end) or a twelfth (M2, contacted at both). A source or drain
is joined to its strip at one point as well, and reaches the strip's licons
through the diffusion. A single finger of 13/0.15 um with full strips,
extracted the same way, puts 93 ohm between the s label and the source, where
38 licons in parallel make 4.9 ohm. The extracted resistors are nominal at
every corner, while Rg and Rg2 follow the res corner.

The reference is therefore the capacitance-only netlist with Rg and Rg2 set to
the extraction's own gate model at the corner's poly sheet (M1 31.1 ohm, M2
15.6 ohm, xr and xrg2 of ``l`` 5.430 and 2.715 at ss, 5.790 and 2.895 at
ss_cold), against the netlist with resistance and both cut to ``l=0.01``.
``signoff sim signoff/lna.toml noise --corner ss`` and ``signoff sim
signoff/lna.toml sparams --corner ss_cold --samples 0`` read:

.. list-table::
   :header-rows: 1

   * - Netlist of lna_core
     - NF at ss (dB)
     - S21 at ss_cold, code 8 (dB)
     - k_min at ss_cold
   * - capacitance, extracted gate model lumped
     - 4.97
     - 13.48
     - 1.52
   * - resistance and capacitance
     - 5.39
     - 11.89
     - 3.90
   * - resistance and capacitance, xr at ``l=3.99``, xrg2 at ``l=0.98``
     - 6.91
     - 10.14
     - 5.16

The last row counts the poly of the gates twice. The difference of the first
two was split by rerunning the decks of those runs with the extracted
resistors of one net shorted.

.. list-table::
   :header-rows: 1

   * - Resistors shorted
     - NF at ss (dB)
     - S21 at ss_cold, code 8 (dB)
   * - none
     - 5.39
     - 11.89
   * - vss (substrate, taps and rail)
     - 5.16
     - 12.82
   * - s
     - 5.16
     - 12.57
   * - d
     - 5.38
     - 11.97
   * - x
     - 5.38
     - 11.90
   * - vss, s, d and x
     - 4.93
     - 13.68

With the resistors of vss, s, d and x shorted, the netlist with resistance is
within 0.04 dB of the reference in NF and 0.2 dB in S21, so g1 and g2 with
their wiring agree in gain and noise with the lumped gate model. Its least k
at ss_cold (code 15) is then 0.94 against 1.52, and shorting the metal of g1
and g2 as well does not raise it, so the damping of the substrate and of the
source resistance holds k at 3.90 in the netlist with resistance. The s
network reads 1.0 ohm from the bus's middle to the sources, against 0.35 ohm
from the hand figures above, because each source is joined to its strip at
one point. The vss network is the substrate under the row, which Magic
extracts with the well's sheet resistance (4.4 kohm/sq) to the tap strips,
joined to each body at one point. It couples the drain junctions of M2 into
the bodies of M1, and tying either set of bodies to vss alone removes most of
its loss. On a draft with taps every nine periods it cost 2.1 dB of S21. The
figures of both networks are upper bounds, since the extraction joins each
terminal at one point.

The cross-check of the s and d paths was repeated on the drawing before the
fingers were narrowed to 12.75 um (12.865 um fingers, the widened s risers and
the s bus under four metals), and has not been repeated since. The fingers'
straps keep their 37 licons and 35 mcons, so the hand count does not move. A
scratch copy of the project set ``parasitics = "rc"`` on lna_core in
``signoff/lna_core.toml`` and ran ``signoff extract signoff/lna_core.toml``.
A dc run of the extracted s resistors alone, with 1/72 of a unit current into
each source terminal of M1 and the s port held at 0 V, reads a mean terminal
voltage of 0.588 ohm per ampere, which weights the path as the hand count
does. The same run on d, into the drain terminals of M2, reads 0.788 ohm.

.. list-table::
   :header-rows: 1

   * - Path
     - Hand count (ohm)
     - Extraction with resistance (ohm)
   * - s, port to the sources of M1
     - 0.260
     - 0.588
   * - d, port to the drains of M2
     - 0.373
     - 0.788

The extraction joins every source and drain to its strip at one point, so it
reads above the hand count, as in the first cross-check. ``spice/lna_top.sp``
carries the hand count. With the extraction's figures in rwire_s and rwire_d
in a scratch copy of the top level, ``.noise`` at ss (the deck of ``signoff
sim signoff/lna.toml noise --corner ss``) reads NF of 4.577 dB against
4.472 dB with the hand count.

Verification
------------

The present drawing (fingers of 12.75 um, the detector sinks at two fingers
of 12 um) was checked in the clean-clone CI run of commit c5c8f2d. ``signoff
run signoff/lna_core.toml`` ends in SIGNOFF PASS: drc (KLayout and Magic's
full rules) finds nothing, lvs matches 188 devices and 20 ports, pex extracts
1709 fF of wiring, core_s21 holds 14.17 dB or more at the four corners (ss is
the lowest), and ``tests/faults/replica_finger_short.patch`` is caught by lvs.
The sparams bench of ``signoff run signoff/lna.toml`` in the same run reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - k_min, code 0
     - k_min, code 8
     - k_min, code 15
     - S21 at code 8 (dB)
   * - tt
     - 4.26
     - 3.19
     - 2.78
     - 14.24
   * - ff
     - 3.31
     - 2.73
     - 2.44
     - 14.56
   * - ss
     - 4.93
     - 3.51
     - 2.97
     - 14.17
   * - ss_cold
     - 4.28
     - 3.10
     - 2.64
     - 14.33

The noise bench of the same run reads NF at code 8 of 4.447 dB at ss, and the
trim bench picks code 7 there, where NF reads 4.482 dB (design failures,
section Noise figure at ss with the code of a settled read). The runs below
were made on earlier drawings.

In the clean-clone CI run of commit c77826c, ``signoff run
signoff/lna_core.toml`` ends in SIGNOFF PASS: drc (KLayout and Magic's full
rules) finds nothing, lvs finds the layout equal to the schematic, pex
extracts 1493 fF of wiring, core_s21 holds 14.13 dB or more at the four
corners (ss is the lowest), and the layout fault
``tests/faults/replica_finger_short.patch`` is caught by lvs. The sparams
bench of ``signoff run signoff/lna.toml`` in the same run, on the extracted
core with the counted s and d wiring, reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - k_min, code 0
     - k_min, code 8
     - k_min, code 15
     - S21 at code 8 (dB)
   * - tt
     - 3.96
     - 2.94
     - 2.54
     - 14.20
   * - ff
     - 3.25
     - 2.55
     - 2.28
     - 14.52
   * - ss
     - 4.60
     - 3.24
     - 2.71
     - 14.13
   * - ss_cold
     - 3.88
     - 2.77
     - 2.32
     - 14.34

The noise bench of the same run reads NF at code 8 of 4.472 dB at ss, and the
trim bench picks code 8 there, so NF with the picked code is the same figure.
The steps from the first drawn core to this figure are in the design
failures, sections Noise figure at ss on the extracted core and Noise figure
with the counted wiring.

The drawing with the sleep and low-power devices was checked with ``signoff
run signoff/lna_core.toml --only drc,lvs``: drc finds nothing, and lvs
matches 188 devices and 20 ports. On a scratch copy with
``tests/faults/replica_finger_short.patch`` applied, lvs fails on the extra
nfet_01v8 and drc passes. With ``tests/faults/dac_bits_swapped.patch``, lvs
reports xpu2 drawn at 96 um and xpu3 at 48 um. The rows of ``signoff run``
have not been rerun on this drawing. At tt with ``--samples 0``, the sparams
and power benches on the extracted core read:

.. list-table::
   :header-rows: 1

   * - Core
     - k_min, codes 0, 8, 15
     - S21 at code 8 (dB)
     - worst S22, code 0 (dB)
     - Supply power (mW)
   * - extracted
     - 3.96, 2.94, 2.54
     - 14.19
     - -20.6
     - 14.88
   * - schematic (``--schematic``)
     - 4.39, 3.42, 2.89
     - 14.54
     - -8.5
     - 14.88

The schematic carries no wiring capacitance, so its output is tuned higher
and misses the s22 row. The supply power is a dc figure and does not move.
