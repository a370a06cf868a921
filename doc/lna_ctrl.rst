Control register
================

lna_ctrl (``rtl/lna_ctrl.sv``) is the 3-wire serial port that holds the trim
code, the test mode and the power mode of the amplifier. It contains a 16-bit
shift register and a 16-bit output register, both clocked by the rising edge
of sclk (20 MHz at most) and cleared by rst_n, which is asynchronous and active
low. Every output comes straight from a flip-flop.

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
     - test mode enable, low while sleep is high
   * - test_sel
     - out
     - 2
     - test mux input (test_sel0, test_sel1)
   * - lp
     - out
     - 1
     - low-power mode
   * - sleep
     - out
     - 1
     - sleep mode
   * - spare
     - out
     - 7
     - not used by the amplifier

Register map
------------

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Reset value
   * - 15:9
     - spare
     - 0
   * - 8
     - sleep
     - 0
   * - 7
     - lp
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

The reset word is 0x0008: code 8, test mode off, high sensitivity, awake. The
spare bits are driven out as written.

While sleep is set, the test_en output is low whatever bit 4 holds, because
the detector sinks and the vb generator would otherwise keep drawing current
in sleep. Bit 4 is stored as written, so a frame that clears sleep and keeps
bit 4 set turns the test mode back on at its load edge. The gated test_en has
a flip-flop of its own, loaded with bit 4 and not bit 8 at the load edge, so
that it cannot glitch when one frame changes both bits.

Serial protocol
---------------

A frame is sixteen rising edges of sclk with sload low, which shift sdata into
the shift register msb first, followed by one rising edge with sload high,
which copies the shift register into the output register. The load edge does
not shift, and sdata is ignored there. The outputs change only at a load edge
or when rst_n is asserted.

At 20 MHz a frame and its load take 17 periods, 850 ns, from the first data
edge to the load edge. The outputs settle within a few nanoseconds of the load
edge. sdata and sload are sampled at the rising edge of sclk. The testbench
drives them 10 ns before the edge, holds them 8 ns after it and leaves them
unknown for the rest of the period. The function bench changes them on the
falling edge.

The shift register always holds the last sixteen bits shifted in since reset,
so a frame of more than sixteen bits loads its last sixteen, and a frame of
fewer loads the tail of the bits sent before it (zeros after a reset) above
its own. Load edges back to back load the same word again.

Reset
-----

While rst_n is low the output register holds 0x0008, the shift register
holds zeros and sclk edges have no effect. The first load after reset with
fewer than sixteen bits shifted therefore has zeros in its upper bits. rst_n
must be released away from a rising edge of sclk. The testbenches release it
at least 12.5 ns from one.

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
sixteen of them, with test_en expected low while the word's sleep bit is set.
From a fixed seed it sends eleven directed frames (every field set and
cleared, and the reset word) and nine frames that set test_en, set sleep over
it and clear sleep again, with and without bit 4. It then sends random frames
up to 2000 in all: whole frames, frames of 0 to 15 and of 17 to 40 bits, one
to three extra loads back to back, resets asserted in the middle of a frame
and held for up to two sclk periods with the inputs unknown, and pairs of
frames of which the first sets sleep over test_en and the second clears
sleep. Half of the interrupted frames are finished after the reset. After
every sclk edge and every reset edge the six fields are compared one by one,
and any change of an output away from a load edge or the fall of rst_n is a
failure. The summary line counts the frames that set sleep with bit 4
written high (162 on each view), and a run without one stops the bench with
an error.

``benches/lna_ctrl_reset_tb.sv`` starts with every input unknown, asserts
rst_n with sclk still unknown, then runs sclk with sdata and sload unknown or
toggling. It releases rst_n with the inputs still unknown, asserts it again in
the middle of a frame and with sclk high, and sends a whole frame and its load
while reset is held. At each of its 19 checks every one of the 16 output bits
that is x or z counts towards ``unknown_outputs``, and every known bit of the
wrong value is a failure. A load with no bits after the power-up reset and
after the mid-frame reset must give 0x0000, which shows that the shift
register was cleared.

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
     - 217661
     - 218518

