# nisdq

nisdq is the controller-side DQ slice of an 8 Gb/s pseudo-open-drain (POD) DRAM interface on the ASAP7 predictive PDK. A slice serialises four 2 Gb/s bits from the logic into a POD driver of seven ZQ-trimmed 240 ohm legs, whose pull-up legs double as 48 ohm on-die termination during reads. On receive, two StrongARM slicers compare DQ with VrefDQ from a 6-bit ladder on the rising and falling DQS edges, and each feeds a demultiplexer clocked from the opposite edge. One strobe path (DQS pads with their ODT, receiver, gate, delay line and a balanced tree) and one VrefDQ ladder serve a byte of eight slices.

The sixteen slicers of a byte share the VrefDQ ladder with no buffer, so no buffer bias current flows. Each StrongARM returns the charge that its input pair pulls out of DQ and VrefDQ at evaluation, through 0.54 fF from a copy of its own clock that passes a transmission gate, whose delay follows the same devices as the input pair's drains. It halves the kick of one slicer on VrefDQ, and it stays because it helps in the lane: with it, the threshold of the far slicers sits closer to the ladder's static level at tt, ss, ff and with R and C skewed against the devices, by 2.6 to 7.2 mV (`make charge-return`, schematic transistors, in the datasheet). The rise and fall slicers evaluate on opposite strobe edges, so their remaining kicks largely cancel on the shared ladder, and a 400 fF decap holds the rest.

Every analog block is hand-written SPICE on the PDK's BSIM-CMG devices. It is a pre-layout design on predictive models: no analog layout exists. The training logic is synthesisable SystemVerilog, and a NumPy and scikit-rf model answers for the analog side when the logic trains and gives the statistical eye. Each figure below says whether it comes from schematic transistors, the model or the logic bench.

## Block diagram

```
 core ─ nisdq_logic (rtl/): serialiser, deserialiser, PRBS7, ZQ controller, training sequencer, registers
          │ tx_data, codes, gate_open                              ▲ rx_data, rx_clk
 tx_data[3:0] 2 Gb/s ─ mux4to2 ─ mux2to1 ─ predriver ─ pod_leg_up x7 ──┐
 4 GHz clock ─ clock_buffer ─ divider (tx_clk)         pod_leg_down x7 ─┴─ pad ─ channel ─ DRAM
                                                                          │
 VrefDQ ─ vref_ladder ─────────────────────────────┬── slicer (rise) ─ demux1to2 ─ rx_data[0], [2]
                                                   └── slicer (fall) ─ demux1to2 ─ rx_data[1], [3]
 DQS_t, DQS_c pads with 48 ohm ODT ─ dqs_receiver ─ dqs_gate ─ delay_line ─┬─ strobe_tree ─ 16 slicer clocks
                                                                          └─ divider (rise), divider (fall) ─ rx_clk, demux phases
                                          (dqs_gate's div_rst restarts both dividers at each burst)
 ZQ pin (240 ohm to VSS) ─ pod_leg_up replica at zq_pu_code ─────┐
 pod_leg_up replica at zq_pu_code ─ node ─ pod_leg_down replica ─┴─ zq_comparator (select, swap, VDDQ/2 from zq_reference) ─ zq_high
```

IBIS views of the driver and the read ODT, written from the same transistors for every ZQ code and for the calibrated codes of each corner, are in `ibis/`, and the ibis bench holds them to the transistors. The leaf cells are in `spice/`, one block a file. `spice/dq_slice.sp` and `spice/strobe_path.sp` wire them into a slice and the byte's strobe path. `doc/datasheet.rst` gives the pins, codes, registers, training sequence and every figure.

## Per-bit deskew

