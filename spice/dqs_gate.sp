* dqs_gate: read strobe gate with its own open and close phases and a divider restart pulse
.subckt dqs_gate in gate_open tx_clk gp0 gp1 cp0 cp1 clk4 rst out div_rst vdd vss

* local clocks and reset
* ck comes through two inverters and ckb through an always-on pass gate
* and one inverter, and a weak cross-coupled pair lines them up. Latches of
* both phases then open equally late after their clk4 edge, which keeps the
* phase steps at 125 ps.
Npck1 ckx clk4 vdd vdd pmos_lvt l=20n nfin=1
Nnck1 ckx clk4 vss vss nmos_lvt l=20n nfin=1
Npck2 ck ckx vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: twelve pass-gate devices
Nnck2 ck ckx vss vss nmos_lvt l=20n nfin=2
Nnckt clk4 vdd ckp vss nmos_lvt l=20n nfin=1   $ 1 fin: matches the first inverter's delay
Npckt clk4 vss ckp vdd pmos_lvt l=20n nfin=1
Npck3 ckb ckp vdd vdd pmos_lvt l=20n nfin=2
Nnck3 ckb ckp vss vss nmos_lvt l=20n nfin=2
Npckk1 ckb ck vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: pulls the crossings together without fighting the drivers
Nnckk1 ckb ck vss vss nmos_lvt l=20n nfin=1
Npckk2 ck ckb vdd vdd pmos_lvt l=20n nfin=1
Nnckk2 ck ckb vss vss nmos_lvt l=20n nfin=1
Nptk1 tkb tx_clk vdd vdd pmos_lvt l=20n nfin=1
Nntk1 tkb tx_clk vss vss nmos_lvt l=20n nfin=1
Nptk2 tk tkb vdd vdd pmos_lvt l=20n nfin=1
Nntk2 tk tkb vss vss nmos_lvt l=20n nfin=1
Nprs1 rstb rst vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: eleven NAND inputs
Nnrs1 rstb rst vss vss nmos_lvt l=20n nfin=2

* capture gate_open on the tx_clk fall
* The logic launches gate_open on the tx_clk rise, so the fall leaves a
* whole half period for its clock-to-output at the slow corner.
Nngmi gm_x tk gate_open vss nmos_lvt l=20n nfin=1   $ 1 fin: driven through the logic's output resistance
Npgmi gm_x tkb gate_open vdd pmos_lvt l=20n nfin=1
Npgmna gm_n gm_x vdd vdd pmos_lvt l=20n nfin=1
Npgmnb gm_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nngmna gm_n gm_x gmn_s vss nmos_lvt l=20n nfin=1
Nngmnb gmn_s rstb vss vss nmos_lvt l=20n nfin=1
Npgmf gm_f gm_n vdd vdd pmos_lvt l=20n nfin=1
Nngmf gm_f gm_n vss vss nmos_lvt l=20n nfin=1
Nngmk gm_x tkb gm_f vss nmos_lvt l=20n nfin=1
Npgmk gm_x tk gm_f vdd pmos_lvt l=20n nfin=1
Npgmq gm_q gm_n vdd vdd pmos_lvt l=20n nfin=1
Nngmq gm_q gm_n vss vss nmos_lvt l=20n nfin=1
Nngsi gs_x tkb gm_q vss nmos_lvt l=20n nfin=1
Npgsi gs_x tk gm_q vdd pmos_lvt l=20n nfin=1
Npgsna gs_n gs_x vdd vdd pmos_lvt l=20n nfin=1
Npgsnb gs_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nngsna gs_n gs_x gsn_s vss nmos_lvt l=20n nfin=1
Nngsnb gsn_s rstb vss vss nmos_lvt l=20n nfin=1
Npgsf gs_f gs_n vdd vdd pmos_lvt l=20n nfin=1
Nngsf gs_f gs_n vss vss nmos_lvt l=20n nfin=1
Nngsk gs_x tk gs_f vss nmos_lvt l=20n nfin=1
Npgsk gs_x tkb gs_f vdd pmos_lvt l=20n nfin=1
Npgsq g0 gs_n vdd vdd pmos_lvt l=20n nfin=1
Nngsq g0 gs_n vss vss nmos_lvt l=20n nfin=1

