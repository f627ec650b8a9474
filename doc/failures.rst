Design failures
===============

Each entry is a failure met while the lane was designed, with its cause and the fix that stands in the sources now. Unless a note names a sign-off run, its figures come from the bench of that part, run while designing on schematic transistors: ``bench/mux.py`` (serialiser), ``bench/legs.py`` (driver), ``bench/strobe.py`` (strobe path), ``bench/slicer.py`` and ``bench/demux.py`` (receive), and ``tests/test_channel.py`` for the channel, which is a linear RLGC model.

Serialiser
----------

tx_clk too slow with doubled wire loads
   With ``wire=2`` at ss the b-side latch of mux2to1 had only 22.5 ps of setup. The divider drove its 4.5 fF output load with a 5-fin stage, so tx_clk had 24 ps edges. The divider output, slave pass gate, NAND and clock inverters were enlarged, and so was the clock phase in mux4to2. The margin is now 35.3 ps at ss with doubled wire (mux bench).

Latch output dip read as an edge
   The mux bench's 20-80 % edge measurement paired a 0.2 V dip on a latch output (the moment its select gate joins the mux node) with the next real edge and reported an 887 ps edge. The edge search now skips any excursion that turns back before the far level, and a short test holds it.

Driver
------

Singular matrix at the operating point
   The plain Newton start of the leg-table DC run reported a singular matrix on the wide trim-gate nodes before gmin stepping solved it, and the bench runner takes that line as fatal. The leg decks start with ``.option noopiter`` and go straight to gmin stepping.

Leg gate edges too slow
   The first sizing gave 23 to 27 ps gate edges at tt against the 20 ps target, because the leg NAND2 gates and the predriver NAND chain were too weak. The leg NAND2 gates (13 fins on the bit-4 stack), the predriver NAND2 gates and the data buffer were enlarged. The worst edge is now 13.9 ps at tt, and at ss 19.5 ps at the calibrated code and 19.95 ps with every trim bit on.

Crowbar on the falling data edge
   The pull-up path has two more predriver stages than the pull-down, so its slow up_b rise turned the PMOS off 17.5 ps after the NMOS turned on. The stages were sized unequally (up_b pull-up 10 fins, NAND pull-down 8, NOR pull-down 2), which brings the overlap to 0.5 ps at tt.

Strobe path
-----------

Receiver output inverted
   The receiver's output was first taken from the wrong branch of its mirror load, so the strobe came out inverted. It now comes from the branch that follows DQS_t.

Coarse steps unequal
   The first coarse step was 3 ps short because tap 0 came from an unloaded buffer, and the high time shrank along the chain because the tap nodes were heavier than the chain nodes. The input buffer is now loaded like a coarse stage and the internal nodes carry 0.3 fF more.

Delay following the old code
   With pass gates hung directly on the taps, the chain's delay depended on the select code, so an edge in flight kept the old code's delay. Each tap now has its own buffer into the tap mux.

Fine loads holding charge
   Switched-off fine units floated and kept charge from earlier codes, which moved the next step. Each unit now has a ground switch. MOS-capacitor fine loads gave a singular matrix in the DC solve and were replaced by pass-gate-switched on-die capacitors.

Fine step too large at ss
   A 4.6 ps fine step gave 12 ps steps at ss at the coarse boundaries. The fine step was retuned to 3.2 ps and the coarse step to 25.4 ps at tt, which gives a largest step of 6.9 ps at ss.

Rise and fall leaves apart at ss
   The odd and even stages of the tree had unequal delay, and the PMOS devices are slower at ss, so the rise and fall leaves were 12.6 ps apart there. The root went from 24 to 36 fins and the quarter-point buffers from 4 to 8 fins, which leaves 0.43 ps of skew at ss.

Falling edge stepping at the fine-to-coarse wraps
   The first fine stage loaded the rising edge of the line more than the falling one, so at ss each fine code added 4.6 to 5.1 ps to the rise but 1 to 4.7 ps to the fall. The falling edge, which clocks the fall slicers, stepped 14.6 ps at each wrap and the duty error reached 10.6 ps, while the delay bench judged rising edges only. Each fine unit now loads both edges alike and the units are sized to the coarse step. The delay bench takes the step and range as the worst of both edges, and the duty error is 1.83 ps at ss (delay bench, clean-clone CI run of commit deca184 on 2026-12-20).

Strobe tree silent with doubled wires at ss
   With every wire load doubled at ss, the tree's branch buffers (root 36 fins, half-byte 10, quarter 8) could not swing their routes in a 125 ps half period. The half-byte point swung only 0.18 to 0.67 V, the far rise leaves never toggled, and the wires bench stopped on "the far leaves do not carry one edge per pad edge" (wires bench at ss, schematic transistors). The buffers were sized for twice the estimated wire capacitance (54, 16 and 12 fins, and 3 fins for the leaf's first inverter, which keeps the rise and fall leaves within a picosecond of each other).