Every slicer clock passes its own deskew cell (`spice/deskew.sp`), a 6-bit switched-load delay of at most 4 ps a step and at least 0.5 UI of range at every corner. After the bit slip the logic sweeps the common delay line, records each of the sixteen slicers' windows, and sets each slicer's code from its window centre less the byte's sampling point, so each slicer keeps its own window in place of the middle of the byte's overlap. The bench's DRAM gives the eight bits fixed DQ-to-DQS skews of up to 0.2 UI either way (the project's own figures), and the model, the logic bench and the transistor lane all run with them. The lane also reads two shorter bursts with its bit's cells a quarter UI either way from the mid code, to hold the demultiplexer and rx_clk margins over the whole move that training may make. The datasheet's Per-bit deskew section gives the cell, the training step and the figures.

## Flight time and code shadows

The byte trains wherever the board puts DQ against DQS. Where a bit sits at slip 0 and its windows reach below the delay line's first code, the deskew step measures them with every deskew code at 0, and at the end it moves the byte's DQS code to the middle of the slicers' centres. The logic bench trains over a common DQ-to-DQS offset of -1 to +1 UI in eighths at each corner's model, on corner files written from the current blocks by `make corners`, and prints `flight_points` and `flight_failures` (project row `flight_failures`). On the work tree of 2026-12-23 every point trained clean at tt and ff, and at ss all but the two with DQ 109.4 and 125 ps early (logic bench on the model). Those two are open in `signoff/pending`.

Every code that reaches the analog byte (deskew, DQS delay, VrefDQ, gate, driver and ODT) loads through a shadow register only while the strobe side is idle: nothing pending, the gate shut and three tx_clk rises after it shut, carried to the core. The user port closes while a load waits, and a read waits 20 ns after a VrefDQ move. `make deskew-glitch` shows on transistors what a code change under a leaf pulse does to a deskew cell's output.

## The lane's decks

In the lane's decks the fourteen deskew cells of the load slices, which only clock the load slicers, are stood in by each cell's input stage, a lumped LC line at the delay that the cell has at its trained code, and a driver of the cell's output size; the bench measures the cells and sets the stand-ins at the start of each run. The load slicers stay transistors with their own data, and so do the far slice and the whole strobe path. The stimulus comes from B-sources, which set no breakpoints, and every deck prints ngspice's own accounting. `make lane-compare` runs the full decks beside them at tt, ss and ff. In its run of 2026-12-23 (work tree committed as 4b4d932) the lane's decks took 0.67 to 0.74 of the full decks' CPU, every eye, margin, insertion and energy figure held its accuracy, and single clock crossings and VrefDQ at single decisions differed by more than theirs, by differences of the 2 ps time step; both, and the lane's CPU target of 1,200 CPU seconds a corner, are open in `signoff/pending` (datasheet, Lane deck economy).

## Read DFE

Each slice carries four slicers, a high and a low one on each strobe edge, on the two spines (VrefH and VrefL) of the one ladder, for a one-tap read DFE on a 9 dB channel. With the DFE off, which is how every lane of the specification's rows runs, both spines sit at VrefDQ and the low slicers' clocks are held low; in the lane's load slices the held low slicers are stood by their measured input capacitance on DQ and VrefL. The logic resolves each bit from the one before it, one rx_clk rise behind the capture and on the core clock for a window's last two nibbles, and trains VrefH and VrefL in a threshold step after the deskew step (register DFE at address 14, THRESHOLDS at 15). The model bench trains the logic on the long channel's model with the DFE on and prints the DFE's margin and gain on the codes it found (`dfe_margin`, `dfe_gain`), and `make dfe-eyes` draws its eyes. The margin misses its 10 ps at ss, because the slicers' untrimmed offsets take most of each 81 mV conditional half; the row is listed in `signoff/pending` with its records.

The dfe bench (`make dfe`, ss only) trains the logic on the model of the long channel with the DFE on and then reads one 128-bit PRBS7 burst through the transistor lane on that channel, in two overlapping decks, with the DFE on in every slice. The load slices' low slicers are transistors on VrefL there, each clocked by a stand-in of its own deskew cell. We resolve the captured high and low decisions with the logic's rule, d[n] = d[n-1] ? high[n] : low[n], in one pass over the burst from the 1 that DQ holds before it, and measure each half of the eye at the slicers' own sampling instants against its own threshold. Its run in the clean-clone CI run of 1d50c1c on 2026-12-24 (transistors, 24.7 minutes) gave these figures.

