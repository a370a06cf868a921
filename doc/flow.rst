Place and route of lna_ctrl
===========================

lna_ctrl (``rtl/lna_ctrl.sv``), the 3-wire serial register that holds the trim
code, the test mode and the power mode, is placed and routed on sky130hd by
the stock OpenROAD flow (ORFS) installed at ``$FLOW_HOME``. The flow reads
``flow/config.mk`` and the constraints ``flow/lna_ctrl.sdc``.
``benches/flow.py`` runs it from synthesis (Yosys with its built-in
``read_slang``) to the final report and GDS on two cores, and then times the
routed block at each corner with OpenSTA. The flow's work tree is written in
the bench's run folder, outside the sources.

::

    make flow                          # signoff sim signoff/lna.toml flow
    python3 benches/flow.py FOLDER     # the same, with the work tree in FOLDER

Constraints
-----------

The tester clocks the port at 20 MHz. It must set sdata, sload and rst_n no
later than 20 ns after a rising edge of sclk and hold them at least 2 ns after
it, which leaves about 30 ns for the setup of the registers. The outputs are
static levels for the trim dac, the test mux and the detector bias. Their
budget is loose and is given so that every path is timed.

=================================== ==================================================
Item                                Value
=================================== ==================================================
sclk                                50 ns (20 MHz), uncertainty 0.2 ns, propagated
                                    after the clock tree
sdata, sload, rst_n                 input delay 2 ns (min) to 20 ns (max)
trim[3:0], test_en, test_sel[1:0],  output delay 0 ns (min) to 10 ns (max), 20 fF load
lp, sleep, spare[6:0]
input drive                         sky130_fd_sc_hd__buf_2, sclk too
derate                              1.05 late, 0.95 early, on cells and nets
slow corner                         sky130_fd_sc_hd__ss_100C_1v60
fast corner                         sky130_fd_sc_hd__ff_n40C_1v95
hold repair margin                  0.1 ns (HOLD_SLACK_MARGIN)
die                                 60 by 60 um
core                                48.76 by 48.96 um, 18 rows
placement density                   0.5
=================================== ==================================================

The flow repairs timing at both corners (CORNERS = slow fast). The slow
library (1.60 V, 100 C) is slower than the amplifier's worst supply and
temperature (1.62 V, 85 C). The kit has no hd library above 1.95 V, so the
fast corner stands 30 mV below the highest supply of 1.98 V.

Figures
-------

The bench reads the flow's own reports, and any report that is missing or
cannot be read, or a flow that stops, makes it exit non-zero.

================== ============================================================
Figure             Source
================== ============================================================
route_violations   violations in the detailed router's DRC report
                   (``5_route_drc.rpt``), which must equal the count in the
                   router's metrics, plus the nets that still break the
                   antenna rule after the router's repair
setup_slack_ns     worst setup slack, the least of the slow and fast corners
                   and of the flow's final report
hold_slack_ns      worst hold slack, read the same way
================== ============================================================

Each corner is timed alone by OpenSTA on the final netlist (``6_final.v``)
and the SPEF of the flow's extraction, with the committed constraints and
propagated clocks. Recovery and removal of rst_n are counted with setup and
hold. The flow's final report times both corners in one session and gives only
the worst of them, so it must agree with the corners timed alone within
25 ps. The SPEF comes from OpenRCX with the platform's one set of rules, so
both corners see the same nominal wiring RC. Every driver must carry
parasitics except the clock tree's dummy loads, whose outputs are left open.

Results
-------

From ``signoff sim signoff/lna.toml flow --corner tt`` on commit c94045a (the
16-bit register), which took 2 min 31 s of wall time.

================================ ======================== =====================
Result                           Value                    Where
================================ ======================== =====================
violations after detailed        0 (DRC 0, antenna 0)
routing
setup slack                      27.833 ns                slow, recovery of
                                                          rst_n at word[3]
setup slack                      29.183 ns                fast
hold slack                       0.0979 ns                flow's final report
hold slack                       0.1017 ns                fast, shift[5] to
                                                          word[5]
hold slack                       0.7293 ns                slow
standard cell area               1485 um\ :sup:`2`, 62.2 %
                                 of the core
================================ ======================== =====================

The hold slack sits near the repair margin, because the flow delays the hold
paths of the fast corner only until they reach about 0.1 ns.

======================================== ======= ======================
Cells                                    Count   Area (um\ :sup:`2`)
======================================== ======= ======================
flip-flops (dfrtp_1, and one dfstp_1     32      802.0
for trim[3], which resets to 1)
logic gates (o21ai, nand2, a31o, nor2b,  48      240.2
mux2)
inverters                                30      112.6
buffers of timing repair                 23      210.2
clock buffers and inverters              8       82.6
tap cells                                30      37.5
total                                    171     1485.2
======================================== ======= ======================

The flip-flops are the shift register, the fifteen stored bits that drive an
output and the gated test_en. Bit 4 of the output register drives nothing
and is removed by synthesis. The 212 fill cells are not counted.

.. image:: lna_ctrl_layout.png

The picture is drawn by ``$PYTHON_EXE doc/plot_flow_layout.py GDS
doc/lna_ctrl_layout.png`` from ``orfs/results/sky130hd/lna_ctrl/base/6_final.gds``
in the run folder of the same run. Wells, diffusion, implants and the cells'
outlines are hidden.

Not checked
-----------

The flow's own LVS (``make lvs``) is not run. On this installation KLayout
stops while it reads the netlist, with a pin count mismatch in the
subcircuit ``sky130_fd_sc_hd__macro_sparecell`` of the platform's CDL. The
GDS is not checked by a DRC deck either, so the routed figure is the detailed
router's own count. The register's function is judged by its own testbench,
not by this bench.
