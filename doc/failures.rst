Design failures
===============

Each entry is a failure met while the design was built, with its cause and
its fix.

ibias left unconnected
  The first lna_bias drew 1.8 nA from the supply. The ibias port was not tied to
  the pmos mirror diode, which sat on an internal net. The port is now the
  diode's drain and gate.

ngspice crash on ``meas sp``
  A ``meas`` on an ``sp`` result crashed ngspice 45 with a segmentation fault.
  The S-parameter decks now write a Touchstone file with ``wrs2p`` and the
  product code in ``lna.stability`` computes every figure from it.

Source resistor noise at the wrong temperature
  With ``temp=16.85`` on the 50 ohm source resistor, ngspice computed its noise
  at 317 K at a circuit temperature of 27 C, so the instance temperature was
  taken as an offset. NF read 0.2 dB high. The noise runs now leave the source
  at the circuit temperature, and ``lna.noise`` scales its output noise to
  290 K before the amplifier's own noise is referred to it. The load resistor
  has ``noisy=0`` because its noise is not the amplifier's.

Noise figure at ss with 6 mA
  The first cut ran M1 at 6 mA. Scratch ``.noise`` runs at 85 C on the kit's ss
  section (nominal res) read 4.96 dB with a fixed ibias and 4.74 dB with ibias
  rising with temperature. M1 now runs at 7 mA at code 8 (dac base 70 units, lsb 6 units),
  within the power row.

Function bench read before the bias settled
  Read at 380 to 400 ns after the supply ramp, the gain was 13.77 dB and the
  supply current 8.78 mA, against 12.99 dB and 7.55 mA at 800 ns. During the
  ramp the gate of M1 is pulled to about 1.1 V and the supply current peaks
  near 49 mA at 200 ns, and the gate then discharges through Rb into Cin. The
  bench now reads at 680 to 700 ns.

Detector reading set by the simulator tolerance
  At the default reltol of 1e-3 the shift at 45 mV peak read 5.86 mV with 20 ps
  steps and 7.22 mV with 5 ps steps, against 5.69 mV converged. The tap gate
  reaches dc only through 50 kohm, so charge lost to loose convergence becomes
  a false dc shift. The detect bench and the trim procedure run with
  ``method=trap reltol=1e-5``.

vds of M1 on the headroom line at ff
  At ff (-40 C, res low) and code 15 vds of M1 was 0.350 V against the 0.35 V
  row, because the vcas branch's drop is its ibias-derived current times a
  poly resistor, and both fall there. The resistor was lengthened from 20.9 to
  21.8 um, which gives 0.363 V at ff and 0.52 V at tt.

Bare device biased through the port's 50 ohm
  The first device bench set the bare M1's drain with the dc value of its .sp
  port source, but a port source keeps its 50 ohm at dc, so 7 mA dropped about
  0.36 V and the device sat near vds 0.15 V. f_k read 2.09 GHz there. The
  scratch runs that chose 14 um fingers had the same fault. The bench now
  biases the device through ideal bias tees and reads 2.15 GHz at vds 0.52 V,
  after the fingers were widened to 14.5 um to bring the device inside the
  2.2 GHz contour of the device tables (14.2 to 14.3 um at vds 0.5 V).

Input match after the wider fingers
  With 14.5 um fingers and the first match (Lg 4.5 nH, Ls 0.3 nH, Ld 3.5 nH)
  S21 at tt fell to 12.7 dB and NF rose to 4.15 dB. Scratch sparams and noise
  runs over Lg, Ls, Ld and Cout at tt gave Lg 3.4 nH, Ls 0.2 nH and Ld 3.8 nH,
  for 13.5 dB, S11 of -16 dB and NF of 4.01 dB.

vcas branch headroom over temperature
  The first vcas branch put one finger of M2 over a poly resistor, so vds of M1
  was the branch current times the resistor. Both rise with temperature and
  the res corner, so vds of M1 ran from 0.36 V at ff (-40 C) to 0.65 V at ss
  (85 C), and at ss vcas left the branch's pmos source only 0.18 V at 1.62 V.
  The resistor was replaced by a low-vt diode (40 fingers of 20/0.5 um) under 8
  fingers of M2 at an eighth of M2's current density, with a short poly
  resistor. The diode's vgs falls with temperature as the current rises, so
  vds of M1 then ran from 0.36 to 0.49 V and vcas left at least 0.31 V. M2 and
  its copies were then made low-vt, which lowers vcas by about 80 mV, and the
  diode was narrowed to 10 fingers, so vds of M1 now runs from 0.43 to 0.56 V
  and vcas leaves at least 0.33 V.

Noise figure at ss
  The first cut read 5.10 dB at ss (85 C, res high, 1.62 V) against the
  specification's 4.5 dB. Its shares of F - 1 were M1's channel 0.90, Rg 0.65,
  M2 0.23, M1's body network 0.21 and Lg 0.13. Three attempts of the first cut
  moved only current and finger count: M1 at 6 mA, M1 at 7 mA with 14.5 um
  fingers and the retuned match (4.93 dB from the trim bench at ss), and 54
  fingers in place of 72 (4.92 dB at ss). The second cut took the following
  steps, each run with ``.noise`` at ss on the kit's ss section with res high,
  code 8, in scratch decks beside ``signoff sim signoff/lna.toml noise``.

  1. M1 and M2 written one instance per gate stripe, as Magic extracts them.
     The kit gives every nfet_01v8 instance its own 50 ohm body network, so
     the single 1044 um instance carried one network for 72 fingers. NF at ss
     fell to 4.74 dB and S21 at tt rose from 13.81 to 14.42 dB at the same
     geometry. The body network's share fell from 0.21 to 0.003. The noise
     bench prints NF with M1 as one instance beside the figure as a
     pessimistic bound (``nf_lumped_db``).
  2. Rg with the drawn gate contacts, at the f_k margin. One poly contact per
     finger head adds 152/72 = 2.1 ohm, which the first cut left out. At fixed
     geometry, 9 % less Rg raised f_k from 2.09 to 2.28 GHz and read 4.56 dB.
     The fingers were then narrowed to 13 um, so that poly and contacts
     together (21.45 ohm) give f_k of 2.32 GHz at tt.
  3. The replica at 1:36 in place of 1:18 and M1's current raised. The dac now
     sources 42 base units and 3 units an LSB (code 8 is 66 units, 7.8 mA in
     M1), for 14.73 mW at tt. NF at ss reads 4.378 dB at code 8.
  4. Noise matching within the S11 margin. Scans of Lg from 2.2 to 4.6 nH, Ls
     from 0.15 to 0.5 nH and a larger Cin moved NF at ss by 0.02 dB at most
     while S11 stayed below -10 dB. Ls was set to 0.3 nH for S11 margin at
     every corner and Lg kept at 3.4 nH.
  5. Smaller levers, not taken. M2 at half its fingers read 0.04 dB lower at
     ss but cost 14 mV of vds of M1 and 2 dB of S11 margin. A lower vds of M1
     was estimated at 0.04 dB, and is held back by the fast, hot, low-supply
     crossing.

  NF at ss is now 4.378 dB from ``signoff sim signoff/lna.toml trim --corner
  ss`` (code 8 picked) on the schematic, with M1's channel 0.73, Rg 0.64, M2
  0.14 and Lg 0.13 of F - 1. The figure on the extracted core is given in the
  README.