| Figure | ss | Row |
|---|---|---|
| dfe_read_errors, over dfe_read_bits | 0 of 128 | 0 in at least 127 |
| dfe_eye_height_mv (after a 1 against VrefH, after a 0 against VrefL) | 117.2 (117.2, 120.5) | at least 120, missed |
| dfe_eye_best_phase_mv, each half at its best phase | 145.1 | |
| dfe_model_error_pct, model 146.0 mV against 145.1 mV at the best phase | 0.6 | at most 20 |
| dfe_energy_pj | 0.457 | at most 0.6 |
| dfe_plain_eye_height_mv, width | 94.2, 0.63 UI | |
| decks' ngspice CPU | 1,884 s over 160 simulated bits | |

The training at ss ended with the DQS centring's fail flag there, with the low slicers' own offsets, and the eye height misses its row because the trained slicers sample about 20 ps after the middle of the transistors' conditional eye, on its steep side. Each deck also resolves its own bits on its own (`dfe_carried_errors`, 0 in that run).

## Quick start

The project needs ngspice, Icarus Verilog 13, Python 3 with the packages of `requirements.txt` (`make deps` installs them), the ASAP7 kit under `$PDK_ROOT`, and the `signoff` command, which is installed on the machine and is the project's sign-off.

```
make test      # the short tests of measurements, model, logic helpers and block benches: about 2 minutes on 8 cores
make lane      # the read lane at tt: blocks, training on the model, then the transistor lane: about 24 minutes
```

`make lane` prints every figure of the lane to the terminal, and leaves the deck, the logs and `spec/table.md` with the figures against their limits in `build/signoff/nisdq.sim.lane/`. `CORNER=ss make lane` runs another corner. `make write`, `make model` and `make logic` run the other benches the same way, each into its own `build/signoff/nisdq.sim.NAME/`. The times are wall times on the 8-core machine with a few other runs beside them, from `signoff sim signoff/nisdq.toml lane` with the deskew cells (24.0 minutes at tt and 21.9 at ss on 2026-12-22, beside other runs, before the two moved decks; 21.2 minutes alone at tt with them) and `make test` (`pytest -n auto`) on 2026-12-21; each bench's time in the sign-off, where four bench runs share the machine, is in the datasheet.

`make check` runs the short tests, prints `signoff/pending` and runs the whole sign-off (every bench at tt, ss and ff); it took 85.1 minutes in the clean-clone CI run of commit 0db23a3 on 2026-12-22 (spec check 63.8, fault check 20.4), which ended with SIGNOFF PASS. Its report is `build/signoff/nisdq/report.json`, with each bench's logs beside it. Only a last line of SIGNOFF PASS is signed off. The release run (`signoff run signoff/nisdq.toml --release`) of commit b38d6de on 2026-12-22, the design of the specification before per-bit deskew, ended with SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `make plots` redraws the channel loss, the bathtub at ss and the training map in `doc/` (about 6 minutes), and each lane run writes its `read_eye.png` into its run folder, and `make gate-sweep` runs the gate over 500 ps of channel delay at ss (about 25 minutes). `make ibis` rewrites the IBIS tables from transistor runs at tt, ss and ff (about 40 minutes), `make flow` runs the logic through the stock flow on 8 cores and draws `doc/logic_layout.png` (about 25 minutes), and `make launch-window` sweeps the launch of tx_data and gate_open to failure at both ends at ss, tt and ff (about 20 minutes). CI runs `.ci/run`, which installs what the project uses and calls `make check`. The clean-clone CI run of commit c26053d on 2026-12-23, with training over flight and the code shadows, took 66.6 minutes (spec check 49.5, fault check 16.4) and ended with SIGNOFF OPEN, whose one open row, flight_failures, is listed in `signoff/pending`. The run of commit 344780e on 2026-12-23, with the lane's economy decks, took 82.6 minutes (spec check 62.6, fault check 19.2) with the same one open row, and a short-test run beside it for about 8 minutes; its bench times are in the datasheet. The run of commit 5ecfda5, with the four-slicer slice, took 75.1 minutes with nothing else on the machine and ended with SIGNOFF OPEN, whose open rows (flight_failures, dfe_margin and dfe_gain) are listed in `signoff/pending`. The run of commit 1d50c1c on 2026-12-24, with the DFE in the logic and the dfe bench, ended with SIGNOFF OPEN (open rows flight_failures, dfe_margin, dfe_gain and dfe_eye_height, each listed) but took 121.1 minutes (spec check 92.1, fault check 27.9), past the 120 that CI has to land, with the lane and the flow over half of their minutes; `ci_time` in `signoff/pending` says what is left. The run of commit c61cb91 on 2026-12-24, with the dfe bench started with the lanes and the ZQ block's node replica on zq_pu_code, took 74.4 minutes with nothing else on the machine (spec check 56.4, fault check 16.9) with every bench under half of its minutes, and ended with SIGNOFF OPEN with the same four open rows.

