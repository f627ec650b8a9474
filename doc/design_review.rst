Design review
=============

The plan was reviewed before design started, independently of its authors and from the requirements and the plan alone. Each finding below came with a failing case, found by reading the plan and calculating without simulation, and the plan was fixed before the first block was drawn. The last column names what covers the fix now, or says plainly that nothing does yet and which part will.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In a BL16 read at ss the fourth nibble is ready about 60 ps after the last falling strobe edge, with no rx_clk edge left to capture it, so bits 12 to 15 and every later word slip.
     - high
     - The DRAM model ends each read with a 1.5 tCK postamble, the gate passes the postamble's rise and fall and shuts on that fall, and the postamble rise captures the last nibble.
     - The lane bench ends its read with the real postamble and release, counts an uncaptured bit as an error and prints ``last_nibble_errors``, held to zero by the project's row ``last_nibble`` at every corner. The logic-bench cases (isolated and back-to-back BL16 reads) are not built yet.
   * - R2
     - mux4to2's outputs change 50 to 90 ps after a 4 GHz edge while mux2to1 passes them, so bit 2k carries bit 2k-2 for most of its UI (about 32 of 127 PRBS7 bits wrong at ss).
     - high
     - A 4 GHz latch at each mux2to1 input, transparent in the opposite half, and mux4to2 capturing on the tx_clk edge opposite the logic's launch.
     - ``tests/test_mux.py`` runs the mux bench at tt and requires every input to hold through its select window. The write bench at tt (``prbs_write_tt``). The write bench at ss and ff runs in every sign-off run (``prbs_write``).
   * - R3
     - The rise slicer decides 30 to 70 ps after its edge and a divider on the same edge clocks its demultiplexer 40 to 60 ps after it, so neither that edge nor the next is safe.
     - high
     - Each demultiplexer runs on the divider of the opposite strobe edge, about 100 ps from each decision.
     - ``tests/test_demux.py`` drives the demultiplexer from its slicer with 5 mV and 190 mV inputs at tt and requires positive margins. The same bench was run once at ss and ff while designing (margins in the datasheet). In the lane, at every corner, ``demux_setup_ps`` and ``demux_hold_ps`` give the worst margin of both demultiplexers against their own slicers (project rows ``demux_setup`` and ``demux_hold``).
   * - R4
     - The strobe insertion delay (about 55 ps at ff, 100 ps at ss) puts the rise slicer on bit 2k at one corner and 2k+1 at another, and a self-synchronising checker hides it.
     - high
     - A bit-slip step after centring, against the training pattern's known seed, and wire RC by length on byte-wide nets.
     - The lane prints ``strobe_insertion_ps`` and the word offset it found at every corner of a sign-off run. The bit-slip step and its logic-bench cases (rotations of 0 to 3 UI) are not built yet.
   * - R5
     - gate_open moved in 500 ps steps with no training, and the released strobe pulls DQS_t up to DQS_c at the postamble so the receiver chatters.
     - high
     - A 4 tCK preamble with 2 tCK static low, gate_phase in 125 ps steps, a gate-training step, and a gate that shuts itself on the postamble's falling edge.
     - dqs_gate has the 125 ps phase and the self-closing flop. ``tests/test_strobe.py`` runs a full burst through the gate at tt and requires the expected edges, no runt and no edge after the postamble. The lane sweep of the channel delay over 500 ps and the gate-training case of the logic bench are not built yet.
   * - R6
     - Both DQS pads carry 48 ohm ODT and one is always low, 8.3 mA, which charged to one bit gave 1.30 pJ against the 1.0 pJ limit.
     - high
     - The DQS pads and their ODT legs belong to the strobe path, and energy per bit counts the slice whole and the shared strobe parts over eight bits.
     - The lane's ``energy_pj`` at tt (``read_energy``) with each supply printed.
   * - R7
     - Scaling the bench's 240 ohm ZQ reference with the corner calibrated the driver to 39.4 ohm at ss and 29.1 ohm at ff.
     - high
     - Bench parts (ZQ reference, DRAM model, channel) take no corner spread.
     - The DRAM model and the channel take no spread. The ZQ reference and the zq bench are not built yet.
   * - R8
     - A 30 mV comparator offset clips one ZQ search at code 31, leaving the pull-down at 37.5 ohm.
     - medium
     - A large comparator input pair, a flag on a search that ends at 0 or 31, and the zq bench run with the comparator's worst seed.
     - Not covered yet. The ZQ block and the zq bench will cover it.
   * - R9
     - The timing budget omitted each slicer's threshold error, a full delay step of centring error and 20 to 45 ps of strobe fan-out skew.
     - medium
     - The model counts each slicer's offset and a full step, and a balanced strobe tree holds skew to 5 ps with the simulated slice at its far end.
     - The lane prints ``strobe_spread_ps`` over the sixteen slicer clocks, with the simulated slice at the far end. The model's margin is not built yet.
   * - R10
     - Reset stops both dividers, so synchronously reset flops in the 2 GHz domains stay unknown.
     - medium
     - Asynchronous reset in both 2 GHz domains.
     - The divider resets asynchronously (mux bench). The Icarus reset test (``logic_reset``) is not built yet.
   * - R11
     - Each bench repeated its characterisation, about 23 CPU minutes a corner.
     - low
     - Each bench characterises only its own blocks.
     - The lane and write benches characterise only what they use. Their CPU time is recorded in the datasheet.

Second review
-------------

A second reading of the plan found the cases below. Each one that held for the plan is listed with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - With one latch per output, rx_data[0] (bit 0) is replaced by bit 4 before rx_data[3] (bit 3) exists, so no rx_clk edge sees a whole nibble.
     - rx_data[0] and rx_data[1] pass a second latch (a flop on the divider phase), so all four bits are valid together from about 445 to 675 ps, and the rise divider is rx_clk.
     - The lane captures each nibble on one rx_clk edge and prints the worst ``rx_setup_ps`` and ``rx_hold_ps`` of the four bits around it (project rows ``nibble_setup`` and ``nibble_hold`` at every corner).
   * - 2
     - A gate that resets the read dividers when it shuts kills the postamble edges still travelling to them, so the last nibble is lost.
     - The gate resets the dividers with a short pulse when it opens, in the static preamble, and never when it shuts.
     - The lane reads with the real postamble and prints ``last_nibble_errors`` (project row ``last_nibble``).
   * - 3
     - Eleven strobe rises per 16-bit read leave the deserialiser's nibble count out of step for the next read, and with 2 UI of insertion delay a word spans five nibbles.
     - The deserialiser must restart its nibble count with the dividers at every burst and take the word from five nibbles.
     - Not built yet (the logic), listed as pending.
   * - 4
     - One 5-bit zq_code cannot hold the pull-up replica while the pull-down replica is searched, and zq_high has no defined polarity under swap.
     - Separate pull-up and pull-down replica codes, a search select, and zq_high defined in both swap states, with the zq bench checking decisions either side of each final code.
     - Not built yet (the ZQ block), listed as pending.
   * - 5
     - The serialiser's load edge can fall on any of four tx_clk cycles of a core period after reset, mixing old and new bits.
     - The core clock derived from the 4 GHz clock, the load aligned mid-word after reset, and the logic bench run at all four start phases.
     - Not built yet (the logic), listed as pending.
   * - 6
     - IBIS tables per ZQ code were not planned, so tables written for one code under every code would pass the single eye comparison.
     - An IBIS generator for every code at three corners, with a binding check of table currents against the transistors at a low, the calibrated and a high code.
     - Not built yet, listed as pending.
