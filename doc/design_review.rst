Design review
=============

The plan was reviewed before design work by reading the requirements and the
plan, and a second reading of the plan added three cases on the bias. Every case
below is a failing case worked through by hand, its fix in the design, and the
run or test that now covers it. Rows named in the last column are rows of
``signoff/lna.toml`` and its included limits, run by ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - S21 of 16 dB at 6 mA needs a gm/ID that a device held at the edge of
       saturation cannot give, so the slow corner ends below 10 dB after trim.
     - high
     - S21 is budgeted from the input-loop formula with the share of current
       that the cascode passes. M1 runs at 7 mA and gm/ID near 14, 0.5 V past
       its source, for 13.8 dB at tt and code 8.
     - ``make tables`` (gm at the chosen point), rows ``s21``, ``s21_code8``
   * - R2
     - A vcas generator that ignores the code puts M1 into triode above code 8,
       so the gain peaks and falls with code and the slow die cannot be trimmed
       up.
     - high
     - The replica copies M1 and M2 at 1:18 and is fed by the dac. vcas comes
       from a copy of M2 over a low-vt diode, so vds of M1 is held between
       0.43 and 0.56 V at every corner and code, and M1r sees the same vds.
     - rows ``k``, ``delta`` at codes 0, 8 and 15; ``m1_vds`` at codes 0 and
       15 at every corner; read gain against code printed by ``make trim``
   * - R3
     - Sizing the dac steps by "S21 moves half as much as gm" ignores the loss
       in the input loop, so the steps come out too large at ff.
     - high
     - The dac base and unit (70 and 6 units of ibias/6) were sized from the
       simulated S21 against code.
     - row ``trim_step`` (largest read step at most 0.5 dB), row
       ``s21_trimmed``
   * - R4
     - A linear dac centred on code 8 reaches only 15/8 of the current, which
       cannot buy a symmetric 2 dB range with 0.5 dB steps.
     - medium
     - The range is set from the simulated spread: code 0 is 0.6 and code 15
       1.36 of the code-8 current, 11.3 to 15.0 dB at tt.
     - ``sparams`` at codes 0, 8 and 15 at every corner, row ``power`` at code 8
   * - R5
     - With a constant ibias, gm rises 1.1 to 1.75 dB from 27 C to -40 C and the
       ff die ends outside the trim window.
     - high
     - ibias rises as (T/300 K)^0.76, the exponent from ``make tables`` that
       holds gm of M1 at its operating point. The detector tap is a ratio of two
       MIM capacitors.
     - row ``s21_trimmed`` at ff and ss_cold, row ``s21_code8`` at every corner
   * - R6
     - NF at ss was budgeted with typical gm and a fixed Rg, and M2's noise
       through a one-end gate contact was left out.
     - high
     - M2's gate is contacted at both ends (Rg2 5.4 ohm), gm is held by ibias,
       and NF is taken at ss from ``.noise`` at 85 C with the res corner.
     - row ``nf`` at ss
   * - R7
     - An ideal Rg at 48.2 ohm/sq ignores the kit's res corners, so k at ff and
       NF at ss were judged on the wrong damping and noise.
     - medium
     - Rg and Rg2 are ``res_generic_po`` instances of 0.45 and 0.11 squares,
       so they follow the res corner and temperature and make noise.
     - ``sparams`` and ``device`` at ff (f_k of the bare M1 reads 2.48 GHz
       there, while k of the amplifier stays above 2.9), row ``nf`` at ss
   * - R8
     - A replica whose M2 copy sat at 0.4 V vds while M2 sat at 1.5 V let M1
       draw 0.55 to 1.65 mA more than its copy, and a device bench biased like
       the replica reported the wrong f_k.
     - medium
     - In the wide-swing replica M1r's drain sits at vcas less vgs of M2r,
       exactly as M1's does. The device bench biases the bare M1 at the vgs
       and vds read from an operating point of the whole LNA, and supply power
       comes from a transient of the whole LNA.
     - rows ``power`` and ``fk`` at tt
   * - R9
     - Eq. 6 with a channel resistance reads f_k lower than the kit can
       simulate, because nfet_01v8 has no non-quasi-static model.
     - low
     - f_k is taken from simulated Y parameters with Rg, eq. 6 is evaluated
       with ri = 0 beside it, and sizing aims at 2.2 GHz.
     - row ``fk``, ``tests/test_device.py`` (eq. 6 against the exact k of a
       typed-in device)
   * - R10
     - The CPU budget left out the fault reruns, which are costly on a trim
       row.
     - low
     - The planted fault is judged on ``s21_code8`` (the sparams bench at
       code 8). The procedure deck uses a maximum step of 20 ps.
     - a whole ``signoff run`` with its fault, timed in the CI log
   * - B1
     - The stacked diode replica leaves the dac about 70 mV at 1.62 V, -40 C and
       the ss corner, so the dac current hardly follows the code.
     - high
     - The wide-swing replica puts the dac's output at vg (one vgs above vss),
       not at vcas, which leaves the dac 0.80 V at ss_cold and code 15.
     - row ``dac_headroom`` at codes 0 and 15 at every corner
   * - B2
     - The rf rows can pass on a schematic core that has neither estimated nor
       extracted wiring once the estimates are removed at layout.
     - medium
     - The cells keep their estimated wire loads until the core is drawn, and
       the drawn core's extracted netlist must then be the one that the rf
       benches simulate. The layout is not built yet.
     - open item ``lna_core_layout`` in ``signoff/pending``

A third case of the second reading held that a replica fixing vds of M1 at vgs
of M1 would put f_k above 2.4 GHz, because eq. 6 asks for gm/gds near 4.5 at
Cg of 1 pF and Rg of 20 ohm. It did not hold for the kit's device. The device
tables give f_k of 2.14 GHz at 15 um fingers, vds 0.8 V and gm/ID 14, where
gm/gds is 18.6, because eq. 6 reads f_k 14 to 60 percent high at L = 0.15 um.
vds of M1 is still a design variable, set by the vcas branch that the first
case called for, and the device bench reads f_k of 2.13 GHz at M1's own
operating point (vds 0.48 V) with 14.5 um fingers.