Fine-to-coarse wrap over 8 ps with doubled wires
   With doubled wires the coarse step at ss grows from 39.3 to 43.0 ps while the fine units, whose capacitor stands for plate and wiring together, stay as they are, so each wrap from fine code 7 to the next tap jumped by the growth and the line stepped 8.53 ps rising (``make wires-curve``). Giving the unit nets their own wire term folded the curve instead (14.4 ps). Each unit now carries a 6 aF trim, so that eight fine steps match a coarse step midway between the two wire factors, and the step is 7.70 ps at ss with doubled wires and 5.92 ps without.

Gate close tied to the open phase
   The gate shut on the first strobe fall after gate_open dropped, and gate_open's two edges kept one phase, so only the last quarter of the static preamble gave a working open, and 40 of every 125 ps of channel delay gave none. The close now has its own phase, and the logic trains it in a sweep of its own.

gate_open sampled too soon after its launch
   dqs_gate took gate_open on a clk4 edge 125 ps after the tx_clk rise, which a flop of the kit with 78 to 112 ps of clock-to-output at the slow corner misses, so the trained position would move by 2 UI between corners. The gate now captures gate_open on the tx_clk fall and steps it on clk4, and the launch bench holds the strobe edges alike for launches 40 and 150 ps after the rise.

tx_data and gate_open launched on the tx_clk rise
   The logic launched both on the tx_clk rise for the analog byte to take them on the fall 250 ps later, inside a window of 40 to 150 ps after the rise. The flow's routed run of 2026-12-21 (logic of c508baa) put them about 300 ps after the rise at the slow corner, behind the logic's own tx_clk tree (about 127 ps) and a flop's clock to output (about 110 ps), and missed setup by 146 ps; at the fast corner a word would land in the same cycle and at the slow one in the next. Both now leave flops on the tx_clk fall, with read_cmd and the leg modes, and mux4to2 and dqs_gate take them on the next fall, 750 ps after the rise. ``make launch-window`` (2026-12-21, schematic transistors) swept the launch from 200 to 800 ps: launches from 260 to 730 ps gave the reference's result at ss, tt and ff, and 250 and 740 ps failed at all three, so the flow's constraints hold the outputs from 270 to 720 ps.

Training lost after the fall launch
   With the gate's tables measured for the fall launch (500 ps later for every phase), training failed at every corner: the open sweep started at the read latency less one tx_clk count, which was now where the static preamble's passing run began, so the run was cut and its middle wrong (logic bench on the regenerated corners, 2026-12-21). The sweep now starts two counts short of the read latency. The forced-early gate case then put the open count at 0, whose compare against the count less one never matched, and the gate opened 63 rises late; an open count of 0 now opens on the rise that decides the read. All fourteen cases pass.

Serialiser load and hold repair in the first flow runs
   The first flow run with the fall launch (2026-12-21, stopped in detailed routing) missed setup by 4.0 ps at global routing on the path from the serialiser's seen flops through the load XOR and the read command's compare into the gate's open flop, and hold by 11.8 ps on core inputs straight into tx_word, after repair stopped at its bound of 50 passes. load is now a flop of its own and the bound is 500 passes; the next run had setup at +16.0 ps and hold at +10.0 ps after the clock tree (clean-clone CI run of c62bb9d).

Hold buffers on the core ports
   The clean-clone CI run of c62bb9d put 2,101 hold buffers into the logic after the clock tree, most of them on write_data into tx_word (-197 ps before repair): the core-side inputs were constrained from the ideal core clock at the port with a minimum delay of 0, against a core clock tree of about 150 to 205 ps. The core drives those ports from flops on a tree balanced with the logic's, so their budgets now count from the core clock's mean arrival at the logic's registers (the sign-off's helper, read again after the clock tree in ``flow/post_cts.tcl``). The flow's run of 2026-12-22 inserted 290 hold buffers and met hold and setup after the tree.

Detailed routing's two full passes
   One flow run on 2 cores took about an hour (2026-12-22, attempt 3 of ``flow_time``), 47 minutes of it in detailed routing, which makes two full passes over the design (16.5 and 18.8 minutes) before it turns to the few tiles left with violations; pin access was also computed twice, once for global routing and once for detailed routing (4 to 6 minutes each). Detailed routing now takes the pin access that global routing stored, the flow writes its metrics at the final report only, placement is timing-driven only, and the bench stops at the final report without writing the GDS. Padding the cells or sharing one tie cell among the flops' unused set inputs did not shorten the passes. The sign-off runs the flow on the machine's 8 cores; 20 minutes on 2 cores stays out of reach at the logic's 18,445 cells besides the tap cells (``flow_time`` in ``signoff/pending``).

Gate latches parked half-way
   The gate bench's DC solve failed with a singular matrix because Newton parked the gate latches half-way and the chain behind them sat at mid-rail. The gate's decks give a nodeset with the gate shut.

