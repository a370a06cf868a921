sculpted-lna datasheet
======================

sculpted-lna is a 2.44 GHz low-noise amplifier for a short-range radio
receiver on SKY130. It is an inductively degenerated cascode whose input
device is sized for stability by its bias and geometry, so that the amplifier
is unconditionally stable from 0.1 to 12 GHz with no resistive stabilizer. A
replica bias sets the current of the input device, and a 4-bit trim dac moves
it so that a production tester can trim the gain at 27 C with one CW source
and DC meters. An envelope detector at the output, its replica reference and
an analog test mux bring the gain reading to one pin. Two modes trade the
amplifier's current: low power halves every mirrored current, and sleep turns
every current off and holds the gates of M1 and M2 at vss. The 3-wire serial
register lna_ctrl holds the trim code, the test mode and the two modes.

.. code-block:: text

                                      vdd
                                       |
                                      Ld            Cout
                                       +---- d -----||----+---- rfout (50 ohm)
                            vcas --Rg2-- M2               |
                                       |           detector tap
    rfin --||-- Lg --+--Rg-- g1 ------ M1                 |
           Cin       |                 s            lna_det ---- vdet --+
                     Rb || start-up    |                                |
                     |     switch      Ls           lna_detref - vref --+-- lna_mux -- atest
                     vg               vss                               |
                     |                               vg, vcas ----------+
    ibias -[sleep]- lna_bias: mirror with low-power units, replica M2r over M1r (1:36),
                    vcas branch, detector sinks, sleep pull-downs
    trim0..3 ----- lna_dac: base and binary-weighted units into the replica
    test_en, test_sel0..1 ----------------------------> lna_mux, detector bias
    lp, sleep ---------------> lna_bias, start-up timer

    sclk, sdata, sload, rst_n --> lna_ctrl --> trim0..3, test_en, test_sel0..1, lp, sleep

lna_core, the drawn and extracted core, contains the cascode pair, the
replica bias and the trim dac. The inductors, Cin, Cout, Rg, Rg2, Rb and the
vcas bypass are lumped parts of the top level. The detector, its reference,
the mux and the start-up switch are transistor schematics.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 85 C
   * - rfin
     - in
     - 50 ohm RF input, AC coupled inside
   * - rfout
     - out
     - 50 ohm RF output, AC coupled inside
   * - ibias
     - in
     - 20 uA at 27 C, sunk by the bias generator, rising as (T/300 K)^0.76;
       cut off from the mirror in sleep
   * - trim0 to trim3
     - in
     - trim code from lna_ctrl, trim3 is the MSB, code 8 nominal
   * - test_en
     - in
     - high biases the detector and its reference and enables the mux
   * - test_sel0, test_sel1
     - in
     - mux input: 0 vdet, 1 vref, 2 vg, 3 vcas
   * - atest
     - out
     - analog test pin, high impedance when test_en is low
   * - lp
     - in
     - high: low power, every mirrored current halved
   * - sleep
     - in
     - high: every current off, vg and vcas at vss
   * - rst_n, sclk, sdata, sload
     - in
     - serial port of lna_ctrl (see Control register)

Electrical characteristics
--------------------------

The tables are made by ``make datasheet`` (``python3 -m lna.datasheet``) from the
values of the last ``signoff run`` of both configurations, and the run is
named in the first line of the generated file. Every figure of the
amplifier is simulated with lna_core extracted from its layout (wiring
capacitance, with the counted resistance of the s and d wiring as resistors
of the top level) and the detector, reference, mux,
start-up switch and lumped parts as schematics. Rows whose figure is
``model.*`` come from the Python model, and the register's rows from Icarus
and the place-and-route flow. Least and greatest are taken over the corners
tt (1.8 V, 27 C), ss (1.62 V, 85 C, res and cap high), ss_cold (1.62 V,
-40 C) and ff (1.98 V, -40 C), and over the trim codes that a row names.
Typical is the tt figure, at code 8 where a row has several codes.

