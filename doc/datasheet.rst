nisdq datasheet
===============

nisdq is the controller-side DQ byte of an 8 Gb/s pseudo-open-drain DRAM interface on the ASAP7 predictive PDK: eight DQ slices, one strobe path, one VrefDQ ladder and the training logic that sets them. This sheet covers the byte as built now. Every analog block is a schematic of the kit's BSIM-CMG transistors with estimated wire loads; no analog layout exists, and the only figures from an extracted layout are the logic's, from its own routed layout (The logic's layout). Each figure names the run that made it and says whether it comes from schematic transistors, the model (``model/``) or the logic bench (``tb/``). The ZQ calibration block, the slicer mismatch bench, the doubled-wire bench, the IBIS tables per ZQ code with the write eye that they drive, the logic's routed layout from the kit's stock flow and four planted faults are built and in the sign-off.

Block diagram
-------------

::

   core clock 500 MHz, register bus, user words
        │
   nisdq_logic (rtl/) ── serialiser 16:4 ── tx_data[31:0] ──► 8 x dq_slice (transmit)
        │   deserialiser 4:16, DFE resolution, read FIFO ◄── rx_data[63:0], rx_clk ◄── 8 x dq_slice (receive)
        │   PRBS7 generator and checker per bit
        │   ZQ controller ── zq_pu/pd_code, zq_select, zq_swap, zq_sample ──► ZQ block
        │   training sequencer, registers
        ├── pu_code, pd_code, drive_enable, odt_enable ──► legs of every slice
        ├── vref_high_code, vref_low_code ──► vref_ladder ── VrefH and VrefL spines ──► 16 slicers each
        ├── dfe_enable ──► the low slicers' deskew cells
        └── gate_open, gate_phase, gate_close_phase, dqs_coarse, dqs_fine ──► strobe_path

   dq_slice:    mux4to2 ─ mux2to1 ─ predriver ─ 7 x pod_leg_up / pod_leg_down ─ pad ◄─► DQ
                pad ─ slicer (rise, VrefH) ─ demux1to2 ─ rx_data[0], [2]
                    ├ slicer (fall, VrefH) ─ demux1to2 ─ rx_data[1], [3]
                    ├ slicer (rise, VrefL) ─ demux1to2 ─ rx_data[4], [6]
                    └ slicer (fall, VrefL) ─ demux1to2 ─ rx_data[5], [7]
   strobe_path: DQS_t, DQS_c pads with 48 ohm ODT ─ dqs_receiver ─ dqs_gate ─ delay_line ─ strobe_tree ─ 16 slicer clocks
                                                                           └ rise and fall dividers ─ rx_clk, demux phases
   clock:       4 GHz ─ clock_buffer ─ divider ─ tx_clk (2 GHz), core clock derived from the same source

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD (V)
     - VDDQ (V)
     - Temperature (°C)
     - On-die R and C
   * - tt
     - typical
     - 0.700
     - 0.700
     - 25
     - nominal
   * - ss
     - slow
     - 0.665
     - 0.665
     - 100
     - R and C 15 % high
   * - ff
     - fast
     - 0.735
     - 0.735
     - 0
     - R and C 15 % low

Bench parts (the DRAM model, the channel and the ZQ reference resistor) take no corner spread. The crossings of these ranges (slow and cold, fast and hot at low supply, R and C against the devices, VDD and VDDQ apart) are run outside the sign-off, as given under Crossed corners.

Operation
---------

Writes
   The logic decides four 2 Gb/s bits a slice on a tx_clk rise and launches them from flops on the fall after it. mux4to2 captures them on the next tx_clk fall, 750 ps after that rise, and mux2to1 sends them out at 8 Gb/s, with a 4 GHz latch on each of its inputs. The predriver drives seven pull-up and seven pull-down legs. Each leg is an on-die resistor (130 ohm up, 140 ohm down at tt) in series with a main device and five binary trim devices set by the ZQ code.

Reads
   Legs 0 to 4 of the DQ pad and of both DQS pads pull up statically as 48 ohm ODT. The DQS receiver feeds the gate, the gate feeds the delay line (16 coarse taps and an 8-step fine stage that loads both edges alike), and a balanced tree carries the strobe to the sixteen slicer clocks of the byte. The two read dividers at the byte centre are clocked from the delay line ahead of the tree. Each slicer's decision goes to a demultiplexer clocked by the divider of the opposite strobe edge, and the rise divider is rx_clk. The deserialiser restarts its nibble count at every burst and writes each bit's five nibbles, a 20-bit window, into the read FIFO on the postamble rise. The 16-bit word is taken from the window at the trained bit slip after the FIFO, on the core clock.

Gate
   gate_open leaves the logic on the tx_clk fall after the rise that decided it, and dqs_gate captures it on the next fall, 750 ps after that rise, and steps it on clk4 by gate_phase, 0 to 3 steps of 125 ps. The close has its own phase, gate_close_phase, so the open may lie anywhere in the 2 tCK static preamble less 20 ps each side, and the close anywhere between the last data fall and the postamble fall. The read dividers restart on a short pulse from the phase taps when the gate opens, and are never reset when it shuts.

VrefDQ
   A 64-step resistor string from 45 to 95 % of VDDQ feeds a transmission-gate tree and a 400 fF decap at the byte centre, and the sixteen slicers share it without a buffer. Each slicer returns the charge its input pair takes from its inputs at evaluation through 0.34 fF from a delayed copy of its clock.

Pins of the byte
----------------

The logic (``rtl/nisdq_logic.sv``) faces the core and the analog byte.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk, rst_n
     - in
     - 500 MHz core clock, derived from the 4 GHz source; reset, low active
   * - reg_address[4:0], reg_write, reg_write_data[31:0], reg_read_data[31:0]
     - in / out
     - register bus (map below), read data one cycle after the address
   * - write_data[127:0], write_valid
     - in
     - one 16-bit word for each of the eight bits, written as a BL16 burst
   * - read_request, read_words[2:0], read_ready, read_data[127:0], read_data_valid
     - in / out
     - a read of 1 to 8 seamless words; the words come out of the read FIFO on the core clock
   * - trained
     - out
     - training ended with every step clean
   * - tx_clk, tx_data[31:0]
     - in / out
     - 2 GHz transmit clock; four bits a slice, decided on its rise and launched on the fall after it
   * - rx_clk, rx_data[63:0]
     - in
     - rise divider of the strobe, running only during bursts; eight bits a slice, valid around its rise: the high slicers' nibble in 8k+3 to 8k and the low slicers' in 8k+7 to 8k+4 for bit k, each rise, fall, rise, fall in time order
   * - pu_code[4:0], pd_code[4:0], drive_enable[7:0], odt_enable[7:0]
     - out
     - ZQ codes of every leg; drive or terminate each slice
   * - vref_high_code[5:0], vref_low_code[5:0]
     - out
     - VrefH and VrefL steps, 45 to 95 % of VDDQ; both carry the VrefDQ code with the DFE off
   * - dfe_enable
     - out
     - read DFE on; low, it holds the low slicers' deskew cells
   * - deskew_code[95:0]
     - out
     - deskew code of each slicer clock, 6 bits a slicer: slicer 2k+g of bit k and group g (0 rise, 1 fall) in bits 12k+6g+5 to 12k+6g
   * - dqs_coarse[3:0], dqs_fine[2:0]
     - out
     - strobe delay code: 16 taps of about 25 ps and 8 fine steps at tt
   * - gate_open, gate_phase[1:0], gate_close_phase[1:0]
     - out
     - gate window, launched on the tx_clk fall, and its open and close phases in 125 ps steps from tx_clk registers loaded between reads
   * - read_cmd
     - out
     - read command to the DRAM, launched on the tx_clk fall with gate_open; the static preamble starts 1.5 ns after the tx_clk rise that decided it (the DRAM model's latency)
   * - zq_pu_code[4:0], zq_pd_code[4:0], zq_select, zq_swap, zq_sample, zq_high
     - out / in
     - replica codes and controls of the ZQ block, and its decision

The code pins (pu_code, pd_code, vref_high_code, vref_low_code, dfe_enable, deskew_code, dqs_coarse, dqs_fine, gate_phase and gate_close_phase) change only while the strobe side is idle (Code shadows).

Each slice (``spice/dq_slice.sp``) has the pins below, and the strobe path (``spice/strobe_path.sp``) takes DQS_t and DQS_c, gate_open, tx_clk, the gate's open and close phases, clk4, the delay code and the ODT code, and gives sixteen slicer clocks, rx_clk and the two demultiplexer phases.

.. list-table::
   :header-rows: 1

   * - Slice pin
     - Direction
     - Function
   * - pad
     - inout
     - DQ bond pad
   * - vrefh, vrefl
     - in
     - VrefH and VrefL, the two spines of the byte's ladder; the high slicers decide against vrefh and the low slicers against vrefl, and with the DFE off both spines sit at the VrefDQ code
   * - ck_rise, ck_fall
     - in
     - slicer clocks from the strobe tree
   * - ph_rise, ph_fall
     - in
     - demultiplexer phases: the fall divider, and the inverted rise divider
   * - rx0 to rx3
     - out
     - received nibble of the high slicers, valid together around each rising rx_clk edge
   * - rx4 to rx7
     - out
     - the low slicers' nibble in the same order, for the read DFE; with the DFE off it holds its reset level
   * - tx0 to tx3
     - in
     - nibble to send, launched on the rising tx_clk edge
   * - tx_clk, clk4, clk4b
     - in
     - 2 GHz transmit clock and the 4 GHz clock pair
   * - drive_en, odt_en
     - in
     - drive (all legs follow data), read termination (legs 0 to 4 up), or off
   * - pu0 to pu4, pd0 to pd4
     - in
     - ZQ codes of the pull-up and pull-down legs
   * - rk0 to rk5, fk0 to fk5
     - in
     - deskew codes of the rise and fall slicer clocks; each low slicer's cell takes its edge's code
   * - dfe_en
     - in
     - enable of the low slicers' deskew cells; low holds their clocks low, so the low slicers draw nothing and kick no spine
   * - vdd, vdd_deskew, vddq, vss
     - supply
     - core supply, the deskew cells' supply, the driver and ODT supply, ground

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
   * - 0
     - CONTROL
     - 0 train (self-clearing), 1 slip only (self-clearing), 2 PRBS7 write, 3 short ZQ enable (reset 1)
   * - 1
     - STATUS
     - 15:0 flags (0 ZQ range, 1 ZQ spread, 2 gate fail, 3 gate time-out, 4 coarse fail, 5 coarse time-out, 6 VrefDQ fail, 7 VrefDQ time-out, 8 centre fail, 9 centre time-out, 10 slip fail, 11 slip time-out, 12 short ZQ flag, 13 short ZQ time-out, 14 ZQ time-out, 15 deskew range), 17 busy, 18 trained, 19 FIFO overflow, 23:20 step, 24 deskew fail, 25 deskew time-out, 26 threshold fail, 27 threshold time-out
   * - 2
     - ZQ
     - 4:0 pull-up code, 12:8 pull-down code (reset 16 and 16)
   * - 3
     - VREF
     - 5:0 VrefDQ code (reset 32)
   * - 4
     - DQS
     - 6:0 strobe delay code, coarse in 6:3 and fine in 2:0 (reset 0)
   * - 5
     - GATE
     - 6:0 open position, 14:8 close position, each in 125 ps steps after the read command: tx_clk rises in 6:2 and phase in 1:0 (reset 14 and 38)
   * - 6
     - SLIP
     - 3 bits a DQ bit, bit k in 3k+2:3k (reset 2)
   * - 7
     - LATENCY
     - 4:0 read latency in tx_clk periods; the open sweep starts two periods short of it (reset 3)
   * - 8
     - INTERVAL
     - 15:0 core cycles between short ZQ runs (reset 32768)
   * - 9
     - CYCLES
     - 15:0 core cycles from the start of training to its end
   * - 10
     - ZQ_RESULTS
     - 19:0 the four ZQ search results, pull-up in both swap states then pull-down
   * - 11
     - BURST
     - 3:0 strobe rises and 7:4 strobe falls counted in the last burst
   * - 12
     - SHORT_ZQ
     - 7:0 core cycles of the last short ZQ, 15:8 short ZQ runs
   * - 13
     - RATIO
     - 6:0 ratio of the delay line's mean step to the deskew cell's, with five fraction bits (reset 64, 2.0)
   * - 14
     - DFE
     - 0 DFE enable (reset 0), 13:8 starting tap in ladder codes either side of VrefDQ (reset 6)
   * - 15
     - THRESHOLDS
     - 5:0 VrefH code, 13:8 VrefL code (reset 32 and 32)
   * - 16 to 19
     - DESKEW
     - four 6-bit deskew codes a word, one in each byte (5:0, 13:8, 21:16, 29:24); slicer 2k+g of bit k and group g (0 rise, 1 fall) sits in word (2k+g)/4 (reset 32)

The trained codes are readable and writable; a training result wins over a bus write in the same cycle, and a failed or timed-out step leaves the previous codes in force. A written or trained code reads back at once, and reaches its pins at the next load of the code shadows.

Training
--------

After reset, or on CONTROL bit 0, the sequencer runs:

1. ZQ calibration: the pull-up searched against the ZQ pin in both swap states and averaged with halves rounded up; the pull-down searched against the pull-up replica in both swap states, halved and taken one code stronger, so that the two errors add to at most 1.5 LSB. A search that ends at code 0 or 31 sets the range flag, and results more than 9 codes apart set the spread flag.
2. Gate open: a sweep of the open position on short reads. The longest run of positions that give the burst's expected count of strobe edges is the static preamble, and the gate opens in the middle of that run without its first position.
3. Gate close: a sweep of the close between the last data fall and the postamble fall. The later passing position is taken, because a late close only risks the released bus while an early one loses the last nibble.
4. Coarse DQS: the coarse taps against the training pattern; the centre of the first passing window seen whole, else of the longest.
5. VrefDQ: the centre of the longest passing run of ladder codes, with 20 ns of settling a step.
6. DQS centring: the delay code from the coarse start up to the first pass and on to the next fail; the midpoint, one code for the byte.
7. Bit slip: each bit's rotation of 0 to 7 UI against the training pattern's known seed.
8. Verify: reads with the trained codes.
9. Deskew: every slicer's own window on the common delay line, and a deskew code for each (Per-bit deskew).
10. Thresholds, with the DFE on: VrefH and VrefL on one trial code, swept coarse then fine, and each set at the middle of its passing codes (Read DFE).

Every step has a time-out and a status bit. Once trained, short ZQ runs at the programmed interval: it tracks the codes one step per swapped pair with 2-cycle compares, and the new codes reach the legs at the next load of the code shadows. The training time is the logic's cycle count from reset to trained at 2 ns a cycle: 7.87, 7.47 and 8.57 µs at tt, ss and ff in the model bench of the clean-clone CI run of commit c508baa on 2026-12-21, which trains on the block parameters it measured at its corner (the worse of the two comparator signs at the 3 LSB target), and 7.87, 7.47 and 8.57 µs in the logic bench's cases train_tt, train_ss and train_ff of the same run, which train on ``model/corners/`` (written by ``make corners`` from transistor runs), against the 20 µs limit. At tt the steps took 44 (ZQ), 754 (gate open and close), 353 (coarse DQS), 2049 (VrefDQ), 814 (centring) and 28 (slip) core cycles (logic bench, ``train_tt``, clean-clone CI run of commit deca184, before the slicer's offsets were measured); the VrefDQ sweep is half of it, with 20 ns of settling at each of its codes.

Code shadows
------------

Every code that reaches a running clock or reference path leaves the logic from a shadow register: deskew_code, dqs_coarse and dqs_fine, vref_high_code and vref_low_code, dfe_enable, pu_code and pd_code (which also set the ODT legs), and the gate's open and close positions, from which tx_control takes its counts, gate_phase and gate_close_phase. A deskew cell or a delay tap whose code moves while a strobe pulse is inside it gives a runt or a moved edge (Code changes under a strobe pulse), so the shadows load only while the strobe side is idle. The read engine's own idle is no guide to that, because it comes a fixed five core cycles after the last launch whatever the gate's counts, and with a long open count the strobe is then still in the path.

The wanted codes are those of the registers, or a running step's trial codes. When they differ from the shadows, the logic closes the user port (read_ready low), holds new tests, waits until no launch is under way and raises a load request. tx_control takes the request on the same tx_clk edge as the read_launch of its core cycle, and grants it once no read is pending, the gate is shut and three tx_clk rises have passed since gate_open fell. The grant passes a two-flop synchroniser, and the shadows load on the core edge that sees it, unless a write is in the core, because the legs follow pu_code and pd_code. The request then drops and reads go on. A read decided before the request is counted in the grant and none is decided while the request stands, so no read can launch in the cycle of a load. A new request waits for the last grant to fall. A load that moves a ladder code or dfe_enable holds every read for 10 more core cycles (20 ns), the ladder's settling, since the enabled low slicers load VrefL's spine.

Register writes and the sequencer's results reach the registers at once and read back at once, and only the pins wait. A retrain closes the port as soon as it sets its first trial codes, a read granted before it runs out on the old codes, and the pins move after that read. During training each sweep point issues its read only once the shadows hold its trial codes, and the VrefDQ sweep's 20 ns of settling counts from the load. That costs four core cycles a point. The gate's two sweeps took 882 core cycles and the VrefDQ sweep 2305 at every corner, against 754 and 2049 on the logic of commit 8d3d49e, and the whole training 11.32, 10.14 and 12.57 µs at tt, ss and ff, against 9.66, 8.69 and 10.67 µs (logic bench runs on the work tree of 2026-12-23 and on that of 8d3d49e the same day).

Two logic bench cases hold the pins to the strobe side's idle. Both train at tt with the channel 4875 ps longer than the bench's and LATENCY at 12, so that the gate opens at position 47, 11 tx_clk rises and 3 phases after the read command. That is the longest open that reads clean on the model. At 5000 ps the open trains at position 48 and single-word reads return the idle bus, because the model looks for a read's burst only 20 UI before the first sampling clock and leaves the channel out of that window. A monitor in the cases records every change of the code pins, gate_open's edges, the three tx_clk rises after each close and every rx_clk edge from the analog side, from reset on. ``tb/idle_check.py`` counts the strobe side busy from gate_open's rise to the third tx_clk rise after its fall, and from a burst's first rx_clk edge to 250 ps after its last, and a change on the edge of a busy window counts as inside. The cases also check that the reads around the change are clean and that the retrain ends with no flag.

.. list-table:: Code pins against the strobe side with the gate at position 47 (logic bench run on the work tree of 2026-12-23; the last column from the same cases on the logic of commit 8d3d49e)
   :header-rows: 1

   * - Case
     - code pin changes / busy windows
     - changes while busy
     - closest change after a busy window (ns)
     - logic of 8d3d49e
   * - ``idle_deskew_write``: DESKEW written while an 8-word user read passes the gate
     - 224 / 206
     - 0
     - 4.57
     - 4 changes, up to 9.25 ns inside the gate window
   * - ``idle_retrain``: a retrain started while an 8-word user read passes the gate
     - 444 / 408
     - 0
     - 4.57
     - 2 changes, 5.25 ns inside the gate window

In ``idle_deskew_write`` the four DESKEW words read back their new codes at once while the deskew pins kept the old ones until the read had passed. On the logic of 8d3d49e the same writes reached the pins on the next core edge, and the retrain set every deskew code to 32 as it left DONE, both inside the gate window. That logic's own training moved no pin inside a busy window at this open count.

Per-bit deskew
--------------

One strobe serves the eight bits, so with one delay code every slicer would sample at the middle of the overlap of all sixteen windows, and the byte would lose the spread of the bits' arrival, the strobe tree's residual skew and the strobe's duty error. Per-bit deskew gives each slicer clock its own fine delay. A ``deskew`` cell (``spice/deskew.sp``) sits in each slice between the tree's leaf and each slicer's clock pin, sixteen in the byte. Four more sit at the mid code in the strobe path: one on each replica leaf, so that it carries what a slice's leaf carries, and one before each read divider, so that the demultiplexer phases move with the slicer clocks' mid-code delay (107 ps at tt, 155 ps at ss, 79 ps at ff). Without those two, the decisions would arrive that much later against the phases, against a demultiplexer setup margin of 90 to 108 ps. Deskew is always in the path, and at its mid code (32) it stands for the byte as it was.

The cell is a NAND enable gate, three groups of loaded inverters on one 6-bit code with a restoring inverter between the groups, and a 4-fin driver for the slicer clock. Each code bit from d2 up switches the same capacitance onto one rising and one falling node through a transmission gate, so both edges move alike, and the load is spread over eight nodes, so that every node swings fully within the 125 ps half period at ss. An enable held low stops the first stage and holds the output low, and a held cell draws no power from the clock. The cell has 62 devices. Its off units float rather than being grounded, because a grounded unit switched onto a node that idles high put an extra edge on the slicer clock at ss.

.. list-table:: The deskew cell (schematic, full sweeps of the 64 codes of a rise and a fall cell, each with a slicer load; ``python3 bench/deskew.py --tables`` on 2026-12-22)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - largest step, both edges (ps)
     - 2.17
     - 3.35
     - 1.61
     - at most 4
   * - range, the smaller edge (UI)
     - 0.80
     - 1.21
     - 0.55
     - at least 0.5
   * - mean step (ps)
     - 1.58
     - 2.40
     - 1.10
     -

At ss the delay bench in ``signoff sim`` printed the same step and range (3.345 ps, 1.210 UI), rise and fall cells within 0.39 ps of each other at every code (limit 2 ps), 155 ps at the mid code, 8.9 fJ a strobe period for an enabled cell and 0.013 fJ for a held one. Sixteen enabled cells at tt add about 0.01 pJ a bit to the read, against the plan's 0.03 pJ. The step and range at ``wire=2`` are the wires bench's rows.

The bench's DRAM gives each bit of the byte its own DQ-to-DQS skew, fixed once in ``model/dram.py``: -25, +3, -12, -2, +18, -21, +9 and +25 ps for bits 0 to 7 (positive is a later DQ). The lane's own bit, bit 7 at the far end of the strobe tree, arrives latest. These are the project's own bench figures, not a standard's, and the model, the logic bench and the transistor lane use the same eight values.

Training sets the codes after the bit slip, because only then can the checker compare every position with the known sequence and charge each error to the slicer that decided it. With every deskew code at 32, the step sweeps the common delay line coarse then fine on each side of the trained DQS code and records the window of each of the sixteen slicers. A slicer's window (about 100 ps at ss) is wider than the deskew range, so a sweep of the deskew codes alone would see only one of its edges. The byte's DQS code then moves to the middle of the slicers' window centres, each code is set from its slicer's centre less that code, through the RATIO register, and every slicer is checked at two codes either side of its new code. The step also measures the UI in delay codes, from the distance to the next eye, and a slicer that would need more than a quarter UI of move sets the deskew range flag and keeps the previous codes. A failed or timed-out step sets every code back to 32. The RATIO register resets to 2.0, the ratio of the delay line's mean step to the cell's in the schematic sweeps (4.93 against 2.40 ps at ss, 2.16 against 1.10 ps at ff). At ff the delay line spans only about 2.2 UI, so with the bench skews the earliest slicers' windows can reach below code 0 in the trained eye. The step then measures those slicers in the next eye, with every bit's slip one lower, finds the UI in delay codes from the byte's earliest right edge in both eyes, and brings their centres back by it. The step took 2.48, 1.97 and 3.58 µs at tt, ss and ff in the logic bench on the corner files written from the current blocks (``python3 tb/run.py`` on the work tree of 2026-12-23), and the whole training 11.32, 10.14 and 12.57 µs, against 20 µs.

.. list-table:: Per-bit deskew in the clean-clone CI run of commit 40ac2fa on 2026-12-22
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - From
   * - deskew_step: largest step, both edges, both cells (ps)
     - 2.17
     - 3.35
     - 1.61
     - at most 4
     - transistors
   * - deskew_step_wires: the same at wire=2 (ps)
     - 2.16
     - 3.41
     - 1.56
     - at most 4
     - transistors
   * - deskew_range: the smaller edge (UI)
     - 0.798
     - 1.210
     - 0.554
     - at least 0.5
     - transistors
   * - deskew_range_wires: the same at wire=2 (UI)
     - 0.806
     - 1.223
     - 0.559
     - at least 0.5
     - transistors
   * - deskew_rise_fall: rise and fall cells at one code (ps)
     - 0.05
     - 0.39
     - 0.03
     - at most 2
     - transistors
   * - deskew_margin: timing margin at 1e-12 with the bench skews and trained codes (ps)
     - 68.4
     - 65.5
     - 70.3
     - at least 56
     - model
   * - margin at the same skews with every code at 32 (ps)
     - 22.6
     - 15.7
     - 24.7
     - printed
     - model
   * - deskew_energy: the sixteen cells' read energy a bit (pJ)
     - 0.0098
     - 0.0091
     - 0.0109
     - at most 0.03 at tt (plan)
     - transistors
   * - the lane's bit 7 (+25 ps): DQS code, rise and fall deskew codes
     - 40, 48, 49
     - 23, 42, 43
     - 39, 56, 56
     -
     - logic on the model
   * - the lane's sampling margins, rise left and right, fall left and right (ps)
     - 55.4, 55.8, 55.2, 54.9
     - 54.3, 56.8, 59.0, 53.5
     - 56.8, 52.8, 59.5, 51.0
     - printed
     - transistors

The worst slicer of the model's deskew margin is bit 2's at every corner. The model bench prints the deskew margin beside ``margin_ps``, which keeps its meaning: the byte with the model's seeded skews of at most 8 ps and one delay code for all slicers (56.4, 49.1 and 58.5 ps in the same run). The transistor lane runs with the bench skews, its two cells at bit 7's trained codes and every load slicer's cell at its bit's trained code, and every row it held before is still met at every corner (prbs_read 0 errors in 128 bits, eye height 256.1, 242.7 and 271.5 mV, demultiplexer setup 73.6, 64.3 and 79.4 ps, nibble setup 65.5, 56.9 and 72.0 ps, read energy 0.500, 0.450 and 0.550 pJ a bit at tt, ss and ff). The sampling margins of the lane's bit, which arrives latest, are now within 5 ps of each other on both sides, where the common strobe left them 49.9 and 62.3 ps at tt in the release run of b38d6de. The demultiplexer setup margin fell by about 25 ps against that run, because bit 7's cells move its decisions later while the dividers' cells stay at the mid code. The lane bench also runs two shorter decks, each the burst's first two reads (32 bits), with the lane bit's two cells at the first codes that move them a quarter UI earlier and later than the mid code, as far as the deskew step may move a slicer, and with DQ and its neighbours moved by the mean of the two cells' moves from their trained codes, so that each slicer stays where it was in its eye. They hold the demultiplexer and nibble margins to the lane's rows with the slicer decisions moved (``demux_setup_moved``, ``demux_hold_moved``, ``nibble_setup_moved`` and ``nibble_hold_moved``, the worse of the two moves), in the table below. The demultiplexer's hold falls most, by 52 to 58 ps on the earlier move, which takes bit 7's decisions about 56 ps earlier than its trained codes do; its setup falls by 6 to 10 ps on the later move, which takes them only 4 or 5 codes beyond the trained ones. Both moved decks read their 64 bits without error at every corner.

.. list-table:: The lane bit's sampling moved a quarter UI either way from the mid code, in the clean-clone CI run of commit 0db23a3 on 2026-12-22 (schematic transistors)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - codes of both cells, earlier and later
     - 13, 52
     - 19, 46
     - 4, 61
     -
   * - the smaller move of the two cells from the mid code (ps)
     - -31.4, +31.8
     - -32.4, +33.6
     - -31.5, +31.8
     - at least 31.25 each way
   * - demux_setup_moved / demux_hold_moved (ps)
     - 67.6 / 93.2
     - 54.2 / 94.7
     - 73.8 / 96.6
     - at least 20
   * - nibble_setup_moved / nibble_hold_moved (ps)
     - 61.5 / 155.0
     - 51.1 / 167.0
     - 66.9 / 147.0
     - at least 15
   * - errors / bits read over both moved decks
     - 0 / 64
     - 0 / 64
     - 0 / 64
     - printed

The two moved decks took 465 and 457 CPU seconds at tt, 458 and 443 at ss and 478 and 472 at ff in that run, and they run beside the burst's two decks, three at a time.

Training at any flight time
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The board can put DQ anywhere against DQS, so the byte must train at every common offset and not only at the bench's own. The mid-code deskew cells add 104 to 149 ps to the strobe path (tt to ss), and at ss the byte trains at DQS code 23 with every bit at slip 0. With DQ earlier than that, the earliest windows reach below code 0 of the delay line. The deskew step normally measures such a window again in the next eye at one slip less, but at slip 0 that eye does not exist, because the first data bit would then be sampled before the first strobe edge that the gate passes. So at slip 0 the step drops every deskew code to 0 instead. That moves every window up the line by the cells' mid-code delay (about 16 codes at ss), and the move of the byte's earliest right edge takes the cut windows back. At the end of the step the byte's DQS code moves to the middle of the slicers' centres, so the earliest and the latest bit need the same move. The common centering's own error (up to a delay code) could otherwise leave an extreme bit just past the quarter UI that a slicer may move. The centering also takes a window that already passes at code 0 from there, because the deskew step measures every slicer again.

The logic bench sweeps a common DQ-to-DQS offset from -1 to +1 UI in eighths at each corner's model, with the bench's per-bit skews, and trains once more at ss with 40 ps added to both strobe tables, which is about what the wire=2 strobe path adds. A point fails if it ends with a status flag or a deskew margin under 56 ps (the model's margin at 1e-12 with the trained codes).

.. list-table:: Reach of the training over the flight offset (logic bench on the model, ``python3 tb/run.py`` on the work tree of 2026-12-23; DQ early is negative)
   :header-rows: 1

   * - Corner
     - Points that train clean
     - Deskew margin over them (ps)
     - Points that fail
   * - tt
     - 17 of 17, -125 to +125 ps
     - 66.2 to 71.8
     - none
   * - ss
     - 15 of 17, -93.8 to +125 ps
     - 62.6 to 69.0
     - -125 and -109.4 ps, deskew fail flag
   * - ss, 40 ps more in both strobe tables
     - 1 of 1
     - 63.7
     - none
   * - ff
     - 17 of 17, -125 to +125 ps
     - 65.0 to 72.6
     - none

At ss the byte reaches 93.8 ps of DQ lead and any DQ lag up to a UI. The two points left need the byte's eye within 3 codes of the line's first code, where the earliest windows reach past what the cells' mid-code delay can take back, so they need about 20 ps less fixed delay in the ss strobe path. They are listed as open items.

Code changes under a strobe pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A code that reaches a cell while a leaf pulse is inside it switches units onto nodes that are mid-swing, and the slicer clock gets a wrong edge, so a new code must reach the cells only while the strobe side idles. ``make deskew-glitch`` (``CORNER=ss`` unless given) shows both sides of this. It drives a rise and a fall cell, each with its slicer load, from the sweep's leaf stand-in with six leaf pulses at 4 GHz, and moves every code pin at once with a 10 ps ramp, as a flop would, at a set time after the fourth pulse's rise at the leaf output. Each output edge is compared with the same pulses at the old code held and at the new code held, and the nearer of the two counts (late is positive). Extra edges are counted in both directions, so an extra pulse counts 2 and a lost one -2. The idle cases move the code 500 ps after the sixth leaf rise and send a second burst of six pulses 500 ps later, whose edges must be those of the new code.

.. list-table:: Extra edges / worst edge displacement (ps) with the code moved under a leaf pulse and while the leaf idles (schematic transistors, ``make deskew-glitch`` at ss and tt on 2026-12-23, work tree on commit 8d3d49e)
   :header-rows: 1

   * - Code change
     - ss, rise cell
     - ss, fall cell
     - tt, rise cell
     - tt, fall cell
   * - 31 to 32, 190 ps after the leaf rise
     - 0 / -64.1
     - 0 / -62.1
     - 0 / -20.1
     - 0 / -19.8
   * - 32 to 31, 150 ps after the leaf rise
     - 0 / -70.7
     - 0 / -78.1
     - 0 / -41.7
     - 0 / -44.5
   * - 31 to 32, 110 ps after the leaf rise
     - -2 / +0.2
     - -2 / 0.0
     - +2 / -103.8
     - +2 / -97.7
   * - 31 to 32 while the leaf idles
     - 0 / -0.02
     - 0 / +0.02
     - 0 / 0.00
     - 0 / 0.00
   * - 32 to 31 while the leaf idles
     - 0 / -0.02
     - 0 / +0.02
     - 0 / 0.00
     - 0 / 0.00

At ss the rise cell's evaluate edge takes 151.5 ps at code 31 and 154.7 ps at code 32 in the held decks, so each change under a pulse comes while one of the fourth pulse's edges is inside the cell. The changes at 190 and 150 ps end that pulse early, by 64 to 78 ps at ss and 20 to 45 ps at tt, with no extra edge at either corner. The change at 110 ps loses the pulse at ss (the rise cell's output peaks at 0.13 V against a threshold of 0.33 V), so the slicer misses that decision, and splits it in two at tt, where the first part ends 104 ps before the held pulse's fall. Outside the pulse that a change catches, every edge lies within 0.25 ps of the nearer held deck. Both idle cases give the new code's edges within 0.02 ps, with no extra edge. The target runs nine decks, three at once, in about 44 s of wall time and 93 to 95 s of CPU at either corner.

Read DFE
--------

On a longer board the plain read eye closes, and a one-tap decision-feedback equaliser takes each bit's threshold from the bit before it. It is loop-unrolled, so nothing analog has to settle within a UI. Each slice has four slicers: rise-high and fall-high decide against VrefH, rise-low and fall-low against VrefL, and each has its own demultiplexer and its own deskew cell, the low cell of an edge taking that edge's code. The ladder carries two switch trees on its one resistor string, each with a 6-bit code and 400 fF on its spine. A bit is then resolved as d[n] = d[n-1] ? high[n] : low[n], and the first bit of a burst follows the level that DQ held before it (high, on the ODT).

With the DFE off, both spines sit at the VrefDQ code and ``dfe_en`` holds the low cells' outputs low, so the low slicers neither draw current nor kick VrefL. This is how every lane of the specification's rows runs. The lane met every row with the four-slicer slice, at 0.5026 pJ a bit at tt against 0.500 in the clean-clone CI run of 0db23a3 (clean-clone CI run of 5ecfda5, schematic transistors). Of that, the held low slicers' demultiplexers add about 0.0003 pJ, because their phase buffers keep toggling (0.14 fJ a UI each in a deck of the demultiplexer alone at tt on the work tree of 2026-12-23, schematic transistors). In the load slices of the lane's decks each held low slicer is stood by its input capacitance on DQ and on VrefL, which the lane bench measures in its own run on a held slicer at its corner: 0.852, 0.915 and 0.789 fF on each at tt, ss and ff in the clean-clone CI run of 5ecfda5 (schematic transistors).

In the logic the resolution runs one rx_clk rise behind the capture, since rx_data reaches the logic only about 87 ps before the rise that writes the read FIFO. The deserialiser keeps each nibble's high and low decisions in a register for one rise and resolves it from there, and a window goes to the FIFO with its first three nibbles resolved and its last two raw, which ``dfe_window`` resolves on the core clock. The DFE register (address 14) turns the mode on and holds the starting tap, 6 ladder codes from the model of the long channel. With the DFE on, every training sweep judges the resolved bits, with VrefH and VrefL at the VrefDQ code plus and minus the starting tap. After the deskew step, the threshold step puts both spines on one trial code, sweeps it coarse then fine, charges each error to VrefH or VrefL by the known bit before it, and sets each at the middle of its passing codes. The logic bench trains the byte on the long channel with the DFE on in 12.58, 11.12 and 16.04 µs at tt, ss and ff, against 20 µs (``signoff sim signoff/nisdq.toml logic`` on the work tree of 2026-12-24, on the committed corner files). Its other DFE cases take a starting tap of 0, the DFE off on the short channel (the codes and errors of the byte before the DFE existed), separate reads on the long channel whose first bit is a 0 after the level held before the burst, a threshold step that times out, and DFE and threshold changes while a user read passes the gate.

The long channel is the same RLGC ladder and scikit-rf twin with the board lengthened to 126.5 mm, where the loss at 4 GHz is 9.0 dB (``model/channel.py``, ``make plots``). It keeps the model's bit skews of up to 8 ps either way. The model bench trains the logic on the long channel's model with the DFE on for each ZQ sign and takes the DFE's margin on the trained VrefH, VrefL, DQS and deskew codes, with every slicer at its own sampling instant. The low slicer of an edge shares its high twin's deskew code, and the low slicers have their own seeded offsets (seeds 17 to 32). The margin with the DFE off takes the model's own VrefDQ at the middle of the windows' overlap, and counts 0 where the plain eye is closed at 1e-12.

.. list-table:: The read DFE on the long channel (model, clean-clone CI run of 1d50c1c)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - dfe_margin (ps)
     - 2.64
     - -18.26
     - 12.90
     - at least 10
   * - margin with the DFE off (ps)
     - 0
     - 0
     - 0
     -
   * - dfe_gain (ps)
     - 2.64
     - -18.26
     - 12.90
     - at least 12.5 at ss
   * - plain eye height at 1e-12 (mV)
     - 25.4
     - 23.7
     - 26.9
     -
   * - smaller conditional eye height at 1e-12 (mV)
     - 86.0
     - 81.4
     - 90.8
     -
   * - starting tap (ladder codes)
     - 6
     - 6
     - 6
     -
   * - training with the DFE on (µs)
     - 12.53
     - 16.24
     - 15.96
     - at most 20
   * - training status flags
     - 0
     - 1 (centring fail)
     - 0
     -

The margin misses its row at tt and ss. The channel's long skin-effect tail leaves a plain eye of about 25 mV at 1e-12 where our frequency-domain estimate gave about 100 mV, and each conditional half is about 81 mV high at ss. The 32 slicers share two thresholds, and their untrimmed offsets of up to 17 mV take most of that. With the low slicers' own offsets the training at ss ends with the DQS centring's fail flag. Given the high slicers' offsets in reverse order instead, it trained clean and the margin was 1.05 ps, where one deskew code for each edge at the middle of its high and low windows' overlap would have given 16.3 ps, because the logic centres each edge on the windows of its noise-free bit-level model, which lie up to 5 deskew codes off the windows at 1e-12. Both rows are open in ``signoff/pending``, with what is left, an offset trim on each slicer.

The dfe bench reads the DFE on transistors, at ss only, since the specification judges its rows at the slow corner unless it names others. It trains the logic on the model of the long channel with the DFE on, then reads one 128-bit PRBS7 burst through the whole transistor lane on that channel in two overlapping decks, with every slice's low slicers running on VrefL (the load slices' deskew cells by their stand-ins). The captured high and low decisions are resolved by the logic's rule from the 1 before the burst, and each half of the eye is measured at the slicers' own sampling instants against its own threshold.

.. list-table:: The DFE lane at ss (transistors, clean-clone CI run of 1d50c1c, the same figures as ``signoff sim signoff/nisdq.toml dfe --corner ss`` on the work tree that morning)
   :header-rows: 1

   * - Figure
     - ss
     - Row
   * - read errors over bits read
     - 0 of 128
     - 0 in at least 127
   * - dfe_eye_height, after a 1 and after a 0 (mV)
     - 117.2 (117.2, 120.5)
     - at least 120
   * - each half at its best phase (mV)
     - 145.1
     -
   * - model against transistors at the best phase (%)
     - 0.6 (146.0 against 145.1 mV)
     - at most 20
   * - read energy with the DFE on (pJ a bit)
     - 0.457
     - at most 0.6
   * - plain eye on the same run (mV, UI)
     - 94.2, 0.63
     -
   * - decks' ngspice CPU (s)
     - 1,884 over 160 simulated bits
     -

With the low slicers' own offsets the training at ss ended with the DQS centring's fail flag, and the trained instants sit about 20 ps after the middle of the transistors' conditional eye, so the eye height misses its row (``signoff/pending``). The read energy with the DFE on is 0.457 pJ a bit at ss on the long channel, and with the DFE off the lane reads at 0.5026 pJ a bit at tt on the short channel (clean-clone CI run of 5ecfda5); the two are at different corners and channels, and the DFE bench does not run at tt.

.. image:: dfe_eyes.png
   :alt: The long channel's read eye with the DFE off and its two conditional halves with it on, at tt (model)

The plot is drawn by ``make dfe-eyes`` from the committed tt corner file (model).

ZQ calibration
--------------

The ZQ block (``spice/zq_calibration.sp``) holds a pull-up replica leg at zq_pu_code that drives the ZQ pin, where the board's 240 ohm resistor goes to VSS, and a second pull-up replica, also at zq_pu_code, that meets a pull-down replica at zq_pd_code on an internal node. During the pull-down search the controller holds zq_pu_code at the pull-up result, so the pull-down is matched to the leg that the search just found, from the first calibration after reset on, while the slice's pu_code still holds its reset code. The slice's own legs keep their codes during calibration, and only the replicas move. ``zq_reference`` gives VDDQ/2 from two 2 kohm on-die resistors, so its ratio does not move with the corner, with 2 pF to hold the comparator's kick.

``zq_comparator`` selects the pin or the internal node (zq_select) and exchanges its inputs (zq_swap) through 4-fin transmission gates. A static preamplifier with a 200-fin NMOS pair (about 1.5 mV of pair offset sigma), 4 kohm loads and 50 fF on each output feeds a StrongARM with a 40-fin pair, clocked by zq_sample. The preamplifier is there because a StrongARM with the large pair at its input kicked its inputs by about 140 mV, and the recovery through the mismatched switches left up to 8 mV of offset that the swap did not cancel. A NAND latch holds the decision and a transmission-gate XOR with zq_swap undoes the swap, so zq_high means that the selected node is above VDDQ/2 in both swap states and only the comparator's offset changes sign. The NMOS pair suits the VDDQ/2 common mode (0.33 V at ss), which is its own gate drive, while a PMOS pair on VDD would lose headroom where VDD sits below VDDQ. The reference draws 175 µA and the preamplifier about 90 µA from its bias whenever the block is powered. There is no power-down input yet.

The zq bench (``bench/calibration.py``) measures, at its corner:

1. the comparator's offset over seeds 1 to 32, each a copy with every device's threshold drawn at 15 mV over the root of its fins, by a 7-step bisection on the transient decision in each swap state (0.19 mV resolution), with the reference from ``zq_reference`` and the node behind the ZQ node's 120 ohm;
2. the leg tables, the pin's LSB at the code that crosses 240 ohm, and the logic's ZQ controller on the model with the worst seed of each sign, converted to LSB;
3. the transistor block with that seed's comparator at every search result and one code either side, in both swap states, where a decision may differ from the model's only if the model puts the node within 0.25 LSB plus the seed's common shift of the threshold;
4. the slice's driver and ODT at VDDQ/2 at the codes found (seven pull-up legs, seven pull-down legs, and the five pull-up legs of the ODT), for the seed that leaves each farther from nominal, and the error of each side against 240 ohm in LSB of its own step;
5. the logic from reset through its first full calibration with each worst seed's transistor block deciding every compare, one deck a compare with the block's ports wired as its level has them, and the driver and ODT at the codes that then reach the slice's pins (``first_pd_ohm``, project row ``zq_first_pull_down``).

In ``signoff sim signoff/nisdq.toml zq`` at tt, ss and ff on the work tree committed as f83a4f4 (transistors) the first calibration from reset reached the slice's pins with the same codes as the logic on the model, 12/12, 26/25 and 5/5 with both worst seeds, and a pull-down of 34.09, 34.35 and 34.45 ohm.

.. list-table:: ZQ calibration on schematic transistors (zq bench: tt from ``signoff sim`` of commit 31661c2, ss and ff from ``signoff sim`` and the crossings from ``python3 bench/calibration.py`` of the same block on 2026-12-20)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot_low
   * - comparator offset, worst of 32 seeds (mV / LSB)
     - 2.72 / 0.55
     - 3.09 / 1.50
     - 2.72 / 0.31
     - 2.91 / 1.12
     - 2.72 / 0.43
   * - offset sigma (mV), one LSB at the pin (mV)
     - 1.12, 4.94
     - 1.39, 2.06
     - 1.03, 8.63
     - 1.21, 2.60
     - 1.19, 6.32
   * - worst seed, positive / negative
     - 2 / 16
     - 1 / 16
     - 2 / 16
     - 2 / 16
     - 2 / 16
   * - pull-up / pull-down code, positive seed
     - 12 / 12
     - 26 / 25
     - 5 / 5
     - 20 / 21
     - 8 / 7
   * - swap results pu0, pu1, pd0, pd1, positive seed
     - 11, 12, 12, 11
     - 24, 27, 26, 23
     - 4, 5, 5, 4
     - 19, 21, 21, 19
     - 7, 8, 7, 6
   * - pull_up / pull_down / odt (ohm)
     - 34.10 / 34.09 / 47.74
     - 34.34 / 34.35 / 48.08
     - 34.43 / 34.45 / 48.20
     - 34.71 / 34.40 / 48.59
     - 34.60 / 35.12 / 48.44
   * - larger error against 240 ohm (LSB)
     - 0.26
     - 0.15
     - 0.12
     - 0.78
     - 0.67
   * - decisions checked / missed
     - 32 / 0
     - 48 / 0
     - 32 / 0
     - 40 / 0
     - 30 / 0
   * - compare, code change to zq_high valid (ns)
     - 2.05
     - 2.07
     - 2.04
     - 2.07
     - 2.05

The limits are 30.6 to 37.4 ohm for pull_up and pull_down and 43.2 to 52.8 ohm for odt. The project's own rows hold the misses to 0, the compare to 4 ns (two core cycles), the worst offset to 3 LSB, the error to 1.5 LSB and the flags to 0. No search flagged, and the two swap results of a search were never more than 3 codes apart, against the logic's spread flag at 9.

The rounding rule matters most at ff, where the 240 ohm point sits at code 5 and one code moves a leg by about 5 % (254, 241 and 230 ohm at codes 4, 5 and 6 at ff, against 1.2 % a code at ss). Each search ends on the weak side of its threshold, so the crossing lies between the halved sum and one code above it. Rounding the pull-up's half up leaves it between 0.5 LSB strong and 1 LSB weak of 240 ohm. The pull-down is matched to that replica and taken one code above its halved sum, which puts it between 1 LSB strong and 0.5 LSB weak of the replica, so the two errors add to at most 1.5 LSB either way. At ff that is about 7.5 %, and the seven legs stay between 31.7 and 36.9 ohm, inside the 30.6 to 37.4 ohm rows. In the runs above the larger error was 0.12 LSB at ff with seeds 2 and 16, whose offsets (0.31 LSB) leave both searches one code apart.

Results
-------

The table holds every row of the specification and of the project's own configuration that is built, at tt, ss and ff, from the clean-clone CI run of commit 99e4e70 on 2026-12-22, which ended with SIGNOFF PASS (the runs of 793ba6d, d9b347a, 13a7d87 and c62bb9d gave the same figures except the slicer offsets, and the setup_slack, hold_slack and route_violations rows come from the flow bench, in the sign-off since 99e4e70). "Extracted routed layout" means the flow's own timing of the routed logic with the parasitics it extracted. "Transistors" means schematic transistors; "model" means the statistical model on block parameters from transistor runs at the same corner; "logic" means the cocotb bench of the SystemVerilog. The lane and write benches run on the codes that the logic finds on the model of their corner, with the ZQ comparator's worst measured seed of each sign, the worse of the two calibrations kept.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - Limit
     - From
   * - prbs_read: PRBS7 read, errors / bits
     - 0 / 128
     - 0 / 128
     - 0 / 128
     - 0 errors, at least 127 bits
     - transistors
   * - prbs_write: PRBS7 written, errors / bits
     - 0 / 135
     - 0 / 134
     - 0 / 135
     - 0 errors, at least 127 bits
     - transistors
   * - eye_height: read eye height at the slicer input (mV)
     - 256.0
     - 242.8
     - 271.4
     - at least 120
     - transistors
   * - eye_width: read eye width at the slicer input (UI)
     - 0.891
     - 0.899
     - 0.888
     - at least 0.55
     - transistors
   * - read_energy: read energy per bit (pJ)
     - 0.489
     - 0.439
     - 0.537
     - at most 1.0, at tt
     - transistors
   * - dqs_step: largest DQS delay step, both edges (ps)
     - 3.57
     - 5.92
     - 2.73
     - at most 8
     - transistors
   * - dqs_range: DQS delay range, both edges (UI)
     - 3.24
     - 5.00
     - 2.19
     - at least 1.25
     - transistors
   * - training_time: training on the model (us)
     - 7.87
     - 7.47
     - 8.57
     - at most 20
     - logic on the model
   * - timing_margin: timing margin at 1e-12 (ps)
     - 55.5
     - 50.0
     - 56.8
     - at least 0
     - model
   * - model_agreement: model eye height against the transistors' (%)
     - 0.32
     - 0.79
     - 0.20
     - at most 20
     - model and transistors
   * - short_zq (stretch): short ZQ after a 50 °C step (ns)
     - 54
     - 54
     - 42
     - at most 200
     - model
   * - last_nibble: errors in the postamble-captured nibble
     - 0
     - 0
     - 0
     - 0
     - transistors
   * - nibble_setup / nibble_hold: rx_data around rx_clk (ps)
     - 96.1 / 154.4
     - 87.4 / 167.7
     - 100.6 / 147.3
     - at least 15
     - transistors
   * - demux_setup / demux_hold: demultiplexer latch margin (ps)
     - 101.8 / 122.0
     - 89.8 / 115.3
     - 107.7 / 125.7
     - at least 20
     - transistors
   * - delay_table: taps and fine steps against the full sweep (ps)
     - 0.26
     - 0.42
     - 0.23
     - at most 2
     - transistors
   * - gate_burst: bad bursts through the trained gate
     - 0
     - 0
     - 0
     - 0
     - transistors
   * - gate_launch: strobe edges moved, gate_open at 270 and 720 ps
     - 0
     - 0
     - 0
     - 0
     - transistors
   * - tx_launch / tx_launch_bits: UI moved and bit errors, tx_data at 270 and 720 ps
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - transistors
   * - pull_up: driver pull-up after ZQ at VDDQ/2 (ohm)
     - 34.10
     - 34.34
     - 34.43
     - 30.6 to 37.4
     - transistors
   * - pull_down: driver pull-down after ZQ at VDDQ/2 (ohm)
     - 34.09
     - 34.35
     - 34.45
     - 30.6 to 37.4
     - transistors
   * - odt: read termination after ZQ at VDDQ/2 (ohm)
     - 47.74
     - 48.08
     - 48.20
     - 43.2 to 52.8
     - transistors
   * - zq_offset / zq_error: ZQ comparator's worst offset and the codes' error (LSB)
     - 0.55 / 0.26
     - 1.50 / 0.15
     - 0.31 / 0.12
     - at most 3 / 1.5
     - transistors
   * - zq_misses / zq_compare: block decisions missed, compare time (ns)
     - 0 / 2.05
     - 0 / 2.07
     - 0 / 2.04
     - 0 / at most 4
     - transistors
   * - zq_first_pull_down: driver pull-down at the slice's codes after the first ZQ calibration from reset on the transistor block (ohm), clean-clone CI run of c61cb91
     - 34.09
     - 34.35
     - 34.45
     - 30.6 to 37.4
     - transistors
   * - slicer_offset: worst slicer offset over 100 seeds (mV)
     - 19.30
     - 19.18
     - 19.81
     - at most 25
     - transistors
   * - dqs_step_wires: largest DQS delay step at wire=2, both edges (ps)
     - 3.74
     - 7.70
     - 2.68
     - at most 8
     - transistors
   * - dqs_range_wires: DQS delay range at wire=2, both edges (UI)
     - 3.52
     - 5.47
     - 2.36
     - at least 1.25
     - transistors
   * - ibis_tables / ibis_models: IBIS tables against re-simulated transistors (%), models compared
     - 0.0047 / 20
     - 0.0047 / 22
     - 0.0044 / 20
     - at most 0.5 / at least 20
     - transistors
   * - ibis_agreement (stretch): IBIS-driven write eye height against the transistors' (%), clean-clone CI run of 4e0ff39
     - 0.12
     - 0.05
     - 1.74
     - at most 10
     - model on the IBIS tables, and transistors
   * - margin_move_wires (stretch): timing margin, wire=2 less wire=1 (ps)
     - -0.20
     - -5.53
     - +0.48
     - none
     - model
   * - height_move_wires (stretch): eye height, wire=2 less wire=1 (mV)
     - +1.03
     - +0.47
     - +1.24
     - none
     - model
   * - logic_bench: failed cases
     - 0
     - (one run)
     - (one run)
     - 0
     - logic
   * - logic_cases: cases run
     - 14
     - (one run)
     - (one run)
     - at least 4
     - logic
   * - logic_reset: unknown outputs after reset
     - 0
     - (one run)
     - (one run)
     - 0
     - logic
   * - setup_slack: the logic's worst setup slack, slow and fast corners (ps)
     - +23.1 (slow corner)
     - (one run)
     - (one run)
     - at least 0
     - extracted routed layout
   * - hold_slack: the logic's worst hold slack, slow and fast corners (ps)
     - +12.0 (fast corner)
     - (one run)
     - (one run)
     - at least 0
     - extracted routed layout
   * - route_violations: detailed routing violations
     - 0
     - (one run)
     - (one run)
     - 0
     - routed layout

The stretch row ibis_agreement was not printed in that run, because the write bench did not yet rebuild its eye from the IBIS tables (see IBIS-driven write eye). setup_slack, hold_slack and route_violations come from the flow bench (see The logic's layout). The gate positions are one tx_clk count earlier than in the runs before c62bb9d, because gate_open now reaches the gate a full period after its decision.

Codes and margins of the lane
-----------------------------

The lane prints the codes that the logic trained on the model of its corner and the figures below (the clean-clone CI run of commit 99e4e70 on 2026-12-22, schematic transistors; the same figures as in that of c62bb9d).

.. list-table::
   :header-rows: 1

   * - Lane figure
     - tt
     - ss
     - ff
   * - ZQ pull-up / pull-down code (worse of the two worst comparator seeds)
     - 12 / 12
     - 26 / 25
     - 5 / 5
   * - ZQ comparator offset, worst of 32 seeds (LSB)
     - 0.55
     - 1.50
     - 0.31
   * - VrefDQ code
     - 33
     - 33
     - 33
   * - DQS delay code
     - 32
     - 27
     - 73
   * - gate open: tx_clk rises after the command / phase
     - 2 / 0
     - 2 / 0
     - 2 / 0
   * - gate close: tx_clk rises after the last command / phase
     - 7 / 2
     - 7 / 2
     - 7 / 2
   * - bit slip (UI)
     - 2
     - 1
     - 2
   * - training status flags
     - 0
     - 0
     - 0
   * - training cycles
     - 3934
     - 3736
     - 4286
   * - rise slicers: left / right sampling margin (ps)
     - 49.9 / 62.3
     - 53.6 / 60.7
     - 51.8 / 60.1
   * - fall slicers: left / right sampling margin (ps)
     - 51.9 / 61.4
     - 52.3 / 60.9
     - 53.8 / 59.2
   * - model eye height without random noise (mV)
     - 256.9
     - 244.8
     - 270.8
   * - strobe insertion, DQS pads to the far slicer clock (ps)
     - 303.8
     - 429.2
     - 306.8
   * - strobe arrival spread over the 16 slicer clocks (ps)
     - 0.26
     - 1.09
     - 0.14
   * - VrefDQ ripple at the far slice, peak to peak / at the decisions (mV)
     - 11.6 / 7.01
     - 8.7 / 5.53
     - 14.5 / 10.12

The lane's sampling margins are the time from each slicer group's sampling instant to the nearest crossing of DQ through that slicer's own threshold, over the bits it samples, on the left and on the right.

The model
---------

``model/eye.py`` builds the statistical read eye at the slicer from the pulse responses of the DRAM driver through the scikit-rf channel into the pad and ODT at the trained code, and from the crosstalk responses of both neighbours. Its block parameters come from transistor runs at the same corner: the leg resistance against code at two temperatures 50 °C apart, the ODT at the trained code, the slicer's aperture, sampling instant and decision time, its noise from a transient S-curve, the VrefDQ step and its error at the decisions, the delay line's tap and fine-step table for each edge with its duty error, and the strobe tree's skew. Each slicer's offset is measured at the corner on a seeded mismatch copy (seeds 1 to 16, see Slicer mismatch). The model names what it assumes in its output:

- a bit error ratio of 1e-12;
- random jitter of 1 ps rms on the DRAM's DQ edges, on its DQS edges and on the strobe path, 1.73 ps rms together, Gaussian on the sampling phase and counted per transition;
- the slicer's input noise from its S-curve, which the model bench prints as ``noise_mv_rms``: 1.42, 1.47 and 1.50 mV rms at tt, ss and ff in the clean-clone CI runs of commit e87b411 on 2026-12-20 and of commit 9bbb6d6 on 2026-12-21 alike.

The timing margin is what is left of the eye width at 1e-12 after each slicer's threshold error, one full delay step, the duty error, the aperture and the tree skew, for the worst slicer of the byte. Short ZQ is the tracking loop's time after a 50 °C step, from the leg tables at the two temperatures and 2-cycle compares. For the comparison with the transistors the model's eye is taken without random noise over the same bits and neighbour seeds as the lane, and ``model_eye_error_pct`` is the difference in eye height.

.. image:: bathtub_ss.png

.. image:: training_map_ss.png

The bathtub is the model bench at ss, and the training map shows the read path's pass and fail over VrefDQ and DQS codes at the trained gate, with the logic's sweeps drawn on it, both from the model bench at ss of the clean-clone CI run of commit 40ac2fa on 2026-12-22 (the map drawn by ``model/training_map.py`` from that bench's parameter and code files). The map takes the bench's per-bit skews with every deskew code at 32, as the byte's sweeps before the deskew step see them, so it shows the overlap of all sixteen windows that the common strobe has to work with.

Energy
------

The energy per read bit counts the slice whole and divides the shared parts over the eight bits of the byte. From the lane in the clean-clone CI run of commit 793ba6d on 2026-12-21, schematic transistors; the row read_energy holds the total at tt.

.. list-table::
   :header-rows: 1

   * - Read energy per bit (pJ)
     - tt
     - ss
     - ff
   * - DQ termination and pad
     - 0.3697
     - 0.3316
     - 0.4063
   * - DQS termination (over 8 bits)
     - 0.7482
     - 0.6692
     - 0.8255
   * - strobe path and read dividers (over 8 bits)
     - 0.1633
     - 0.1575
     - 0.1726
   * - slicers and demultiplexers
     - 0.0032
     - 0.0029
     - 0.0037
   * - VrefDQ ladder (over 8 bits)
     - 0.0122
     - 0.0095
     - 0.0158
   * - transmit clock buffer (over 8 bits)
     - 0.0039
     - 0.0034
     - 0.0049
   * - total per read bit
     - 0.4890
     - 0.4395
     - 0.5375

What the lane simulates
-----------------------

In full, on transistors: one DQ slice at the far end of the strobe tree (its pad, legs as ODT, both slicers and both demultiplexers), the whole strobe path (both DQS pads with their ODT, receiver, gate, delay line, tree and the two read dividers), the VrefDQ ladder with its spine to both ends of the byte, and the clock buffer and divider that make tx_clk for the gate. The DRAM is behavioural: a 33 ohm driver with 200 fF of pad on DQ and on both DQS lines, and 34 ohm drivers on the two neighbours of the coupled DQ channel, whose far ends are terminated as our pad is (48 ohm and 200 fF). As loads: the fourteen slicers of the other seven slices, on their strobe leaves and VrefDQ taps, driven with PRBS of their own seeds from 40 ohm sources loaded with 200 fF, each clocked through a stand-in of its deskew cell (Lane deck economy). The transmit side of the read slice is idle. The 128 bits are read as two decks of whole words side by side, bits 0 to 79 and 48 to 127, each carrying at least the 24 bits of the burst before its own and 4 after, and the eye is joined from each deck's own bits (0 to 71 and 72 to 127). Two more decks of the burst's first 32 bits run beside them with the lane bit's deskew cells a quarter UI either way from the mid code (Per-bit deskew). The write bench runs one slice's serialiser, predriver and legs into the channel and the DRAM's termination.

The lane read its burst as three decks until the clean-clone CI run of commit c508baa, and as two since. At ss the two runs agree on the eye height (242.8 mV) and width (0.899 UI), the strobe insertion (429.2 ps) and arrival spread (1.09 ps), the nibble and demultiplexer margins and the training codes. The sampling margins moved by at most 0.3 ps (the fall slicers' left margin from 52.0 to 52.3 ps, the rise slicers' right margin from 60.8 to 60.7 ps), VrefDQ at the decisions by 0.1 mV (5.43 to 5.53 mV) and the energy by 0.05 %. At tt and ff no sampling margin moved by more than 0.2 ps and the nibble setup moved by 0.1 and 0.2 ps. Both decks of a corner simulate 160 bits for the 128 read, against 192 in three decks, and took 2,014, 1,972 and 2,184 CPU seconds at tt, ss and ff in the run of 793ba6d.

Lane deck economy
~~~~~~~~~~~~~~~~~

In the lane's decks the fourteen deskew cells of the load slices, which only clock the load slicers, are stood in (``bench/standin.py``), and every bench source but the supplies' ramps and the reset is a B-source's pwl of the same points, which sets no breakpoints. The load slicers stay transistors with their own data, so the lane still shows the unbuffered shared VrefDQ with both slicer groups' kicks; the far slice, its two cells and the whole strobe path are transistors as before. A stand-in is the cell's input stage (its enable gate and the inverter that it drives, 6 transistors), a lumped LC line of 10 ps sections fed by a B-source copy of the leaf, and a driver of the cell's output size (a 3p/2n inverter and the cell's 4-fin output inverter): 10 transistors against the cell's 62, and 2,920 transistors a deck against 3,648. At the start of each lane run the bench measures a transistor cell at each trained code of the load slices with the strobe toggling every UI, between a tree leaf stand-in and a slicer load, and sets each stand-in's line delay and the offset of its leaf copy, which moves its rising and falling edges opposite ways, in at most three decks of stand-ins. Each deck of the lane prints ngspice's own accounting (``rusage all``: timepoints, rejected ones, iterations, and the load, factor, solve and truncation times), and the bench prints ``lane_deck_cpu_s``, ``lane_simulated_bits`` and ``lane_cpu_per_bit_s``.

``make lane-compare`` runs the full decks (every cell transistors, every source a PWL) beside the lane's on the same training and plans at tt, ss and ff. Its run on 2026-12-23 on the work tree committed as 4b4d932 (schematic transistors; the three corners side by side with the full decks, nine ngspice runs on the 8-core machine) gave the differences below, lane's decks less full decks. The stand-ins ended 0.025, 0.016 and 0.054 ps from their cells on either edge at tt, ss and ff, with their input charge 0.03, 0.007 and 0.13 % from the cells' (0.406, 0.359 and 0.476 fF).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - accuracy
   * - read errors, moved read errors, last nibble errors
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - equal
   * - strobe insertion (ps)
     - +0.32
     - +0.04
     - +0.12
     - ±0.6
   * - strobe arrival spread, slicer clock spread (ps)
     - +0.14, +0.39
     - +0.03, +0.27
     - -0.17, +0.40
     - ±0.6
   * - eye height (%), width (UI)
     - -0.12, -0.0002
     - -0.12, -0.0001
     - -0.09, -0.0003
     - ±0.6, ±0.005
   * - worst nibble and demultiplexer margin, both moves included (ps)
     - +0.40
     - -0.09
     - +0.50
     - ±0.5
   * - worst sampling margin of either slicer group (ps)
     - -0.24
     - -0.04
     - +0.34
     - ±0.5
   * - energy (%)
     - +0.44
     - +0.31
     - +0.64
     - ±1
   * - VrefDQ ripple (mV)
     - +0.03
     - -0.22
     - -0.10
     - ±0.2
   * - VrefDQ at the far slice's decisions, spread (mV)
     - -0.04
     - +0.05
     - -0.13
     - ±0.1
   * - every slicer clock crossing: far slice, load slices (ps)
     - 0.58, 0.61
     - 0.42, 1.14
     - 0.77, 0.96
     - ±0.3
   * - VrefDQ at each decision of the far slice (mV)
     - 0.63
     - 0.24
     - 1.41
     - ±0.1
   * - ngspice CPU seconds of the four decks, lane's against full
     - 2,156 / 2,984
     - 2,008 / 3,003
     - 2,217 / 3,008
     -
   * - timepoints, lane's against full
     - 25,323 / 34,493
     - 24,235 / 35,864
     - 25,036 / 33,906
     -

The worst nibble margin at ff came to +0.498 ps (demultiplexer setup), inside its 0.5 ps. The rows under the figures miss their accuracy: single slicer clock crossings by up to 1.14 ps, VrefDQ at single decisions by up to 1.41 mV, the ss ripple by 0.22 mV and the ff spread at the decisions by 0.13 mV. They are differences of the time step, not of the stand-ins. The moved early deck at tt run again with the step capped at 1 ps (on the same day, same decks) put the full deck's far slicer clocks 1.09 to 1.12 ps earlier than at 2 ps (1.37 ps at most) and VrefDQ at the decisions up to 0.47 mV away; at 1 ps the lane's deck and the full deck then agreed to 0.10 ps on the far slicer clocks, 0.22 ps on the load slicer clocks, 0.09 ps on rx_clk and the far leaf, and 0.14 mV on VrefDQ at the decisions. Without breakpoints the lane's decks step at the 2 ps cap nearly everywhere, and the full decks' breakpoints give them finer steps around the bit edges, so at 2 ps the two differ by a fraction of either's own step error (the far clocks' median 0.24 ps against 1.1 ps). The misses stay open in ``signoff/pending`` (``lane_compare_misses``). The 2 ps cap moves the strobe edges by about 1.1 ps at tt against 1 ps, more than the 0.6 ps measured at ss when the cap was set; no margin of the lane is read to better than that.

The lane's decks took 0.67 to 0.74 of the full decks' CPU in that run, 8.96 to 9.90 CPU seconds a simulated bit against 13.3 to 13.4, not the 0.4 that the plan aimed at: the breakpoints that went cost about a quarter of the steps, and the rest of the steps sit at the 2 ps cap, which the lane's accuracy needs (Failures: A longer time step in the lane). The target of 1,200 CPU seconds a corner is open in ``signoff/pending`` (``lane_cpu``).

Gate over the channel delay
---------------------------

``make gate-sweep`` (``python3 bench/gates.py sweep --corner ss``, run on 2026-12-20, schematic transistors of the strobe path with the DRAM model and channel) chooses the gate's open and close positions from the strobe path's measured timing as training would, and runs one read burst through the strobe path for each extra channel delay from 0 to 500 ps in 50 ps steps at ss. All 11 bursts of 16 bits passed: each passed the 11 strobe rises of its burst (the preamble's two, the data's eight and the postamble's) and their falls, made the 6 rx_clk rises that they give, and let no other edge through, with 3 or 4 working open positions of 125 ps in the static preamble at every delay, and the restart pulse ended at least 399.7 ps before the first strobe edge reached the read dividers. The trained open phase stepped 3, 3, 0, 0, 0, 1, 1, 2, 2, 2, 3 and the close phase 1, 2, 2, 3, 3, 3, 0, 0, 1, 1, 1 over the eleven delays.

Launch window of tx_data and gate_open
--------------------------------------

The logic decides each nibble, the gate's edges and the read command on a tx_clk rise and launches them from flops on the fall after it; mux4to2 and dqs_gate take tx_data and gate_open on the next fall, 750 ps after that rise. ``make launch-window`` (``python3 bench/gates.py window`` at ss, tt and ff, run on 2026-12-21, schematic transistors of the clock buffer, tx divider, mux4to2, mux2to1 and one dqs_gate) launched both 200 to 300 ps and 640 to 800 ps after the rise in 10 ps steps, one deck a launch, and compared each with a launch at 500 ps: the serialiser must give the same bits at the same UI, and the gate must pass the same first and last strobe edges.

.. list-table:: Launch window (schematic transistors, ``make launch-window`` on 2026-12-21)
   :header-rows: 1

   * - Corner
     - last failing launch, early end (ps)
     - passing launches (ps)
     - first failing launch, late end (ps)
   * - ss
     - 250: the gate opens on the fall at 250 ps, four strobe edges early
     - 260 to 730
     - 740: mux4to2 takes 7 wrong bits
   * - tt
     - 250: as at ss
     - 260 to 730
     - 740: mux4to2 takes 10 wrong bits
   * - ff
     - 250: as at ss
     - 260 to 730
     - 740: mux4to2 takes 11 wrong bits

The flow's constraints (``flow/nisdq_logic.sdc``) hold both outputs 20 ps inside the failing launches, from 270 to 720 ps after the rise: the sweep's 10 ps step and 10 ps for the wire from the logic's pins to the analog blocks. The launch bench runs the gate and the serialiser at those two ends at every corner, and the lane and write benches launch at 480 ps, the middle of the 370.6 to 586.5 ps over both of the flow's corners on the extracted routed logic (the flow's run of 2026-12-22), to the sweep's 10 ps.

The logic's layout
------------------

The flow bench (``python3 flow/bench.py``, ``make flow``; in the sign-off) runs the logic of ``rtl/`` through the kit's stock OpenROAD flow from ``flow/run.sh``: synthesis at the slow corner, then floorplan, placement, clock tree, global and detailed routing and the final report with its extraction, with ``CORNERS = slow fast`` and the 5 % derate of ``flow/nisdq_logic.sdc``. The core-side ports' budgets count from the core clock's mean arrival at the logic's registers, through the sign-off's helper, so the flow reads the SDC again after the clock tree and repairs timing there (``flow/post_cts.tcl``); the analog-side ports keep the port's clock, against which their windows were measured. Timing repair stops after 500 passes at each step that repairs (``flow/bounds.tcl``) and detailed routing after 10 iterations (``flow/config.mk``). Placement is timing-driven only, detailed routing takes the pin access that global routing stored, the flow writes its metrics reports at the final report only, and the bench stops at the final report without writing the GDS (``make flow`` writes it for the drawing). The flow's ``make lvs`` fails as installed and is left out. The bench fails on a missing or unreadable report. In the sign-off it runs on the machine's 8 cores.

.. list-table:: The routed logic (flow run of 2026-12-22 on 2 cores, extracted routed layout; the configuration of the sign-off)
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - setup slack (ps)
     - +23.1
     - +93.6
   * - hold slack (ps)
     - +28.1
     - +12.0
   * - tx_data and gate_open after the tx_clk rise (ps)
     - 498.8 to 586.5
     - 370.6 to 408.8
   * - cells (with tap and tie cells), area
     - 19,592, 2,538 um\ :sup:`2`
     -
   * - detailed routing violations
     - 0 after 7 iterations
     -

That run took 62 minutes on 2 cores beside up to three other flow runs: synthesis 1.3 minutes, floorplan 0.8, placement 2.8, clock tree 0.8 (290 hold buffers, setup and hold met), global routing 5.2 (4.0 of them pin access, nothing left to repair), detailed routing 47 (two full passes of 16.5 and 18.8 minutes that left 3,593 and 246 violations, then five passes over the tiles with violations, the last of them 5.2 minutes) and the final report 2.5. The 20 minutes on 2 cores that a run may take stay out of reach at the logic's size (``flow_time`` in ``signoff/pending``, with the three attempts). ``doc/logic_layout.png`` is the routed layout of the flow bench in the clean-clone CI run of commit 40ac2fa on 2026-12-22, the logic with its deskew step (routed layout, read from the flow's DEF through the kit's LEFs by ``flow/draw.py``): the whole block of 101.8 um square on the left and an 8 um square at its centre on the right. The placed cells' frames are light grey, M1 is grey, and the routing layers are M2 blue, M3 red, M4 green, M5 violet, M6 orange and M7 teal.

The deskew step added about 5,400 cells. In the clean-clone CI run of commit 40ac2fa on 2026-12-22 the flow bench took 18.3 minutes on 8 cores for 25,041 cells (with tap and tie cells) in 3,155 um\ :sup:`2`, with setup slack +20.2 ps at the slow corner and +89.4 ps at the fast one, hold slack +26.7 and +14.1 ps, and no routing violation (extracted routed layout). In the clean-clone CI run of commit 99e4e70 on 2026-12-22 the flow bench ran on 8 cores, from 43 minutes after the start, beside the last benches for its first minutes and alone after, and took 24.5 minutes: synthesis 1.9, floorplan 0.8, placement 4.4, clock tree 0.6, global and detailed routing 15.0 (detailed routing's first pass 3.9) and the final report 1.9. Every figure of the table above came out the same as in the 2-core run.

The fourth planted fault, ``route_iterations_left_at_one``, leaves the bound on detailed routing's iterations at 1 in ``flow/config.mk``; routing then stops after iterations 0 and 1, and the flow ends normally with 246 violations, which the route_violations row catches (the fault check of the clean-clone CI run of 99e4e70, 21.3 minutes on 8 cores; 31.2 minutes on 4 cores beside other runs on 2026-12-22).

Characterisation of the blocks
------------------------------

The figures below are schematic transistors, from the block benches and runs named beside them. ``make corners`` is ``bench/corner.py`` at each corner, which wrote ``model/corners/``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - bench clock to tx_clk (ps)
     - 47.5
     - 62.7
     - 38.3
     - ``bench/mux.py``, 2026-12-19
   * - worst mux2to1 latch margin, setup / hold (ps)
     - 70.1 / 11.2
     - 49.4 / 15.4
     - 82.4 / 8.7
     - ``bench/mux.py``, 2026-12-19
   * - driver pull-up / pull-down at VDDQ/2, at the code nearest 240 ohm a leg (ohm)
     - 34.10 / 34.09 (codes 12 / 12)
     - 34.34 / 34.35 (26 / 25)
     - 34.43 / 34.45 (5 / 5)
     - ``bench/legs.py``, 2026-12-19
   * - ODT at VDDQ/2 at that pull-up code (ohm)
     - 47.74
     - 48.08
     - 48.20
     - ``bench/legs.py``, 2026-12-19
   * - worst leg gate edge, 10-90 % (ps)
     - 13.9
     - 19.5 at the calibrated code, 19.95 with every trim bit on
     - 11.3
     - ``bench/legs.py``, 2026-12-19 (ss 2026-12-20)
   * - slicer clock to output at 5 mV (ps)
     - 28.2
     - 39.8
     - 21.4
     - ``bench/slicer.py``, 2026-12-19
   * - slicer decision time / aperture / sampling instant after the clock (ps)
     - 28.5 / 4.47 / 2.71
     - 40.0 / 5.50 / 3.31
     - 21.7 / 3.50 / 1.83
     - ``make corners``, 2026-12-20
   * - slicer input noise from the S-curve (mV rms)
     - 1.91
     - 1.99
     - 1.88
     - ``make corners``, 2026-12-20
   * - peak kick of one slicer on VrefDQ, with / without the charge return (mV)
     - 1.09 / 2.27
     - 0.89 / 2.00
     - 1.30 / 2.67
     - ``bench/slicer.py``, 2026-12-19
   * - VrefDQ ripple of 16 slicers, with / without the charge return (mV peak to peak)
     - 1.82 / 1.55
     - 1.55 / 1.22
     - 2.37 / 2.27
     - ``bench/slicer.py``, 2026-12-19
   * - VrefDQ error at the decision instants, 16 slicers (mV)
     - 0.35
     - 0.28
     - 0.39
     - ``make corners``, 2026-12-20
   * - ladder settling, code 0 to 63, to half a step (ns)
     - 8.3
     - 14.2
     - 5.3
     - ``make corners``, 2026-12-20
   * - worst demultiplexer latch margin at 5 mV, setup / hold (ps)
     - 83 / 13.3
     - 91 / 19.2
     - 79 / 9.7
     - ``bench/demux.py``, 2026-12-19
   * - largest delay step, rising / falling edge (ps)
     - 3.50 / 3.45
     - 5.76 / 5.25
     - 2.69 / 2.51
     - delay bench, CI run deca184
   * - delay range, rising / falling edge (UI)
     - 3.24 / 3.24
     - 5.00 / 5.03
     - 2.19 / 2.18
     - delay bench, CI run deca184
   * - delay at code 0 / code 127, rising edge (ps)
     - 217.5 / 622.2
     - 322.5 / 947.3
     - 158.2 / 431.4
     - delay bench, CI run deca184
   * - coarse step (ps)
     - 25.4
     - 39.3
     - 17.1
     - delay bench, CI run deca184
   * - duty error, worst code (ps)
     - 0.47
     - 1.83
     - 0.60
     - delay bench, CI run deca184
   * - skew over the 16 slicer clocks (ps)
     - 0.72
     - 0.53
     - 0.82
     - delay bench, CI run deca184
   * - DQS receiver delay, rise / fall (ps)
     - 33.4 / 35.4
     - 50.9 / 53.4
     - 25.2 / 26.9
     - delay bench, CI run deca184
   * - static preamble at the gate, start / end (ps after the command's tx_clk rise)
     - 412 / 915
     - 431 / 934
     - 403 / 906
     - delay bench, CI run deca184
   * - restart pulse width, least / most over the four phases (ps)
     - 81.2 / 83.9
     - 68.5 / 72.7
     - 87.8 / 89.9
     - delay bench, CI run deca184

Two blocks changed after the runs in this table. The slicer's pairs were widened against mismatch (16-fin input, 10-fin latch, 0.54 fF charge return), and at ss it now gives an aperture of 5.98 ps, a sampling instant of 3.89 ps, a decision time of 38.2 ps, 1.47 mV of noise and 0.48 mV of VrefDQ error at the decisions (``python3 bench/slicer.py --params ss``, 2026-12-20); its clock pin draws 2.66 fF against 1.93 fF before (tt). The strobe tree's branch buffers grew for doubled wire loads, and the delay bench (``signoff sim`` of commit 5ec2e63, 2026-12-20) then gave a largest step of 3.57/3.53, 5.92/5.36 and 2.73/2.57 ps (rise/fall), a range of 3.24, 5.01 and 2.19 UI, a table error of 0.26, 0.42 and 0.24 ps, a duty error of 0.50, 2.27 and 0.66 ps, a skew of 0.94, 1.04 and 0.74 ps over the sixteen slicer clocks, and a delay at code 0 of 200.2, 293.3 and 148.5 ps at tt, ss and ff.

The channel model (``model/channel.py``) gives 4.01 dB of loss at 4 GHz and 370 ps of delay, and its ngspice ladder matches the scikit-rf pulse response within 0.1 % (``tests/test_channel.py``).

Charge return
-------------

At evaluation a StrongARM's input pair pulls charge out of DQ and VrefDQ whichever side wins, and on a ladder shared by sixteen slicers that kick moves the threshold each slicer sees. Each slicer returns the charge through 0.54 fF on each input from a copy of its own clock, which passes a transmission gate (2-fin NMOS, 1-fin PMOS, gates on the rails) whose on-resistance follows the same devices as the drains' fall. An RC delay did this before, but it followed the corner's R and C and not the devices.

``make charge-return`` (``bench/charge_return.py``) measures the threshold of the far slice's rise and fall slicers as they sit in the lane: the ladder at code 34 and its spine with the byte's sixteen slicers, the fourteen others carrying PRBS7 through 40 ohm and 200 fF, clocks from sources with 20 ps edges through two leaf inverters per slicer with the rise group half a tCK ahead, and the far slice's DQ stepped by 1 mV a tCK from 16 mV below to 6 mV above the ladder and back, through 40 ohm and the pad. The threshold is the level that best splits the decisions, against the ladder's static level.

.. list-table:: In-lane threshold of the far slicers against the static VrefDQ, mV (schematic transistors, ``make charge-return`` on the 16-fin slicer, commit 0a32015, 2026-12-20)
   :header-rows: 1

   * - Corner
     - rise, on / off
     - fall, on / off
     - closer with the return, rise / fall
   * - tt
     - -2.45 / -6.08
     - -2.45 / -8.08
     - 3.63 / 5.63
   * - ss
     - -1.93 / -5.57
     - -2.44 / -6.07
     - 3.63 / 3.63
   * - ff
     - -5.99 / -9.66
     - -6.49 / -9.66
     - 3.67 / 3.17
   * - ss, R and C 15 % low
     - -2.46 / -5.08
     - -2.46 / -6.08
     - 2.63 / 3.63
   * - ff, R and C 15 % high
     - -2.45 / -9.61
     - -5.45 / -9.11
     - 7.16 / 3.65

With the return the threshold sits 2.6 to 7.2 mV closer to the ladder's level at every corner, so it stays. The sweep steps by 1 mV, so each figure is good to about half a millivolt. The VrefDQ error at the decisions that the lane and the model use is now taken at the slicer's measured sampling instant of each corner (``slicer.sample_ps``), not at a fixed 15 ps.

Slicer mismatch
---------------

The offset bench (``bench/offset.py``) gives every device of a slicer its own threshold shift, drawn with a fixed seed at 15 mV over the root of its fins, and finds the input-referred offset of each of seeds 1 to 100 on the transient decision. Sixteen seeded slicers share a deck, one for each bit and strobe edge as in the lane, on the VrefDQ ladder at code 34 through the lane's wire spine, each with a 40 ohm source and 200 fF on its input, its own leaf clock inverters, and on its output the 0.41 fF with which its demultiplexer loads it (0.284 fC drawn over a 0.7 V step at tt, with either phase). The slicer's output latch keeps the demultiplexer away from the decision, so the deck carries its load and not its 34 transistors, which took half of the deck's CPU time. Against decks with the demultiplexers, run side by side on 2026-12-21 on seeds 1 to 16 (schematic transistors, three rounds each), the offsets moved by at most 0.002 mV at ss and by 0.33 and 0.35 mV for seeds 12 and 13 at tt, inside the search's 0.6 mV resolution, and a search took 105 s in place of 192 s at ss. A first round tries nine levels over ±45 mV and later rounds three levels inside each bracket, until every bracket is at most 0.6 mV wide, or its decisions overlap by no more than 1 mV, in which case the threshold is taken in the middle of that band. Each deck opens with a warm-up cycle whose decision is not read, because a deck's first cycle starts from the operating point and at ss_cold it decided about 1.5 mV away from the slicer's later cycles. Each level is judged by the difference that the slicer's pins meet at its sampling instant, so the ladder's own kick and settling are taken as the lane sees them.

.. list-table:: Slicer offset over seeds 1 to 100 (schematic transistors, offset bench with a warm-up cycle in each deck, clean-clone CI run of commit 13a7d87 on 2026-12-21)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - slicer_offset: worst magnitude (mV), limit 25
     - 19.30
     - 19.18
     - 19.81
   * - sigma / mean (mV)
     - 6.59 / 1.26
     - 6.68 / 0.88
     - 6.69 / 1.63
   * - worst three seeds (mV)
     - 77 (+19.30), 13 (+17.63), 18 (+16.58)
     - 77 (+19.18), 13 (+17.28), 21 (-16.68)
     - 77 (+19.81), 13 (+18.28), 18 (+17.57)

The clean-clone CI run of commit 9bbb6d6, whose decks still held the sixteen demultiplexers, gave 19.30, 19.18 and 19.82 mV worst at tt, ss and ff from the same seed, with sigmas of 6.60, 6.67 and 6.69 mV and the second and third seeds 0.35 mV higher at tt (seed 13) and 0.05 and 0.17 mV away at ff.

Before the warm-up cycle (``signoff sim`` on 2026-12-20) the worst was 19.17, 19.20 and 20.86 mV at tt, ss and ff, with the same worst seeds.

The input pair alone would give 5.3 mV of sigma. A run with one device of each pair shifted at a time (tt and ss, the earlier 10-fin slicer) put about 1.0 of an input device's shift and about 0.5 of a latch NMOS's shift at the input, with under 0.15 from every other device, so the pair and the latch NMOS carry nearly all of it. The first slicer, with 10-fin input and 4-fin latch pairs, measured 26.9, 27.0 and 27.1 mV worst with 9.1 to 9.4 mV of sigma, over the limit, and the pairs were widened to 16 and 10 fins.

The model takes each slicer's offset from the same search: characterisation runs seeds 1 to 16 at its corner and gives bit k's rise and fall slicers the offsets of seeds 2k+1 and 2k+2, which the logic's training and the timing margin then see.

Doubled wire loads
------------------

ASAP7 gets no analog layout here, so the wires bench (``bench/wires.py``) stands in for it. Every local net carries 0.15 fF times ``wire`` and the strobe tree's M7 routes carry 0.2 fF/µm times ``wire``, and the bench characterises the strobe path, the delay line and the slicers at ``wire=2`` and again at ``wire=1``. Each set of parameters is trained by the logic on its own model, as the model bench does, and the bench prints how the model's 1e-12 timing margin and eye height move. The delay step and range come from the 16 taps and 8 fine steps that the model uses, on both edges.

.. list-table:: Doubled wire loads (schematic transistors for the step and range, the model for margin and height; wires bench, ``signoff sim`` of commit 5ec2e63 on 2026-12-20, before the slicer's pairs were widened)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - dqs_step_wires: largest step at wire=2, rise / fall (ps), limit 8
     - 3.74 / 3.63
     - 7.70 / 6.58
     - 2.68 / 2.59
   * - dqs_range_wires: range at wire=2, rise / fall (UI), limit 1.25
     - 3.52 / 3.52
     - 5.47 / 5.50
     - 2.36 / 2.36
   * - margin_move_wires: timing margin, wire=2 less wire=1 (ps)
     - +0.40
     - -3.76 (53.1 to 49.4)
     - -0.20
   * - height_move_wires: eye height, wire=2 less wire=1 (mV)
     - +3.01
     - +2.14
     - +0.99
   * - duty error at wire=2 (ps)
     - 0.45
     - 3.33
     - 0.40

In the clean-clone CI run of commit 9bbb6d6 on 2026-12-21, on the widened slicer, the steps and ranges were the same and the moves were -0.20, -5.53 and +0.48 ps of margin and +1.03, +0.47 and +1.24 mV of height at tt, ss and ff (-0.23, -5.50 and +0.46 ps of margin in that of commit e87b411). At ss the step at wire=2 sits 0.3 ps under its limit, and it is the wrap from fine code 7 to the next tap that sets it. The coarse step grows by about a tenth with doubled wires, while the fine units, whose capacitor stands for plate and wiring together, stay as they are. Giving the unit nets their own 0.15 fF times ``wire`` instead leaves the line unchanged at ``wire=1`` but doubles each unit at ``wire=2``, and the curve then folds back at every wrap (14.5 ps rising and 15.2 ps falling at ss, 7.3 and 7.6 ps at ff). So the units keep their form, and a 6 aF trim beside each makes it about 4 % heavier, so that eight fine steps match a coarse step midway between the two wire factors. The wraps then come out a little short at ``wire=1`` and a little long at ``wire=2``. ``make wires-curve`` sweeps the line alone over all 128 codes at ss and ff for both wire factors and both unit forms (``doc/delay_line_wires.png``).

.. list-table:: The delay line alone, full sweeps (schematic transistors, ``make wires-curve`` of commit 5ec2e63, 2026-12-20)
   :header-rows: 1

   * - Case
     - step, rise / fall (ps)
     - wrap error, rise / fall (ps)
     - table error (ps)
   * - ss, wire=1
     - 5.92 / 5.36
     - 1.02 / 1.88
     - 0.42
   * - ss, wire=2
     - 7.70 / 6.69
     - 2.31 / 1.28
     - 0.80
   * - ff, wire=1
     - 2.73 / 2.57
     - 2.22 / 2.49
     - 0.24
   * - ff, wire=2
     - 2.68 / 2.63
     - not taken
     - not taken
   * - ss and ff, unit nets with their own wire term, wire=2
     - 14.5 / 15.2 (ss), 7.3 / 7.6 (ff)
     - not taken
     - not taken

The strobe tree's branch buffers are sized for twice the estimated wire capacitance at ss (root 54 fins, half-byte 16, quarter 12, the leaf's first inverter 3). With the earlier sizes (36, 10, 8 and 2) no edge reached the far rise leaves at ss with ``wire=2``. The tree fails again at ``wire=3`` at ss.

.. image:: delay_line_wires.png
   :width: 90%

IBIS views
----------

The IBIS files in ``ibis/`` are written from the same schematic transistors as the benches (the slice's predriver, seven pull-up and seven pull-down legs and the pad) by ``make ibis``, which runs ``ibis/generate.py`` at tt, ss and ff in about 40 minutes. They are committed with the generator and must not be edited by hand.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``nisdq_tt.ibs``, ``nisdq_ss.ibs``, ``nisdq_ff.ibs``
     - one drive model (3-state, pull-up and pull-down at the same raw code) and one read ODT model for each of the 32 codes, in the typ column at that corner
   * - ``nisdq_cal.ibs``
     - drive and ODT models indexed by the offset from calibration, cal-4 to cal+4, each column at its own corner's calibrated pull-up and pull-down codes plus the offset (tt typ, ss min, ff max)

The calibrated codes are the ones that the logic finds on the model of each corner with the ZQ comparator's worst measured seed, as the lane and write benches take them: 12/12 at tt, 26/25 at ss and 5/5 at ff (pull-up/pull-down). The [Pullup] and [Pulldown] tables sweep the pad from -VDDQ to 2 VDDQ in 35 mV steps, and the rising and falling waveforms run into 50 ohm to VDDQ and to VSS. The read ODT is an input model whose [POWER Clamp] table is the five-leg ODT. C_comp is the pad capacitor. The kit has no clamp diodes, so none are claimed, and the package is left at zero because the project's channel model holds it. Each file has a [Model Selector] over its models.

A board team that simulates a calibrated part takes ``nisdq_cal.ibs`` and selects ``dq_cal`` (offset 0) for the nominal case. The neighbouring offsets show how far the eye moves with the calibration drift of a code or more, and the min and max columns hold parts that can exist after ZQ at ss and ff. The per-corner files serve a part run with its codes overridden through the register block.

The ibis bench (``bench/ibis.py``) finds the calibrated codes at its corner, re-simulates the driver and the ODT at the raw codes within two of them and at the calibrated offsets -2 to +2, and holds the committed tables to them. The project row ``ibis_tables`` allows 0.5 % (I-V points in % of the current there or at VDDQ/2, V-t points in % of the swing), while one code step moves the current by 1 to 5 %. A copy of the tables with one code's data under every code fails it by 9.4, 7.5 and 16.3 % at tt, ss and ff (``tests/test_ibis.py``). The bench gave 0.0047, 0.0047 and 0.0044 % at tt, ss and ff over 20, 22 and 20 models (schematic transistors, clean-clone CI run of commit 9bbb6d6 on 2026-12-21), which is the rounding of the printed tables. Every file parses clean with pyibis-ami's IBIS parser (version 10.0.0) in ``tests/test_ibis.py``.

.. figure:: ibis_vt.png

   Rising and falling waveforms of the calibrated file's tt column at cal-4, cal and cal+4, into 50 ohm to VDDQ and to VSS (schematic transistors, ``make ibis``).

IBIS-driven write eye
~~~~~~~~~~~~~~~~~~~~~

The write bench checks the tables the way a board team uses them. After its transistor write it runs the same write again with our driver replaced by the calibrated file's model at the codes that the bench's own ZQ calibration found (its corner's column), and compares the two eye heights at the DRAM pin. The rebuilt write is ``model/write_eye.py``, and it uses the standard two-waveform method of IBIS:

- The switching weights of the pull-up and pull-down tables, ku(t) and kd(t), come from the rising and falling waveforms into 50 ohm to VDDQ and to VSS. At each time point the driver's current out of the pin must feed C_comp and the fixture in both waveforms, which gives two linear equations for ku and kd.
- The channel is the same RLGC ladder as the read model's, with its package at our pad. Both neighbours drive their PRBS7 streams through 34 ohm, and every far end is 48 ohm to VDDQ with 200 fF, as in the write deck.
- The driver is stepped in time at 1 ps against the ladder's responses. At each step the pad voltage solves the driver's I-V tables, weighted by ku and kd, against the pad's instant response, and the history of the earlier steps comes in by convolution. A change of bit starts the new edge's weights 10 ps before the bit boundary (half of the 20 ps input ramp under which the tables were written), the neighbours switch on the bit boundaries as in the deck, and after the last word the driver repeats that word, as the serialiser does.

The bench prints ``ibis_eye_height_mv`` and ``ibis_eye_error_pct``, the difference of the eye heights in % of the transistors', for the stretch row ibis_agreement (at most 10 %). In a ``signoff sim`` run of the write bench at tt on 2026-12-22, the transistors' write eye was 254.4 mV and 0.892 UI, and the IBIS-driven eye at codes 12/12 was 254.7 mV and 0.884 UI, so the heights agree to 0.12 %. The clean-clone CI run of commit 4e0ff39 on 2026-12-22 gave the same at tt, and at ss 242.0 mV on transistors against 241.9 mV at codes 26/25 (0.05 %), and at ff 254.6 against 259.0 mV at codes 5/5 (1.74 %). The widths agree to within 0.011 UI. Each write bench run also writes ``write_eye.png`` into its run folder, with both eyes folded on one sampling point.

.. figure:: write_eye_tt.png

   Write eye at the DRAM pin at tt: schematic transistors (blue) and the calibrated IBIS model at the same codes (orange), folded on the transistors' sampling point (``signoff sim`` run of the write bench at tt, 2026-12-22).

The rebuilt write is held to ngspice with a driver whose tables are two equal resistors, through the same written ladder and neighbours (``tests/test_write_eye.py``). It agrees to within 5 mV at every point of the waveform and within 0.3 mV on average. The same tests recover known switching weights from waveforms written by a forward simulation, and check that a missing or garbled table, a model without the bench's codes and an ODT model given as a driver all fail.

Crossed corners
---------------

The locked corners tie slow devices to heat, low supplies and high R and C. The specification's ranges also allow the crossings below, which ``bench/crossings.toml`` defines and every bench takes as ``--corner NAME`` outside the sign-off. The locked corners stay as they are.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDD / VDDQ (V)
     - Temperature (°C)
     - On-die R and C
   * - ss_cold
     - slow
     - 0.665 / 0.665
     - 0
     - 15 % high
   * - ff_hot_low
     - fast
     - 0.665 / 0.665
     - 100
     - 15 % low
   * - ss_rc_low
     - slow
     - 0.665 / 0.665
     - 100
     - 15 % low
   * - ff_rc_high
     - fast
     - 0.735 / 0.735
     - 0
     - 15 % high
   * - vdd_low
     - typical
     - 0.665 / 0.735
     - 25
     - nominal
   * - vdd_high
     - typical
     - 0.735 / 0.665
     - 25
     - nominal

Each block's shortest bench was run once at each crossing, on schematic transistors, outside the sign-off on 2026-12-20 and 2026-12-21. The launch bench (``python3 bench/gates.py launch``) and the write bench (``python3 bench/lane.py write``) ran at commit a0a271a, whose write bench then calibrated on the model's comparator at its 3 LSB target in both signs. The zq bench (``python3 bench/calibration.py``) ran on the ZQ block as it stands.

.. list-table::
   :header-rows: 1

   * - Crossing
     - launch: edge and bit moves, errors
     - write: errors / bits, eye (mV, UI), codes pu / pd
     - zq: pull_up / pull_down / odt (ohm), worst offset (LSB), error (LSB), misses
   * - ss_cold
     - 0, 0, 0
     - 0 / 135, 243.0, 0.893, 21 / 22
     - 34.71 / 34.40 / 48.59, 1.12, 0.78, 0
   * - ff_hot_low
     - 0, 0, 0
     - 0 / 135, 240.8, 0.890, 8 / 8
     - 34.60 / 35.12 / 48.44, 0.43, 0.67, 0
   * - ss_rc_low
     - 0, 0, 0
     - 0 / 135, 245.4, 0.896, 18 / 17
     - 34.34 / 34.16 / 48.08, 1.19, 0.17, 0
   * - ff_rc_high
     - 0, 0, 0
     - 0 / 135, 259.2, 0.878, 9 / 12
     - 34.38 / 34.06 / 48.13, 0.61, 0.38, 0
   * - vdd_low
     - 0, 0, 0
     - 0 / 135, 269.7, 0.895, 11 / 12
     - 34.27 / 34.46 / 47.97, 0.51, 0.22, 0
   * - vdd_high
     - 0, 0, 0
     - 0 / 135, 241.2, 0.886, 13 / 13
     - 34.11 / 33.86 / 47.75, 0.61, 0.60, 0

The delay bench (``python3 bench/strobe.py``) and the model bench (``python3 bench/model.py``, the model on block parameters measured on transistors at the crossing) ran at commit 25fdf73, except the model bench at ss_cold, which ran at commit 31de093 after its slicer offset search had failed there. The offset bench (``python3 bench/offset.py``) ran at commit 31de093 at every crossing, with a warm-up cycle at the start of each deck (see Slicer mismatch).

.. list-table::
   :header-rows: 1

   * - Crossing
     - delay: step rise / fall (ps), range (UI), duty error (ps), table error (ps), bad bursts
     - model: timing margin (ps), eye height at 1e-12 (mV), training (µs), short ZQ (ns)
     - offset: worst, sigma (mV)
   * - ss_cold
     - 5.04 / 4.83, 4.65, 2.20, 0.35, 0
     - 52.0, 208.4, 7.47, 70
     - 17.26, 6.34
   * - ff_hot_low
     - 3.12 / 3.10, 2.64, 0.58, 0.35, 0
     - 54.8, 206.4, 8.35, 46
     - 21.42, 6.97
   * - ss_rc_low
     - 4.51 / 4.36, 4.00, 2.17, 0.47, 0
     - 50.7, 205.8, 7.74, 58
     - 19.85, 6.82
   * - ff_rc_high
     - 3.04 / 2.98, 2.71, 0.65, 0.31, 0
     - 56.6, 230.6, 8.18, 54
     - 19.65, 6.60
   * - vdd_low
     - 3.80 / 3.76, 3.45, 0.44, 0.30, 0
     - 55.5, 229.3, 7.96, 54
     - 21.51, 7.28
   * - vdd_high
     - 3.44 / 3.34, 3.07, 0.69, 0.24, 0
     - 52.6, 207.2, 8.13, 54
     - 17.79, 6.28

Every run met its rows at every crossing (dqs_step at most 8 ps, dqs_range at least 1.25 UI, delay_table at most 2 ps, gate_burst 0, timing_margin at least 0 ps, training_time at most 20 µs, slicer_offset at most 25 mV, and short_zq at most 200 ns). What failed on the way was the offset bench's search. At ss_cold one slicer's decisions overlapped by 1.1 mV (a high decision at 2.15 mV below two low ones at 2.66 and 3.24 mV), and the model bench, whose characterisation runs the same search on seeds 1 to 16, stopped there too. Each time the odd decision came from the first cycle of a deck, which starts from the operating point with no kicks behind it and decided about 1.5 mV away from the same slicer's later cycles. At ss_rc_low the search ended with brackets up to 0.72 mV wide after five rounds, because a slicer's decisions there disagree over a band of up to 0.73 mV whatever the levels. Each deck now opens with a warm-up cycle whose decision is not read, and a bracket whose decisions overlap by no more than the 1 mV allowance ends the search at the middle of the band. The charge return comparison covers ss_rc_low and ff_rc_high (see Charge return).

Bench times
-----------

The clean-clone CI run of commit c61cb91 on 2026-12-24 took 74.4 minutes with nothing else on the machine and ended with SIGNOFF OPEN, with the same four open rows as the run of 1d50c1c below, each listed in ``signoff/pending``: 965 short tests, the spec check in 3383 s (60 of 64) and the fault check in 1016 s (4 of 4), 33,242 CPU seconds of user and system time in all. The lock now lists the dfe bench's row after the flow's, so the sign-off started the flow, the dfe bench and the three lanes together, and every bench stayed under half of its minutes. Five bench runs at once, each lane and the dfe bench with up to three decks and the flow on 8 threads, put a load of 16 to 18 on the 8 cores while they ran, so the sign-off ran more threads than cores (``ci_time`` in ``signoff/pending``). The lane's four decks took 1,923, 1,787 and 2,074 ngspice CPU seconds at tt, ss and ff and the dfe bench's two 1,475, fewer than in the run of 1d50c1c for the same decks, so the machine ran faster. The table gives that run's bench wall times, from the first to the last file of each run folder, and the ngspice CPU seconds that each bench's decks reported.

The clean-clone CI run of commit 1d50c1c on 2026-12-24, the first with the DFE in the logic and the dfe bench, took 121.1 minutes with nothing else on the machine and ended with SIGNOFF OPEN, whose open rows (``flight_failures``, ``dfe_margin``, ``dfe_gain`` and ``dfe_eye_height``) are listed in ``signoff/pending``: 957 short tests, the spec check in 5525 s (59 of 63) and the fault check in 1673 s (4 of 4). That is past the 90 minutes of the plan and the 120 that CI has to land, and the lane (37.3, 36.3 and 39.5 of its 70 minutes) and the flow (39.3 of 70) went over half of their minutes, so ``ci_time`` is open. The dfe bench, whose rows are the project's own, started only after every bench of the specification's rows, 69 minutes into the run, and its decks took 1,884 CPU seconds against 1,648 in a run beside one flow the same morning. The table gives that run's bench wall times, from the first to the last file of each run folder, and the ngspice CPU seconds that each bench's decks reported.

The clean-clone CI run of commit 5ecfda5 on 2026-12-23, the first with the four-slicer slice and the two-spine ladder, took 75.1 minutes with nothing else on the machine and ended with SIGNOFF OPEN, whose open rows (``flight_failures``, ``dfe_margin`` and ``dfe_gain``) are listed in ``signoff/pending``: 890 short tests, the spec check in 3342 s (55 of 58) and the fault check in 1070 s (4 of 4). The flow started with the lanes and took 29.2 minutes on 8 cores. The lane's four decks took 2,041, 1,933 and 2,131 ngspice CPU seconds at tt, ss and ff (9.11, 8.63 and 9.52 a simulated bit over 224 bits), and the lane bench 31.9, 30.3 and 33.7 of its 70 minutes, so every bench stayed under half of its minutes. The run missed its 75 minutes by 0.1, and ``ci_time`` and ``lane_cpu`` stay open in ``signoff/pending``. The table gives that run's bench wall times, from the first to the last file of each run folder, and the ngspice CPU seconds that each bench's decks reported.

The clean-clone CI run of commit 344780e on 2026-12-23, the first with the lane's economy decks, took 82.6 minutes in all and ended with SIGNOFF OPEN, whose one open row is again ``flight_failures``: 842 short tests, the spec check in 3756 s (55 of 56) and the fault check in 1150 s (4 of 4). The machine was not quiet for the whole run: a short-test run of the model took four cores for about 8 minutes while the lanes ran. The flow started with the lanes and took 33.4 minutes on 8 cores beside them. The lane's four decks took 2,129, 1,980 and 2,154 ngspice CPU seconds at tt, ss and ff (9.51, 8.84 and 9.61 a simulated bit over 224 bits), against 2,984 to 3,008 for the full decks in the run of ``make lane-compare`` of 4b4d932, and the lane bench took 33.4, 32.5 and 35.0 of its 70 minutes, so at ff it reached half of its minutes. The whole run missed its 75 minutes, and both stay open in ``signoff/pending`` (``ci_time``, ``lane_cpu``). 

The clean-clone CI run of commit c26053d on 2026-12-23, with nothing else on the machine, took 66.6 minutes in all and ended with SIGNOFF OPEN, whose one open row is ``flight_failures`` (2 of 52 points, listed in ``signoff/pending``): 815 short tests, the spec check in 2968 s (55 of 56) and the fault check in 985 s (4 of 4). The lock now lists the flow's rows first, so the flow started with the lanes and ran 27.8 of its 70 minutes beside them. Its bench wall times, from the first to the last file of each run folder, were at tt, ss and ff: lane 31.7, 31.9 and 31.6 of 70 minutes, wires 11.5, 11.2 and 11.2 of 40, write 5.6, 7.1 and 8.9 of 30, model 6.2, 6.4 and 5.5 of 30, delay 6.1, 6.1 and 6.2 of 30, offset 3.1, 3.2 and 3.8 of 40, zq 2.4, 2.5 and 2.0 of 30, ibis 1.2, 1.8 and 1.3 of 40 and launch 1.3, 1.0 and 0.9 of 10, and the logic bench 5.5 of 25, so every bench stayed under half of its minutes. In that run the wires bench's training at ss with ``wire=2`` ended with the deskew fail flag at DQS code 1 (deskew margin -29.5 ps, model), while ``wire=1`` trained clean at code 23 (65.5 ps). The longer strobe path at ``wire=2`` lands the ss byte where the two failing flight points do, and it is listed as open.

The clean-clone CI run of commit 0db23a3 on 2026-12-22, with nothing else on the machine, took 85.1 minutes in all and ended with SIGNOFF PASS: 766 short tests, the spec check in 3829 s (55 of 55) and the fault check in 1224 s (4 of 4), inside the 90 minutes that the plan sets for the byte with both modes and the 120 that CI has to land. Every bench stayed under half of its ``minutes``. The lane came closest, at 33.0 to 33.4 of 70, because its two moved decks (Per-bit deskew) add about 920 CPU seconds a corner: its decks cost 3,420 to 3,490 CPU seconds a corner, against 2,540 to 2,630 in the run of 40ac2fa, which took 76.5 minutes in all (spec check 3424 s, fault check 1121 s) with the lane at 27.1 to 29.0 minutes. The simulating benches that did not change (write, zq, offset, delay, wires, model, launch and ibis) reported 10,862 CPU seconds over their three corners, against 10,691 in that run, so most of the 6.8 more minutes of the spec check are the lane's 2,650 more CPU seconds. The flow took 19.2 minutes on 8 cores. The clean-clone CI run of commit 87f2283 on 2026-12-23, the same design with the moved decks' tables read through the model's checked reader, gave the same figure in every row and took 89.2 minutes with nothing else on the machine (766 short tests, spec check 3892 s, fault check 1395 s), with the lane at 30.2, 30.1 and 30.9 minutes at tt, ss and ff and the flow at 23.7; the same benches took about 5 % longer in all than in the run of 0db23a3. The clean-clone CI run of commit 1fa60a6 on 2026-12-23, the same decks again, also ended with SIGNOFF PASS, with the same lane, model and deskew cell figures, but took 107.7 minutes (spec check 4856 s, fault check 1535 s), with the lane at 43.6, 42.6 and 45.2 minutes at tt, ss and ff, over half of its 70, and the flow at 22.9. Its decks reported about 29 % more ngspice CPU seconds than in the run of 0db23a3 for the same decks (the lane 4,460 to 4,618 a corner, the other simulating benches 13,890 against 10,862), so the machine ran slower in that run; the 90 minutes and the lane's half are open in ``signoff/pending`` (``ci_time``). The run of 4e0ff39, before deskew, took 55.1 minutes (spec check 2566 s, fault check 696 s).

Every bench runs each deck that it reads in its own run folder, and takes no result from another bench, an earlier build or a fault's source copy. Inside one bench run a result can serve twice: the strobe path's measurements serve the delay bench's figures and its characterisation, and the wires bench measures the leg tables once, at ``wire=1``, for both of its characterisations, because they are DC resistances that no wire load moves.

In the clean-clone CI run of commit 99e4e70 on 2026-12-22 the decks reported 20,700 ngspice CPU seconds in all. The sign-off ran five bench runs at once on the 8-core machine (``SIGNOFF_JOBS``), in the order of the specification's rows, so the three lanes started together and the flow bench, whose rows come last, 43 minutes after the start. The logic bench runs once, with no corner, as three Icarus simulations side by side, and the flow bench once, on 8 cores. That run's spec check took 3970 s and its fault check 1282 s, the longest run of which was the layout slip's flow (21.3 minutes); the whole CI run took 89 minutes. In the run of 13a7d87 (the same benches, the third attempt at the sign-off's time) the spec check took 3017 s and the fault check 644 s, the whole CI run 62 minutes, and the decks 24,200 CPU seconds, of which the slicer offset searches took 3,900 (about 7,550 in the run of d9b347a, before their decks carried the demultiplexers as loads), the lane decks 5,210 and the write decks 1,170. In the run of d9b347a the spec check took 3349 s and the fault check 779 s (70 minutes in all).

The clean-clone CI run of commit 793ba6d, with four bench runs at once and otherwise the same benches, took 4411 s for the spec check and 1008 s for the fault check (93 minutes in all), and its decks reported 29,300 CPU seconds for the same decks, so the machine ran slower in that run and the fifth bench run accounts for only part of the difference. Its figures equal those of d9b347a.

.. list-table:: Bench times in the clean-clone CI run of c61cb91
   :header-rows: 1

   * - Bench
     - tt (min / CPU s)
     - ss (min / CPU s)
     - ff (min / CPU s)
     - minutes
   * - lane
     - 30.4 / 2,454
     - 28.5 / 2,302
     - 31.5 / 2,618
     - 70
   * - dfe
     - —
     - 31.7 / 1,971
     - —
     - 70
   * - write
     - 5.8 / 320
     - 5.0 / 323
     - 5.6 / 325
     - 30
   * - zq
     - 1.8 / 136
     - 1.7 / 164
     - 1.3 / 109
     - 30
   * - offset
     - 3.5 / 413
     - 3.9 / 430
     - 5.1 / 549
     - 40
   * - delay
     - 6.8 / 536
     - 6.3 / 533
     - 6.8 / 530
     - 30
   * - wires
     - 11.0 / 981
     - 10.6 / 1,014
     - 10.8 / 995
     - 40
   * - model
     - 7.4 / 557
     - 7.4 / 578
     - 6.5 / 593
     - 30
   * - launch
     - 1.0 / 64
     - 0.9 / 65
     - 0.9 / 67
     - 10
   * - ibis
     - 1.2 / 108
     - 1.5 / 176
     - 1.2 / 107
     - 40
   * - logic
     - 5.8 / —
     - —
     - —
     - 25
   * - flow
     - 32.9 / —
     - —
     - —
     - 70

Planted faults
--------------

Four slips that a designer could make are kept as patches in ``tests/faults/``, each opening with lines that say it is a deliberate test bug, and each has a ``[[fault]]`` entry in ``signoff/nisdq.toml``. The sign-off applies each to a copy of the project and its build and runs the row it names, every deck of it again. The figures with a slip are from the fault check of the clean-clone CI run of commit 99e4e70 on 2026-12-22, which caught all four; the runs of 793ba6d and d9b347a on 2026-12-21 had caught the first three with the same figures (schematic transistors, the margin from the model on them, the logic on the model, the routed layout; +22.29 ps of margin at ff with the slip). The clean figures in brackets are from the spec check of the same run.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row it fails
     - Figure with the slip (clean)
   * - ``narrow_quarter_buffer``
     - the rise tree's buffer at one quarter point gets 3 fins for 12 (``spice/strobe_tree.sp``)
     - timing_margin (the model's)
     - -29.42 ps at ss (50.0 ps), with a duty error of 42.2 ps in a ``signoff sim`` run of the patched copy; +1.55 ps at tt (55.5 ps)
   * - ``crossed_code_bus``
     - the pull-up replica that the pull-down search meets takes zq_pu3 and zq_pu4 crossed (``spice/zq_calibration.sp``)
     - zq_misses
     - 5 block decisions missed at tt (0)
   * - ``nibble_count_kept``
     - the deserialiser does not restart its nibble count at a new burst (``rtl/deserialiser.sv``)
     - logic_bench
     - 8 of 14 cases fail (0)
   * - ``route_iterations_left_at_one``
     - the bound on detailed routing's iterations is left at 1 (``flow/config.mk``)
     - route_violations
     - 246 violations after iterations 0 and 1 (0 after 7); routed layout, 21.3 minutes on 8 cores

Three slips tried first are not kept, because the sign-off counts a bench that stops as no catch: the pull-up leg's two largest trim devices swapped (bit 3 with 64 fins, bit 4 with 32) stop the zq bench at its leg table, which does not fall monotonically with the code, the ZQ reference's bottom resistor without its rscale factor stops it at ss, where the comparator's offset search finds no threshold within ±12 mV, and the quarter buffer with 2 fins (-22.89 ps of margin at tt) stops the model bench at ss, where a slow quarter's leaf edge falls more than half a UI from the far leaf's edge, beyond which the strobe characterisation does not pair the two. The crossed code bus changes nothing at ss, where pu3 and pu4 are both set (0 misses there), and is caught at tt. The logic bench now exits with 0 when every case gave a result, failed or not, so that failed cases reach the sign-off as a figure; it exits with 1 only when a case left no result.

Release
-------

The release run (``signoff run signoff/nisdq.toml --release -j 5``) was run once on a clean clone of commit b38d6de on 2026-12-22, the design of the specification before per-bit deskew. It ended with SIGNOFF PASS: every row of the specification met at tt, ss and ff (spec 45 of 45 items in 3,143 s), all four planted faults caught (faults 4 of 4 in 1,430 s), and nothing left out or open. It took 76 minutes while other simulations shared the machine, so its bench times are not quoted here. The only open item then was ``flow_time`` in ``signoff/pending``, a project row on the flow's run time that the release does not judge.

Limitations
-----------

- No layout exists. Wire loads are estimates (0.15 fF a local net, RC by length on the byte-wide nets), and the wires bench doubles them in the strobe path, the delay line and the slicers as a stand-in. At ss the delay step at ``wire=2`` is 7.70 ps against the 8 ps limit, and the strobe tree fails at ``wire=3``.
- The ZQ block draws about 265 µA (reference and preamplifier bias) whenever it is powered, and has no power-down input.
- The lane, model and wires benches characterise the byte's sixteen slicer offsets at their corner (seeds 1 to 16), which adds about two minutes to each characterisation at ss (105 s for one search alone at ss on 2026-12-21).
- One run of the logic's flow takes about an hour on 2 cores, against the 20 minutes that a run may take (``flow_time``): detailed routing's two full passes alone take about 35 minutes at the logic's 18,445 cells besides the tap cells. The sign-off runs the flow on 8 cores.
- The IBIS drive models carry no separate tables for the high-impedance state; each table holds the whole driver's current, the off legs' leakage included.
- A full CI run takes longer than the specification's aim of 30 minutes: 76.5 minutes in the clean-clone CI run of 40ac2fa on 2026-12-22 with per-bit deskew (55.1 in that of 4e0ff39 before it), against the 90 minutes that the plan sets for the byte with its modes. Machines of this kind differ by about 1.6 in speed: a clean-clone run of d096e67 on another machine with nothing else on it took 55.4 minutes, where the same design took 89 minutes (99e4e70) on a slower one.
- In the clean-clone CI run of 40ac2fa every bench took under half of its ``minutes``; the lane, at 29.0 of its 70 at ff, came closest.
- The load slices' DQ inputs in the lane swing from 0 to VDDQ rather than to the POD low level, which overstates their kick on VrefDQ.
- Each run simulates the bits it counts, so a count of errors proves no error rate; the error rate at 1e-12 is the model's.