Lane
----

No DC solution of the whole byte
   The read lane's operating point failed in gmin and source stepping once the sixteen slicers, the strobe latches and the ladder's switch tree were together (each part alone converged). The load slicers first idled with DQ near VrefDQ, which left them near metastability, and that was fixed. The solve still failed, so the lane now starts from zero with its supplies ramped over 100 ps and the ladder decap at its tap voltage, and everything settles in the 3 ns before the preamble.

Demultiplexer phases late at ss
   The read dividers were first clocked from two extra leaves of the strobe tree. Their phases then passed a buffer and the spine to the far slice and reached the demultiplexers 120 to 140 ps after the slicer clocks at ss (86 to 93 ps at tt), so a fast decision on the next strobe edge came within about 10 ps of the latch closing. The first sign-off run read 2 of 136 bits wrong at ss, both in rx_data[1], while tt and ff were clean. The dividers are now clocked from the delay line ahead of the tree, which moves the phases about one tree delay earlier, and the lane prints the worst demultiplexer margin at every corner.

Lane over its time
   The lane first characterised the delay line over all 128 codes and the gate over every phase, and then ran its 136 bits as one transient at a 1 ps step. Alone at ss it took 53 minutes (characterisation 10, transient 43, most of it device evaluation, as the review of the built lane measured it), and a clean-clone CI run timed out at tt. The lane now takes the delay line from its 16 taps and 8 fine steps (the delay bench keeps the full sweep and holds the two within 2 ps), characterises in parallel, and reads its 128 bits as three decks of whole words side by side at a 2 ps step, which moves edges and margins by under 0.6 ps. It took 19 minutes at ss with other runs beside it (``python3 bench/lane.py lane --corner ss``, 2026-12-20).

Benches slowed by each other
   The first clean-clone CI run after that (commit 8c1b4d3, 2026-12-20) ran every bench at every corner at once, and the load average reached 19 on 8 cores. The write bench took 14.8 minutes and the delay bench 15.0 at ss, about twice their time alone and at half of their limits, and the lanes were on course for twice theirs; the run was stopped. A lane keeps three ngspice processes busy, so the sign-off now runs three bench runs at once (``SIGNOFF_JOBS`` in the Makefile), which keeps each bench near its time alone.

CI over its time limit
   The clean-clone CI run of 9bbb6d6 took 102 minutes here, and the project's CI stopped it at its 7200 s limit. Hashing the decks that the run left showed about 14,000 of its 39,000 ngspice seconds spent on decks that another bench had run at the same corner (the ZQ comparator's search in four benches, the blocks in four, the first slicer group in four), the comparator's decks at ff fell into gmin stepping, and the short tests ran on one core for about 5 minutes. Identical decks now run once a build (``spicerun.deck_key`` and ``build/decks``), the comparator's decks start with source stepping, the short tests run on every core, and the logic bench runs as three simulations. The clean-clone CI run of c508baa took 89 minutes with the fault check, which is still over the specification's aim (``ci_time`` in ``signoff/pending``). Four bench runs at once (81866a9, 68 minutes without faults) put the lane at ff at 31.0 of its 60 minutes, so the sign-off keeps three.

Benches that took other benches' decks
   The store of decks that brought that run under its limit let a bench, and a fault's copy, take a deck of the same key from another bench's run (about 14,000 of 39,000 ngspice seconds). A key that missed one input would have handed a bench another circuit's result, and no row could show it. The store is gone and every bench runs each deck that it reads. To pay for that, the lane reads its 128 bits in two decks in place of three (160 simulated bits in place of 192), the wires bench measures the leg tables once for both wire loads, and the sign-off runs five bench runs at once. The clean-clone CI run of d9b347a then took 70 minutes, with the spec check at 55.8 and the fault check at 13.0, which is still over the 60 minutes that the plan allows them (``ci_time`` in ``signoff/pending``).

Decks without the channel's memory
   The first split gave each deck 8 bits before its own, which left a deck's first bits up to 12 mV off (lane bench, while designing). The channel's slow dielectric branch remembers about 40 bits, so a deck's first bits saw a different tail from the one that the whole burst gives them. Each deck now carries the 24 bits of the burst before its own and 4 after, DQ and both neighbours drive the bits before the deck's burst from the start of its run, and the eye is joined from each deck's own bits only.

Repeated time points at a 2 ps step
   With the larger step ngspice wrote some time points twice, and the waveform interpolation failed on them. The runner now drops repeated times (``spicerun.distinct_times``), and a short test holds it.

Channel
-------

Loss high on the first ladder
   The ladder first gave 4.18 dB at 4 GHz, because the inductance of the skin branches and the ladder's own loss had not been counted in the skin coefficient. The board coefficient was refitted from 7.9e-3 to 7.4e-3 ohm/m/sqrt(Hz), which gives 4.01 dB.