* retime on the clk4 rise
* tx_clk falls just after a clk4 rise, so g0 settles about 180 ps before
* the next one.
Nntmi tm_x ckb g0 vss nmos_lvt l=20n nfin=1
Nptmi tm_x ck g0 vdd pmos_lvt l=20n nfin=1
Nptmna tm_n tm_x vdd vdd pmos_lvt l=20n nfin=1
Nptmnb tm_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nntmna tm_n tm_x tmn_s vss nmos_lvt l=20n nfin=1
Nntmnb tmn_s rstb vss vss nmos_lvt l=20n nfin=1
Nptmf tm_f tm_n vdd vdd pmos_lvt l=20n nfin=1
Nntmf tm_f tm_n vss vss nmos_lvt l=20n nfin=1
Nntmk tm_x ck tm_f vss nmos_lvt l=20n nfin=1
Nptmk tm_x ckb tm_f vdd pmos_lvt l=20n nfin=1
Nptmq tm_q tm_n vdd vdd pmos_lvt l=20n nfin=1
Nntmq tm_q tm_n vss vss nmos_lvt l=20n nfin=1
Nntsi ts_x ck tm_q vss nmos_lvt l=20n nfin=1
Nptsi ts_x ckb tm_q vdd pmos_lvt l=20n nfin=1
Nptsna ts_n ts_x vdd vdd pmos_lvt l=20n nfin=1
Nptsnb ts_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nntsna ts_n ts_x tsn_s vss nmos_lvt l=20n nfin=1
Nntsnb tsn_s rstb vss vss nmos_lvt l=20n nfin=1
Nptsf ts_f ts_n vdd vdd pmos_lvt l=20n nfin=1
Nntsf ts_f ts_n vss vss nmos_lvt l=20n nfin=1
Nntsk ts_x ckb ts_f vss nmos_lvt l=20n nfin=1
Nptsk ts_x ck ts_f vdd pmos_lvt l=20n nfin=1
Nptsq t0 ts_n vdd vdd pmos_lvt l=20n nfin=3   $ 3 fins: a tap drives up to three selected muxes, whose load must not move it
Nntsq t0 ts_n vss vss nmos_lvt l=20n nfin=3

