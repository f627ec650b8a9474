# nisdq

nisdq is the controller-side DQ slice of an 8 Gb/s pseudo-open-drain (POD) DRAM interface on the ASAP7 predictive PDK. A slice serialises four 2 Gb/s bits from the logic into a POD driver of seven ZQ-trimmed 240 ohm legs, whose pull-up legs double as 48 ohm on-die termination during reads. On receive, two StrongARM slicers compare DQ with VrefDQ from a 6-bit ladder on the rising and falling DQS edges, and each feeds a demultiplexer clocked from the opposite edge. One strobe path (DQS pads with their ODT, receiver, gate, delay line and a balanced tree) and one VrefDQ ladder serve a byte of eight slices.

The sixteen slicers of a byte share the VrefDQ ladder with no buffer, so no buffer bias current flows. Each StrongARM returns the charge that its input pair pulls out of DQ and VrefDQ at evaluation, through 0.34 fF from a delayed copy of its own clock, which halves the kick of one slicer on VrefDQ. The rise and fall slicers evaluate on opposite strobe edges, so their remaining kicks largely cancel on the shared ladder, and a 400 fF decap holds the rest.

Every block is hand-written SPICE on the PDK's BSIM-CMG devices. It is a pre-layout design on predictive models: no layout exists yet, and every figure below comes from schematic transistor simulation.

## Block diagram

```
 tx_data[3:0] 2 Gb/s ─ mux4to2 ─ mux2to1 ─ predriver ─ pod_leg_up x7 ──┐
 4 GHz clock ─ clock_buffer ─ divider (tx_clk)         pod_leg_down x7 ─┴─ pad ─ channel ─ DRAM
                                                                          │
 VrefDQ ─ vref_ladder ─────────────────────────────┬── slicer (rise) ─ demux1to2 ─ rx_data[0], [2]
                                                   └── slicer (fall) ─ demux1to2 ─ rx_data[1], [3]
 DQS_t, DQS_c pads with 48 ohm ODT ─ dqs_receiver ─ dqs_gate ─ delay_line ─┬─ strobe_tree ─ 16 slicer clocks
                                                                          └─ divider (rise), divider (fall) ─ rx_clk, demux phases
                                          (dqs_gate's div_rst restarts both dividers at each burst)
```

The leaf cells are in `spice/`, one block a file. `spice/dq_slice.sp` and `spice/strobe_path.sp` wire them into a slice and the byte's strobe path.

## Results

Every figure below comes from schematic transistor simulation of the whole lane at the named corner, with no layout. The tt column is the lane and write benches run by `signoff sim signoff/nisdq.toml lane --corner tt` (and `write`) on 2026-12-19. The ss and ff columns are the same benches run by `python3 bench/lane.py lane --corner ss` (and `ff`, and `write`) on the same day, which use the same headers and decks. The sign-off run in CI repeats all three corners. Each run simulates the bits it counts, so a count of errors proves no error rate.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 read, errors / bits compared | 0 / 136 | 0 / 136 | 0 / 136 | 0, at least 127 bits |
| PRBS7 write, errors / bits compared | 0 / 135 | 0 / 134 | 0 / 135 | 0, at least 127 bits |
| read eye height at the slicer input (mV) | 257.9 | 243.7 | 272.0 | at least 120 |
| read eye width at the slicer input (UI) | 0.892 | 0.898 | 0.890 | at least 0.55 |
| read energy per bit (pJ) | 0.502 | 0.451 | 0.552 | at most 1.0 at tt |
| write eye height / width at the DRAM pad (mV, UI) | 256.0 / 0.889 | 243.1 / 0.872 | 259.3 / 0.908 | |
| strobe insertion delay, DQS pads to the far slicer clock (ps) | 321.5 | 576.0 | 320.3 | |
| strobe arrival spread over the 16 slicer clocks (ps) | 0.20 | 0.54 | 0.29 | |
| VrefDQ ripple at the far slice, peak to peak / at the decisions (mV) | 10.6 / 2.0 | 7.1 / 1.4 | 15.0 / 1.6 | |
| worst demultiplexer margin, setup / hold (ps) | 82.0 / 134.8 | 57.7 / 137.6 | 95.7 / 131.7 | at least 20 (project row) |
| rx_data window around rx_clk, setup / hold (ps) | 83.1 / 150.4 | 66.8 / 161.0 | 94.3 / 144.2 | at least 15 (project row) |
| codes: ZQ up / down, VrefDQ, DQS delay, gate phase | 12 / 12, 33, 34, 0 | 26 / 25, 33, 53, 0 | 5 / 5, 33, 77, 0 | |

The energy per read bit counts the slice whole and divides the shared parts over the eight bits of the byte. At tt it is 0.385 pJ of DQ termination, 0.094 pJ of DQS termination, 0.019 pJ of strobe path and read dividers, 0.003 pJ of slicers and demultiplexers, 0.0015 pJ of VrefDQ ladder and 0.0005 pJ of transmit clock buffer.

The codes come from each bench's own characterisation at its corner (leg resistance against code, the read levels, the strobe delay table and the gate timing), because the training logic is not built yet. The peak-to-peak VrefDQ ripple is made of short spikes right after the slicer clock edges, and the ripple at the decision instants (15 ps after each clock edge) is what the slicers see.

The delay bench (`bench/strobe.py`) gives a largest DQS delay step of 3.54, 6.87 and 2.70 ps and a range of 3.23, 4.99 and 2.18 UI at tt, ss and ff (limits 8 ps and 1.25 UI), from the first sign-off run of 2026-12-19.

![read eye at tt](doc/read_eye.png)

Open rows and parts are listed in `signoff/pending`. The ZQ block, the slicer mismatch bench, the doubled-wire bench, the statistical model, the logic, its flow, the IBIS tables and the planted faults are not built yet.

## Running it

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off. It judges every figure against the specification's limits, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, with ngspice, the PDK under `$PDK_ROOT` and `signoff` installed:

```
make lane      # the whole read lane at tt, on transistors
make check     # the short tests, the pending list and the whole sign-off run
```

`make write` runs the serialiser-and-driver bench, and `CORNER=ss make lane` runs another corner. CI runs `.ci/run`, which installs what the project uses and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | leaf blocks and the two levels above them |
| `bench/` | the lane and write benches, block benches and the measurements they share |
| `model/` | the channel's RLGC values, its ngspice ladder and its scikit-rf twin |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the review table, the failure notes and plots |
| `tests/` | short tests of the measurements and block benches |