Measurements
------------

Energy test blind to a sign flip
   ``pytest.approx`` has an absolute tolerance of 1e-12, which swallows energies near 1e-13 J, so a flipped sign passed. Every energy comparison now sets ``abs=0``.

Training
--------

ZQ spread flag rejecting a comparator inside its target
   The logic first flagged swap results more than 7 codes apart, as the review's fix gave. With the model's comparator at 3 LSB of the mean step, the legs' uneven steps put the pull-down searches at 16 and 8 at tt, 8 codes apart, so the flag rose and the codes stayed at the reset value 16 (the lane's training at tt, comparator at +3 and -3 LSB, on the parameters of ``make corners``). The flag now rises beyond 9 codes: twice the 3 LSB target, a code of quantisation on each side and one for the uneven steps. The transistor comparator's searches later landed at most 3 codes apart at every corner and crossing (zq bench), so 9 codes still catches a comparator several times worse than the one built.

Read FIFO written straight from the pins
   The stock flow found about 1000 setup misses from rx_data into the read FIFO (-183 ps at floorplan in the flow's estimate). The deserialiser took each word from the fresh nibble through the bit-slip mux and the FIFO wrote it on the same rx_clk rise, which left the mux, the write enable and wire about 80 ps of the lane's 87.4 ps nibble setup at ss. The FIFO now stores each bit's whole 20-bit window, and the slip is taken after it in the core domain. The flow then put the write enable first (-110 ps at floorplan): the write pointer and burst_tag passed the full test and an enable tree into 1280 memory flops within one rx_clk period. The entry to write is now chosen one rise ahead, with the full test on the read pointer of that rise, so the enables come straight from registers.

Gate compare through the trial mux
   The gate's open and close compares in the tx_clk domain took their counts through the core-domain mux of the trial and register positions and a subtraction inside one 500 ps cycle (-157 ps with ideal clocks in the flow's estimate). The counts less one are now registered on tx_clk first, which they allow because they change only between bursts.
   The flow's run of 2026-12-21 on the logic of c508baa still found that crossing at -53.8 ps after the clock tree and -50.1 ps after global routing: the core clock's tree (194 ps to the trial flop) is not balanced with tx_clk's (100 ps), and the mux and the subtraction came to 300 ps inside the 500 ps from a core edge to the next tx_clk edge. The counts and both phases are now loaded into tx_clk registers while no read is pending or open (and not in the three rises after a close), the compare takes its counts less one from those registers, and read_launch passes a tx_clk flop before it reaches the counters, so every core-clock path into the gate's control ends one mux or less behind its core flop.

Codes moved under a read
   A DESKEW write reached the deskew pins on the next core edge, and a retrain set every deskew code to 32 on the edge after it left DONE, whatever the strobe was doing. With the gate opening 11 tx_clk rises and 3 phases after the read command, the logic bench's cases ``idle_deskew_write`` and ``idle_retrain`` on the logic of commit 8d3d49e found four deskew pin changes up to 9.25 ns inside the gate window of an 8-word read, and two at the retrain 5.25 ns inside it (work tree of 2026-12-23). The read engine's idle could not have guarded them, because it comes five core cycles after the last launch whatever the gate's counts. Every code to the analog byte now leaves from a shadow register that loads only on tx_control's grant, with the gate shut for three tx_clk rises and new reads held (Code shadows in the datasheet). The same cases then found no change inside a busy window, and none closer than 4.57 ns after one.

Strobe edges lost past the analog side's horizon
   The logic bench's analog side plans an open gate's edges 6 ns ahead of each read_cmd and gate_open edge, and planned again only 3 ns after its last planned edge. A burst that ran on more than 6 ns past its last read_cmd, as with a channel 3 ns longer than the bench's, lost the rx_clk rise that fell between the horizon and the next plan, the deserialiser wrote seven windows for eight words, and training ended with the coarse, VrefDQ, centring and deskew time-outs (logic bench on the logic of 8d3d49e, 2026-12-23). The analog side now plans again 100 ps before its horizon.

ZQ
--

Comparator kicked by its own input pair
   The first ZQ comparator put a 200-fin pair straight into a StrongARM. Its evaluation kicked the inputs by about 140 mV, which recovered through the mismatched select and swap gates, so at tt the offsets reached 7.7 mV and each seed carried up to 8.3 mV of shift that the swap did not cancel (zq bench at tt while designing). A static preamplifier with 4 kohm loads and 50 fF on each output now sits between the gates and a 40-fin StrongARM, and the worst offset over seeds 1 to 32 is 2.7 mV at tt with a common shift under 0.1 mV.