* half-period steps, one latch per clk4 phase
Nnl1i l1_x ckb t0 vss nmos_lvt l=20n nfin=1
Npl1i l1_x ck t0 vdd pmos_lvt l=20n nfin=1
Npl1na l1_n l1_x vdd vdd pmos_lvt l=20n nfin=1
Npl1nb l1_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nnl1na l1_n l1_x l1n_s vss nmos_lvt l=20n nfin=1
Nnl1nb l1n_s rstb vss vss nmos_lvt l=20n nfin=1
Npl1f l1_f l1_n vdd vdd pmos_lvt l=20n nfin=1
Nnl1f l1_f l1_n vss vss nmos_lvt l=20n nfin=1
Nnl1k l1_x ck l1_f vss nmos_lvt l=20n nfin=1
Npl1k l1_x ckb l1_f vdd pmos_lvt l=20n nfin=1
Npl1q t1 l1_n vdd vdd pmos_lvt l=20n nfin=3
Nnl1q t1 l1_n vss vss nmos_lvt l=20n nfin=3
Nnl2i l2_x ck t1 vss nmos_lvt l=20n nfin=1
Npl2i l2_x ckb t1 vdd pmos_lvt l=20n nfin=1
Npl2na l2_n l2_x vdd vdd pmos_lvt l=20n nfin=1
Npl2nb l2_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nnl2na l2_n l2_x l2n_s vss nmos_lvt l=20n nfin=1
Nnl2nb l2n_s rstb vss vss nmos_lvt l=20n nfin=1
Npl2f l2_f l2_n vdd vdd pmos_lvt l=20n nfin=1
Nnl2f l2_f l2_n vss vss nmos_lvt l=20n nfin=1
Nnl2k l2_x ckb l2_f vss nmos_lvt l=20n nfin=1
Npl2k l2_x ck l2_f vdd pmos_lvt l=20n nfin=1
Npl2q t2 l2_n vdd vdd pmos_lvt l=20n nfin=3
Nnl2q t2 l2_n vss vss nmos_lvt l=20n nfin=3
Nnl3i l3_x ckb t2 vss nmos_lvt l=20n nfin=1
Npl3i l3_x ck t2 vdd pmos_lvt l=20n nfin=1
Npl3na l3_n l3_x vdd vdd pmos_lvt l=20n nfin=1
Npl3nb l3_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nnl3na l3_n l3_x l3n_s vss nmos_lvt l=20n nfin=1
Nnl3nb l3n_s rstb vss vss nmos_lvt l=20n nfin=1
Npl3f l3_f l3_n vdd vdd pmos_lvt l=20n nfin=1
Nnl3f l3_f l3_n vss vss nmos_lvt l=20n nfin=1
Nnl3k l3_x ck l3_f vss nmos_lvt l=20n nfin=1
Npl3k l3_x ckb l3_f vdd pmos_lvt l=20n nfin=1
Npl3q t3 l3_n vdd vdd pmos_lvt l=20n nfin=3
Nnl3q t3 l3_n vss vss nmos_lvt l=20n nfin=3
Nnl4i l4_x ck t3 vss nmos_lvt l=20n nfin=1
Npl4i l4_x ckb t3 vdd pmos_lvt l=20n nfin=1
Npl4na l4_n l4_x vdd vdd pmos_lvt l=20n nfin=1
Npl4nb l4_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nnl4na l4_n l4_x l4n_s vss nmos_lvt l=20n nfin=1
Nnl4nb l4n_s rstb vss vss nmos_lvt l=20n nfin=1
Npl4f l4_f l4_n vdd vdd pmos_lvt l=20n nfin=1
Nnl4f l4_f l4_n vss vss nmos_lvt l=20n nfin=1
Nnl4k l4_x ckb l4_f vss nmos_lvt l=20n nfin=1
Npl4k l4_x ck l4_f vdd pmos_lvt l=20n nfin=1
Npl4q t4 l4_n vdd vdd pmos_lvt l=20n nfin=3
Nnl4q t4 l4_n vss vss nmos_lvt l=20n nfin=3

* phase selects
Npgs0 gp0b gp0 vdd vdd pmos_lvt l=20n nfin=1
Nngs0 gp0b gp0 vss vss nmos_lvt l=20n nfin=1
Npgt0 gp0t gp0b vdd vdd pmos_lvt l=20n nfin=1
Nngt0 gp0t gp0b vss vss nmos_lvt l=20n nfin=1
Npgs1 gp1b gp1 vdd vdd pmos_lvt l=20n nfin=1
Nngs1 gp1b gp1 vss vss nmos_lvt l=20n nfin=1
Npgt1 gp1t gp1b vdd vdd pmos_lvt l=20n nfin=1
Nngt1 gp1t gp1b vss vss nmos_lvt l=20n nfin=1
Npcs0 cp0b cp0 vdd vdd pmos_lvt l=20n nfin=1
Nncs0 cp0b cp0 vss vss nmos_lvt l=20n nfin=1
Npct0 cp0t cp0b vdd vdd pmos_lvt l=20n nfin=1
Nnct0 cp0t cp0b vss vss nmos_lvt l=20n nfin=1
Npcs1 cp1b cp1 vdd vdd pmos_lvt l=20n nfin=1
Nncs1 cp1b cp1 vss vss nmos_lvt l=20n nfin=1
Npct1 cp1t cp1b vdd vdd pmos_lvt l=20n nfin=1
Nnct1 cp1t cp1b vss vss nmos_lvt l=20n nfin=1