.. include:: datasheet/characteristics.rst

Supply power is specified on the typical die. In the CI run of the tables it
is 14.88 mW at tt and code 8, and 13.58 to 15.01 mW over 10 mismatch samples
of the typical die (mean 14.55 mW, sigma 0.41 mW), so 1 of the 10 samples
draws more than 15 mW. The spread comes from the replica, the dac units and
the mirror, which set M1's current, and from the bench's ibias source, a
mirror of two kit nmos of 32/4 um that takes its own mismatch draw in each
sample. The current is not lowered to cover it, because the NF rows need it:
NF at code 8 at ss (4.45 dB) holds 4.5 dB with the counted wiring only after M1's current
was raised by three dac units, and each unit is worth about 15 mdB of NF there
(design failures, section Noise figure with the counted wiring). A die whose
current is high also reads a high gain at test and trims to a lower code,
which lowers its current.

Curves
------

S21 and S11 at code 8 from the sparams bench, and NF from ``.noise`` in the
noise bench, at the four corners. The band of 2.40 to 2.48 GHz is shaded.

.. image:: datasheet/rf.png

The stability factors k and mu against frequency at codes 0, 8 and 15. Both
stay above 1 from 0.1 to 12 GHz at every corner.

.. image:: datasheet/stability.png

The gain read by the trim procedure at each code, from the trim bench. The
procedure runs at 27 C and 1.8 V with each corner's process.

.. image:: datasheet/trim.png

The detector shift against the power delivered to the 50 ohm load at rfout,
from the detector law with the procedure's constant, and the transient point
of the detect bench at each corner with -30 dBm at rfin.

.. image:: datasheet/detector.png

The fundamental and third-order output of the Python model against the
available power per tone at the four corners, with the small-signal lines
carried on to the intercept. The model keeps only the core's own third-order
term (Model, section Third-order intercept).

.. image:: datasheet/iip3.png

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Mode
     - lp, sleep
     - Operation
   * - High sensitivity
     - 0, 0
     - every row of the specification, M1 near 7.9 mA at code 8
   * - Low power
     - 1, 0
     - six more pmos units in the ibias mirror's diode halve every mirrored
       current (dac, vcas branch, detector sinks), so the code keeps its
       meaning, and M1 runs near 4.2 mA at code 8
   * - Sleep
     - x, 1
     - the ibias pin is cut off from the mirror, the mirror's gate is pulled
       to vdd, vg and vcas are pulled to vss, and the start-up timer is
       rearmed

The code picked in high sensitivity is kept in low power. In low power the
input device's transconductance halves, so the real part of the input falls
below 50 ohm and S11 and S21 are a few dB worse. Because M1's source wiring
and Ls degenerate it less at half the current, M1's current halves less than
exactly, and the supply power at tt is 7.91 mW against the 8 mW budget of
low power (design review, R34).

In sleep the supply current is leakage. When sleep falls, the ibias current
pulls the mirror's gate down from vdd through the gates of every pmos unit,
which takes 150 to 200 ns, and the dac then charges vg. The start-up timer,
rearmed by sleep, shorts Rb for about 200 ns after sleep falls, so that the
gate of M1 follows vg. The sleep bench reads the wake time from a die that is
asleep from the supply ramp, with sleep falling at 200 ns and the tone
starting with it. The function bench also reads the supply current in sleep
and the gain after wake through lna_ctrl, after a sleep entered from the
awake state.

The table is made by ``make datasheet`` from the same run as the
electrical characteristics. Supply current is supply power over the corner's
supply, the k line is the least over codes 0, 8 and 15, and the S21, S11 and
NF lines are at the code that the procedure picks in high sensitivity. Sleep
current at 85 C and 1.98 V is the greater of the runs with test_en low and
high at ff.

.. include:: datasheet/modes.rst

S21 and S11 at code 8 in both modes from the sparams bench, and the model's
S21 at every code in both modes.

