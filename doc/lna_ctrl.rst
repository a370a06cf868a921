Control register
================

lna_ctrl (``rtl/lna_ctrl.sv``) is the 3-wire serial port that holds the trim
code and the test mode of the amplifier. It contains an 8-bit shift register
and an 8-bit output register, both clocked by the rising edge of sclk (20 MHz
at most) and cleared by rst_n, which is asynchronous and active low. The
outputs come straight from the output register.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - sclk
     - in
     - 1
     - serial clock, rising edge
   * - sdata
     - in
     - 1
     - serial data, msb first
   * - sload
     - in
     - 1
     - low: shift sdata in, high: load the output register
   * - trim
     - out
     - 4
     - trim code of the dac (trim0 to trim3)
   * - test_en
     - out
     - 1
     - test mode enable
   * - test_sel
     - out
     - 2
     - test mux input (test_sel0, test_sel1)
   * - spare
     - out
     - 1
     - not used by the amplifier

Serial protocol
---------------

A frame is eight rising edges of sclk with sload low, which shift sdata into
the shift register msb first, followed by one rising edge with sload high,
which copies the shift register into the output register. The load edge does
not shift, and sdata is ignored there. The outputs change only at a load edge
or when rst_n is asserted.

The shift register always holds the last eight bits shifted in since reset, so
a frame of more than eight bits loads its last eight, and a frame of fewer
loads the tail of the bits sent before it (zeros after a reset) above its own.
Load edges back to back load the same word again. sdata and sload are sampled
at the rising edge of sclk. The testbench drives them 10 ns before the edge,
hold them 8 ns after it and leave them unknown for the rest of the period.

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Reset value
   * - 7
     - spare
     - 0
   * - 6:5
     - test_sel
     - 0
   * - 4
     - test_en
     - 0
   * - 3:0
     - trim
     - 8

Reset
-----

While rst_n is low the output register holds 0x08 (code 8 with the test mode
off), the shift register holds zeros and sclk edges have no effect. The first
load after reset with fewer than eight bits shifted therefore has zeros in its
upper bits. rst_n must be released away from a rising edge of sclk. The
testbenches release it at least 12.5 ns from one.

Verification
------------

``benches/ctrl.py`` is the ``ctrl`` bench of ``signoff/lna.toml`` (``make
ctrl``). It synthesises the register with Yosys (``read_slang``, ``synth``) to
generic cells and runs both testbenches below with Icarus Verilog, on the RTL
and on that netlist with the Yosys simulation library. The figures
``failures`` and ``unknown_outputs`` are sums over both runs, and the rows
``logic_bench`` and ``logic_reset`` of the specification allow none of
either. A missing tool, a compile error, a simulation that ends without its
summary line, or a summary that disagrees with the lines listed above it
stops the bench with an error.

``benches/lna_ctrl_tb.sv`` checks the register against a reference model that
keeps the bits received since reset and forms each loaded word from the last
eight of them. From a fixed seed it sends nine directed frames (every field
set and cleared, and the reset word) and then random frames up to 2000 in all:
whole frames, frames of 0 to 7 and of 9 to 24 bits, one to three extra loads
back to back, and resets asserted in the middle of a frame and held for up to
two sclk periods with the inputs unknown. Half of the interrupted frames are
finished after the reset. After every sclk edge and every reset edge the four
fields are compared one by one, and any change of an output away from a load
edge or the fall of rst_n is a failure.

``benches/lna_ctrl_reset_tb.sv`` starts with every input unknown, asserts
rst_n with sclk still unknown, then runs sclk with sdata and sload unknown or
toggling. It releases rst_n with the inputs still unknown, asserts it again in
the middle of a frame and with sclk high, and sends a whole frame and its load
while reset is held. At each of its 19 checks every output bit that is x or z
counts towards ``unknown_outputs``, and every known bit of the wrong value is
a failure. A load with no bits after the power-up reset and after the
mid-frame reset must give 0x00, which shows that the shift register was
cleared.

.. list-table::
   :header-rows: 1

   * - Figure
     - RTL
     - Yosys netlist
   * - failed checks, testbench and reset test (``failures``)
     - 0
     - 0
   * - unknown output bits after reset (``unknown_outputs``)
     - 0
     - 0
   * - checks made, testbench and reset test
     - 82702
     - 82702

The figures are from ``signoff sim signoff/lna.toml ctrl --corner tt`` on
commit 6f76a19, which took 2.4 s of wall time.

Planted fault
-------------

``tests/faults/load_shifts.patch`` lets the shift register shift on the load
edge as well, so the bit that sdata holds there enters it. Whole frames still
load correctly, but a second load back to back, or a short frame after a load,
reads a word one bit out of place. The reset test does not see this fault.
With the patch applied the testbench counted 9002 failed checks on the RTL and
9002 on the netlist, so the row ``logic_bench`` fails. These figures are from
``signoff run --only faults`` on commit 6f76a19 with a configuration that held
the specification's limits, the ``ctrl`` bench and this fault alone, because
with ``signoff/lna.toml`` that selection first reruns every row of the
specification on the clean project.