* open, close and restart taps
Nnmoa0 moa gp0b t1 vss nmos_lvt l=20n nfin=1
Npmoa0 moa gp0t t1 vdd pmos_lvt l=20n nfin=1
Nnmoa1 moa gp0t t2 vss nmos_lvt l=20n nfin=1
Npmoa1 moa gp0b t2 vdd pmos_lvt l=20n nfin=1
Nnmob0 mob gp0b t3 vss nmos_lvt l=20n nfin=1
Npmob0 mob gp0t t3 vdd pmos_lvt l=20n nfin=1
Nnmob1 mob gp0t t4 vss nmos_lvt l=20n nfin=1
Npmob1 mob gp0b t4 vdd pmos_lvt l=20n nfin=1
Nnmoo0 opening gp1b moa vss nmos_lvt l=20n nfin=1
Npmoo0 opening gp1t moa vdd pmos_lvt l=20n nfin=1
Nnmoo1 opening gp1t mob vss nmos_lvt l=20n nfin=1
Npmoo1 opening gp1b mob vdd pmos_lvt l=20n nfin=1
Nnmca0 mca cp0b t1 vss nmos_lvt l=20n nfin=1
Npmca0 mca cp0t t1 vdd pmos_lvt l=20n nfin=1
Nnmca1 mca cp0t t2 vss nmos_lvt l=20n nfin=1
Npmca1 mca cp0b t2 vdd pmos_lvt l=20n nfin=1
Nnmcb0 mcb cp0b t3 vss nmos_lvt l=20n nfin=1
Npmcb0 mcb cp0t t3 vdd pmos_lvt l=20n nfin=1
Nnmcb1 mcb cp0t t4 vss nmos_lvt l=20n nfin=1
Npmcb1 mcb cp0b t4 vdd pmos_lvt l=20n nfin=1
Nnmco0 closing cp1b mca vss nmos_lvt l=20n nfin=1
Npmco0 closing cp1t mca vdd pmos_lvt l=20n nfin=1
Nnmco1 closing cp1t mcb vss nmos_lvt l=20n nfin=1
Npmco1 closing cp1b mcb vdd pmos_lvt l=20n nfin=1
Nnmra0 mra gp0b t0 vss nmos_lvt l=20n nfin=1
Npmra0 mra gp0t t0 vdd pmos_lvt l=20n nfin=1
Nnmra1 mra gp0t t1 vss nmos_lvt l=20n nfin=1
Npmra1 mra gp0b t1 vdd pmos_lvt l=20n nfin=1
Nnmrb0 mrb gp0b t2 vss nmos_lvt l=20n nfin=1
Npmrb0 mrb gp0t t2 vdd pmos_lvt l=20n nfin=1
Nnmrb1 mrb gp0t t3 vss nmos_lvt l=20n nfin=1
Npmrb1 mrb gp0b t3 vdd pmos_lvt l=20n nfin=1
Nnmro0 restart gp1b mra vss nmos_lvt l=20n nfin=1
Npmro0 restart gp1t mra vdd pmos_lvt l=20n nfin=1
Nnmro1 restart gp1t mrb vss nmos_lvt l=20n nfin=1
Npmro1 restart gp1b mrb vdd pmos_lvt l=20n nfin=1

* open window
* open_r = (opening + hold)(closing + t0). hold is t4 about 60 ps late,
* so it rises after any opening tap and falls after any closing tap, and t0
* rises and falls before them. The window then runs from the opening tap's
* rise to the closing tap's fall whatever the two phases. Neither term ever
* switches with the tap it backs, which would make one phase faster than the
* others. gate_open must stay high and low for two tx_clk periods or more:
* after one period t0 and t4 meet, and hold would reopen the gate.
Nphd1 hold1 t4 vdd vdd pmos_rvt l=20n nfin=1   $ rvt, 1 fin and a load capacitor: four stages hold t4 about 60 ps
Nnhd1 hold1 t4 vss vss nmos_rvt l=20n nfin=1
Chd1 hold1 vss {0.45f*cscale}
Nphd2 hold2 hold1 vdd vdd pmos_rvt l=20n nfin=1
Nnhd2 hold2 hold1 vss vss nmos_rvt l=20n nfin=1
Chd2 hold2 vss {0.45f*cscale}
Nphd3 hold3 hold2 vdd vdd pmos_rvt l=20n nfin=1
Nnhd3 hold3 hold2 vss vss nmos_rvt l=20n nfin=1
Chd3 hold3 vss {0.45f*cscale}
Nphd4 hold hold3 vdd vdd pmos_rvt l=20n nfin=1
Nnhd4 hold hold3 vss vss nmos_rvt l=20n nfin=1
Chd4 hold vss {0.45f*cscale}
Nnwa wb opening wb_s vss nmos_lvt l=20n nfin=1
Nnwb wb hold wb_s vss nmos_lvt l=20n nfin=1
Nnwc wb_s closing vss vss nmos_lvt l=20n nfin=1
Nnwd wb_s t0 vss vss nmos_lvt l=20n nfin=1
Npwa wb_p1 opening vdd vdd pmos_lvt l=20n nfin=1
Npwb wb hold wb_p1 vdd pmos_lvt l=20n nfin=1
Npwc wb_p2 closing vdd vdd pmos_lvt l=20n nfin=1
Npwd wb t0 wb_p2 vdd pmos_lvt l=20n nfin=1
Npor2 open_r wb vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: enable and close flop
Nnor2 open_r wb vss vss nmos_lvt l=20n nfin=2