Offset decks stepping slowly
   The comparator offset decks fall into gmin stepping at the operating point, and a maximum step of 5 ps ended in "timestep too small", so they run at 2 ps, and the bench took 4 to 9 minutes on a loaded machine. The bisection was narrowed to 7 steps over 24 mV.
   At ff the gmin stepping still failed in every deck before source stepping found the point, and the comparator's offset search took 13 minutes of the lane bench at ff in the clean-clone CI run of 9bbb6d6, which put the lane at 31 of its 60 minutes. The decks now start with source stepping. One saved deck ran in 12 s against 75 s with the same decisions, and the zq bench at ff gave the same figures in 3.0 minutes against 9.0 in that CI run.

First calibration from reset against the reset pull-up code
   The node's pull-up replica took the slice's pu_code, which the code shadow holds at its reset value 16 until the first calibration commits, so the first pull-down search after reset met a pull-up leg at code 16 in place of the pull-up result. The logic from reset against the transistor block as it was wired gave a pull-down of 30.99, 40.88 and 24.87 ohm at tt, ss and ff with the worst comparator seeds (codes 17 at tt and 14 at ss), and every write before the first short ZQ drives with it (``signoff sim signoff/nisdq.toml zq`` at each corner on the work tree committed as 5cb23b7, transistors). The zq bench had missed it, because its checks held the slice's pins at the code found on the model, and the logic bench's model took zq_pu_code for that replica. The replica now takes zq_pu_code, which the controller holds at the pull-up result during the pull-down search, and the first calibration gives 12/12, 26/25 and 5/5 at tt, ss and ff (34.09, 34.35 and 34.45 ohm, the same bench on the work tree committed as f83a4f4). The zq bench now runs that calibration with the transistor block deciding every compare (project row ``zq_first_pull_down``).

Bench module shadowing the model's zq
   The zq bench first lived in ``bench/zq.py``. ``model/dram.py`` puts ``bench/`` first on the path, so ``model/analog.py``'s ``import zq`` found the bench, and the logic's training stopped without a comparator. The bench is now ``bench/calibration.py``, and a test imports the model's zq through the model's own path.

Receive
-------

Slicer offset over its limit
   The first slicer's 10-fin input pair gives 6.7 mV of offset sigma alone, but with every device's mismatch the offset bench measured 9.1 to 9.4 mV and a worst of 26.9 to 27.1 mV over seeds 1 to 100, against the 25 mV limit (offset bench at tt, ss and ff). Shifting one device at a time showed about 1.0 of an input device's threshold and 0.5 of a latch NMOS's at the input, and under 0.15 from the rest. The input pair went to 16 fins and the latch NMOS pair to 10, with the tail, precharge and charge return capacitors grown to match, and the worst is now 19.2 to 20.9 mV with 6.6 to 6.8 mV of sigma.

Offset search stopped at the slow crossings
   At slow devices and 0 °C the offset search stopped on a slicer whose decisions overlapped by 1.1 mV, beyond the search's 1 mV allowance, and the model bench's characterisation stopped on the same slicer. Reading the decisions of each round back showed that the odd one always came from the first cycle of a deck, which starts from the operating point with no kicks behind it and decided about 1.5 mV away from the same slicer's later cycles. At slow devices with R and C 15 % low no figure came either, because some slicers' decisions disagree over a band of up to 0.73 mV, so five rounds left brackets wider than the 0.6 mV target. Each deck now opens with a warm-up cycle whose decision is not read, and a bracket whose decisions overlap within the allowance ends the search at the middle of the band.

Slicer leaned toward its last decision
   In the first hold latch the transistor driven by the held state sat at the bottom of the NAND stack, so the load on the regenerating nodes followed the held bit and every 5 mV input read as 0. The regenerating-node transistor was moved to the bottom of the stack.

Cross-coupled neutralisation added kick
   The plan's neutralisation put 0.12 fF from each input-pair drain to the opposite input. Both drains of a StrongARM fall at evaluation whichever side wins, so these capacitors cancelled only the small decision-dependent kick (0.27 to 0.21 mV) and raised the peak kick on VrefDQ from 2.27 to 3.23 mV at tt. They were replaced by a delayed copy of the clock that couples 0.34 fF into each input and returns the charge the pair takes out. A direct clock copy led the drains by about 3 ps and left a 2.95 mV spike, and a buffered copy lagged by 7 ps, so the copy runs through two 4 kohm RC sections. The peak kick of one slicer is now 0.48 times its value without neutralisation at tt (0.44 at ss, 0.49 at ff). With sixteen slicers on the ladder the ripple is not smaller (1.82 against 1.55 mV peak to peak at tt), because the rise and fall groups already cancel each other's kick.

Demultiplexer pass gate wired gate for drain
   A PMOS of the qb latch's pass gate had its gate and drain swapped, so d reached a gate and qb was corrupted while holding (8 errors in 14 bits in the demux bench). The pin order was corrected.

Ladder switches too slow
   The first switch tree (4 and 8 fins) gave a 3.2 ns time constant at tt, which would miss the 20 ns settling at ss. The switches were widened to 8 and 16 fins. A full-scale code change now settles to half a step in 8.3 ns at tt and 14.2 ns at ss (``bench/slicer.py``, 1 ps step).

