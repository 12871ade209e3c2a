Test-mode controller
====================

The controller (``rtl/cromdac_controller.sv``) is the tester's way into the stage. It holds the
test-path and forced-code lines in a configuration register, and it captures the comparator
decisions of eight consecutive conversions so that the tester can read them back over a
four-wire serial port. It is clocked by the stage's p1 and has 52 flip-flops. After the stock
flow it takes about 4,100 um2 of sg13g2 standard cells.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - The stage's p1. Every flip-flop takes its rising edge.
   * - ``rst_n``
     - in
     - Active-low reset. Assertion clears every register at once, and release passes through two
       flip-flops, so it takes effect on the second rising edge.
   * - ``sen``
     - in
     - Serial enable. High for the 12 bits of a frame, low between frames.
   * - ``sdi``
     - in
     - Serial data, most significant bit first.
   * - ``sdo``
     - out
     - Serial read data, valid from the rising edge after the last address bit.
   * - ``dh``, ``dl``
     - in
     - Comparator decisions from the stage's latches.
   * - ``tm_en``, ``tsel1``, ``tsel0``
     - out
     - Test path on, and what the buffers see (00 residue, 01 VREFP on p and VREFN on n, 10 VCM
       on both, 11 VREFN on p and VREFP on n).
   * - ``fen``, ``fup``, ``fdn``
     - out
     - Forced code. With ``fen`` high, ``fup`` forces +1, ``fdn`` forces -1, and neither or both
       force 0.

Every output comes straight from a flip-flop, so none of them glitches and none is unknown once
reset has been asserted.

Serial frame
------------

A frame is 12 bits wide, sampled on rising edges of ``clk`` while ``sen`` is high. The tester
drives ``sdi`` and ``sen`` on the falling edge.

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
   * - 11
     - 1 for a write, 0 for a read
   * - 10 to 8
     - Register address
   * - 7 to 0
     - Write data (ignored in a read)

A write takes effect on the edge that samples bit 0. In a read, the register is loaded into the
output shifter on the edge that samples the last address bit, and ``sdo`` then carries data bit
7 on the following rising edge and one bit each edge after it. Taking ``sen`` low ends a frame
at any point and clears the shifter.

Register map
------------

.. list-table::
   :header-rows: 1

   * - Address
     - Access
     - Contents
   * - 0
     - read and write
     - Bit 0 ``tm_en``, bit 1 ``tsel0``, bit 2 ``tsel1``, bit 3 ``fen``, bit 4 ``fup``, bit 5
       ``fdn``. Bits 6 and 7 are not stored and read as 0. Reset value 0.
   * - 1
     - write bit 0, read
     - Writing 1 to bit 0 arms the capture and clears the decision slots. Read: bit 0 busy, bit 1
       full.
   * - 2
     - read
     - Slots 0 to 3 as (dh, dl) pairs, slot 0 in bits 7 and 6.
   * - 3
     - read
     - Slots 4 to 7, in the same order.
   * - 4 to 7
     - read
     - 0.

Once armed, the controller takes (dh, dl) on each of the next eight rising edges of p1, sets full
and clears busy. Slot 0 holds the first decision taken. A decision of +1 reads (1, 1), 0 reads
(0, 1) and -1 reads (0, 0).

Capture edge and constraints
----------------------------

The stage's comparators decide when p1e falls, 11.6 ns into the 25 ns period, and the dh and dl
latches are transparent during p2 and hold through the following p1 (design review C3). The
decision of a conversion therefore settles between 11.6 ns and 13.5 ns after the rising edge of
p1 and stays until 11.6 ns into the next period. The controller captures it on the next rising
edge of p1, in the middle of that window, with about 11.5 ns of setup and 11.6 ns of hold
margin before any timing derate. A capture on the falling edge of p1 would land on the decision
as it changes.

The forced-code and test-path lines go into the stage through a latch that is open during p1
and closes when p1 falls at 11.9 ns. A change written on a rising edge must therefore arrive by
11.4 ns to act in the same conversion, and the SDC gives these outputs 13.6 ns of output delay.

.. list-table::
   :header-rows: 1

   * - Constraint (``flow/cromdac_controller.sdc``)
     - Value
   * - Clock
     - 25 ns, high for 11.9 ns, 0.1 ns uncertainty, 5 % early and late derate
   * - ``rst_n``, ``sen``, ``sdi`` input delay
     - 0 to 2 ns after the falling edge
   * - ``dh``, ``dl`` input delay
     - 11.6 ns minimum, 13.5 ns maximum after the rising edge
   * - ``sdo`` output delay
     - 5 ns maximum (tester setup), 0 minimum
   * - ``tm_en``, ``tsel1``, ``tsel0``, ``fen``, ``fup``, ``fdn`` output delay
     - 13.6 ns maximum, 0 minimum
   * - Inputs and loads
     - driven by ``sg13g2_buf_4``, 20 fF on every output

Verification
------------

``benches/logic.py`` (the ``logic`` bench) lints the RTL with Verilator, runs the self-checking
testbench ``rtl/tb/logic_test.sv`` in Icarus around the stage model, and runs the reset test
``rtl/tb/reset_test.sv`` on the RTL and on the netlist that Yosys synthesises from it with the
kit's cells. The testbench reads registers 0 and 1 after reset, writes three patterns into the
configuration register and reads them back, checks the test pins with the path off and in each
calibration position, forces each of the three codes (and 0 by both lines) on inputs where the
comparators would choose otherwise and checks the model's residue, checks that the force lines
are ignored while ``fen`` is low, and reads back two captures of eight known decisions in order.
Registers 4 to 7 are not read by it. The reset test reads every output
at three moments after reset and counts the unknown ones. Both figures are rows of the
specification (``logic.failures`` for logic_bench and ``logic.reset_x`` for logic_reset), and
the planted fault ``tests/faults/force_lines_swapped.patch`` exchanges +1 and -1 on the force
lines and must make logic_bench fail.

``flow/flow.py`` (the ``flow`` bench) takes the controller through the stock OpenROAD flow for
ihp-sg13g2 with ``flow/config.mk`` and then times the routed design with OpenSTA at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with the extracted SPEF. It prints the worst
setup and hold slack of both corners and the sum of route, antenna and electrical (slew,
capacitance, fanout) violations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - ``logic.failures``
     - 0 of 70 checks
     - ``signoff sim signoff/cromdac.toml logic``, RTL and model
   * - ``logic.reset_x``
     - 0
     - the same run, RTL and synthesised netlist
   * - ``flow.setup_slack_ns``
     - 9.68
     - ``signoff sim signoff/cromdac.toml flow``, routed netlist, slow corner
   * - ``flow.hold_slack_ns``
     - 0.096
     - the same run, fast corner
   * - ``flow.violations``
     - 0
     - the same run

The figures above are from single runs of each bench in the work tree. The CI run of the whole
configuration repeats both benches, and the README gives its figures.