* close flop on the falling edge of in
* q keeps en high after open_r drops, until the next strobe fall samples it low.
* en then falls just after in has fallen, so the gate shuts without a runt.
Npic1 inb in vdd vdd pmos_lvt l=20n nfin=1
Nnic1 inb in vss vss nmos_lvt l=20n nfin=1
Npic2 int inb vdd vdd pmos_lvt l=20n nfin=1
Nnic2 int inb vss vss nmos_lvt l=20n nfin=1
Nnqmi qm_x int open_r vss nmos_lvt l=20n nfin=1
Npqmi qm_x inb open_r vdd pmos_lvt l=20n nfin=1
Npqmna qm_n qm_x vdd vdd pmos_lvt l=20n nfin=1
Npqmnb qm_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nnqmna qm_n qm_x qmn_s vss nmos_lvt l=20n nfin=1
Nnqmnb qmn_s rstb vss vss nmos_lvt l=20n nfin=1
Npqmf qm_f qm_n vdd vdd pmos_lvt l=20n nfin=1
Nnqmf qm_f qm_n vss vss nmos_lvt l=20n nfin=1
Nnqmk qm_x inb qm_f vss nmos_lvt l=20n nfin=1
Npqmk qm_x int qm_f vdd pmos_lvt l=20n nfin=1
Npqmq qm_q qm_n vdd vdd pmos_lvt l=20n nfin=1
Nnqmq qm_q qm_n vss vss nmos_lvt l=20n nfin=1
Nnqsi qs_x inb qm_q vss nmos_lvt l=20n nfin=1
Npqsi qs_x int qm_q vdd pmos_lvt l=20n nfin=1
Npqsna qs_n qs_x vdd vdd pmos_lvt l=20n nfin=1
Npqsnb qs_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nnqsna qs_n qs_x qsn_s vss nmos_lvt l=20n nfin=1
Nnqsnb qsn_s rstb vss vss nmos_lvt l=20n nfin=1
Npqsf qs_f qs_n vdd vdd pmos_lvt l=20n nfin=1
Nnqsf qs_f qs_n vss vss nmos_lvt l=20n nfin=1
Nnqsk qs_x int qs_f vss nmos_lvt l=20n nfin=1
Npqsk qs_x inb qs_f vdd pmos_lvt l=20n nfin=1
Npqsq q qs_n vdd vdd pmos_lvt l=20n nfin=1
Nnqsq q qs_n vss vss nmos_lvt l=20n nfin=1

* enable and gating
Npena en_s open_r vdd vdd pmos_lvt l=20n nfin=1
Npenb en_b q en_s vdd pmos_lvt l=20n nfin=1
Nnena en_b open_r vss vss nmos_lvt l=20n nfin=1
Nnenb en_b q vss vss nmos_lvt l=20n nfin=1
Npen1 en en_b vdd vdd pmos_lvt l=20n nfin=2
Nnen1 en en_b vss vss nmos_lvt l=20n nfin=2
Npgta gated_b in vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: balanced against the output inverter
Npgtb gated_b en vdd vdd pmos_lvt l=20n nfin=2
Nngta gated_b in gt_s vss nmos_lvt l=20n nfin=3   $ 3 fins: the stacked pair falls as fast as one 2-fin PMOS rises, to keep the duty
Nngtb gt_s en vss vss nmos_lvt l=20n nfin=3
Npout out gated_b vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: delay line input and wire
Nnout out gated_b vss vss nmos_lvt l=20n nfin=4

