Place and route of lna_ctrl
===========================

lna_ctrl (``rtl/lna_ctrl.sv``), the 3-wire serial register that holds the trim
code and the test mode, is placed and routed on sky130hd by the stock OpenROAD
flow (ORFS) installed at ``$FLOW_HOME``. The flow reads ``flow/config.mk`` and
the constraints ``flow/lna_ctrl.sdc``. ``benches/flow.py`` runs it from
synthesis (Yosys with its built-in ``read_slang``) to the final report and GDS
on two cores, and then times the routed block at each corner with OpenSTA.
The flow's work tree is written in the bench's run folder, outside the
sources.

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
spare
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

From ``signoff sim signoff/lna.toml flow --corner tt`` on commit dae1f27,
which took 74 s of wall time. A second run gave the same figures and the same
picture.

================================ ======================== =====================
Result                           Value                    Where
================================ ======================== =====================
violations after detailed        0 (DRC 0, antenna 0)
routing
setup slack                      28.065 ns                slow, sload to
                                                          word[2]
setup slack                      29.267 ns                fast
hold slack                       0.1009 ns                flow's final report
hold slack                       0.1033 ns                fast, shift[7] to
                                                          word[7]
hold slack                       0.7745 ns                slow
standard cell area               822 um\ :sup:`2`, 34.4 %
                                 of the core
================================ ======================== =====================

The hold slack sits at the repair margin, because the flow delays the hold
paths of the fast corner only until they reach 0.1 ns.

======================================== ======= ======================
Cells                                    Count   Area (um\ :sup:`2`)
======================================== ======= ======================
flip-flops (dfrtp_1, and one dfstp_1     16      401.6
for trim[3], which resets to 1)
mux2_2 and mux2_4                        16      217.7
buffers of timing repair                 13      120.1
clock buffers and inverter               4       45.0
tap cells                                30      37.5
total                                    79      822.0
======================================== ======= ======================

The 256 fill cells are not counted.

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
