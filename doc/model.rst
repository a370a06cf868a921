Model
=====

``lna/model.py`` computes S21 and the noise figure of the lna at 2.44 GHz, the
gain at every trim code and the third-order intercept from the small-signal
data of its blocks. The model bench ``benches/model.py`` runs those blocks at
one corner on the netlists that signoff gives every bench (lna_core extracted
from its layout, the other cells as schematics), adds the error of the
detector law, and runs the whole lna by ``sp`` at codes 3, 8 and 12 and by
``.noise`` at code 8, so that each model figure is printed beside the
transistor figure it is held to.

Network
-------

The lna is a cascade of two-ports from rfin to rfout, between a 50 ohm source
and a 50 ohm load. Every part is taken by its instance name in the subcircuit
``lna`` of ``spice/lna_top.sp``, and the model fails if a part is missing or
joins other nets than those below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Parts
     - Two-port
   * - rfin
     - wire load ``cwrfin``
     - shunt
   * - input loop
     - Cin (``xcin``), Lg (``xlg``)
     - series
   * - n2
     - Rb (``xrb``) and the start-up switch (``xstart``) to vg, wire load ``cwn2``
     - shunt
   * - gate
     - Rg (``xrg``)
     - series
   * - core
     - lna_core with Rg2 (``xrg2``) and the vcas bypass (``xcbyp``), source
       closed by Ls (``xls``)
     - three-port reduced to a two-port
   * - d
     - Ld (``xld``) to vdd
     - shunt
   * - output
     - Cout (``xcout``)
     - series
   * - rfout
     - wire load ``cwrfout``, the detector's input (``xdet``)
     - shunt

vg and vdd are taken as AC ground.

Equations
---------

A lumped inductor has the top level's series loss for its Q at 2.44 GHz,

.. math::

   Z_L = \frac{\omega_Q L}{Q} + j \omega L, \qquad \omega_Q = 2\pi \cdot 2.44\ \mathrm{GHz},

and a wire load is an ideal capacitor. The kit parts and the cells (Cin, Rg,
Cout, Rb, the start-up switch and the detector) are used as their simulated
admittance matrix :math:`Y` and noise correlation matrix :math:`C_Y`, so that
their corners, temperature coefficients and parasitic capacitance to the
substrate are those of the kit. A shunt part uses :math:`Y_{11}` and
:math:`C_{Y,11}` of the port at its signal net.