Drain-source coupling of the first drawn cascode
  The first layout drew M1 and M2 as two multi-finger rows joined by first
  metal. Every finger carried li on its drain and source strips 0.26 um apart
  over 13 um, so the extraction put 73 fF from d to x across M2 and 74 fF from
  x to s across M1. Capacitance from d to x closes a positive feedback loop
  around the common-gate M2, and on the extracted core the least k fell to
  0.77 at ss_cold and code 15 (``signoff sim signoff/lna.toml sparams --corner
  ss_cold``). A smaller vcas bypass restored k but cost 0.03 dB of NF. The
  cascode is now drawn as stacked pairs in one diffusion, with x a bare strip
  between the two gates, which took d to x down to 15 fF.

x strip between a standard and an lvt gate
  The bare x strip was meant to be 0.29 um wide, but M1 is standard vt and M2
  low vt in one diffusion, and Magic's rule lvtn.3b keeps the two gates
  0.415 um apart. The wider strip costs about 0.027 dB of NF at ss. The
  schematic gives the x side of every finger the wider strip's junction.

Strips left in li
  To keep d and s apart, the stacked layout first carried first metal over
  only part of each strip, and the rest of each 13 um strip ran in li. The
  capacitance-only extraction cannot see that resistance, and a scratch
  extraction with ``parasitics = "rc"`` read NF at ss of 7.6 dB and S21 of
  8.3 dB at ss_cold. Every strip is now strapped in li and first metal over
  its whole length. The full straps put 67 fF from d to s and k fell to -0.05,
  so a first-metal shield at vss now runs over every x strip beside the d
  strap, which brings d to s to 28 fF and k to 1.64 for 5.7 mdB of NF.

xrc under Magic's poly rule
  The vcas branch's res_high_po of 1.41 by 0.5 um failed rule P+ poly.1a in
  Magic's full rules, which read the body 0.08 um short at each contact end.
  It is now 2.85 by 1.01 um, the same number of squares.

