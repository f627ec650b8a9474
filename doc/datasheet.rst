nisdq datasheet
===============

nisdq is the controller-side DQ slice of an 8 Gb/s pseudo-open-drain DRAM interface on the ASAP7 predictive PDK. This sheet covers the first transistor lane: every block of the read and write data paths as schematic transistors, without layout. Figures come from the sign-off run named in each table, on schematic netlists with estimated wire loads, and none from an extracted layout.

Operation
---------

Writes
   The logic launches four 2 Gb/s bits on tx_clk, mux4to2 captures them on the opposite tx_clk edge and mux2to1 sends them out at 8 Gb/s, with a 4 GHz latch on each of its inputs. The predriver drives seven pull-up and seven pull-down legs. Each leg is an on-die resistor (130 ohm up, 140 ohm down at tt) in series with a main device and five binary trim devices set by the ZQ code.

Reads
   Legs 0 to 4 of the DQ pad and of both DQS pads pull up statically as 48 ohm ODT. The DQS receiver feeds the gate, the gate feeds the delay line (16 coarse taps and an 8-step switched-load fine stage), and a balanced tree carries the strobe to the sixteen slicer clocks of the byte. The two read dividers at the byte centre are clocked from the delay line ahead of the tree, so their phases reach the slices close to the slicer clocks. Each slicer's decision goes to a demultiplexer clocked by the divider of the opposite strobe edge, and the rise divider is rx_clk.

Gate
   gate_open comes from the logic on a tx_clk edge, and gate_phase delays it by 0 to 3 steps of 125 ps. The gate opens inside the 2 tCK static preamble and shuts on the first falling strobe edge after gate_open drops. The logic drops gate_open between the burst's last data fall and the postamble fall, so the postamble rise, which captures the last nibble, still passes. Because both edges of gate_open keep the same phase and sit whole tx_clk periods apart, the gate must open in the last quarter of the static preamble (1.5 to 2 tCK after it starts). The read dividers restart on a short pulse when the gate opens and are never reset when it shuts.

VrefDQ
   A 64-step resistor string from 45 to 95 % of VDDQ feeds a transmission-gate tree and a 400 fF decap at the byte centre, and the sixteen slicers share it without a buffer. Each slicer returns the charge its input pair takes from its inputs at evaluation through 0.34 fF from a delayed copy of its clock.

Slice pins
----------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - pad
     - inout
     - DQ bond pad
   * - vref
     - in
     - VrefDQ from the byte's ladder
   * - ck_rise, ck_fall
     - in
     - slicer clocks from the strobe tree
   * - ph_rise, ph_fall
     - in
     - demultiplexer phases: the fall divider, and the inverted rise divider
   * - rx0 to rx3
     - out
     - received nibble, valid together around each rising rx_clk edge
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

Results
-------

The lane and write figures at tt, ss and ff are in the results table of the README, with the runs that made them. The time each bench took on 2026-12-19, with the three corners and the other benches running side by side on 8 cores (one ngspice thread each), is below. Each bench characterises only the blocks it needs.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it simulates
     - Wall time at one corner
   * - lane
     - leg table, strobe delay table (128 codes), gate timing, then the whole read lane for 136 bits (about 22 ns)
     - 26 minutes at tt
   * - write
     - leg table, tx_clk edges, then the serialiser and driver into the channel and DRAM for 136 bits
     - 8 minutes at ss
   * - delay
     - strobe path at code 0, the delay line over all 128 codes, and one gated burst
     - about 5 minutes

Characterisation of the blocks
------------------------------

The figures below come from the block benches named beside them, run while designing, on schematic transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - bench clock to tx_clk (ps)
     - 47.5
     - 62.7
     - 38.3
     - ``bench/mux.py``
   * - worst mux2to1 latch margin, setup / hold (ps)
     - 70.1 / 11.2
     - 49.4 / 15.4
     - 82.4 / 8.7
     - ``bench/mux.py``
   * - ZQ codes, pull-up / pull-down
     - 12 / 12
     - 26 / 25
     - 5 / 5
     - ``bench/legs.py``
   * - driver pull-up / pull-down at VDDQ/2 (ohm)
     - 34.10 / 34.09
     - 34.34 / 34.35
     - 34.43 / 34.45
     - ``bench/legs.py``
   * - ODT at VDDQ/2 (ohm)
     - 47.74
     - 48.08
     - 48.20
     - ``bench/legs.py``
   * - worst leg gate edge, 10-90 % (ps)
     - 13.9
     - 19.5
     - 11.3
     - ``bench/legs.py``
   * - slicer clock to output at 5 mV (ps)
     - 28.2
     - 39.8
     - 21.4
     - ``bench/slicer.py``
   * - peak kick of one slicer on VrefDQ, with / without neutralisation (mV)
     - 1.09 / 2.27
     - 0.89 / 2.00
     - 1.30 / 2.67
     - ``bench/slicer.py``
   * - VrefDQ ripple, 16 slicers, with / without neutralisation (mV peak to peak)
     - 1.82 / 1.55
     - 1.55 / 1.22
     - 2.37 / 2.27
     - ``bench/slicer.py``
   * - worst demultiplexer latch margin at 5 mV, setup / hold (ps)
     - 83 / 13.3
     - 91 / 19.2
     - 79 / 9.7
     - ``bench/demux.py``
   * - ladder settling, code 0 to 63, to half a step (ns)
     - 8.3
     - 14.2
     - 5.3
     - ``bench/slicer.py``
   * - largest delay step (ps)
     - 3.54
     - 6.87
     - 2.70
     - ``bench/strobe.py``
   * - delay range (UI)
     - 3.23
     - 4.99
     - 2.18
     - ``bench/strobe.py``
   * - skew over the 16 slicer clocks (ps)
     - 0.12
     - 0.43
     - 0.05
     - ``bench/strobe.py``
   * - delay-line duty error, worst code (ps)
     - 3.3
     - 10.6
     - 1.4
     - ``bench/strobe.py``

The channel model (``model/channel.py``) gives 4.01 dB of loss at 4 GHz and 370 ps of delay, and its ngspice ladder matches the scikit-rf pulse response within 0.1 % (``tests/test_channel.py``). The delay line's duty error at ss (10.6 ps in its worst code) is over the 5 ps target of the plan, and the read dividers' restart pulse is 124 ps wide at ss and 50 ps at ff against the 60 to 100 ps planned.
