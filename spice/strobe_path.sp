* Byte strobe path: DQS pads with ODT, receiver, gate, delay line, tree, read dividers
.subckt strobe_path dqs_t dqs_c gate_open tx_clk gp0 gp1 cp0 cp1 clk4 rst
+ dc0 dc1 dc2 dc3 df0 df1 df2 pu0 pu1 pu2 pu3 pu4
+ ck_r0 ck_r1 ck_r2 ck_r3 ck_r4 ck_r5 ck_r6 ck_r7
+ ck_f0 ck_f1 ck_f2 ck_f3 ck_f4 ck_f5 ck_f6 ck_f7
+ rx_clk ph_rise ph_fall vdd vddq vss

* pads, each with five pull-up legs on as 48 ohm ODT
Xpad_t dqs_t vss pad
Xpad_c dqs_c vss pad
Xodt_t0 vddq pu0 pu1 pu2 pu3 pu4 dqs_t vddq vss pod_leg_up
Xodt_t1 vddq pu0 pu1 pu2 pu3 pu4 dqs_t vddq vss pod_leg_up
Xodt_t2 vddq pu0 pu1 pu2 pu3 pu4 dqs_t vddq vss pod_leg_up
Xodt_t3 vddq pu0 pu1 pu2 pu3 pu4 dqs_t vddq vss pod_leg_up
Xodt_t4 vddq pu0 pu1 pu2 pu3 pu4 dqs_t vddq vss pod_leg_up
Xodt_c0 vddq pu0 pu1 pu2 pu3 pu4 dqs_c vddq vss pod_leg_up
Xodt_c1 vddq pu0 pu1 pu2 pu3 pu4 dqs_c vddq vss pod_leg_up
Xodt_c2 vddq pu0 pu1 pu2 pu3 pu4 dqs_c vddq vss pod_leg_up
Xodt_c3 vddq pu0 pu1 pu2 pu3 pu4 dqs_c vddq vss pod_leg_up
Xodt_c4 vddq pu0 pu1 pu2 pu3 pu4 dqs_c vddq vss pod_leg_up

* receive, gate, delay
Xreceiver dqs_t dqs_c dqs_rx vdd vss dqs_receiver
Xgate dqs_rx gate_open tx_clk gp0 gp1 cp0 cp1 clk4 rst dqs_gated div_rst vdd vss dqs_gate
Xdelay dqs_gated dc0 dc1 dc2 dc3 df0 df1 df2 stb stbb vdd vss delay_line

* tree
Xtree stb stbb ck_r0 ck_r1 ck_r2 ck_r3 ck_r4 ck_r5 ck_r6 ck_r7
+ ck_f0 ck_f1 ck_f2 ck_f3 ck_f4 ck_f5 ck_f6 ck_f7 ck_dr ck_df vdd vss strobe_tree

* read dividers at the byte centre
* Both restart on div_rst, which the gate pulses just before it opens in the
* static preamble of every burst, and never at its close. They are clocked
* from the delay line ahead of the tree, so their phases reach the slices
* about one tree delay earlier than from a leaf. From a leaf, the divider,
* its buffer and the spine put the phases 120 to 140 ps behind the slicer
* clocks at ss, which left the demultiplexers under 10 ps of hold against the
* next decision.
* Each divider also takes its clock through an enabled deskew cell at its
* mid code (100000), so that the demultiplexer phases keep their place
* against the slicer clocks, which pass a cell of their own. Without it the
* phases come a cell's delay, about 110 ps at ss, earlier against the
* decisions, more than the demultiplexers' setup margin.
Xdeskew_rise stb vss vss vss vss vss vdd vdd stb_div vdd vss deskew
Xdeskew_fall stbb vss vss vss vss vss vdd vdd stbb_div vdd vss deskew
Xdiv_rise stb_div div_rst rdiv rdivb vdd vss divider
Xdiv_fall stbb_div div_rst fdiv fdivb vdd vss divider
Xbuf_rise rdiv rise_c rise_c_b vdd vss clock_buffer
Xbuf_fall fdiv fall_c fall_c_b vdd vss clock_buffer

* replica leaf loads
* Each replica leaf drives an enabled deskew cell at its mid code (100000)
* and a held one beside it, so that it carries the load of a slicer leaf,
* whose high cell runs and whose low cell is held while the DFE is off. Each
* cell's output carries the 2 fF of a slicer clock pin.
Xdeskew_dr ck_dr vss vss vss vss vss vdd vdd dr_out vdd vss deskew
Xdeskew_df ck_df vss vss vss vss vss vdd vdd df_out vdd vss deskew
Xheld_dr ck_dr vss vss vss vss vss vdd vss dr_held vdd vss deskew
Xheld_df ck_df vss vss vss vss vss vdd vss df_held vdd vss deskew
Cdeskew_dr dr_out vss {2f*cscale}
Cdeskew_df df_out vss {2f*cscale}
Cheld_dr dr_held vss {2f*cscale}
Cheld_df df_held vss {2f*cscale}

* phase spines to slice 7, 140 um from the centre
* Four pi sections of the tree's upper metal. Each tap carries the phase
* inputs of one slice's demultiplexer. The spine to slices 0 to 3 sits
* lumped on each driver.
.param rseg={35*1.0*rscale} cseg={35*0.2f*wire*cscale} cdemux={0.5f*cscale}
Rr1 rise_c r1 {rseg}
Rr2 r1 r2 {rseg}
Rr3 r2 r3 {rseg}
Rr4 r3 rx_clk {rseg}
Cr0 rise_c vss {4.5*cseg + 5*cdemux}
Cr1 r1 vss {cseg + cdemux}
Cr2 r2 vss {cseg + cdemux}
Cr3 r3 vss {cseg + cdemux}
Cr4 rx_clk vss {cseg/2}
Rrb1 rise_c_b rb1 {rseg}
Rrb2 rb1 rb2 {rseg}
Rrb3 rb2 rb3 {rseg}
Rrb4 rb3 ph_fall {rseg}
Crb0 rise_c_b vss {4.5*cseg + 5*cdemux}
Crb1 rb1 vss {cseg + cdemux}
Crb2 rb2 vss {cseg + cdemux}
Crb3 rb3 vss {cseg + cdemux}
Crb4 ph_fall vss {cseg/2}
Rf1 fall_c f1 {rseg}
Rf2 f1 f2 {rseg}
Rf3 f2 f3 {rseg}
Rf4 f3 ph_rise {rseg}
Cf0 fall_c vss {4.5*cseg + 5*cdemux}
Cf1 f1 vss {cseg + cdemux}
Cf2 f2 vss {cseg + cdemux}
Cf3 f3 vss {cseg + cdemux}
Cf4 ph_rise vss {cseg/2}
.ends strobe_path