Charge return from a replica that came too late
   The charge return's delayed clock first came from a replica of the tail and one input device driving an inverter. It tracked the drains at every corner but crossed half supply about 11 ps after the clock at tt, and VrefDQ at the sampling instant did not move with it (-8.25 mV on against -8.26 mV off at tt). A chain of two inverters was as late. A transmission gate with its gates on the rails now passes the clock to the capacitors, and its on-resistance follows the same devices as the drains. With a 1-fin NMOS in the gate the kick of one slicer missed half its uncancelled value (1.137 against 1.132 mV), so the NMOS has 2 fins (charge-return runs at tt while designing).

Slicer groups out of step
   The two slicer groups cancel each other's kick on VrefDQ because one precharges while the other evaluates. With the fall group's clock one inverter (about 10 ps) late, the ladder ripple rose from 1.9 to 8 mV peak to peak with a 2.3 mV offset, so the strobe tree must keep its rise and fall leaves matched.

Deskew units grounded while off
   The first deskew cell had four loaded nodes whose off units were grounded, as in the delay line's fine stage. A grounded 2 fF unit switched onto a node that idles high put an extra edge on the slicer clock at ss, and with 2-fin transmission gates the fall cell ran up to 12 ps from the rise cell (9 ps at tt). The rise and fall cells' nodes idle at opposite levels, so no grounding level suits both. The off units now float, the gates of the large units have 8 fins, and the two cells are within 0.4 ps at every code at ss (``python3 bench/deskew.py``, schematic).

Deskew loads that interacted
   With the load spread over eight nodes and no restoring stage, neighbouring loaded nodes interacted, the table was not monotonic at codes 7 to 8 and 15 to 16, and code 47 to 48 stepped 7.5 ps at tt against about 1.5 ps for 15 to 16, which no choice of capacitor sizes could fix. A restoring inverter now separates the three groups of loaded nodes.