## Results

Every figure below comes from the clean-clone CI run of commit 0db23a3 on 2026-12-22 (`make check`: the sign-off with every bench at tt, ss and ff, and the flow bench once). The run of 40ac2fa, the first with per-bit deskew, gave the same figure in every row that it had; the four rows with the lane bit's sampling moved came later. The lane, write and model benches run with the bench's per-bit skews and the trained deskew codes. "Extracted routed layout" means the flow's own timing of the routed logic with the parasitics it extracted. "Transistors" means schematic transistors of the whole lane or block at that corner; "model" means the statistical model on block parameters that the same bench measured on transistors at that corner; "logic" means the cocotb bench of the SystemVerilog on the model. The lane and write benches run on the codes that the logic trained on the model of their corner, with the ZQ comparator's worst measured seed of each sign. Each run simulates the bits it counts, so a count of errors proves no error rate.

| Row | tt | ss | ff | Limit | From |
|---|---|---|---|---|---|
| prbs_read: PRBS7 read, errors / bits | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, at least 127 bits | transistors |
| prbs_write: PRBS7 written, errors / bits | 0 / 135 | 0 / 134 | 0 / 135 | 0 errors, at least 127 bits | transistors |
| eye_height: read eye height at the slicer input (mV) | 256.1 | 242.7 | 271.5 | at least 120 | transistors |
| eye_width: read eye width at the slicer input (UI) | 0.874 | 0.883 | 0.871 | at least 0.55 | transistors |
| read_energy: read energy per bit (pJ) | 0.500 | 0.450 | 0.550 | at most 1.0, at tt | transistors |
| dqs_step: largest DQS delay step, both edges (ps) | 3.57 | 5.92 | 2.73 | at most 8 | transistors |
| dqs_range: DQS delay range, both edges (UI) | 3.24 | 5.00 | 2.19 | at least 1.25 | transistors |
| training_time: training on the model (us), clean-clone CI run of c26053d | 11.32 | 10.14 | 12.57 | at most 20 | logic on the model |
| flight_failures: trainings over -1 to +1 UI of flight that end with a flag or under 56 ps, clean-clone CI run of c26053d | 2 of 52 (both at ss), tt, ss and ff models in one run | | | 0 | logic on the model |
| timing_margin: timing margin at 1e-12, seeded skews of at most 8 ps (ps) | 56.4 | 49.1 | 58.5 | at least 0 | model |
| model_agreement: model eye height against the transistors' (%) | 0.31 | 0.86 | 0.24 | at most 20 | model and transistors |
| short_zq (stretch): short ZQ after a 50 °C step (ns) | 54 | 54 | 42 | at most 200 | model |
| last_nibble: errors in the postamble-captured nibble | 0 | 0 | 0 | 0 | transistors |
| nibble_setup / nibble_hold: rx_data around rx_clk (ps) | 65.5 / 154.0 | 56.9 / 167.5 | 72.0 / 146.9 | at least 15 | transistors |
| demux_setup / demux_hold: demultiplexer latch margin (ps) | 73.6 / 151.4 | 64.3 / 146.9 | 79.4 / 154.1 | at least 20 | transistors |
| nibble_setup_moved / nibble_hold_moved: the same with bit 7's deskew cells 0.25 UI either way from the mid code (ps) | 61.5 / 155.0 | 51.1 / 167.0 | 66.9 / 147.0 | at least 15 | transistors |
| demux_setup_moved / demux_hold_moved: the same with bit 7's deskew cells 0.25 UI either way from the mid code (ps) | 67.6 / 93.2 | 54.2 / 94.7 | 73.8 / 96.6 | at least 20 | transistors |
| delay_table: taps and fine steps against the full sweep (ps) | 0.26 | 0.42 | 0.23 | at most 2 | transistors |
| gate_burst: bad bursts through the trained gate | 0 | 0 | 0 | 0 | transistors |
| gate_launch: strobe edges moved, gate_open at 270 and 720 ps | 0 | 0 | 0 | 0 | transistors |
| tx_launch / tx_launch_bits: UI moved and bit errors, tx_data at 270 and 720 ps | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | transistors |
| pull_up: driver pull-up after ZQ at VDDQ/2 (ohm) | 34.10 | 34.34 | 34.43 | 30.6 to 37.4 | transistors |
| pull_down: driver pull-down after ZQ at VDDQ/2 (ohm) | 34.09 | 34.35 | 34.45 | 30.6 to 37.4 | transistors |
| odt: read termination after ZQ at VDDQ/2 (ohm) | 47.74 | 48.08 | 48.20 | 43.2 to 52.8 | transistors |
| zq_offset / zq_error: ZQ comparator's worst offset and the codes' error (LSB) | 0.55 / 0.26 | 1.50 / 0.15 | 0.31 / 0.12 | at most 3 / 1.5 | transistors |
| zq_misses / zq_compare: block decisions missed, compare time (ns) | 0 / 2.05 | 0 / 2.07 | 0 / 2.04 | 0 / at most 4 | transistors |
| zq_first_pull_down: driver pull-down at the slice's codes after the first ZQ calibration from reset on the transistor block (ohm), clean-clone CI run of c61cb91 | 34.09 | 34.35 | 34.45 | 30.6 to 37.4 | transistors |
| slicer_offset: worst slicer offset over 100 seeds (mV) | 19.30 | 19.18 | 19.81 | at most 25 | transistors |
| dqs_step_wires: largest DQS delay step at wire=2, both edges (ps) | 3.74 | 7.70 | 2.68 | at most 8 | transistors |
| dqs_range_wires: DQS delay range at wire=2, both edges (UI) | 3.52 | 5.47 | 2.36 | at least 1.25 | transistors |
| ibis_tables / ibis_models: IBIS tables against re-simulated transistors (%), models compared | 0.00475 / 20 | 0.004729 / 22 | 0.004432 / 20 | at most 0.5 / at least 20 | transistors |
| ibis_agreement (stretch): IBIS-driven write eye height against the transistors' (%) | 0.12 | 0.05 | 1.74 | at most 10 | model on the IBIS tables, and transistors |
| margin_move_wires (stretch): timing margin, wire=2 less wire=1 (ps) | -1.02 | -5.79 | +0.11 | none | model |
| height_move_wires (stretch): eye height, wire=2 less wire=1 (mV) | +1.03 | +0.47 | +1.24 | none | model |
| logic_bench: failed cases | 0 (tt, ss and ff models in one run) | | | 0 | logic |
| logic_cases: cases run | 20 (tt, ss and ff models in one run) | | | at least 4 | logic |
| logic_reset: unknown outputs after reset | 0 (tt, ss and ff models in one run) | | | 0 | logic |
| setup_slack: the logic's worst setup slack over its slow and fast corners (ps) | +20.2 (slow corner) | | | at least 0 | extracted routed layout |
| hold_slack: the logic's worst hold slack over its slow and fast corners (ps) | +14.1 (fast corner) | | | at least 0 | extracted routed layout |
| route_violations: detailed routing violations | 0 | | | 0 | routed layout |
| deskew_step / deskew_step_wires: largest deskew step, both edges, wire=1 and 2 (ps) | 2.17 / 2.16 | 3.35 / 3.41 | 1.61 / 1.56 | at most 4 | transistors |
| deskew_range / deskew_range_wires: deskew range, the smaller edge, wire=1 and 2 (UI) | 0.798 / 0.806 | 1.210 / 1.223 | 0.554 / 0.559 | at least 0.5 | transistors |
| deskew_rise_fall: rise and fall deskew cells at one code (ps) | 0.05 | 0.39 | 0.03 | at most 2 | transistors |
| deskew_margin: timing margin at 1e-12, bench skews of 0.2 UI and trained deskew codes (ps) | 68.4 | 65.5 | 70.3 | at least 56 | model |