The figures are from ``signoff sim signoff/lna.toml ctrl --corner tt`` on
commit 4db6a82, which took 4.4 s of wall time. Every change of an output is
counted as a check, and the netlist's cells pass through intermediate values
within the time step of a load edge, so the netlist counts more checks.

Planted fault
-------------

``tests/faults/load_shifts.patch`` lets the shift register shift on the load
edge as well, so the bit that sdata holds there enters it. Whole frames still
load correctly, but a second load back to back, or a short frame after a load,
reads a word one bit out of place. The reset test does not see this fault.
With the patch applied to a copy of commit 4db6a82, ``signoff sim
signoff/lna.toml ctrl --corner tt`` in that copy counted 20895 failed checks
on the RTL and 20895 on the netlist, so the row ``logic_bench`` fails there.
``signoff run --only faults`` was not run on this commit.

Function bench
--------------

The function bench (``benches/function.sp``) runs lna_ctrl in Icarus through
d_cosim beside the whole amplifier, from the supply ramp on. The tester
(``benches/ctrl_tester.sp``) drives rst_n, sclk, sdata and sload through
50 ohm into pads of 1 pF. The outputs trim, test_en, test_sel, lp and sleep
reach the amplifier's pins through dac bridges with 200 ps edges and CMOS
buffers. The buffers have a supply of their own with the amplifier's ramp, so
that the current read from vdd is the amplifier's alone.

rst_n is held low through the 100 ns ramp and released at 106 ns. sclk runs
at 20 MHz from its first rising edge at 125 ns, and sdata and sload change on
its falling edges. Frames follow one another with no idle period between
them.

.. list-table::
   :header-rows: 1

   * - Frame
     - Word
     - Load edge
     - Sent
   * - 1
     - the deck's code, lp and sleep (code 8, 0 and 0 unless a row sets
       them), with sleep set when sleep_wake is 1
     - 925 ns
     - always
   * - 2
     - frame 1 with sleep clear
     - 1775 ns
     - with sleep_wake at 1

The gain is the peak-to-peak output over the last 20 ns of the run against
the source's available wave. The run ends at 1.1 us, at 2.4 us for a frame of
code 15 and at 2.275 us for the sleep and wake case. The gain before a code
change or before sleep is read from 880 to 900 ns, when the amplifier has
been awake at the reset code 8 since the ramp, and the supply current in
sleep over 100 periods of the tone that
end 5 ns before the wake frame's load edge, so that the tone's ripple on the
supply current cancels. Settling after a load edge is the last time at which
the supply current or vg, each averaged over ten periods of the tone, lies
more than 2 % from its mean over the last 20 ns.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
   * - startup
     - at most 680 ns
     - 220 ns
     - 227 ns
   * - function and function_typical
     - at least 10 dB
     - 14.16 dB
     - 14.05 dB
   * - function_code, function_test_off
     - code 8, no test pin high
     - 8, 0
     - 8, 0
   * - function_mode_off
     - lp and sleep low
     - 0
     - 0
   * - function_follow
     - at least 0.5 dB
     - +0.845 dB
     - +0.855 dB
   * - function_follow_code
     - code 15
     - 15
     - 15
   * - settle_code_change
     - at most 500 ns
     - 350 ns
     - 444 ns
   * - function_sleep_current
     - at most 1 uA
     - 0.065 uA
     - tt only
   * - function_wake_gain
     - within 0.5 dB
     - -0.002 dB
     - tt only

The figures are from the clean-clone CI run of commit d2ff013, with lna_core
extracted. The sleep and wake run is the longest function run, so its two
rows stand at tt only, and the sleep bench judges sleep and wake at every
corner.

In an earlier run on the schematic the supply current fell below 1 uA within
about 75 ns of the sleep frame's load edge, because the pull-downs empty the
vcas bypass and cin in that time. In the CI run, after the wake frame's load
edge the supply current and vg settle within 184 ns (``settle_wake_ns``,
printed and not judged).