Noise is carried by correlation matrices in chain form (Hillbrand and Russer,
"An efficient method for computer aided noise analysis of linear amplifier
networks", IEEE Transactions on Circuits and Systems, 1976). Densities are
one-sided, so a resistor at temperature :math:`T` has :math:`4kTR`. A series
impedance and a shunt admittance have

.. math::

   A = \begin{pmatrix} 1 & Z \\ 0 & 1 \end{pmatrix},\;
   C_A = \begin{pmatrix} 4kT\,\mathrm{Re}\,Z & 0 \\ 0 & 0 \end{pmatrix}
   \qquad
   A = \begin{pmatrix} 1 & 0 \\ Y & 1 \end{pmatrix},\;
   C_A = \begin{pmatrix} 0 & 0 \\ 0 & 4kT\,\mathrm{Re}\,Y \end{pmatrix},

and a two-port given by :math:`Y` and :math:`C_Y` has

.. math::

   A = -\frac{1}{Y_{21}} \begin{pmatrix} Y_{22} & 1 \\ \det Y & Y_{11} \end{pmatrix},
   \qquad
   C_A = T C_Y T^H, \quad T = \begin{pmatrix} 0 & A_{12} \\ 1 & A_{22} \end{pmatrix}.

Stages in cascade multiply, :math:`A = A_1 A_2` and
:math:`C_A = C_{A1} + A_1 C_{A2} A_1^H`. For the whole lna

.. math::

   S_{21} = \frac{2}{A_{11} + A_{12}/Z_0 + A_{21} Z_0 + A_{22}},
   \qquad
   F = 1 + \frac{C_{A,11} + 2\,\mathrm{Re}(C_{A,12} Z_s^*) + |Z_s|^2 C_{A,22}}{4 k T_0\,\mathrm{Re}\,Z_s},

with :math:`Z_0 = Z_s = 50` ohm and :math:`T_0 = 290` K. Every part is at the
corner's temperature.

The core is a three-port of g1, d and s against vss, so that the bulk and
every capacitance to vss stay at ground when Ls lifts the source. A two-port
of gate and drain in series feedback through Ls would lift them too, and read
S21 0.76 dB high at tt (Design failures, entry Model S21 with the core in
series feedback). The source port is closed by :math:`Y_s = 1/Z_{Ls}`:

.. math::

   Y'_{ab} = Y_{ab} + t_a Y_{3b}, \quad t_a = -\frac{Y_{a3}}{Y_{33} + Y_s},
   \qquad
   C'_Y = P C_Y P^H + 4kT\,\mathrm{Re}\,Y_s\, t t^H, \quad P = (I \mid t),

for :math:`a, b` in 1, 2.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run (deck in the run folder)
   * - :math:`Y` of lna_core's three-port at codes 0, 5, 8, 10 and 15, 2.29
       to 2.59 GHz in 10 MHz steps
     - ``sp`` of lna_core at its own bias (``core.sp``)
   * - M1's current and vg at every code
     - operating point at each code (``core.sp``)
   * - M1's current against gate-source voltage at code 8
     - ``dc`` sweep of the gate by -20 to 20 mV in 1 mV steps (``core.sp``)
   * - :math:`C_Y` of the three-port at the same codes
     - nine ``.noise`` runs a code (``core_noise.sp``)
   * - :math:`Y` and :math:`C_Y` of Cin, Rb, the start-up switch and Rg
     - ``sp`` with noise, six ports (``passives_input.sp``)
   * - :math:`Y` and :math:`C_Y` of Cout and the detector's input
     - ``sp`` with noise, three ports (``passives_output.sp``)
   * - L and Q of Lg, Ls and Ld, the wire loads
     - read from ``spice/lna_top.sp``
   * - detector shift for a tone at rfout
     - transient of lna_det and lna_detref at 27 C and 1.8 V (``detector.sp``)

The core deck feeds lna_core as the lna does: the gate from vg, the drain from
vdd through Ld's loss resistance (7.28 ohm) and the source to ground through
Ls's (0.46 ohm), each through 1 H and a noiseless resistor, with the ports
behind 1 F. Rg2 and the vcas bypass are the top level's instances. Ls's
resistance lifts the source by 3.6 mV at tt, which lowers M1's current at
code 8 from the 8.33 mA that lna_core draws with its source grounded (as the
dac bench reads it) to 7.85 mA. The model reads its currents in the core deck,
so that they are those of the lna.

The kit parts are measured in two decks, because ngspice's ``sp`` slows about
tenfold for every port past six (Design failures, entry Ports of an sp
analysis). Each port is biased at its net's dc level, vg on n2 and g1.

Noise of the core
~~~~~~~~~~~~~~~~~

The noise of ``sp`` leaves out flicker noise, which at 2.44 GHz is still
0.038 of F - 1 at tt (the noise bench's share_m1_flicker), so :math:`C_Y` of
the core comes from ``.noise``. Each port is closed by :math:`r` = 0.01 ohm,
far below the impedance of every port, so that the voltage across it is
:math:`r` times the port's short-circuit noise current. With every port on
:math:`r`, the density across port :math:`k` gives :math:`C_{kk}` and that of
port :math:`k` less port :math:`l` gives the real part of :math:`C_{kl}`. With
port :math:`l` closed by a reactance :math:`X` (:math:`X = r` at 2.44 GHz)
instead,

.. math::

   S = r^2 C_{kk} + X^2 C_{ll} - 2 r X\, \mathrm{Im}\, C_{kl}

gives the imaginary part. At tt, code 8, the matrix so found exceeds that of
``sp`` by a term of nearly rank one in the drain and source ports, the flicker
noise of the cascode.

Trim steps
~~~~~~~~~~

:math:`Y` and :math:`C_Y` of the core at 2.44 GHz are interpolated in M1's
current by the polynomial through the five codes of the ``sp`` runs, and the
lna is computed at the current that the core deck reads at each code.
``step_max_db`` is the largest change of S21 between neighbouring codes,
either way. A scratch run at tt with ``sp`` at all 16 codes put the
interpolated S21 within 0.0004 dB of the direct one. The model's steps follow
the currents of the dac as drawn, so a slip in the dac's layout reaches them.

At code 8 the polynomial passes through a fitted three-port, so model_s21
cannot see an error of the interpolation. The bench therefore also runs the
whole lna by ``sp`` at codes 3 and 12, which lie between the fit codes, in one
deck (``amplifier_codes_sp.sp``). For each of them it prints the model's S21
(``s21_code3_db``), the transistors' (``s21_transistor_code3_db``) and their
difference (``s21_code3_error_db``), and ``s21_interpolated_error_db`` is the
difference of larger magnitude, with its sign. At tt S21 at codes 3 and 12
lies 0.99 dB below and 0.57 dB above S21 at code 8, so a model that held the
core at one code would fail the check.

Third-order intercept
~~~~~~~~~~~~~~~~~~~~~

A cubic :math:`a_0 + a_1 v + a_2 v^2 + a_3 v^3` is fitted by least squares to
M1's current against its gate-source voltage :math:`v` (the sweep less the
movement of the source on Ls's resistance). The gate-referred intercept is the
peak amplitude

.. math::

   V_{IP3} = \sqrt{\frac{4}{3} \left| \frac{a_1}{a_3} \right|},

and the model carries it to the source through the whole network at 2.44 GHz:
with :math:`H` the gate-source voltage of the core over the source's
open-circuit voltage,

.. math::

   \mathrm{IIP3} = \frac{(V_{IP3} / |H|)^2}{8 R_s}.

The figure keeps only the core's own third-order term. It leaves out the
loop's feedback on the third-order product and the second-order term
(:math:`a_2` = 0.49 A/V\ :sup:`2` against :math:`a_1` = 0.102 A/V at tt)
mixing through Ls and the input network. No two-tone transient of the
present netlist is recorded beside it. The datasheet curves of the
fundamental and the third-order output are the small-signal lines of slope 1
and 3 carried on to the intercept.

Detector error
~~~~~~~~~~~~~~

lna_det and lna_detref are run with test_en high at 27 C and 1.8 V, the
trim procedure's conditions, with lna_core at code 8 sinking their currents.
rfout is driven by a tone of the peak that -30 dBm gives at the typical gain
(G_typ, 14.230 dB). The shift of vdet, tone on (145 to 170 ns) less tone off
(5 to 20 ns, the procedure's windows), is converted by the procedure's law with its detector constant, and
``detector_error_db`` is the gain so read less the gain that made the tone.
The transient takes about 35 s, so it runs beside the other decks.

Figures
-------

The figures are those of the model bench in the clean-clone CI run of commit
c5c8f2d, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - S21, model (dB)
     - 14.243
     - 14.174
     - 14.331
     - 14.561
   * - S21, model less transistors (dB)
     - -0.0011
     - -0.0010
     - -0.0012
     - -0.0011
   * - NF, model (dB)
     - 3.485
     - 4.459
     - 3.033
     - 2.343
   * - NF, model less ``.noise`` (dB)
     - +0.009
     - +0.011
     - +0.008
     - +0.010
   * - largest trim step (dB)
     - 0.277
     - 0.285
     - 0.307
     - 0.241
   * - M1's current at code 8 (mA)
     - 7.924
     - 8.596
     - 6.217
     - 7.218
   * - gate-referred intercept (mV peak)
     - 519
     - 1318
     - 368
     - 347
   * - IIP3 (dBm)
     - +5.9
     - +14.1
     - +2.8
     - +3.1
   * - detector error at 27 C and 1.8 V (dB)
     - +0.008
     - +0.030
     - +0.030
     - -0.023

ss and ss_cold share the detector's figure, since it is run at 27 C and 1.8 V
on the same process. The intercept at ss is high because M1's third-order
term there lies near its zero crossing between weak and strong inversion, so
the figure is sensitive to the bias.

At tt the model's S21 runs from 12.57 dB at code 0 to 15.08 dB at code 15 and
its NF from 3.88 to 3.30 dB. Over 2.29 to 2.59 GHz at code 8, S21 falls from
14.25 to 13.83 dB and NF rises from 3.39 to 3.60 dB.

The check at codes 3 and 12, from the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - S21 at code 3, model (dB)
     - 13.334
     - 13.247
     - 13.309
     - 13.805
   * - S21 at code 12, model (dB)
     - 14.769
     - 14.704
     - 14.930
     - 14.984
   * - S21 at code 3, model less transistors (dB)
     - -0.0019
     - -0.0018
     - -0.0012
     - -0.0010
   * - S21 at code 12, model less transistors (dB)
     - -0.0013
     - -0.0016
     - -0.0016
     - -0.0008

The curves are written to ``model.json`` in the run folder:

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - ``frequency_ghz``, ``s21_db``, ``nf_db``
     - S21 and NF at code 8 over 2.29 to 2.59 GHz
   * - ``code``, ``m1_current_ma``, ``s21_code_db``, ``nf_code_db``
     - M1's current, S21 and NF at 2.44 GHz at every code
   * - ``pin_dbm``, ``fundamental_dbm``, ``third_order_dbm``
     - output of a tone and of its third-order product against the
       available input power, -40 to 0 dBm, from the model's S21 and IIP3
   * - ``corner``, ``temp_c``, ``iip3_dbm``
     - the run's corner and temperature, and the intercept

Verification
------------

The rows of the model in ``signoff/lna.toml``:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - model_s21
     - ``model.s21_error_db``
     - within 0.5 dB
   * - model_nf
     - ``model.nf_error_db``
     - within 0.05 dB
   * - model_trim_step
     - ``model.step_max_db``
     - at most 0.5 dB
   * - model_s21_interpolated
     - ``model.s21_interpolated_error_db``
     - within 0.5 dB
   * - iip3 (stretch)
     - ``model.iip3_dbm``
     - at least -10 dBm

The bound of model_nf is tight on purpose. The model's noise is that of the
same devices by exact two-port algebra, so it differs from ``.noise`` of the
whole lna only by what it holds at AC ground (0.011 dB at most at the four
corners), and 0.05 dB still fails a dropped source as small as M1's flicker
noise, which read 0.074 dB at tt when ``sp``'s noise was used.

The planted fault ``tests/faults/dac_bits_swapped.patch`` gives bits 2 and 3
of the dac each other's unit count in the layout script's array table. It
fails model_trim_step at every corner (0.90 to 1.24 dB, the worst at
ss_cold), against 0.24 to 0.31 dB on the clean tree, in the faults check of
the clean-clone CI run of commit c5c8f2d.

``tests/test_model.py`` holds the known answers: an input loop of ideal parts
(Cin, Lg, Rg, a transconductor with its drain noise, Ls) whose S21, noise
figure and gate voltage are worked out at resonance, matched resistive pads
whose noise figure is their loss, a tee closed at one port, a cubic of known
intercept, correlation matrices rebuilt from their terminated densities, and
truncated, garbled and mismatched inputs that must fail.