The codes that the logic found, the sampling margins of each slicer group, the energy split, the strobe path's figures and the times of every bench are in `doc/datasheet.rst`. The read eye below is the lane at tt (transistors, joined from its two decks) and the bathtub the model bench at ss, both from the clean-clone CI run of commit 40ac2fa on 2026-12-22, with the bench's per-bit skews and the trained deskew codes.

![read eye at tt](doc/read_eye.png)

![bathtub at ss](doc/bathtub_ss.png)

The write bench also rebuilds its write eye from the calibrated IBIS tables (`model/write_eye.py`) and prints its height against the transistors' for the stretch row ibis_agreement: 0.12, 0.05 and 1.74 % at tt, ss and ff in the clean-clone CI run of commit 4e0ff39 on 2026-12-22 (model on the tables, and transistors).

Open rows and parts are listed in `signoff/pending`: one flow run takes about an hour on 2 cores against its 20 minutes, and the sign-off runs more threads than the machine has cores (a load of 16 to 18 on 8 cores while the lanes, the dfe bench and the flow ran in the clean-clone CI run of c61cb91, which took 74.4 minutes). The clean-clone CI run of commit 0db23a3 on 2026-12-22 took 85.1 minutes with nothing else on the machine and ended with SIGNOFF PASS; that of commit 1fa60a6 on 2026-12-23, with the same decks, also ended with SIGNOFF PASS but took 107.7 minutes, with the lane over half of its 70 minutes, because the machine ran its decks about 29 % slower in CPU seconds. The flow bench (the logic through the kit's stock OpenROAD flow, on 8 cores in the sign-off) and all four planted faults are in the sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | leaf blocks and the two levels above them |
| `bench/` | the lane, write, delay, launch, zq, offset, wires, ibis and model benches, the block benches, the crossings of the corners and the measurements they share |
| `model/` | the channel's RLGC values and scikit-rf twin, the statistical eye, the write through the IBIS tables, the bit-level analog side and ZQ model for the logic bench, the training map, and the block parameters of each corner (`model/corners/`, written by `make corners`) |
| `rtl/` | the training logic, one SystemVerilog module a file |
| `tb/` | the logic's cocotb bench, its Icarus reset test and the training runner |
| `ibis/` | the IBIS generator and the tables it writes per ZQ code at tt, ss and ff, and by offset from calibration (`make ibis`) |
| `flow/` | the logic's stock OpenROAD flow on ASAP7: configuration, constraints, the flow bench and the layout drawing (`make flow`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the review table, the failure notes and plots |
| `tests/` | short tests of the measurements, the model and the block benches, and the planted faults that the sign-off applies to a copy (`tests/faults/`) |