* divider restart pulse
* The pulse runs from the tap before the opening one, delayed, to the
* opening tap, so it ends as the gate opens and its width is half a clk4
* period less the delay below: 70, 80 and 88 ps at ss, tt and ff. When
* gate_open falls the earlier tap falls first, so the gate never pulses at
* its close.
Npd1 dl1 restart vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin into a 12-fin gate: about 22 ps a stage at tt
Nnd1 dl1 restart vss vss nmos_lvt l=20n nfin=1
Npdd1 dx1 dl1 vdd vdd pmos_lvt l=20n nfin=12   $ dummy load, gate capacitance only, so the delay follows the devices and not cscale
Nndd1 dx1 dl1 vss vss nmos_lvt l=20n nfin=12
Npd2 dl2 dl1 vdd vdd pmos_lvt l=20n nfin=1
Nnd2 dl2 dl1 vss vss nmos_lvt l=20n nfin=1
Npdd2 dx2 dl2 vdd vdd pmos_lvt l=20n nfin=12
Nndd2 dx2 dl2 vss vss nmos_lvt l=20n nfin=12
Npob opening_b opening vdd vdd pmos_lvt l=20n nfin=1
Nnob opening_b opening vss vss nmos_lvt l=20n nfin=1
Nppla pulse_b dl2 vdd vdd pmos_lvt l=20n nfin=1
Npplb pulse_b opening_b vdd vdd pmos_lvt l=20n nfin=1
Nnpla pulse_b dl2 pl_s vss nmos_lvt l=20n nfin=1
Nnplb pl_s opening_b vss vss nmos_lvt l=20n nfin=1
Npdra div_rst pulse_b vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: two divider reset inputs
Npdrb div_rst rstb vdd vdd pmos_lvt l=20n nfin=2
Nndra div_rst pulse_b dr_s vss nmos_lvt l=20n nfin=2
Nndrb dr_s rstb vss vss nmos_lvt l=20n nfin=2