Deskew codes set through a step ratio from case tables
   The logic's step-ratio register first reset to 1.625, from linear case tables of about 3 ps a deskew step at ss. The cell's mean step is 2.40 ps at ss, so the trained codes moved the late and early bits about three codes too little (bit 7's rise slicer at 40 against 43), and the model's deskew margin at ss was 57.5 ps against 65.2 ps at the ideal codes. The register now resets to 2.0, the ratio of the delay line's mean step to the cell's in the schematic sweeps at ss and ff, and the logic bench's tables are those sweeps (``python3 bench/deskew.py --tables``).

Deskew step without a whole eye at ff
   On the model bench's own parameters at ff, with the deskew cell's mid-code delay in the strobe path, the byte trained at DQS code 39. The delay line spans only about 2.2 UI there, so the earliest slicers' windows reached below code 0 in the trained eye and the latest ones past code 127 in the next, and the deskew step ended with its fail flag and every code at 32 (deskew margin 24.8 ps). The step now measures each slicer whose window is cut at code 0 in the next eye and brings its centre back by the UI that it measures, and the deskew margin at ff is 70.3 ps (model bench at ff, 2026-12-22). The logic bench keeps that parameter file as the case ``deskew_split_eyes``.

A deck that found no transistor models
   In the clean-clone CI run of commit 2329963 on 2026-12-22 the IBIS bench at tt stopped because its I-V deck for codes 12 and 12 found no ``nmos_lvt`` model: ngspice had read an empty ``.spiceinit`` and loaded no BSIM-CMG module. That deck and the V-t deck of the same codes run side by side in one folder, and each deck's start rewrote the folder's ``.spiceinit``, which a plain rewrite empties for a moment. Every deck now writes that file through a file of its own and a rename (``spicerun.write_whole``), so an ngspice that starts beside another deck reads the old or the new file whole; a test rewrites it from two threads while reading it 3,000 times, and caught the plain rewrite in each of three runs.

Corner files from before the deskew cell
   The logic bench trained on corner files written before the deskew cell. Their strobe tables were 103.5, 149.3 and 76.4 ps shorter than the blocks give with the cells at mid code (tt, ss, ff) and held no deskew tables, so the ss byte trained there at DQS code 28 and slip 1, where the lane trains at code 23 and slip 0, and the bench could not show the training's limits. ``make corners`` has rewritten the files from the current blocks (2026-12-23, schematic transistors), and the bench now refuses a corner file without deskew tables. On the new files two deskew cases broke. ``deskew_previous_eye`` no longer trained high in the line at ff, and now moves DQ half a UI early to get there. ``deskew_range_ends`` at ff ends with its range flag because the cut windows of its two skewed bits are measured in an eye 59 codes up against a UI of 48 codes, and it stays in the logic bench as a listed miss.

Deskew step at slip 0
   At ss the mid-code deskew cells put the byte at DQS code 23 with every bit at slip 0. With DQ 31 to 78 ps early against the strobe (or 40 ps more in both strobe tables) the earliest windows reached below code 0, and the deskew step, which measures such windows in the next eye at one slip less, ended with its fail flag and every code at 32 (deskew margin 15 to 23 ps). At slip 0 there is no such eye, because the first data bit would be sampled before the first strobe edge that the gate passes. The step now drops every deskew code to 0 in that case, which moves the windows up the line by the cells' mid-code delay, and takes them back by the move of the byte's earliest right edge. With 40 ps more in both strobe tables the step then ended with its range flag, because the common centering left bit 7 needing 6.5 delay codes, more than the quarter UI of 6 codes. The byte's code now moves to the middle of the slicers' centres at the end of the step, and that case trains clean with a deskew margin of 63.7 ps (logic bench on the work tree of 2026-12-23, model). With DQ 93.8 ps early the common centering then still set its fail flag, because the byte's window already passed at code 0 and the sweep waits for a fail below a window. It now takes such a window from code 0, and the deskew step centres every slicer again (66.3 ps). With DQ 109.4 and 125 ps early the step still fails, and both points are open.

Deskew placement in one core cycle
   With the byte's code moved to the middle of the slicers' centres, the logic's routed layout missed setup by 84 ps at its slow corner (``signoff sim signoff/nisdq.toml flow`` on the work tree of 2026-12-23). The path ran from the slicer index through the window multiplexers, the centre and the step ratio's multiply to the range check and the step's next state. The placement now registers each slicer's move one cycle before it scales it, and the routed logic then met setup by 19.7 ps at its slow corner and hold by 12.8 ps at its fast corner (the same bench, again on the work tree of 2026-12-23, extracted routed layout).

Delay elements that set breakpoints
   The load slices' deskew stand-ins need a delay of 50 to 350 ps from their leaf to their driver. With fourteen such delays on a 15 ns clock of 120 pulses, behind a 1 kohm and 10 fF source, ngspice's lossless line (T element) took 98,802 timepoints against 10,009 for the source alone, its LTRA line (O element, with or without its step limits) 73,925, and XSPICE's adc_bridge, d_buffer and dac_bridge 16,978, because each sets a breakpoint at every delayed corner. With the fourteen delays driving transistor drivers and slicers, XSPICE's delays took 12,590 timepoints against 7,510 for the same edges from B-sources. A ladder of plain L and C with a damping resistor across each L sets no breakpoint: with 10 ps sections it took 7,672 timepoints, and its delay repeated to 0.03 ps from pulse to pulse (test decks at tt on the work tree of 2026-12-23, schematic transistors).

Load cells stood by a capacitor of their input charge
   The first stand-in of a load slice's deskew cell put a capacitor of the cell's measured input charge over VDD (0.406 fF at tt) on its leaf. In the side-by-side run of the lane's decks against the full decks at tt the load leaves' edges then came 0.56 ps late and the far slice's leaf 0.21 ps late, the far slicers' clocks up to 0.64 ps late and VrefDQ at the decisions up to 0.65 mV off, against 0.3 ps and 0.1 mV (``python3 bench/lane.py lane --compare`` on the work tree of 2026-12-23, schematic transistors). A gate's input takes most of its charge around its threshold, where its output swings and its Miller charge flows, which a linear capacitor does not. The stand-in now keeps the cell's input stage as transistors (the enable gate and the inverter that it drives, six transistors), and its input charge is measured beside the cell's in the calibration deck (0.01 % apart at tt).

A longer time step in the lane
   With the stimulus from B-sources the lane's decks step at the 2 ps cap nearly everywhere (average step 1.84 ps at tt). The moved deck at tt with a 3 ps cap took 3,876 timepoints against 4,563, 15 % fewer, but moved the far slicers' clock edges by 1.1 ps (up to 1.9 ps) and rx_clk by 1.2 ps, against the 0.3 ps that the comparison allows; with a 4 ps cap it lost strobe edges. The cap stays at 2 ps.

A long channel whose ladder overflowed
   The first pulse response of the 9 dB long channel (126.5 mm of board in 253 sections) came out as NaN. Above about 133 GHz the product of its sections' chain matrices passed 1e308. The product was then kept scaled by powers of two, which is exact, and the long channel's pulse agreed with ngspice's to 0.12 % in its peak (``tests/test_channel.py``, 2026-12-23). The model bench's first training on the long channel then stopped with a singular matrix at ODT code 28 (37 ohm): above about 100 GHz the chain product holds only the growing wave, and the terminated solve on it loses the rest. The terminations are now solved by a walk from the load to the source, in which each series section passes its node's voltage on through (I + ZY)^-1 and only attenuates, and the same tests pass.

A DFE margin smaller than its estimate
   Our frequency-domain estimate gave the long channel a plain eye of about 100 mV and each conditional half about 140 mV. The model's statistical eye at 1e-12 gives 25.4 mV plain and 86 mV for each half at tt (model on the tt block parameters of 2026-12-23), and the DFE's margin at ss is -0.9 to 1.5 ps against its 10 ps row. The 9 dB channel's skin-effect tail is long (at tt h0 is 223 mV, h1 58 mV, and h2 to h40 add 109 mV), and the estimate comes nearer the eye of the PRBS7 pattern alone, which the model gives as 111 mV without crosstalk. The margin is set at ss by the slicer offsets (up to 17 mV, 18.1 ps without them) and the ±8 ps bit skews (14.4 ps without them). It is open.

A write deck without an operating point
   Once the slice held four slicers, four deskew cells and four demultiplexers, the write deck found no operating point at tt: gmin and source stepping both stopped at the second mux stage's output. With the low cells' enable tied high tt passed and ss failed, so the start was fragile rather than wrong. The held cells' switched-off load units leave nodes that only a gate touches, which is the likely cause, though it was not shown. The write deck now carries ``.option rshunt=1e12`` (1 Tohm from every node to ground), and its operating point converged at tt, ss and ff (write bench at tt, 0 errors in 135 bits, on the work tree of 2026-12-23, schematic transistors).

A DFE resolution in front of the read FIFO
   The first DFE in the logic resolved each bit from the one before it on rx_clk, between rx_data and the deserialiser. rx_data arrives 412.6 ps into its 500 ps cycle, and the read FIFO writes on the edge that captures the last nibble, so four chained selections there missed setup at the slow corner by 238 ps in the routed layout (``signoff sim signoff/nisdq.toml flow`` on the work tree of 2026-12-23, extracted routed layout), and the DFE enable's path from its code shadow missed its 500 ps by 125 ps. It was kept out of the product. The resolution now runs one rx_clk rise behind the capture, on registers of its own. A first version of that wrote the FIFO's fourth nibble straight from the four chained selections, with the enable from its shadow inside the chain, and missed the slow corner by 42.7 ps in the routed layout (``signoff sim signoff/nisdq.toml flow`` on the work tree of 2026-12-24), because a flop's clock to output, four selections and the FIFO's enable mux leave little of 500 ps there. So the FIFO now takes a window's first three nibbles resolved and its last two as raw high and low decisions (28 bits a bit in place of 20, 1,792 memory flops in place of 1,280), and ``dfe_window`` resolves those two on the core clock, so no FIFO input has logic in front of it. The enable reaches the resolution through a flop on rx_clk, which takes it at the burst's first rise. VrefDQ plus and minus the starting tap also left an adder between the trial codes and read_ready, 94 ps over at the slow corner, so the sequencer and the register block now hold those codes in registers beside the codes they follow. With the larger FIFO the compare of the wanted codes with the shadows' still reached read_ready 153 ps late after global routing, so the user port now takes that compare one cycle late, and holds for one cycle after any register write, commit or training cycle, which are all that can move the wanted codes while the port is open. The routed layout then met setup by 19.8 ps and hold by 14.6 ps, at 31,848 cells (``signoff sim signoff/nisdq.toml flow`` on the work tree of 2026-12-24, beside the DFE bench).

A DFE lane that counted a bit its deck invented
   The first version of the DFE lane bench resolved each deck's bits on their own, from the 1 before the deck's burst. Bit 48 is the first bit of the second deck's own burst, which starts there with a preamble of its own, and its first strobe edges come about 32 ps later than mid-burst. There its predecessor is a 0, so the low slicer decided it, 3.2 mV above VrefL, and the bench counted one error in 128 bits (``signoff sim signoff/nisdq.toml dfe --corner ss`` on the work tree of 2026-12-24, transistors). In the one real burst that bit sits mid-stream, and the first deck reads it right. The bench now resolves the one burst from the pre-burst 1, each bit decided in the deck that owns it, and still prints each deck's own count as ``dfe_carried_errors``.

A DFE eye sampled on its steep side
   In the same run the conditional eyes at the slicers' sampling instants were 112.5 mV after a 1 and 114.6 mV after a 0, against the row's 120 mV, while each half is 147 and 167 mV at its own best phase, 1.5 to 6.5 ps from its middle (transistors). The codes that the logic trained on the model put the instants about 20 ps after the middle of the transistors' conditional eye, where the half after a 1 falls from 142 mV at 10 ps to 116 mV at 20 ps. The model's timing of DQ against the strobe on the long channel (the DRAM-to-pad delay and the flight added to both) has not been compared with the transistor lane's yet, and no fix is in place.

The first strobe edges of a long-channel burst
   After the static preamble the 9 dB channel's tail still slows DQS, so the first rise slicer samples 53.5 ps after the middle of its eye against about 21 ps mid-burst (same run, transistors). A read's first bit follows the pre-burst 1 and is decided by the high slicer, which has the room, so nothing was changed, but any change that reads a burst's first bits with less margin must account for it.
