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
     - The replica copies M1 and M2 at 1:36 and is fed by the dac. vcas comes
       from a copy of M2 over a low-vt diode, so vds of M1 is held between
       0.40 and 0.54 V at every corner and code (0.38 V at the fast, hot,
       low-supply crossing), and M1r sees the same vds.
     - rows ``k``, ``delta`` at codes 0, 8 and 15; ``m1_vds`` at codes 0 and
       15 at every corner; read gain against code printed by ``make trim``
   * - R3
     - Sizing the dac steps by "S21 moves half as much as gm" ignores the loss
       in the input loop, so the steps come out too large at ff.
     - high
     - The dac base and unit (45 and 3 units of ibias/6) were sized from the
       simulated S21 against code.
     - row ``trim_step`` (largest read step at most 0.5 dB), row
       ``s21_trimmed``
   * - R4
     - A linear dac centred on code 8 reaches only 15/8 of the current, which
       cannot buy a symmetric 2 dB range with 0.5 dB steps.
     - medium
     - The range is set from the simulated spread: code 0 is 0.65 and code 15
       1.30 of the code-8 current, 12.5 to 15.0 dB at tt.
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
     - M2's gate is contacted at both ends (Rg2 6.37 ohm), gm is held by ibias,
       and NF is taken at ss from ``.noise`` at 85 C with the res corner.
     - row ``nf`` at ss
   * - R7
     - An ideal Rg at 48.2 ohm/sq ignores the kit's res corners, so k at ff and
       NF at ss were judged on the wrong damping and noise.
     - medium
     - Rg and Rg2 are ``res_generic_po`` instances of 0.44 and 0.13 squares,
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
       benches simulate. lna_core is drawn, and every bench of
       ``signoff/lna.toml`` simulates its extraction.
     - lvs and pex of ``signoff run signoff/lna_core.toml``

A third case of the second reading held that a replica fixing vds of M1 at vgs
of M1 would put f_k above 2.4 GHz, because eq. 6 asks for gm/gds near 4.5 at
Cg of 1 pF and Rg of 20 ohm. It did not hold for the kit's device. The device
tables give f_k of 2.14 GHz at 15 um fingers, vds 0.8 V and gm/ID 14, where
gm/gds is 18.6, because eq. 6 reads f_k 14 to 60 percent high at L = 0.15 um.
vds of M1 is still a design variable, set by the vcas branch that the first
case called for, and the device bench reads f_k of 2.13 GHz at M1's own
operating point (vds 0.48 V) with 14.5 um fingers.

Review of the first cut
-----------------------

The first cut was read netlist by netlist and run again: a clean-clone CI run,
scratch runs of single benches, noise contributions by device at tt and ss, M1
as one, six and 72 instances, and scikit-rf's k and mu on every S-parameter
file. A reading of the revised plan followed. The cases below are the faults
found, each with its fix in the second cut and the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - NF at ss is 5.10 dB against 4.5 dB, with M1's channel 0.90, Rg 0.65, M2
       0.23 and M1's body network 0.21 of F - 1 (1.82 allowed).
     - high
     - M1 written as extracted (R12), Rg with its contacts at the f_k margin
       (13 um fingers, f_k 2.32 GHz at tt), the replica at 1:36 with 7.8 mA in
       M1 (14.73 mW at tt), Ls 0.3 nH. NF at ss reads 4.38 dB on the
       schematic with estimated wire loads. On the extracted core it read
       4.54 dB; Cin of 12.8 pF with Lg of 2.5 nH, and a start-up switch
       across Rb that keeps Rb times Cin out of the settling, bring it to
       4.46 dB. The attempts are in the design failures, sections Noise
       figure at ss and Noise figure at ss on the extracted core, and the
       figure of the CI run is in the README.
     - row ``nf`` at ss; the noise bench's shares of F - 1 at every corner
   * - R12
     - The kit gives every nfet_01v8 instance one 50 ohm body network, so M1
       as one 1044 um instance reads NF 0.33 dB higher than the 72 devices
       that Magic extracts, and LVS cannot see the difference.
     - high
     - ``spice/lna_cascode.py`` types out M1 and M2 one instance per gate
       stripe. The noise bench prints NF with M1 as one instance
       (``nf_lumped_db``) as a pessimistic bound.
     - noise bench at every corner; the device count of the first extraction
   * - R13
     - Rg counted the gate poly only. One 152 ohm poly contact per finger
       head adds 2.1 ohm over 72 fingers, in neither netlist.
     - medium
     - The fingers were narrowed from 14.5 to 13 um for the same f_k margin,
       and later to 12.865 um (R31) and 12.75 um (R43). Rg is the channel
       poly, 48.2*12.75/(3*0.15)/72 = 18.97 ohm, plus the drawn gate path of
       two poly contacts a finger, the head poly, li, vias and the g1 bus
       (2.16 ohm), 21.13 ohm in ``spice/lna_top.sp``. Rg2 of M2, contacted
       at both ends, is 6.37 ohm. Layout, section Gate resistance, counts
       each path.
     - row ``fk`` at tt; row ``nf`` at ss
   * - R14
     - With M1 and M2 finger by finger, the trim procedure and the detector
       runs cost several times more CPU time, and CI could pass 30 minutes.
     - high
     - One procedure on the extracted core took 17.6 minutes as one ngspice
       run at tt, against 8.5 minutes on the schematic. Its codes now run as
       four single-thread ngspice runs of four codes each, and one corner
       takes about 5.5 minutes of wall time. The detector windows were kept,
       and since R43 the tone-on reading at 145 to 170 ns is settled.
     - CI wall time and the slowest bench, README
   * - R15
     - The lowest vds of M1 is at the fast, hot, low-supply crossing, so a
       lower vds at the corners fails ``m1_vds`` there.
     - medium
     - vds of M1 was not lowered. The crossing is recorded in the design
       failures, section Crossings.
     - row ``m1_vds``; section Crossings
   * - R16
     - With test_en high the detector and its reference are biased and the
       mux is enabled, and no stability or gain row saw that mode.
     - medium
     - The mode bench runs the S-parameters at code 8 in both modes.
     - rows ``k_test_mode``, ``delta_test_mode``, ``s21_test_change``
   * - R17
     - The untrimmed spread from mismatch of the replica and the dac units,
       and the dac's monotonicity over mismatch, were not measured.
     - medium
     - Ten fixed-seed samples of S21 at code 8 and of M1's current at every
       code from the dac bench.
     - rows ``s21_code8_mismatch``, ``s21_code8_spread``, ``dac_monotonic``,
       ``dac_step``
   * - R18
     - The device bench typed its own copy of M1, the fault patch applied
       only by fuzz, the mux's cold band and the start-up figures were not
       recorded.
     - low
     - The device bench instantiates ``lna_input`` and ``lna_gate_m1``, the
       cells' own definitions. The patch was regenerated. The function bench
       prints its settling time, and the mux band is recorded.
     - row ``fk``; the fault check of ``signoff run``; section Crossings