.. image:: datasheet/modes.png

Trim procedure and test mode
----------------------------

At 27 C and 1.8 V the tester loads a frame with test_en high and test_sel at
0, so that atest carries the detector output vdet. For each code it reads
atest with the tone off and then with -30 dBm at 2.44 GHz at rfin, once atest
has settled, from 125 ns after the tone starts. The shift is converted to the
gain at rfout by the detector law shift = U_T ln I0(c A / U_T) with one
detector constant c = 0.4933 for every process, and the code nearest G_typ =
14.230 dB is taken (of two codes equally near, the lower).
The tester then loads that code with the test mode off. The code is held
over supply and temperature. The read's own noise is 0.046 dB at one sigma
for a tone-on less tone-off pair over 0.1 Hz to 1 kHz, so a read can move a
pick by one code. On the ss process the procedure picks code 7, and NF at ss
is 4.48 dB there and 4.53 dB at code 6.

In the test mode, test_sel selects vdet, the reference follower's output
vref, the gate bias vg or the cascode bias vcas. The detector and its
reference draw current only while test_en is high. Turning the test mode on
changes S21 by less than 0.01 dB.

Detector bias
~~~~~~~~~~~~~

The detector (lna_det) and its reference (lna_detref) are the same
weak-inversion source follower, 90 um wide, each sunk by an ibias-derived
30 uA in lna_bias, with its gate fed from vb through about 6 kohm. lna_detref
makes vb from ibias as well. Eighteen pmos units on the ibias mirror's gate,
cascoded, drive 60 uA at 27 C through the test_en header into a
diode-connected pair of followers over a res_high_po of about 6.3 kohm. The
follower sources therefore sit at that current times the resistor, and they
follow the supply only through the followers' own output conductance. This
matters because the procedure takes the tone-off and tone-on readings of a
code one after the other, so any supply change between them enters the shift
unreduced.
The gates of that source and its cascode reach the mirror's gate through a
transmission gate that is on only while test_en is high, and a pull-up holds
them at vdd while it is low, so that their 0.7 pF does not slow the mirror
when the supply comes up or sleep falls.

The currents are set by the read's settling. When the tone starts, vdet rises
as the follower charges its 2 pF filter and atest's 5 pF, and the tone's onset
kicks the followers' gates, which return to vb through the gate resistors and
vb's own resistance of about 7 kohm. With these currents atest lies within
0.001 dB of its settled level from 125 ns after the tone starts, which is
where the procedure reads it (design failures, section Noise figure at ss with
the code of a settled read).

.. list-table::
   :header-rows: 1

   * - Corner (run)
     - Temperature, supply
     - vdet
     - vdet against vdd
     - Gain error
     - Gain error, 2 mV step
   * - tt (1)
     - 27 C, 1.8 V
     - 0.400 V
     - 0.050 V/V
     - +0.000 dB
     - +0.079 dB
   * - ss and ss_cold (1)
     - 27 C, 1.8 V
     - 0.431 V
     - 0.050 V/V
     - +0.037 dB
     -
   * - ff (1)
     - 27 C, 1.8 V
     - 0.363 V
     - 0.046 V/V
     - -0.052 dB
     -
   * - ss (2)
     - 85 C, 1.62 V
     - 0.498 V
     - 0.062 V/V
     -
     -
   * - ss_cold (3)
     - -40 C, 1.62 V
     - 0.337 V
     - 0.052 V/V
     -
     -
   * - ff (4)
     - -40 C, 1.98 V
     - 0.295 V
     - 0.038 V/V
     -
     -

The bench's ibias comes from a kit nmos mirror, whose output current rises
with the pin's voltage and so with the supply, and this adds to vdet's supply
sensitivity in every run.

The gain error at tt is near zero by construction, because the detector
constant is fitted there (``lna/procedure.py``). The row trim_read_error
checks the reading at every process against sp instead.