* local wiring
Cw1 ckx vss {0.15f*wire*cscale}
Cw2 ck vss {0.15f*wire*cscale}
Cw3 ckp vss {0.15f*wire*cscale}
Cw4 ckb vss {0.15f*wire*cscale}
Cw5 tkb vss {0.15f*wire*cscale}
Cw6 tk vss {0.15f*wire*cscale}
Cw7 rstb vss {0.15f*wire*cscale}
Cw8 gm_x vss {0.15f*wire*cscale}
Cw9 gm_n vss {0.15f*wire*cscale}
Cw10 gmn_s vss {0.15f*wire*cscale}
Cw11 gm_f vss {0.15f*wire*cscale}
Cw12 gm_q vss {0.15f*wire*cscale}
Cw13 gs_x vss {0.15f*wire*cscale}
Cw14 gs_n vss {0.15f*wire*cscale}
Cw15 gsn_s vss {0.15f*wire*cscale}
Cw16 gs_f vss {0.15f*wire*cscale}
Cw17 g0 vss {0.15f*wire*cscale}
Cw18 tm_x vss {0.15f*wire*cscale}
Cw19 tm_n vss {0.15f*wire*cscale}
Cw20 tmn_s vss {0.15f*wire*cscale}
Cw21 tm_f vss {0.15f*wire*cscale}
Cw22 tm_q vss {0.15f*wire*cscale}
Cw23 ts_x vss {0.15f*wire*cscale}
Cw24 ts_n vss {0.15f*wire*cscale}
Cw25 tsn_s vss {0.15f*wire*cscale}
Cw26 ts_f vss {0.15f*wire*cscale}
Cw27 t0 vss {0.15f*wire*cscale}
Cw28 l1_x vss {0.15f*wire*cscale}
Cw29 l1_n vss {0.15f*wire*cscale}
Cw30 l1n_s vss {0.15f*wire*cscale}
Cw31 l1_f vss {0.15f*wire*cscale}
Cw32 t1 vss {0.15f*wire*cscale}
Cw33 l2_x vss {0.15f*wire*cscale}
Cw34 l2_n vss {0.15f*wire*cscale}
Cw35 l2n_s vss {0.15f*wire*cscale}
Cw36 l2_f vss {0.15f*wire*cscale}
Cw37 t2 vss {0.15f*wire*cscale}
Cw38 l3_x vss {0.15f*wire*cscale}
Cw39 l3_n vss {0.15f*wire*cscale}
Cw40 l3n_s vss {0.15f*wire*cscale}
Cw41 l3_f vss {0.15f*wire*cscale}
Cw42 t3 vss {0.15f*wire*cscale}
Cw43 l4_x vss {0.15f*wire*cscale}
Cw44 l4_n vss {0.15f*wire*cscale}
Cw45 l4n_s vss {0.15f*wire*cscale}
Cw46 l4_f vss {0.15f*wire*cscale}
Cw47 t4 vss {0.15f*wire*cscale}
Cw48 gp0b vss {0.15f*wire*cscale}
Cw49 gp0t vss {0.15f*wire*cscale}
Cw50 gp1b vss {0.15f*wire*cscale}
Cw51 gp1t vss {0.15f*wire*cscale}
Cw52 cp0b vss {0.15f*wire*cscale}
Cw53 cp0t vss {0.15f*wire*cscale}
Cw54 cp1b vss {0.15f*wire*cscale}
Cw55 cp1t vss {0.15f*wire*cscale}
Cw56 moa vss {0.15f*wire*cscale}
Cw57 mob vss {0.15f*wire*cscale}
Cw58 opening vss {0.15f*wire*cscale}
Cw59 mca vss {0.15f*wire*cscale}
Cw60 mcb vss {0.15f*wire*cscale}
Cw61 closing vss {0.15f*wire*cscale}
Cw62 mra vss {0.15f*wire*cscale}
Cw63 mrb vss {0.15f*wire*cscale}
Cw64 restart vss {0.15f*wire*cscale}
Cw65 hold1 vss {0.15f*wire*cscale}
Cw66 hold2 vss {0.15f*wire*cscale}
Cw67 hold3 vss {0.15f*wire*cscale}
Cw68 hold vss {0.15f*wire*cscale}
Cw69 wb vss {0.15f*wire*cscale}
Cw70 wb_s vss {0.15f*wire*cscale}
Cw71 wb_p1 vss {0.15f*wire*cscale}
Cw72 wb_p2 vss {0.15f*wire*cscale}
Cw73 open_r vss {0.15f*wire*cscale}
Cw74 inb vss {0.15f*wire*cscale}
Cw75 int vss {0.15f*wire*cscale}
Cw76 qm_x vss {0.15f*wire*cscale}
Cw77 qm_n vss {0.15f*wire*cscale}
Cw78 qmn_s vss {0.15f*wire*cscale}
Cw79 qm_f vss {0.15f*wire*cscale}
Cw80 qm_q vss {0.15f*wire*cscale}
Cw81 qs_x vss {0.15f*wire*cscale}
Cw82 qs_n vss {0.15f*wire*cscale}
Cw83 qsn_s vss {0.15f*wire*cscale}
Cw84 qs_f vss {0.15f*wire*cscale}
Cw85 q vss {0.15f*wire*cscale}
Cw86 en_s vss {0.15f*wire*cscale}
Cw87 en_b vss {0.15f*wire*cscale}
Cw88 en vss {0.15f*wire*cscale}
Cw89 gated_b vss {0.15f*wire*cscale}
Cw90 gt_s vss {0.15f*wire*cscale}
Cw91 out vss {0.15f*wire*cscale}
Cw92 dl1 vss {0.15f*wire*cscale}
Cw93 dx1 vss {0.15f*wire*cscale}
Cw94 dl2 vss {0.15f*wire*cscale}
Cw95 dx2 vss {0.15f*wire*cscale}
Cw96 opening_b vss {0.15f*wire*cscale}
Cw97 pulse_b vss {0.15f*wire*cscale}
Cw98 pl_s vss {0.15f*wire*cscale}
Cw99 dr_s vss {0.15f*wire*cscale}
Cw100 div_rst vss {0.15f*wire*cscale}
.ends dqs_gate