Review of the built design
--------------------------

The built design was reviewed after the first clean-clone CI run that ended in
SIGNOFF PASS (R19 to R27), and the plan for the low-power and sleep modes
with it (R28 to R32). R33 and R34 were met while the modes were built. The
cases below are those of the margins and the modes, each with its fix and
the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - NF at ss passed by 0.08 dB at the picked code 9 and was 4.46 dB at code
       8 and 4.51 dB at code 7, so a read gain 0.2 dB high makes the ss die
       pick code 7 and miss 4.5 dB. The row ``nf`` judges the nominal pick
       only.
     - high
     - The own row nf_code8 holds NF at code 8 at every corner, one code
       below the nominal pick at ss, with the counted wiring (R20). The
       levers are in the design failures, section Noise figure with the
       counted wiring.
     - rows ``nf_code8`` and ``nf``
   * - R20
     - The layout notes counted 0.37 ohm on the s path and 0.37 ohm on the d
       path, which no netlist held, because the extraction is capacitance
       only.
     - high
     - The s and d paths stand in ``spice/lna_top.sp`` as the kit's
       first-metal resistors of the counted size (s 0.260 ohm after the s
       riser was widened, d 0.373 ohm). x is bare shared diffusion and has
       none. The trim constants were refitted on that netlist, and the
       resistance cross-check was repeated on the present drawing (Layout,
       section Resistance cross-check).
     - rows ``nf``, ``nf_code8``, ``s21``, ``s21_trimmed``; the noise
       bench's wiring share
   * - R21
     - vdet sat at half of vdd less a vgs and moved 0.502 V/V with the supply,
       so 0.6 mV of supply change between the procedure's two reads was
       0.2 dB of read gain.
     - medium
     - The follower bias vb comes from ibias through a replica of the
       follower and a resistor in lna_detref (R30).
     - row ``test_gain_supply_step``; vdet's supply sensitivity printed by
       the detect bench
   * - R22
     - G_typ was S21 from sp and the detector constant was fitted in a 220 to
       260 ns window, while the procedure reads 145 to 170 ns, so code 8 at
       tt read 0.068 dB below G_typ and the row test_gain at tt was circular.
     - medium
     - G_typ and the detector constant are fitted from the procedure's own
       reading at tt, in its own window, on the netlist that CI simulates,
       with the runs named in ``lna/procedure.py``.
     - row ``trim_read_error``
   * - R23
     - Supply power at tt and code 8 meets 15 mW, but the mismatch samples
       spread about it, and the NF rows cannot afford less current.
     - low
     - The specification's row is typical. The datasheet states the spread
       over 10 mismatch samples and its conflict with NF.
     - power bench with 10 samples, datasheet
   * - R24
     - The model's S21 was held to the transistors only at codes its
       three-port was fitted at, so model_s21 could not fail there.
     - medium
     - The model is also compared at codes 3 and 12, which its fit does not
       use.
     - row ``model_s21_interpolated``
   * - R25
     - The output was tuned near 2.14 GHz, with S22 of -8.5 dB in band at ss
       and S21 tilting 0.4 dB across the band.
     - low
     - Ld 3.3 nH and Cout 20 by 20 um centre the output on 2.44 GHz. The
       sparams bench prints the S21 tilt across the band.
     - row ``s22``
   * - R26
     - After a frame of code 15 the supply current settled at 776 to 859 ns
       in a 1 us run, so settling after a code change was not shown.
     - low
     - The function bench prints the settling after the frame's load edge.
     - row ``settle_code_change``
   * - R27
     - A new user met a package imported from another checkout, no LVS or DRC
       verdict from make, Magic's errors for a wrong PDK_ROOT, argparse usage
       for an empty CORNER, and a silent ``make trim``.
     - low
     - The Makefile sets PYTHONPATH to the project, checks PDK_ROOT and
       CORNER first with one line each, prints the DRC and LVS verdicts, and
       ``make trim`` prints a line a code.
     - ``tests/test_make.py``; README
   * - R28
     - In the planned sleep mode the start-up timer's resistor (rpor) stays
       fed with p held at vss, about 9 uA at tt, and a frame with sleep and
       test_en both high keeps the detector's bias on.
     - high
     - rpor hangs from the inverse of sleep and an nmos holds p at vss in
       sleep, so both ends of rpor sit at vss. lna_ctrl drives test_en low
       while sleep is set, and the vb generator's source and cascode hang
       from the mirror's gate, which is pulled to vdd in sleep, so the
       detector bias is off in sleep even with the test_en pin high (R33).
     - rows ``sleep_current``, ``sleep_current_hot`` (test_en low and high),
       ``function_sleep_current``; the register bench's sleep cases
   * - R29
     - Reading vref through the mux after vdet in the tone-on state shares
       atest's 5 pF onto vref's filter, and a settled read would take 93 to
       144 ns more per code.
     - medium
     - The procedure keeps one read of vdet per tone state and its length,
       and the supply sensitivity is removed at its source (R30).
     - the procedure's time in the CI log
   * - R30
     - vdet and vref are read one after the other through one pin, so a supply
       step between them is not cancelled, and a row that stepped the supply
       between the tone states of a vdet less vref read could never fail.
     - medium
     - vb taken from ibias, so that vdet follows the supply only through the
       output conductance of the devices (0.05 V/V or less). The row steps
       the supply between the tone-off and tone-on reads of vdet.
     - row ``test_gain_supply_step``
   * - R31
     - The NF levers were overstated, and the row nf fails the moment the
       counted wiring lands alone.
     - medium
     - The wiring and its levers landed in one change, each lever's worth
       recorded: the drawn s path (-0.033 dB), M1's current raised by three
       dac units (-0.043 dB, with the vcas branch kept at its current for
       start-up) and half the f_k margin at tt (-0.040 dB).
     - rows ``nf`` and ``nf_code8`` with the wiring; design failures,
       section Noise figure with the counted wiring
   * - R32
     - The detector reads the voltage at rfout, so the mixer as the load moves
       the trim.
     - medium
     - No fix in this IP. The mixer's plan must fit the detector constant and
       G_typ with the mixer's extracted input as the load and the LO off, or
       read the trim at its IF output, and derive its S11 bound from that.
     - the mixer's own review, before its design
   * - R33
     - After R30 the vb generator's source and cascode in lna_detref had
       their gates on the ibias pin, which the planned sleep switch cuts off
       from the mirror. In sleep the pin falls towards vss, so with the
       test_en pin high these pmos devices would conduct fully.
     - high
     - lna_detref takes the mirror's gate (pbias, a port of lna_core) in
       place of the pin, as every other pmos source does.
     - row ``sleep_current_hot`` with test_en high
   * - R34
     - Low power halves the mirrored currents, but the whole supply power at
       tt falls only to 7.91 mW against 8 mW, because M1's current halves
       less than exactly (its source wiring and Ls degenerate it less at
       half the current). vds of M1 at ff, 85 C, 1.62 V, code 15 is 0.359 V
       against 0.35 V, and the worst S11 in band at ff is -12.4 dB with the
       picked code 11 and -11.4 dB at code 0 (sparams bench, lp high).
     - low
     - None. The rows hold, with the margins stated in the datasheet's modes
       table. More low-power units would break the halving that keeps the
       code's meaning.
     - rows ``lp_power``, ``lp_m1_vds_hot``, ``lp_s11``
   * - R43
     - Constants fitted before atest settled let settled reads pick code 7
       at ss, where NF read 4.515 dB.
     - medium
     - The detector settles within the read, the constants are refitted,
       and 12.75 um fingers hold NF at code 7.
     - row ``nf_settled_pick``, NF at the code below printed
   * - R44
     - A supply returning within tens of microseconds finds the start-up
       timer charged, so settling exceeds 680 ns at tt and ss_cold.
     - low
     - None. The start-up row and README state its condition: a supply from
       0 V, timer discharged.
     - row ``startup``