vdet is the tone-off level, and its supply sensitivity is taken from two
operating points 10 mV apart. The gain error is the gain read at atest with
the procedure's constant less S21 at rfout, with -30 dBm at rfin and the
procedure's windows (tone off 5 to 20 ns, tone on 145 to 170 ns). In the
step case the supply rises by 2 mV from 30 to 40 ns, between the two windows,
and at tt the shift rises by 0.104 mV, against the 0.099 mV that the
operating points give. The test-pin gain error must stay within 1.0 dB with
the step.

The follower sources must stay between the sinks' saturation voltage (about
0.1 V) and the level at which vb leaves the cascode too little headroom. vb
is highest at ss, 85 C and 1.62 V (1.14 V), where the cascode keeps 0.15 V,
and lowest at ff and -40 C, where the follower sources sit near 0.30 V. The
cascode's figure comes from an operating point of the detect bench's deck,
outside the repository.

.. code-block:: sh

   # run 1, the detect bench of the clean-clone CI run of commit c5c8f2d
   signoff run signoff/lna.toml
   # runs 2 to 4, at the corners' own temperature and supply, on the same netlist
   signoff sim --samples 0 signoff/lna.toml detect --corner ss --at temp=85 --at vdd=1.62
   signoff sim --samples 0 signoff/lna.toml detect --corner ss_cold --at temp=-40 --at vdd=1.62
   signoff sim --samples 0 signoff/lna.toml detect --corner ff --at temp=-40 --at vdd=1.98

Control register
----------------

lna_ctrl is a 16-bit register loaded over a 3-wire serial port. A frame is
sixteen rising sclk edges with sload low, which shift sdata in MSB first, and
one rising edge with sload high, which copies the frame into the register.
rst_n is asynchronous and active low. The serial clock may run at up to
20 MHz, so a frame and its load take 850 ns. The outputs change only at a
load edge. While sleep is set, test_en is driven low whatever bit 4 holds,
and bit 4 is kept, so the test mode returns when sleep is cleared. The notes
Control register give the protocol and the testbench.

.. list-table::
   :header-rows: 1
   :widths: 15 25 15 45

   * - Bit
     - Field
     - Reset
     - Function
   * - 15:9
     - spare
     - 0
     - driven out as written, no function in the amplifier
   * - 8
     - sleep
     - 0
     - sleep mode
   * - 7
     - lp
     - 0
     - low-power mode
   * - 6:5
     - test_sel[1:0]
     - 0
     - mux input in the test mode
   * - 4
     - test_en
     - 0
     - test mode, forced low while sleep is set
   * - 3:0
     - trim[3:0]
     - 8
     - trim code

The reset word is 0x0008: code 8, test mode off, high sensitivity, awake.

In the function bench lna_ctrl runs in Icarus under ngspice's d_cosim. The
tester holds rst_n low through the supply ramp and then sends frames at
20 MHz through 50 ohm, and the register drives the trim, test and mode pins
through bridges of 200 ps edges and CMOS buffers on a supply of their own
with the same ramp, so that the supply current read is the amplifier's. The
first frame's load edge is at 925 ns. A frame of code 8 with the test mode
off leaves the amplifier as reset left it, and a frame of code 15 raises the
gain read at 2.4 us by the step that the sparams bench gives. After a code
change vg moves within a few nanoseconds, but the gate of M1 follows it
through Rb and Cin, so the supply current takes several hundred nanoseconds
to come within 2 % of its final value. The row settle_code_change bounds that
time from the load edge. In the sleep case the first frame sets sleep (load
edge at 925 ns) and a second frame clears it (1775 ns).

Layout
------

lna_core is 119 by 120 um (14,378 um\ :sup:`2`). The cascode is placed in
twelve groups of stacked pairs with tap strips between them and the replica
between the sixth and seventh groups. A row of bias and switch devices lies
above them, and the dac's units form a common-centroid array at the top.

.. image:: lna_core_layout.png
