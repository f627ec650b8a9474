* One DQ slice: serialiser, driver and ODT legs, pad, deskew cells, slicers and demultiplexers
.subckt dq_slice pad vrefh vrefl ck_rise ck_fall ph_rise ph_fall rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7
+ tx0 tx1 tx2 tx3 tx_clk clk4 clk4b drive_en odt_en
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4
+ rk0 rk1 rk2 rk3 rk4 rk5 fk0 fk1 fk2 fk3 fk4 fk5 dfe_en vdd vdd_deskew vddq vss params: kn=1

* transmit
Xmux4 tx0 tx1 tx2 tx3 tx_clk ser_a ser_b vdd vss mux4to2
Xmux2 ser_a ser_b clk4 clk4b ser vdd vss mux2to1
Xpre ser drive_en odt_en up0 up1 up2 up3 up4 up5 up6 dn0 dn1 dn2 dn3 dn4 dn5 dn6
+ vdd vss predriver

* legs
Xup0 up0 pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_up
Xup1 up1 pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_up
Xup2 up2 pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_up
Xup3 up3 pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_up
Xup4 up4 pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_up
Xup5 up5 pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_up
Xup6 up6 pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_up
Xdn0 dn0 pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_down
Xdn1 dn1 pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_down
Xdn2 dn2 pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_down
Xdn3 dn3 pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_down
Xdn4 dn4 pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_down
Xdn5 dn5 pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_down
Xdn6 dn6 pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_down
Xpad pad vss pad

* deskew, on its own supply
* The low slicer of an edge takes the high one's code. With dfe_en low its cell
* stops at the first stage and holds the slicer in precharge, so it draws nothing.
Xdeskew_rise ck_rise rk0 rk1 rk2 rk3 rk4 rk5 vdd_deskew clk_rise vdd_deskew vss deskew
Xdeskew_fall ck_fall fk0 fk1 fk2 fk3 fk4 fk5 vdd_deskew clk_fall vdd_deskew vss deskew
Xdeskew_rise_low ck_rise rk0 rk1 rk2 rk3 rk4 rk5 dfe_en clk_rise_low vdd_deskew vss deskew
Xdeskew_fall_low ck_fall fk0 fk1 fk2 fk3 fk4 fk5 dfe_en clk_fall_low vdd_deskew vss deskew

* receive
* The rise slicer's demultiplexer runs on the fall divider and the fall
* slicer's on the inverted rise divider, half a strobe period after each
* decision, so neither races its own slicer.
Xslice_rise pad vrefh clk_rise bit_rise bit_rise_b vdd vss slicer kn={kn}
Xslice_fall pad vrefh clk_fall bit_fall bit_fall_b vdd vss slicer kn={kn}
Xdemux_rise bit_rise ph_rise rx0 rx2 vdd vss demux1to2
Xdemux_fall bit_fall ph_fall rx1 rx3 vdd vss demux1to2

* receive, low threshold
Xslice_rise_low pad vrefl clk_rise_low bit_rise_low bit_rise_low_b vdd vss slicer kn={kn}
Xslice_fall_low pad vrefl clk_fall_low bit_fall_low bit_fall_low_b vdd vss slicer kn={kn}
Xdemux_rise_low bit_rise_low ph_rise rx4 rx6 vdd vss demux1to2
Xdemux_fall_low bit_fall_low ph_fall rx5 rx7 vdd vss demux1to2

.ends dq_slice
