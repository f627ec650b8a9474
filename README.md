# nisdq

nisdq is the controller-side DQ slice of an 8 Gb/s pseudo-open-drain (POD) DRAM interface on the ASAP7 predictive PDK. A slice serialises four 2 Gb/s bits from the logic into a POD driver of seven ZQ-trimmed 240 ohm legs, whose pull-up legs double as 48 ohm on-die termination during reads. On receive, two StrongARM slicers compare DQ with VrefDQ from a 6-bit ladder on the rising and falling DQS edges, and each feeds a demultiplexer clocked from the opposite edge. One strobe path (DQS pads with their ODT, receiver, gate, delay line and a balanced tree) and one VrefDQ ladder serve a byte of eight slices.

The sixteen slicers of a byte share the VrefDQ ladder with no buffer and no static bias current. Each StrongARM returns the charge that its input pair pulls out of DQ and VrefDQ at evaluation, through 0.34 fF from a delayed copy of its own clock, which halves the kick of one slicer on VrefDQ. The rise and fall slicers evaluate on opposite strobe edges, so their remaining kicks largely cancel on the shared ladder, and a 400 fF decap holds the rest.

Every block is hand-written SPICE on the PDK's BSIM-CMG devices. It is a pre-layout design on predictive models: no layout exists yet, and every figure below comes from schematic transistor simulation.

## Block diagram

```
 tx_data[3:0] 2 Gb/s ─ mux4to2 ─ mux2to1 ─ predriver ─ pod_leg_up x7 ──┐
 4 GHz clock ─ clock_buffer ─ divider (tx_clk)         pod_leg_down x7 ─┴─ pad ─ channel ─ DRAM
                                                                          │
 VrefDQ ─ vref_ladder ─────────────────────────────┬── slicer (rise) ─ demux1to2 ─ rx_data[0], [2]
                                                   └── slicer (fall) ─ demux1to2 ─ rx_data[1], [3]
 DQS_t, DQS_c pads with 48 ohm ODT ─ dqs_receiver ─ dqs_gate ─ delay_line ─ strobe_tree ─ 16 slicer clocks
                                                       └─ div_rst ─ divider (rise), divider (fall) ─ rx_clk, demux phases
```

The leaf cells are in `spice/`, one block a file. `spice/dq_slice.sp` and `spice/strobe_path.sp` wire them into a slice and the byte's strobe path.

## Results

RESULTS_TABLE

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