Noise figure at ss on the extracted core
  The schematic's 4.378 dB rose on the drawn core, because the drawn gate
  wiring adds capacitance to g1 and resistance to Rg. Each attempt below was
  run with ``signoff sim signoff/lna.toml noise --corner ss`` on the extracted
  core at code 8, with ``--out`` to a folder outside the repository; the scans
  edited Cin and Lg in a scratch worktree of the project.

  1. The drawn core with its gate paths counted in Rg. The earlier drawing
     (one poly contact a finger head) read 4.646 dB and the present one (two)
     4.536 dB (Layout, section Verification). With Rg at
     21.50 ohm and Rg2 at 6.47 ohm in ``spice/lna_top.sp`` NF at ss read
     4.541 dB, with M1's channel 0.792, Rg 0.646, M2 0.160 and Lg 0.129 of
     F - 1.
  2. Noise matching with a larger Cin. The schematic scans of the second cut
     (item 4 above) kept Cin at 4 pF. On the extracted core a larger Cin lets
     Lg fall, and Lg's series loss is the largest noise of the match:

     .. list-table::
        :header-rows: 1

        * - Cin side (um)
          - Lg (nH)
          - NF at ss (dB)
        * - 44.7
          - 3.4, 3.2, 3.0, 2.8
          - 4.541, 4.538, 4.538, 4.543
        * - 52
          - 3.0, 2.8
          - 4.510, 4.510
        * - 60
          - 3.0, 2.8, 2.6
          - 4.494, 4.490, 4.490
        * - 68
          - 2.8, 2.6
          - 4.479, 4.476
        * - 80
          - 2.6, 2.4
          - 4.464, 4.464
        * - 90
          - 2.4
          - 4.456
        * - 100
          - 2.4, 2.2
          - 4.451, 4.453

     With Cin 80 by 80 um (12.8 pF) and Lg 2.5 nH, NF at ss read 4.463 dB,
     Lg's share fell from 0.129 to 0.095, and ``signoff sim signoff/lna.toml
     sparams --corner C --samples 0`` read S11 at code 8 of -18.7, -17.5 and
     -16.6 dB at ss, tt and ff, k_min at code 8 of 2.38, 2.44 and 2.36. But
     the gate of M1 charges through Rb into Cin at power-up, and the function
     bench's settling at tt rose from 409 to 660 ns against the 680 ns of the
     startup row; at ss_cold it would pass 680 ns.
  3. Rb at 5 kohm, to halve Rb times Cin: NF at ss read 4.494 dB (Rb's share
     0.015), so it was not taken.
  4. A start-up switch across Rb (``spice/lna_startup.sp``). A power-on timer
     of a res_high_po and a 2 pF MIM capacitor holds a switch across Rb closed
     for about 200 ns after the supply is up (the switch opens at 300 to
     320 ns at ss_cold after the bench's 100 ns ramp), so the gate of M1 follows vg
     and Cin no longer sets the settling. The first switch, a standard-vt
     nfet, was hardly on at ss_cold: its source sits near 0.75 V over a body
     at vss, so with the gate at 1.62 V it had about 0.1 V of overdrive, the
     gate of M1 still lagged vg by 85 mV at 250 ns, and the settling read
     660 ns. The switch is now a low-vt nfet of 8 um. The settling reads 136 to
     246 ns at every corner and crossing (section Start-up) and NF at ss
     reads 4.462 dB.

Model S21 with the core in series feedback
  The first model took lna_core as a two-port of g1 and d with s grounded and
  added Ls as series feedback, and read S21 0.76 dB above the whole lna at tt.
  Series feedback lifts the two-port's common terminal, so the bulk of the
  cascode, the vcas bypass and every extracted capacitance to vss moved with
  the source. The core is now a three-port of g1, d and s against vss with the
  source port closed by Ls, which left 0.22 dB. The rest was the bias: Ls's
  0.46 ohm lifts M1's source by 3.6 mV in the lna, so M1 runs at 7.85 mA
  against 8.33 mA with its source grounded. The core deck now feeds the source
  and the drain through the dc resistance of Ls and Ld, and the model reads
  0.0003 dB above the lna at tt.

Ports of an sp analysis
  A deck with the top level's kit parts on twelve ports did not finish one
  frequency point of ngspice 45's ``sp`` in two minutes. With 20 fF on each
  port and 31 points with noise, six ports took 0.36 s, seven 0.83 s, eight
  3.3 s and nine 35 s, so the time grows about tenfold for each port past six.
  The parts are now measured in two decks of six and three ports, and the
  wire loads are ideal capacitors in the model.

Noise of sp without flicker noise
  With the core's correlation matrix from the noise of ``sp``, the model's NF
  read 0.074 dB below ``.noise`` of the whole lna at tt. A scratch comparison
  of the core alone between 50 ohm ports gave 1.917 dB from ``sp`` and
  2.016 dB from ``.noise``, and the difference of F - 1 equals the flicker
  share of ``.noise`` (0.036). ``sp`` leaves out flicker noise, which the
  kit's devices still show at 2.44 GHz. The core's matrix now comes from nine
  ``.noise`` runs a code with the ports closed by 0.01 ohm, and the model
  reads 0.009 dB above ``.noise`` at tt.

Output match off centre
  With the extracted core's drain capacitance, Ld of 3.8 nH and Cout of 20 by
  20 um put the output null near 2.14 GHz, and the worst S22 from 2.40 to
  2.48 GHz read -8.5 dB at ss. Scans of Ld from 3.2 to 3.8 nH and Cout from 18
  to 20 um with the sparams deck at code 8 at every corner chose 3.3 nH and 20
  by 20 um, which put the null at 2.44 GHz at tt. On the final core the CI
  run of commit c77826c reads the worst S22 in the band at -12.0 dB (ff, code
  15), and ``signoff sim signoff/lna.toml sparams --corner C --samples 0`` at
  codes 0, 8 and 15 reads the S21 tilt across the band between -0.03 and
  -0.24 dB. The own row s22 holds
  the band at every corner.

Noise figure with the counted wiring
  The layout notes counted 0.37 ohm in the s path of M1 and 0.37 ohm in the d
  path of M2, which the capacitance-only extraction leaves out. With both as
  first-metal resistors in ``spice/lna_top.sp``, ``signoff sim
  signoff/lna.toml noise --corner ss`` read NF at code 8 of 4.584 dB against
  4.462 dB without them, above the 4.5 dB of nf_code8. The s path cost
  0.12 dB and the d path 1.4 mdB. The s wiring also lowers the current of M1,
  because the replica's source sits at vss while M1's rises by the wiring's
  drop. Each attempt below was run with the same command at ss, and each kept
  the wiring in the netlist.

  1. The s path redrawn. The s riser widens below the g1 stacks and lands on
     the s bus with a grid of via1, and fourth and fifth metal run over the
     s bus. The count fell to 0.258 ohm and NF to 4.550 dB (-0.033 dB).
     Second metal over every s strap was tried as well, but it put 8 fF from
     d to s and 7 fF on g1 and was not kept. Ld and Cout were then recentred
     on 2.44 GHz (section Output match off centre), which read 4.555 dB.
  2. The bias overhead moved into M1. The vcas branch was halved (15 pmos
     units in place of 29, xm2c at 4 fingers, xmk at 5, xrc at 1.95 um) and
     the dac base raised from 42 to 45 units, so M1 runs about 4.5 % higher
     at every code. NF read 4.542 dB at 43 units and 4.513 dB at 45 units
     (-0.043 dB), and supply power at tt 14.82 mW against the 15 mW row. The
     halved branch then failed the function bench at ss_cold in the first
     clean-clone CI run of the change: the branch charges the 5 pF vcas
     bypass at power-up, and with half its current vcas reached only 0.61 V
     at 200 ns, so the dac drove vg to 1.57 V with M2r still off. The
     start-up switch could not pull the gate of M1 back to vg through Cin
     before it opened, supply current settled at 668 ns against the 680 ns
     of the startup row, and the gain before the code-15 frame read 1.07 dB
     high, so function_follow read -0.74 dB against at least 0.5 dB. The
     branch is back at 29 units, which settles at 246 ns at ss_cold, and the
     dac base stays at 45 units. NF at ss reads the same within 2 mdB, and
     supply power at tt is 14.90 mW.
  3. Half the f_k margin at tt. The fingers of M1, M2 and the replica were
     narrowed from 13 to 12.85 um, which cuts the channel poly of Rg from
     19.34 to 19.12 ohm and the gate capacitance with it. f_k at tt rose
     from 2.300 to 2.348 GHz (the margin to 2.4 GHz was 0.100 GHz) and NF
     read 4.469 dB (-0.044 dB). Scratch runs with 12.8 um read 2.365 GHz and
     4.459 dB, which spends more than half the margin. With the vcas branch
     back at 29 units, 12.85 um read 2.3501 GHz, at the edge of half the
     margin, so the fingers are now 12.865 um (Rg 21.30 ohm), which read
     2.3455 GHz and NF of 4.472 dB (-0.040 dB from attempt 2).

  With the count on the present strips (s 0.260 ohm, d 0.373 ohm), NF at ss
  reads 4.472 dB, 28 mdB inside nf_code8.

Detector reading moved by the supply
  vb was a share of the supply. Two 64 um res_high_po legs around the
  follower's replica put the follower sources at half of vdd less a vgs, so
  vdet moved 0.502 V/V at tt (run 1 below). The procedure subtracts two
  readings of vdet taken one after the other, so a supply change between them
  enters the shift in full, and 2 mV between the tone-off and tone-on reads
  moved the read gain at tt by 0.43 dB (run 1). vb is now the replica's vgs
  over an ibias-derived current in a resistor (datasheet, section Detector
  bias), and the same step moves the read gain by 0.058 dB. The first
  version of that generator had a 48 um resistor and a 2 um header. It put vb
  at 1.28 V at ss, 85 C and 1.62 V, and vdet moved 0.120 V/V there (run 2).
  An operating point of that run's deck showed the cascode with 46 mV across
  it, in triode. The resistor was shortened to 38 um and the header widened
  to 4 um, which leaves the cascode 0.14 V.

  .. code-block:: sh

     # run 1, the divider with the detect bench of the fix
     signoff sim -j 2 --samples 0 signoff/lna.toml detect --corner tt
     # run 2, the first ibias-fed generator
     signoff sim -j 1 --samples 0 signoff/lna.toml detect --corner ss --at temp=85 --at vdd=1.62

Trim bench past signoff's time-out
  The first clean-clone sign-off with the modes (commit 160446e) ended
  SIGNOFF FAIL: the four trim runs had not finished after signoff's 30
  minutes, so every row of the trim bench was not measured, and the spec
  group took 69 minutes. The trim bench runs sixteen single-thread ngspice
  runs of the procedure beside the eight jobs that signoff keeps going, and
  the modes added the sleep bench, longer function runs and the low-power
  runs to that load. The runs are bound by memory traffic on this machine:
  one code of the procedure took 114 s of CPU alone and 200 s with eight
  copies side by side. The trim bench now has ``minutes = 60``, and the sleep
  case through the register reads its awake gain before the first frame,
  which now sets sleep, so that it runs to 2.275 us instead of 3.125 us.
  The clean-clone CI run of d2ff013 then ended SIGNOFF PASS for both
  configurations in 73 minutes, with the trim runs done after 35 minutes.
  That misses the plan's aim of 30 minutes on this machine.

  .. code-block:: sh

     # one code of the procedure's deck from the trim bench at ss, with num_threads 1,
     # alone and then as eight copies at once, outside the repository
     ngspice -b procedure0.sp

Noise figure at ss with the code of a settled read
  The constants of the procedure were fitted on reads 125 to 150 ns after the
  tone starts, before atest had settled. Long runs of the procedure's deck
  with ibias at its documented 20 uA (run 1) read the code-8 shift at tt
  0.016 dB higher at 900 ns than in that window. The level rose past its
  final value to a peak near 230 ns and settled only after about 500 ns. The
  tone's onset kicked the followers' gates, and the kick decayed through the
  50 kohm gate resistors and the vb generator's 39 kohm, so vb itself rose by
  30 uV and returned over some 300 ns. A tester that reads settled levels
  reads every die about 0.02 dB higher, which moved the nominal ss die from
  code 8 to code 7, where NF at ss read 4.515 dB against the 4.5 dB of the nf
  row (run 2, the trim bench reading 495 to 520 ns). G_typ lay 0.006 dB
  below the midpoint of the ss die's settled reads at codes 7 and 8, well
  inside the read's own noise, which ``.noise`` at atest puts at 0.067 dB
  (one sigma of a tone-on less tone-off pair, 0.1 Hz to 1 kHz, run 3).

  The detector now settles inside the procedure's window. Its attempts, each
  judged by a run to 400 or 500 ns at tt or ss (run 4):

  1. vb generator at four times its current with a quarter of the resistor,
     gate resistors of 10 kohm. The overshoot was gone, but the follower's
     10 uA against the 2 pF filter and atest's 5 pF (28 ns) left the read
     within 0.001 dB only 250 ns after the tone.
  2. Followers at 30 uA (sinks mirrored at 1:3, followers and replica
     90 um wide) with the vb generator at three times its current. The rise
     took about 60 ns, but the gates' kick, now 60 uV on vb, decayed through
     vb's 14 kohm with 31 ns, and the read came within 0.002 dB at ss only
     200 ns after the tone.
  3. As 2, with the vb generator at 60 uA over about 6.3 kohm and gate
     resistors of about 6 kohm. The read 125 to 150 ns after the tone lies
     within 0.0004 dB of the 500 ns level at tt (code 8) and ss (code 7), and
     the read's noise falls to 0.046 dB (run 3). vb keeps the cascode 0.15 V
     at ss, 85 C and 1.62 V, as before.

  The first full sign-off of attempt 3 read the start-up settling at ff as
  711.6 ns against 680 ns (run 6). The vb source's eighteen units and their
  cascode had put 0.7 pF of gate on pbias, so the mirror and vg came up later,
  and the start-up switch opened with the gate of M1 90 mV below vg. Their
  gates now reach pbias through a transmission gate that is on only in the
  test mode, with a pull-up to vdd otherwise, and the same runs read 413 ns
  at ff and 306 ns at ss_cold, and a wake of 685 ns at ff.

  NF at ss at codes 7 and 8, on the same netlist with the documented ibias
  (run 5), against the levers at the top level and in the core:

  .. list-table::
     :header-rows: 1

     * - Change
       - Code 7 (dB)
       - Code 8 (dB)
     * - none
       - 4.515
       - 4.472
     * - Ls 0.25 nH
       - 4.516
       - 4.472
     * - vcas bypass 8.2 pF
       - 4.507
       - 4.464
     * - Cin 90 by 90 um, Lg 2.4 nH
       - 4.508
       - 4.465
     * - fingers of M1, M2 and the replica at 12.75 um
       - 4.482
       - 4.439

  The narrower fingers spend most of what was left of the f_k margin at tt
  (2.383 GHz against 2.4 GHz, from 2.346 GHz), and they are taken. The larger
  bypass slows vcas at power-up, which failed the start-up once before, and
  the larger Cin lengthens the settling after a code change, which has 44 ns
  to spare at ss, so neither is taken. G_typ and the detector constant are
  fitted again on the new netlist in the window, which is now settled.

  The new detector reads the res and cap high corner 0.20 dB higher than tt
  at 27 C, where the old one read it 0.08 dB higher (detect bench on a
  scratch corner, tt process with res and cap high, run 7), so the ss die's
  reads sit about 0.10 dB higher against G_typ than before. In the clean-clone
  CI run of commit c5c8f2d the ss die picks code 7, whose read lies 0.015 dB
  above G_typ and 0.074 dB inside the midpoint to code 6. NF at ss reads
  4.482 dB with code 7 and 4.529 dB with code 6. With the read's noise of
  0.046 dB drawn independently for every code, a calculation puts about 1.4 %
  of nominal ss dies on code 6 and 0.6 % on code 8, so NF at ss holds for the
  nominal pick but not for a pick one code low.

  Two tolerances were tried for the transient. reltol 1e-4 in place of 1e-5
  halves the points but moves the settled read by -0.018 dB at tt and
  -0.030 dB at ss, so it would move the picks and is not used. Steps of 10 ps
  in place of the procedure's 20 ps read 0.009 dB higher at tt, at twice the
  points.

  .. code-block:: sh

     # scratch copies of the project with a command bench of their own, outside the repository
     # run 1, the procedure's deck to 900 ns at codes 7 and 8, ibias_documented in place of the mirror
     signoff sim signoff/scratch.toml settle --corner tt,ss --samples 0
     # run 2, on commit e76e949
     signoff sim signoff/lna.toml trim --corner ss --samples 0
     # run 3, noise v(atest) from 0.1 Hz to 1 kHz with the tone off, test_en high
     signoff sim signoff/scratch.toml readnoise --corner tt --samples 0
     # run 4, each variant of the detector in its own copy
     signoff sim signoff/scratch.toml settle --corner tt --samples 0 --at stop=5.2e-7
     # run 5, .noise at codes 6, 7 and 8, each lever in its own copy
     signoff sim signoff/scratch.toml nfcode --corner ss --samples 0
     # run 6, the full sign-off of attempt 3 in a scratch copy, then function and sleep alone
     signoff run signoff/lna.toml
     signoff sim --samples 0 signoff/lna.toml function --corner ff,ss_cold
     signoff sim --samples 0 signoff/lna.toml sleep --corner ff
     # run 7, both detectors, with a scratch corner tt_rchigh (tt, 1.8 V, 27 C, res and cap high)
     signoff sim --samples 0 signoff/scratch.toml detect --corner tt_rchigh

Crossings
---------

The four corners of the specification's configuration pair slow process with
low supply and fast process with cold and high supply, and tie the res and cap
corner to the process. The crossings below combine the other ends of the
specification's ranges (supply 1.62 to 1.98 V, -40 to 85 C). Each bench was run
once at each crossing on the schematic, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Res and cap
     - Temperature
     - Supply
     - Set by
   * - slow, cold, high supply
     - ss
     - high
     - -40 C
     - 1.98 V
     - ``--corner ss_cold --at vdd=1.98``
   * - fast, hot, low supply
     - ff
     - low
     - 85 C
     - 1.62 V
     - ``--corner ff --at temp=85 --at vdd=1.62``
   * - ss_rclow
     - ss
     - low
     - 85 C
     - 1.62 V
     - scratch corner
   * - ff_rchigh
     - ff
     - high
     - -40 C
     - 1.98 V
     - scratch corner

The res and cap corner cannot be set by ``--at``, so the last two crossings
were run from a scratch copy of the tree at commit 4b74226, made outside the
repository with ``git archive HEAD | tar -x -C DIR``. The copy's
``signoff/cross.toml`` includes ``signoff/lna.toml`` and adds two corners:

.. code-block:: toml

   include = "signoff/lna.toml"

   [[corner]]
   name = "ss_rclow"
   process = "ss"
   vdd = 1.62
   temp = 85
   res = "low"
   cap = "low"

   [[corner]]
   name = "ff_rchigh"
   process = "ff"
   vdd = 1.98
   temp = -40
   res = "high"
   cap = "high"

The runs, each with ``--out`` to a folder outside the repository:

.. code-block:: sh

   # run 1, from the worktree (10 mismatch samples of detect included)
   signoff sim -j 1 signoff/lna.toml headroom sparams noise device power detect function --corner ss_cold --at vdd=1.98
   # run 2
   signoff sim -j 1 --samples 0 signoff/lna.toml detect --corner ss_cold --at temp=-40 --at vdd=1.98
   # run 3
   signoff sim -j 1 --samples 0 signoff/lna.toml headroom sparams noise device power detect function --corner ff --at temp=85 --at vdd=1.62
   # run 4
   signoff sim -j 1 signoff/lna.toml trim --corner ff --at temp=85 --at vdd=1.62
   # run 5, from the scratch copy
   signoff sim -j 1 --samples 0 signoff/cross.toml headroom sparams noise device power detect function --corner ss_rclow,ff_rchigh
   # runs 6 and 7, from the scratch copy
   signoff sim -j 1 signoff/cross.toml trim --corner ss_rclow
   signoff sim -j 1 signoff/cross.toml trim --corner ff_rchigh
   # run 8, the bare device at the four corners for comparison
   signoff sim -j 1 signoff/lna.toml device --corner tt,ss,ss_cold,ff

Every binding row holds at every crossing. The detect bench keeps the test
rows' 27 C unless ``--at temp`` is given, so its readings at other temperatures
are printed for the record only. The trim bench was not run at the slow, cold,
high-supply crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench (run)
     - Figures
     - Rows
   * - slow, cold, high supply
     - headroom (1)
     - m1_vds 0.535 V, dac_vsd 1.154 V (both code 15), vcas_vsd 0.689 V
     - m1_vds, dac_headroom, vcas_headroom hold
   * -
     - sparams (1)
     - k_min 2.72 (code 15), delta_max 0.992 (code 0), S21 15.32 dB at code 8,
       S11 -16.4 dB (code 0)
     - k, delta, s21_code8 hold
   * -
     - noise (1)
     - NF 2.98 dB at code 8
     - no row (nf is judged on trim)
   * -
     - device (1)
     - f_k 2.25 GHz
     - fk, fk_corners hold
   * -
     - power (1)
     - 13.13 mW
     - power holds
   * -
     - detect (1, 2)
     - gain error -0.02 dB at 27 C and 1.98 V, -0.029 to -0.004 dB over 10
       samples; +0.96 dB at -40 C
     - test_gain, test_gain_mismatch hold at 27 C
   * -
     - function (1)
     - gain 15.27 dB
     - function holds
   * - fast, hot, low supply
     - headroom (3)
     - m1_vds 0.402 V, dac_vsd 0.880 V (both code 15), vcas_vsd 0.641 V
     - m1_vds, dac_headroom, vcas_headroom hold
   * -
     - sparams (3)
     - k_min 2.70 (code 15), delta_max 0.992 (code 0), S21 14.13 dB at code 8,
       S11 -14.1 dB (code 0)
     - k, delta, s21_code8 hold
   * -
     - noise (3)
     - NF 3.87 dB at code 8
     - no row
   * -
     - device (3)
     - f_k 2.20 GHz
     - fk, fk_corners hold
   * -
     - power (3)
     - 15.79 mW
     - power (stated at the typical corner) and power_corners (stretch) miss
   * -
     - detect (3)
     - gain error -0.75 dB at 85 C
     - no row at 85 C
   * -
     - function (3)
     - gain 14.11 dB
     - function holds
   * -
     - trim (4)
     - code 10, S21 14.37 dB, error -0.76 dB, S11 -15.5 dB, NF 3.80 dB, largest
       step 0.279 dB
     - s21, s21_trimmed, s11, nf, trim_step hold
   * - ss_rclow
     - headroom (5)
     - m1_vds 0.417 V, dac_vsd 0.833 V (both code 15), vcas_vsd 0.477 V
     - m1_vds, dac_headroom, vcas_headroom hold
   * -
     - sparams (5)
     - k_min 2.88 (code 15), delta_max 0.992 (code 0), S21 15.69 dB at code 8,
       S11 -14.2 dB (code 0)
     - k, delta, s21_code8 hold
   * -
     - noise (5)
     - NF 3.95 dB at code 8
     - no row
   * -
     - device (5)
     - f_k 2.69 GHz
     - fk (stated at the typical corner) and fk_corners (stretch) miss
   * -
     - power (5)
     - 14.57 mW
     - power holds
   * -
     - detect (5)
     - gain error -0.20 dB at 27 C and 1.8 V
     - test_gain holds
   * -
     - function (5)
     - gain 15.66 dB
     - function holds
   * -
     - trim (6)
     - code 6, S21 15.33 dB, error +0.20 dB, S11 -15.2 dB, NF 4.03 dB, largest
       step 0.329 dB
     - s21, s21_trimmed, s11, nf, trim_step hold
   * - ff_rchigh
     - headroom (5)
     - m1_vds 0.530 V, dac_vsd 1.222 V (both code 15), vcas_vsd 0.858 V
     - m1_vds, dac_headroom, vcas_headroom hold
   * -
     - sparams (5)
     - k_min 2.58 (code 15), delta_max 0.992 (code 0), S21 15.17 dB at code 8,
       S11 -18.6 dB (code 0)
     - k, delta, s21_code8 hold
   * -
     - noise (5)
     - NF 2.68 dB at code 8
     - no row
   * -
     - device (5)
     - f_k 2.06 GHz
     - fk, fk_corners hold
   * -
     - power (5)
     - 14.61 mW
     - power holds
   * -
     - detect (5)
     - gain error +0.32 dB at 27 C and 1.8 V
     - test_gain holds
   * -
     - function (5)
     - gain 15.13 dB
     - function holds
   * -
     - trim (7)
     - code 11, S21 15.57 dB, error +0.44 dB, S11 -22.0 dB, NF 2.62 dB, largest
       step 0.294 dB
     - s21, s21_trimmed, s11, nf, trim_step hold

Smallest margins
~~~~~~~~~~~~~~~~

The fast, hot, low-supply crossing gives the least vds of M1 of every run
(0.402 V at code 15 against the 0.35 V row) and the largest after-trim error
(-0.76 dB against 1.5 dB). vds of M1 is the vcas diode's vgs less the vgs step
of M2, and the diode's vgs is least on fast, hot devices. The trim code is
picked at 27 C and 1.8 V and held, so the gain lost at 85 C and 1.62 V stays in
the after-trim error. The own row that keeps the first case costs one
operating point::

   [[spec]]
   name = "m1_vds_hot"
   figure = "headroom.m1_vds_v"
   min = 0.35
   at = {code = [0, 15], temp = 85, vdd = 1.62}
   corners = ["ff"]
   reason = "the fast, hot, low-supply crossing gives the least vds of M1, below every corner"
   unit = "V"

The same case for s21_trimmed would be a trim row with
``at = {temp = 85, vdd = 1.62}`` and ``corners = ["ff"]``, at about 7.5 minutes
of CI time (run 4). The least k of every run is 2.58 at ff_rchigh, code 15. No
own row can hold the res and cap crossings in the specification's
configuration without an added corner, which would rerun every bench there.

Supply power at the fast, hot, low-supply crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run 3 reads 15.79 mW (9.75 mA at 1.62 V) against 14.63 mW at ff (-40 C,
1.98 V, run 10) and 14.73 mW at tt (run 14). The specification bounds supply power at the typical corner
only, so no binding row is missed. The current follows ibias, which the bench
raises as (T/300 K)^0.76, 14 % above its 27 C value at 85 C. No fix is
proposed, because holding the current flat over temperature would give up the
gm of M1 that the ibias law holds. The figure is printed at every corner by
the stretch row power_corners.

f_k at ss_rclow
~~~~~~~~~~~~~~~

Run 5 reads f_k of the bare input device at 2.69 GHz against the 2.4 GHz row,
which the specification states at the typical corner. Run 8 reads 2.32 GHz at
tt, 2.07 at ss, 2.24 at ss_cold and 2.67 at ff, so the res corner sets the
figure and the process hardly moves it. Rg is a res_generic_po resistor, so its
damping falls with the res-low corner. The whole amplifier keeps k_min 2.88
there, so the degeneration and the match hold stability at this crossing. At
the sizing method's slope (9 % less Rg raises f_k about 10 %), holding f_k
below 2.4 GHz at res low needs about 11 % more Rg at every corner, which costs
NF at ss through the Rg share of F - 1 (0.65). No fix is proposed while f_k is
a row of the typical corner.

Start-up
~~~~~~~~

The function bench ramps the supply and the trim inputs from 0 V in 100 ns and
prints the start-up figures of the whole circuit. Each of the supply current,
vcas and vg is first averaged over ten periods of the tone (the supply current
carries a 2.44 GHz ripple near half its dc value peak to peak), and its settling
time is the last time at which that average lies more than 2 % from the wave's
mean at 680 to 700 ns. settle_ns is the latest of the three. supply_peak_ma is
the highest instantaneous supply current and supply_peak_ns its time. Every
figure comes from vector arithmetic on the transient, so no failed measure can
leave a stale value.

.. list-table::
   :header-rows: 1

   * - Corner or crossing (run)
     - settle_ns
     - Supply current
     - vcas
     - vg
     - Peak supply current
   * - tt (9)
     - 388.9
     - 388.9 ns
     - 158.0 ns
     - 141.6 ns
     - 31.07 mA at 137.6 ns
   * - ss (10)
     - 290.1
     - 290.1 ns
     - 149.7 ns
     - 126.6 ns
     - 12.10 mA at 149.1 ns
   * - ss_cold (10)
     - 504.5
     - 504.5 ns
     - 218.6 ns
     - 192.5 ns
     - 34.21 mA at 188.9 ns
   * - ff (10)
     - 370.0
     - 370.0 ns
     - 178.5 ns
     - 164.8 ns
     - 40.31 mA at 152.8 ns
   * - slow, cold, high supply (1)
     - 526.2
     - 526.2 ns
     - 214.7 ns
     - 192.3 ns
     - 53.39 mA at 189.7 ns
   * - fast, hot, low supply (3)
     - 217.1
     - 217.1 ns
     - 124.0 ns
     - 111.9 ns
     - 12.96 mA at 124.9 ns
   * - ss_rclow (5)
     - 295.0
     - 295.0 ns
     - 133.5 ns
     - 118.9 ns
     - 22.40 mA at 119.6 ns
   * - ff_rchigh (5)
     - 493.4
     - 493.4 ns
     - 198.1 ns
     - 178.5 ns
     - 34.81 mA at 168.4 ns

.. code-block:: sh

   # run 9
   signoff sim signoff/lna.toml function --corner tt
   # run 10
   signoff sim -j 1 signoff/lna.toml function power --corner ss,ss_cold,ff

The circuit settles at every corner and crossing before the gain is read at
680 ns, with 154 ns to spare at the slow, cold, high-supply crossing. The
supply current settles last because of a peak that every start-up goes
through. The deck of run 1, rerun by ngspice with the inner nets saved,
shows the sequence at that crossing. vcas lags the supply, because the 5 pF
bypass charges from the vcas branch's small current (0.14 V at 100 ns), so M2r
is off and the dac pulls vg to 1.90 V. The gate of M1 follows through Rb to
1.12 V at 170 ns. Between 150 and 170 ns vcas rises from 0.61 to 0.86 V and the
cascode turns on with M1's gate 0.3 V above its final 0.81 V, so the supply
current reaches 53 mA at 190 ns. The gate then
discharges through Rb with a time constant near 65 ns, which sets the 526 ns.
No row bounds the peak. Should the supply network need a lower peak, a clamp
that holds vg near vcas until vcas is up, or a faster vcas charge at power-up,
would remove it; neither has been simulated. An own row that keeps the reading
window behind the start-up would be ``function.settle_ns`` with ``max = 680``
at every corner, plus ``at = {vdd = 1.98}`` with ``corners = ["ss_cold"]`` for
the slowest case, at about 45 s a run.

The figures above were read on the schematic with Cin at 4 pF. Cin is now
12.8 pF, and the start-up switch of ``spice/lna_startup.sp`` shorts Rb until
about 200 ns after the supply is up (section Noise figure at ss on the
extracted core). With the extracted core, runs 11 and 12 read:

.. list-table::
   :header-rows: 1

   * - Corner or crossing (run)
     - settle_ns
     - Supply current
     - vcas
     - vg
     - Peak supply current
   * - tt (11)
     - 165.5
     - 158.2 ns
     - 165.5 ns
     - 138.7 ns
     - 9.87 mA at 688.0 ns
   * - ss (11)
     - 172.8
     - 172.8 ns
     - 156.5 ns
     - 126.5 ns
     - 10.58 mA at 330.3 ns
   * - ss_cold (11)
     - 245.8
     - 245.8 ns
     - 228.8 ns
     - 182.3 ns
     - 8.08 mA at 699.5 ns
   * - ff (11)
     - 187.7
     - 184.9 ns
     - 187.7 ns
     - 161.5 ns
     - 9.28 mA at 698.3 ns
   * - slow, cold, high supply (11)
     - 224.2
     - 203.6 ns
     - 224.2 ns
     - 183.6 ns
     - 8.27 mA at 695.4 ns
   * - fast, hot, low supply (11)
     - 136.2
     - 136.2 ns
     - 131.2 ns
     - 113.6 ns
     - 11.37 mA at 677.4 ns
   * - ss_rclow (12)
     - 155.7
     - 155.7 ns
     - 141.2 ns
     - 117.2 ns
     - 10.98 mA at 693.0 ns
   * - ff_rchigh (12)
     - 206.7
     - 206.7 ns
     - 206.3 ns
     - 173.6 ns
     - 8.98 mA at 197.1 ns

.. code-block:: sh

   # run 11, each corner or crossing a separate run with its own --out
   signoff sim --samples 0 signoff/lna.toml function --corner tt
   signoff sim --samples 0 signoff/lna.toml function --corner ss
   signoff sim --samples 0 signoff/lna.toml function --corner ss_cold
   signoff sim --samples 0 signoff/lna.toml function --corner ff
   signoff sim --samples 0 signoff/lna.toml function --corner ss_cold --at vdd=1.98
   signoff sim --samples 0 signoff/lna.toml function --corner ff --at temp=85 --at vdd=1.62
   # run 12, in the scratch copy with signoff/cross.toml (section Crossings)
   signoff sim --samples 0 signoff/cross.toml function --corner ss_rclow
   signoff sim --samples 0 signoff/cross.toml function --corner ff_rchigh

The supply current no longer peaks far above its final value: the highest
reading is 10.58 mA at ss and 8.98 mA at ff_rchigh during start-up, and
elsewhere the tone's ripple near the end of the run, and the 53 mA
peak of the slow, cold, high-supply crossing is gone. The runs keep only the
bench's figures, so the waveform of vg during the new start-up has not been
read. The circuit
settles at least 434 ns before the gain is read at 680 ns. The timer is set by
a 2 pF capacitor and its resistor, so a supply that rises much more slowly than
the bench's 100 ns ramp leaves the switch open, and the gate then settles
through Rb alone (Rb times Cin is about 130 ns, so about 0.7 us).

The RF rows at the crossings were run again with Cin at 12.8 pF and Lg at
2.5 nH on the extracted core (run 13). The least k is 1.55 (slow, cold, high
supply, code 15), the greatest abs(delta) 0.990, S11 at code 8 at most
-16.5 dB, and NF at code 8 is 3.99 dB at ss_rclow, 3.91 dB at the fast, hot,
low-supply crossing, 3.02 dB at the slow, cold, high-supply crossing and
2.70 dB at ff_rchigh.

.. code-block:: sh

   # run 13
   signoff sim -j 1 --samples 0 signoff/lna.toml sparams noise --corner ss_cold --at vdd=1.98
   signoff sim -j 1 --samples 0 signoff/lna.toml sparams noise --corner ff --at temp=85 --at vdd=1.62
   signoff sim -j 1 --samples 0 signoff/cross.toml sparams noise --corner ss_rclow,ff_rchigh

Settling after a code change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The function bench's case of code 15 ended at 1 us, and its supply current
settled only at 776 to 859 ns, so the settling after a code change was not
shown. The bench now prints it. The frame's load edge, where sclk rises
through half the supply while sload is high, is taken by a measure, so that a
frame without a load edge voids the run. Cut at 510 ns, before the edge, the
run gave no value to any row of the bench (run 22). The supply current and vg
are averaged over ten periods of the tone as for the start-up figures.
supply_code_ns and vg_code_ns are the last time after the load edge at which
each average lies more than 2 % from its mean over the last 20 ns of the run,
less the time of the load edge, and settle_code_ns is the later of the two.
Only excursions after the load edge count, so a frame that moves neither wave
reads zero, where the start-up settling time less the load edge would read
negative.

The final value is the mean of the run's last 20 ns, so a run that ends
before the wave has settled reads short, and a run to 1 us could not read
more than 475 ns against the limit of 500 ns. The supply current creeps up
long after the edge, and the figure grows with the length of the run up to
about 2 us. At tt a run to 1.1 us read 325.6 ns (run 18).

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_code_ns, run to 1.5 us (19)
     - run to 2 us (20)
     - run to 3 us (21)
   * - tt
     - 355.1
     - 357.5
     - not run
   * - ss
     - 445.2
     - 455.9
     - 455.9
   * - ss_cold
     - 425.5
     - 432.9
     - not run
   * - ff
     - 268.9
     - 269.0
     - not run

.. code-block:: sh

   # runs 18 to 22, each corner and length a separate run with its own --out
   signoff sim -j 1 signoff/lna.toml function --corner tt --at code=15 --at stop=1.1e-6
   signoff sim -j 1 signoff/lna.toml function --corner tt --at code=15 --at stop=1.5e-6
   signoff sim -j 1 signoff/lna.toml function --corner tt --at code=15 --at stop=2e-6
   signoff sim -j 1 signoff/lna.toml function --corner ss --at code=15 --at stop=3e-6
   signoff sim -j 1 signoff/lna.toml function --corner tt --at code=15 --at stop=5.1e-7

The ss, ss_cold and ff runs of 19 and 20 are the same commands with their
corner. The case of code 15 now runs to 2 us, for function_follow and
function_follow_code too, at about 5.5 minutes a corner. vg comes within 2 %
in 1.5 to 2.4 ns at every corner, and the supply current follows the gate of
M1, which settles to vg through Rb and Cin. ss has the least margin, 44 ns.

Test mux on-resistance
~~~~~~~~~~~~~~~~~~~~~~

A scratch deck in the copy's configuration holds lna_mux alone with test_en
high and test_sel 2 (the vg path), sweeps the input by ``.dc`` from 0 V to
vdd in 1 mV steps, holds atest 1 mV below the input with a behavioural source,
and takes the on-resistance as 1 mV over that source's current. The four paths
are the same devices. A 10 Mohm meter reads the input low by R/(R + 10 Mohm).

.. list-table::
   :header-rows: 1

   * - Corner (run)
     - Worst on-resistance
     - Above 10 kohm
     - vdet and vref, 0.4 to 0.7 V
     - vg
     - vcas
   * - tt (11)
     - 1.80 kohm at 0.948 V
     - nowhere
     - 0.54 kohm
     - 0.58 to 0.74 kohm at 0.722 to 0.776 V, codes 0 to 15
     - 0.74 kohm at 1.133 V
   * - ss_cold (11)
     - 148.8 kohm at 0.875 V (1.47 % low)
     - 0.759 to 1.023 V
     - 3.0 kohm
     - 18.6 to 63.2 kohm at 0.782 to 0.825 V, codes 0 to 15 (0.19 to 0.63 % low)
     - 0.60 kohm at 1.289 V
   * - ss, 27 C, 1.8 V (12)
     - 3.52 kohm at 0.949 V
     - nowhere
     -
     -
     -
   * - ff, 27 C, 1.8 V (12)
     - 0.98 kohm at 0.953 V
     - nowhere
     -
     -
     -
   * - ss_cold at 1.98 V (13)
     - 3.78 kohm at 1.077 V
     - nowhere
     -
     -
     -

.. code-block:: sh

   # run 11, from the scratch copy
   signoff sim -j 1 signoff/cross.toml mux_ron --corner tt,ss_cold
   # run 12
   signoff sim -j 1 signoff/cross.toml mux_ron --corner ss,ff --at temp=27 --at vdd=1.8
   # run 13
   signoff sim -j 1 signoff/cross.toml mux_ron --corner ss_cold --at vdd=1.98
   # run 14, from the worktree
   signoff sim -j 1 signoff/lna.toml power --corner tt
   # run 15, vg over the codes
   signoff sim -j 1 signoff/lna.toml headroom --corner ss_cold,tt

vg is vdd less dac_vsd of run 15 and vcas comes from runs 9 and 10. The band lies between the detector's readings and vcas, and vg at ss_cold sits
on its lower edge. At 1.62 V and -40 C on the ss process the nmos switch, with
its gate at vdd, and the pmos switch, with its body at vdd, are both short of
threshold near the middle of the supply. The tester reads at 27 C and 1.8 V,
where the worst on-resistance is 3.52 kohm (ss), or 0.035 % at the meter, so
the band costs no test figure. If the test pin is to be read cold, low-vt
switches remove the band. A scratch variant with nfet_01v8_lvt switches
(4/0.15 um) and pfet_01v8_lvt switches (16/0.35 um, the kit's least length for
that device) reads 2.04 kohm worst at ss_cold, 0.54 kohm at tt and 0.31 kohm at
ff, and its off leakage into atest at ff, 85 C and 1.98 V is 1.8 nA (18 mV on
the 10 Mohm meter) against 0.5 nA with the present switches. Low-vt nmos alone
leaves 45.9 kohm at ss_cold. The variant is a second scratch copy with only the
switch lines of lna_mux changed, and the leakage deck holds lna_mux with
test_en low, the inputs at 0.7, 0.7, 0.9 and 1.3 V, and atest on 10 Mohm.

.. code-block:: sh

   # runs 16 and 17, from the second scratch copy and, for 0.5 nA, the first
   signoff sim -j 1 signoff/cross.toml mux_ron --corner tt,ss_cold,ff
   signoff sim -j 1 signoff/cross.toml mux_leak --corner ff --at temp=85 --at vdd=1.98
