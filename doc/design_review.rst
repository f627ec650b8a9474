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
     - The lane bench ends its read with the real postamble and release, counts an uncaptured bit as an error and prints ``last_nibble_errors``, held to zero by the project's row ``last_nibble`` at every corner. The logic bench's case ``separate_reads`` reads separate 16-bit words with their preamble and postamble edges, and ``train_tt``, ``train_ss`` and ``train_ff`` read isolated and seamless bursts after training (row ``logic_cases``).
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
     - The sequencer's last step finds each bit's slip against the training pattern's known seed. The logic bench's case ``bit_rotations`` moves the channel by 0 to 3 UI and requires the slip to follow, and the lane reads on the slip that the logic trained on the model and prints it as ``slip`` at every corner.
   * - R5
     - gate_open moved in 500 ps steps with no training, and the released strobe pulls DQS_t up to DQS_c at the postamble so the receiver chatters.
     - high
     - A 4 tCK preamble with 2 tCK static low, gate_phase in 125 ps steps, a gate-training step, and a gate that shuts itself on the postamble's falling edge.
     - dqs_gate has the 125 ps phases for its open and, since R14, for its close. The delay bench runs one trained burst through the gate at every corner (project row ``gate_burst``). ``make gate-sweep`` runs the strobe path over 500 ps of channel delay in 50 ps steps at ss, and the logic bench's cases ``gate_early`` and ``gate_late`` train the gate and then force it a position early and late, which must break the burst.
   * - R6
     - Both DQS pads carry 48 ohm ODT and one is always low, 8.3 mA, which charged to one bit gave 1.30 pJ against the 1.0 pJ limit.
     - high
     - The DQS pads and their ODT legs belong to the strobe path, and energy per bit counts the slice whole and the shared strobe parts over eight bits.
     - The lane's ``energy_pj`` at tt (``read_energy``) with each supply printed.
   * - R7
     - Scaling the bench's 240 ohm ZQ reference with the corner calibrated the driver to 39.4 ohm at ss and 29.1 ohm at ff.
     - high
     - Bench parts (ZQ reference, DRAM model, channel) take no corner spread.
     - The DRAM model, the channel and the 240 ohm resistor on the ZQ pin take no spread. The zq bench prints ``pin_ohm`` (240) beside ``pu_ohm``, ``pd_ohm`` and ``odt_ohm`` at tt, ss and ff (rows ``pull_up``, ``pull_down`` and ``odt``), and ``zq_reference`` takes VDDQ/2 from two equal on-die resistors, whose ratio does not move with the corner.
   * - R8
     - A 30 mV comparator offset clips one ZQ search at code 31, leaving the pull-down at 37.5 ohm.
     - medium
     - A large comparator input pair, a flag on a search that ends at 0 or 31, and the zq bench run with the comparator's worst seed.
     - ``zq_comparator`` has a 200-fin NMOS preamplifier pair ahead of its StrongARM. The zq bench measures its offset over seeds 1 to 32 (every device's threshold drawn at 15 mV over the root of its fins) and holds the worst to 3 LSB at the pin (project row ``zq_offset``), then runs the logic on the model and the transistor ZQ block with the worst seed of each sign. The worst offset was 0.55, 1.50 and 0.31 LSB at tt, ss and ff (schematic transistors, zq bench, ``signoff sim`` on 2026-12-20). The logic flags a search that ends at code 0 or 31, and the logic bench's cases ``zq_pin_open`` and ``zq_pin_short`` require the flag and the reset codes.
   * - R9
     - The timing budget omitted each slicer's threshold error, a full delay step of centring error and 20 to 45 ps of strobe fan-out skew.
     - medium
     - The model counts each slicer's offset and a full step, and a balanced strobe tree holds skew to 5 ps with the simulated slice at its far end.
     - The lane prints ``strobe_spread_ps`` over the sixteen slicer clocks, with the simulated slice at the far end. The model bench's ``margin_ps`` takes off each slicer's threshold error, a full delay step, the duty error, the aperture and the tree skew (row ``timing_margin`` at every corner). Each slicer's offset is measured: characterisation searches the seeded slicer copies of seeds 1 to 16 on the transient decision, and the model gives bit k's rise and fall slicers the offsets of seeds 2k+1 and 2k+2. The offset bench searches seeds 1 to 100 (row ``slicer_offset``).
   * - R10
     - Reset stops both dividers, so synchronously reset flops in the 2 GHz domains stay unknown.
     - medium
     - Asynchronous reset in both 2 GHz domains.
     - The divider resets asynchronously (mux bench). The logic's flops in both 2 GHz domains reset asynchronously, and the Icarus reset test (``tb/reset_tb.sv``) fails on any unknown output after reset (row ``logic_reset``).
   * - R11
     - Each bench repeated its characterisation, about 23 CPU minutes a corner.
     - low
     - Each bench characterises only its own blocks.
     - The lane and write benches characterise only what they use, and since R13 the lane characterises the delay line by its taps and fine steps. Each bench's wall time in the clean-clone CI run is recorded in the datasheet.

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
     - The deserialiser restarts its nibble count with the read dividers at every burst and takes each word from five nibbles with the trained slip. The logic bench's case ``separate_reads`` reads separate 16-bit words with their preamble and postamble edges (row ``logic_cases``).
   * - 4
     - One 5-bit zq_code cannot hold the pull-up replica while the pull-down replica is searched, and zq_high has no defined polarity under swap.
     - Separate pull-up and pull-down replica codes, a search select, and zq_high defined in both swap states, with the zq bench checking decisions either side of each final code.
     - ``spice/zq_calibration.sp`` holds the pin's pull-up replica at zq_pu_code, a second pull-up replica, also at zq_pu_code, against a pull-down replica at zq_pd_code, and the comparator, whose select and swap gates and swap-undoing XOR make zq_high mean the selected node is above VDDQ/2 in both swap states. The zq bench checks the block's decisions one code either side of each search result in both swap states at every corner (project rows ``zq_misses`` and ``zq_checks``), and runs the logic's first calibration from reset with the block deciding every compare (project row ``zq_first_pull_down``).
   * - 5
     - The serialiser's load edge can fall on any of four tx_clk cycles of a core period after reset, mixing old and new bits.
     - The core clock derived from the 4 GHz clock, the load aligned mid-word after reset, and the logic bench run at all four start phases.
     - The core clock is derived from the 4 GHz source and the serialiser's load is aligned mid-word from a core-clock toggle sampled on tx_clk. The logic bench's case ``tx_start_phases`` restarts tx_clk in each of the four phases against the core clock and requires the PRBS7 written from every bit to match the pattern (row ``logic_cases``).
   * - 6
     - IBIS tables per ZQ code were not planned, so tables written for one code under every code would pass the single eye comparison.
     - An IBIS generator for every code at three corners, with a binding check of table currents against the transistors at a low, the calibrated and a high code.
     - Not built yet, listed as pending.

Review of the built lane
------------------------

The lane as first built was read again against the plan, the sign-off runs and the kit's cells. Each finding came with a failing case. The last column names what covers the fix now, or says that nothing does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The delay line's fine stage loaded the rising edge more than the falling one, so at ss the falling edge stepped 14.6 ps at each fine-to-coarse wrap and the duty error was 10.6 ps, while the step row was taken on rising edges only.
     - high
     - Each fine unit loads both edges alike, with units sized to the coarse step, and the model takes a delay table for each edge.
     - The delay bench's ``step_ps`` and ``range_ui`` are the worst of both edges (rows ``dqs_step`` and ``dqs_range`` at every corner), and ``table_error_ps`` holds the taps-and-fine-steps table of the lane and model within 2 ps of the full 128-code sweep on both edges (project row ``delay_table``). The duty error is 0.47, 1.83 and 0.60 ps at tt, ss and ff (delay bench, clean-clone CI run of commit deca184 on 2026-12-20, schematic transistors).
   * - R13
     - The lane overran its 30-minute limit: 53 minutes alone at ss, of which the characterisation took 10 and the transient 43.
     - high
     - The lane characterises the delay line by 16 taps and 8 fine steps and the gate by what training needs, runs its characterisation in parallel, and reads its 128 bits as three decks of whole words side by side at a 2 ps step. Every deck prints a progress line when it starts and ends.
     - The lane took 25.9, 25.7 and 28.1 minutes at tt, ss and ff in the clean-clone CI run of commit c508baa on 2026-12-21, with three bench runs at once, against its 60 minutes (16.8 to 18.1 in that of deca184, before the ZQ comparator's search, the slicer offsets and the other benches joined the run). Since then the lane reads its burst in two decks (R29); it took 23.7, 24.0 and 28.0 minutes against 70 in the clean-clone CI run of commit d9b347a, and every bench's time in that run is in the datasheet.
   * - R14
     - The gate's close was tied to gate_open's phase, so only the last quarter of the static preamble worked, and 40 of every 125 ps of channel delay left no position.
     - high
     - dqs_gate closes on its own phase (gate_close_phase), independent of the open, so the open window is the whole static preamble less 20 ps each side. The logic trains the open and the close in two sweeps.
     - ``make gate-sweep`` runs one trained burst of the strobe path for each channel delay over 500 ps in 50 ps steps at ss and counts each burst's nibbles and extra edges (result in the datasheet). The logic bench's cases ``gate_early`` and ``gate_late``, and the delay bench's row ``gate_burst`` at every corner.
   * - R15
     - dqs_gate sampled gate_open on a clk4 edge 125 ps after the tx_clk rise, which a kit flop's 78 to 112 ps clock-to-output misses at the slow corner.
     - high
     - dqs_gate captures gate_open on the tx_clk fall, as mux4to2 captures tx_data, and then steps it on clk4.
     - The launch bench drives gate_open and tx_data 40 ps and 150 ps after the tx_clk rise at every corner and requires the same strobe edges and the same serial bits at both (project rows ``gate_launch``, ``tx_launch`` and ``tx_launch_bits``). The flow's constraints (``flow/nisdq_logic.sdc``) hold tx_data and gate_open to the 40 to 150 ps launch window that the launch bench passed, but no run of the flow has finished, so their slack is not measured yet (listed as pending).
   * - R16
     - At ff one code moves a leg by about 4.5 %, so a pull-down matched to a weak pull-up replica can land beyond the 37.4 ohm limit.
     - medium
     - The logic takes the pull-up as the average of its two swap searches with halves rounded up (one code stronger), and the pull-down one code above the halved sum of its searches, so that the two errors add to at most 1.5 LSB.
     - The rule is in ``rtl/zq_controller.sv`` and ``model/zq.py``, and ``tests/test_zq.py`` holds it on the model. The zq bench prints the error of the pull-up and the pull-down against 240 ohm in LSB of each leg's own step, at the codes that the logic finds with the comparator's worst seed of each sign, and holds the larger to 1.5 LSB at every corner (project row ``zq_error``). It was 0.26, 0.15 and 0.12 LSB at tt, ss and ff (schematic transistors, ``signoff sim`` on 2026-12-20); the datasheet gives the analysis at ff.
   * - R17
     - A comparator inside its 3 LSB offset target can put the two swap searches 6 codes apart, which the plan's flag at 4 codes rejected, leaving the reset code.
     - high
     - The spread flag is set only beyond the spread that the offset target allows. The logic and the model flag results more than 9 codes apart, not the 7 of the review: with the legs' uneven steps a comparator at its 3 LSB target puts the pull-down searches at 16 and 8 at tt, so 7 would flag it. The measured comparator stays far inside the target (swap results at most 3 codes apart at tt, ss, ff and the crossings), so 9 codes still flags a comparator that is several times worse than the one built.
     - The logic bench's cases ``zq_offset_plus`` and ``zq_offset_minus`` (2.5 LSB each way) train clean. The zq bench checks the transistor block's decisions at each search result and one code either side in both swap states, allowing a difference only where the model puts the node within 0.25 LSB plus the seed's common shift of the threshold (project rows ``zq_misses`` and ``zq_checks``). The lane and write benches train with the worst measured seed of each sign and run on the worse result.
   * - R18
     - The charge return's delayed clock runs through on-die R and C, which do not track the input pair, and its benefit at the byte is unmeasured.
     - medium
     - A delayed clock from a transistor stage that tracks the input pair, and the in-lane threshold of the far slicers with the charge return on and off.
     - The delayed clock passes a transmission gate whose on-resistance follows the same devices as the drains. ``make charge-return`` measures the in-lane threshold of the far rise and fall slicers with the return on and off at tt, ss, ff, ss with R and C 15 % low and ff with R and C 15 % high, and with it the threshold sits 2.6 to 7.2 mV closer to the ladder's level at every one (schematic transistors, on 2026-12-20, table in the datasheet), so the return stays. The lane and the model take the VrefDQ error at each corner's measured sampling instant.
   * - R19
     - The delay code was chosen open loop from a table measured without the channel, and the lane did not report where the slicers sample.
     - medium
     - The strobe path is characterised through the DRAM model and the channel, the DQS code comes from the logic's training on the model, and the lane prints the left and right sampling margin of each slicer group at its own threshold.
     - The lane's ``rise_left_margin_ps``, ``rise_right_margin_ps``, ``fall_left_margin_ps`` and ``fall_right_margin_ps`` at every corner, on the codes the logic found (``bench/measure.py``, ``sampling_margins``, with its tests).
   * - R20
     - IBIS models holding one code over typ, min and max describe parts that cannot exist after ZQ.
     - medium
     - One file per corner with a model for each raw code, and a calibrated file indexed by the offset from calibration.
     - ``ibis/generate.py`` writes both (``make ibis``). The ibis bench re-simulates the transistors at the calibrated codes and two codes either side at tt, ss and ff and holds both files' currents and waveforms to them within 0.5 % (project row ``ibis_tables``), and a test shows that a copy with one code under every code fails it. Every file is read by pyibis-ami's parser in ``tests/test_ibis.py``.
   * - R21
     - A ``.noise`` run has no DC point that represents a StrongARM's decision, so the model's noise would have no meaning.
     - medium
     - A transient S-curve of one slicer with seeded noise sources, sized from a ``.noise`` run of the input pair at its evaluation bias with the sparse solver, and the sigma from a probit fit.
     - The slicer bench's S-curve (``bench/slicer.py``, with tests of the fit), and the model bench printing the noise it used (``noise_mv_rms``).
   * - R22
     - Short ZQ by a full search costs 20 compares in both swap states, about 320 ns.
     - low
     - Short ZQ tracks from the current codes one step per swapped pair, with compares of 2 core cycles, applied between bursts.
     - The logic bench's case ``short_zq_step`` after a 50 °C step, and the model bench's ``short_zq_ns`` (stretch row ``short_zq``). The 2-cycle compare is measured on the transistor ZQ block: the zq bench's ``compare_ns`` (a code, swap or select change, then zq_sample, to zq_high valid) was 2.05, 2.07 and 2.04 ns at tt, ss and ff against the 4 ns of two core cycles (project row ``zq_compare``).

Review of the built byte
------------------------

The byte was read again after the corners were closed, with every bench rerun at tt on a fresh clone and its CPU time counted. The changed parts of the plan (the launch interface, the logic's layout and the sign-off's time) then went to a reviewer who had no part in them. The last column names what covers each fix now, or says plainly that nothing does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - ``bench/spicerun.py`` kept every finished deck in ``build/decks`` by a hash of its text and includes, and later benches and the faults' copies took decks of the same key from there (about 14,000 of 39,000 ngspice seconds of one sign-off). A key that missed one input would hand a bench another circuit's result.
     - high
     - No store. Every bench runs each deck that it reads in its own folder, and a result serves twice only inside one bench run.
     - ``tests/test_spicerun.py`` runs one deck in two folders and requires two ngspice runs, each writing only in its own folder. No file of the project reads or writes ``build/decks``. The clean-clone CI run of commit 793ba6d on 2026-12-21 ran every deck of every bench and fault copy.
   * - R24
     - Without the store the benches cost 7,844 ngspice CPU seconds at tt, so the spec and fault checks could not come under an hour on 8 cores.
     - high
     - Two lane decks in place of three, the wires bench's leg tables measured once, five bench runs at once, and the offset search's decks carry each slicer's demultiplexer as its 0.41 fF input load, which halved their cost. The search's schedule was left as it is: a round costs about 15 s of set-up and 11 s a cycle, and its nine-level first round and three-level later rounds are within a few percent of the cheapest schedule of that kind.
     - Met at the fourth run. The spec and fault checks took 73.5 and 16.8 minutes in the clean-clone CI run of commit 793ba6d (four bench runs at once), 55.8 and 13.0 in that of d9b347a (five at once) and 50.3 and 10.7 in that of 13a7d87 (the lighter offset decks), against 60 for both; the best was 61.0 minutes. Each bench's CPU and wall time at every corner is in the datasheet. The clean-clone CI run of commit 4e0ff39 on 2026-12-22, with the flow bench and the layout slip, took 42.8 and 11.6 minutes, inside the 60.
   * - R25
     - A launch of tx_data and gate_open on the tx_clk rise lands a cycle later at the slow corner than at the fast one, behind the logic's own clock tree and a flop's clock to output; the one routed run missed setup by 146 ps.
     - high
     - tx_data and gate_open, with read_cmd and the leg modes, leave flops on the tx_clk fall after the rise that decided them, and mux4to2 and dqs_gate take them on the next fall, 750 ps after that rise. The logic bench's fourteen cases pass with the gate's tables measured that way (``make corners``), and the open sweep starts one tx_clk count earlier to match.
     - The logic bench (``tb/``), the launch bench at both constrained ends, and the flow bench's setup and hold slack on the extracted routed logic, all in the sign-off; the flow's run of 2026-12-22 on 2 cores put tx_data and gate_open 370.6 to 586.5 ps after the rise over both corners, inside the constrained 270 to 720 ps.
   * - R26
     - The fall launch's slow end sits about 10 ps inside the measured window.
     - high
     - ``make launch-window`` swept the launch from 200 to 800 ps at ss, tt and ff: one result from 260 to 730 ps, failures at 250 and 740 ps at all three. The SDC holds both outputs from 270 to 720 ps (20 ps of guard), and the launch bench runs at 270 and 720 ps.
     - ``tests/test_gates.py`` (the window's ends, and the launch bench's ends against the SDC's), the launch bench and the flow bench's slack against the SDC's window, both in the sign-off.
   * - R27
     - The gate counts reach the tx_clk counters through a core-domain mux, a path at -28.3 ps on the routed layout.
     - medium
     - The counts and both phases are loaded into tx_clk registers while no read is pending or open and not in the three rises after a close; read_launch and the serialiser's load also come from tx_clk flops, and an open count of 0 now opens on the deciding rise.
     - The logic bench's gate cases (gate_early, gate_late, separate_reads) and the flow bench's setup slack on the extracted routed logic, both in the sign-off (+23.1 ps at the slow corner in the flow's run of 2026-12-22).
   * - R28
     - The flow's one routed run took 71 minutes on 4 cores, and the sign-off would run it twice, clean and under the layout slip.
     - high
     - ``flow/config.mk`` bounds timing repair to 500 passes at each repairing step (``flow/bounds.tcl``) and detailed routing to 10 iterations (``tests/test_flow.py`` holds both). The core-side ports' budgets count from the core clock's mean arrival (290 hold buffers in place of 2,101), pin access is computed once, the metrics reports are written at the final report only, placement is timing-driven only, and the bench stops without the GDS. The sign-off runs the flow on 8 cores; the layout slip (``route_iterations_left_at_one``) ends after routing's first two passes.
     - Partly met. The flow bench and the layout slip are in the sign-off: in the clean-clone CI run of 99e4e70 on 2026-12-22 the flow took 24.5 minutes on 8 cores (setup +23.1 ps, hold +12.0 ps, 0 violations) and the slip 21.3 minutes (246 violations, caught), and the whole CI run 89 minutes against 75. One run on 2 cores took 62 minutes on 2026-12-22 (detailed routing 47, two full passes of 16.5 and 18.8 minutes), against 20: ``flow_time`` in ``signoff/pending`` after three recorded attempts. The clean-clone CI run of commit 4e0ff39 on 2026-12-22 took 55.1 minutes in all, inside the 75, with the flow at 14 minutes on 8 cores; one flow run on 2 cores still takes about an hour (``flow_time``).
   * - R29
     - One lane deck a corner would take the ss lane to about 36 minutes, past half of its time.
     - medium
     - Two decks with the same overlap, the lane's ``minutes`` set from a measured ss run, and the lanes started first.
     - The ss lane took 21.3 minutes alone (``signoff sim``, 2026-12-21) and 25.3 and 24.0 minutes in the clean-clone CI runs of commits 793ba6d and d9b347a, against 70 minutes; at most 29.0 at tt and ff. The datasheet compares the two-deck lane with the three-deck one at ss (What the lane simulates): no sampling margin moved by more than 0.3 ps.
   * - R30
     - The datasheet and README called the ZQ block, the mismatch and wire benches, the IBIS tables and the planted faults unbuilt, and listed met rows as open.
     - low
     - The documents describe the byte as built, each figure with its run.
     - Reading the datasheet and README again at the next review.
   * - R31
     - ``bench/`` imported in a circle (slicer, offset, lane, corner), and the offset bench imported the lane bench for the byte's pitch and wire sections.
     - low
     - The byte's geometry is in ``bench/byte.py``, which the lane, offset and charge-return benches use, and the corner's characterisation hands the offset search to the slicer's, so no module of ``bench/`` imports in a circle.
     - ``tests/test_byte.py`` holds the spine's tap lengths, finds no circle in the imports of ``bench/``, and finds no module of ``bench/`` or ``model/`` that imports the lane bench; the lane decks' solver settings, step, DRAM edge, load seeds and stimulus functions are in ``bench/byte.py``, which the lane, charge-return and model code share. Both tests were checked to fail on a planted import in a copy.

Review of the later work
------------------------

The plan for per-bit deskew and the read DFE was reviewed before either was built, from the plan and the measured corners of the byte. R37 was found after the review, from the delay line's corner figures. R34 to R36 belong to the DFE, which is built in the slice, the ladder, the logic, the model and a lane of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - The deskew cell carries a 4 GHz clock, so one loaded node must cross mid-swing within a quarter period of its driving edge. Near that limit its swing collapses, and 80 % of the swing leaves one node about 26 ps of range, against the 62.5 ps that training needs.
     - high
     - The cell spreads its load over eight nodes in three groups on one 6-bit code, with a restoring inverter between the groups, and every node swings fully (``spice/deskew.sp``).
     - The project rows ``deskew_step`` and ``deskew_range`` (delay bench, wire=1) and ``deskew_step_wires`` and ``deskew_range_wires`` (wires bench, wire=2) at tt, ss and ff, from a full sweep of all 64 codes on both output edges of a rise and a fall cell. In ``signoff sim`` of the delay bench at ss the step was 3.35 ps and the range 1.21 UI.
   * - R33
     - A slicer's window (about 100 ps at ss) is wider than the deskew range, so a sweep of the deskew codes alone leaves a bit with a small skew at the mid code and sets the lane's bit at +25 ps 17 to 25 ps off its centre.
     - high
     - After the bit slip the logic sweeps the common delay line with every deskew code at 32, records each slicer's window with the errors charged to the slicer that decided them, sets each code through the step-ratio register and checks two codes either side.
     - The logic bench's cases ``train_tt``, ``train_ss`` and ``train_ff`` (each slicer within 1.5 delay steps and one deskew step of its window centre), ``deskew_small_skew``, ``deskew_range_ends``, ``deskew_previous_eye``, ``deskew_beyond_range`` and ``deskew_timeout``, and the project row ``deskew_margin`` at every corner.
   * - R34
     - On the long channel the byte's sweeps before the deskew step find no delay code at which all sixteen slicers pass with skews of 0.25 UI.
     - high
     - The short channel takes the bench skews of 0.2 UI, and the long channel keeps the model's seeded skews of at most 8 ps.
     - The logic bench's cases ``dfe_long_tt``, ``dfe_long_ss`` and ``dfe_long_ff`` train the byte on the long channel's model with the model's skews and the DFE on, and trained clean in 12.58, 11.12 and 16.04 µs (``signoff sim signoff/nisdq.toml logic`` on the work tree of 2026-12-24, on the committed corner files). The model bench's ``dfe_margin`` at every corner takes the codes that the logic trains there; with the low slicers' own offsets the training at ss ends with the DQS centring's fail flag and the margin misses (``signoff/pending``).
   * - R35
     - A DFE threshold step that classifies a burst's first bit by the known sequence charges VrefL with a 0 that followed a run of 1s.
     - high
     - The first position of each burst takes the level before the burst as its predecessor.
     - The deserialiser loads ones as the bit before a burst's first bit, which ``tests/test_logic_resolution.py`` (``test_new_burst_starts_from_the_pre_burst_level``) holds against the rule on Icarus, and the logic bench's case ``dfe_separate_reads`` reads separate bursts on the long channel whose first bit is a 0 after a known 0. The DFE lane resolves its burst from the same pre-burst 1 (``tests/test_dfe_bench.py``).
   * - R36
     - The modes' devices and a DFE lane would take the CI run past its time.
     - medium
     - The short-channel lanes stand the load slices' held low slicers by their input capacitance, the DFE lane runs in two decks and starts first, and the CI run is held to 90 minutes.
     - Partly: the short-channel lane decks stand the load slices' held low slicers by their capacitance on DQ and VrefL, and the DFE lane (``python3 bench/lane.py dfe``) runs in two overlapping decks at ss only. The lock lists its row after the flow's, so the sign-off starts it with the lanes, and the clean-clone CI run of c61cb91 took 74.4 minutes with every bench under half of its minutes. Partly: the sign-off then runs more threads than the machine has cores (``ci_time`` in ``signoff/pending``).
   * - R37
     - The delay line's step changes about 2.2-fold from ff to ss, so a 5-bit deskew code cannot give both a step under 4 ps at ss and a range of 0.5 UI at ff.
     - high
     - A 6-bit code. The demultiplexer and nibble margins are to be held with the sampling moved 0.25 UI either way from the mid code.
     - ``deskew_step`` at ss and ``deskew_range`` at ff; ``demux_setup_moved``, ``demux_hold_moved``, ``nibble_setup_moved`` and ``nibble_hold_moved`` in the lane bench at every corner, with the lane bit's cells at the first codes 0.25 UI either way from the mid code.


The byte with per-bit deskew was then reviewed as built, from a clean-clone CI run, and the review of the plan change that followed added R43 to R47. R41, R44 and R47 belong to the lane's CPU and the packing of the sign-off, which are built in part; R42 belongs to the byte as a deliverable and R46 to the DFE, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R38
     - At ss the mid-code deskew cells put the byte at slip 0, and with DQ 40 ps or more early against the strobe the deskew step ends with its fail flag, because a window cut at delay code 0 is measured again at a slip that does not exist.
     - high
     - At slip 0 the deskew step measures the cut windows with every deskew code at 0 and takes them back by the move of the byte's earliest right edge. The byte's code then moves to the middle of the slicers' centres. The centering takes a window that passes at code 0 from there.
     - The logic bench's flight cases at each corner's model, ``flight_points`` and ``flight_failures`` (project row ``flight_failures``), and the wires bench's ``wire1_status_flags``, ``wire2_status_flags`` and deskew margins. Partly: at ss the points with DQ 109.4 and 125 ps early still fail, and so does the wires bench's ss training at ``wire=2`` (clean-clone CI run of c26053d, ``signoff/pending``).
   * - R39
     - Deskew codes change while the strobe runs, which cuts or moves slicer clock edges.
     - high
     - Every code that reaches a clock or reference path loads through a shadow register while the strobe side is idle.
     - The logic bench's cases with a DESKEW write and a retrain during a user read, and ``make deskew-glitch``, the cell's deck with a code change in flight.
   * - R40
     - The logic bench trained on corner files from before the deskew cell.
     - high
     - ``make corners`` has rewritten the files, and the logic bench refuses one without deskew tables.
     - The logic bench's ``load_params``. Training times in the datasheet come from the new files.
   * - R41
     - A lane deck costs 12 to 13 CPU seconds a simulated bit.
     - high
     - The load slices' deskew cells are stood in by their input stage, a lumped line at the cell's delay at its trained code, and a driver of the cell's output size, and the stimulus comes from B-sources, which set no breakpoints. Every lane deck prints ngspice's accounting.
     - The run of ``make lane-compare`` on 2026-12-23 (work tree committed as 4b4d932): the lane's decks at 0.67 to 0.74 of the full decks' CPU, 9.0 to 9.9 CPU seconds a simulated bit. The clean-clone CI run of 344780e on 2026-12-23, where the lane's decks took 2,129, 1,980 and 2,154 CPU seconds at tt, ss and ff (8.8 to 9.6 a simulated bit). Partly: the 1,200 CPU seconds a corner are not reached (``lane_cpu`` in ``signoff/pending``).
   * - R42
     - The documents disagree with each other and with the RTL, and the byte has no netlist of its own.
     - medium
     - Not built yet. It belongs to the byte as a deliverable.
     - Not covered yet.
   * - R43
     - Borrowing the width of a bit's other slicer, or starting the byte one slip later, cannot reach the ss points of R38.
     - high
     - As R38, with the flight swept from -1 to +1 UI at every corner.
     - As R38.
   * - R44
     - Standing the load slicers by tables would hide the shared VrefDQ's kick cancellation.
     - high
     - The fourteen load slicers stay transistors with their own data; only their deskew cells are stood in.
     - The same run of ``make lane-compare``: eye, margins, insertion, energy and VrefDQ ripple and spread within their accuracy except the ripple at ss (0.22 against 0.2 mV) and the spread at ff (0.13 against 0.1 mV); single clock crossings and VrefDQ at single decisions miss theirs by differences of the 2 ps step (``lane_compare_misses`` in ``signoff/pending``).
   * - R45
     - read_idle rises a fixed time after the last launch, while the strobe can still toggle at long read latencies.
     - high
     - The shadows load on the strobe side's own idle, carried to the core, and the user port closes before a retrain waits for it.
     - As R39, at the longest gate open count.
   * - R46
     - The shadowed set leaves out the DFE's enable and thresholds.
     - medium
     - Not built yet. It belongs to the DFE.
     - Not covered yet.
   * - R47
     - With the flow started last, the CI does not close on the slower machine.
     - medium
     - The lock lists the flow's rows first, so the sign-off starts the flow with the lanes.
     - The clean-clone CI runs of c26053d, 344780e and 5ecfda5 on 2026-12-23, where the flow started with the lanes and the runs took 66.6, 82.6 and 75.1 minutes. Partly: in the run of 344780e the lane at ff took 35.0 of its 70 minutes, and the run of 5ecfda5, with every bench under half, missed its 75 minutes by 0.1 (``ci_time`` in ``signoff/pending``).
