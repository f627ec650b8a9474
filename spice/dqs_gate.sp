* dqs_gate: read strobe gate with self-closing enable and divider reset pulse
.subckt dqs_gate in gate_open gp0 gp1 clk4 rst out div_rst vdd vss

* local clock and reset
Npck1 ckb clk4 vdd vdd pmos_lvt l=20n nfin=1
Nnck1 ckb clk4 vss vss nmos_lvt l=20n nfin=1
Npck2 ck ckb vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: eight pass gates
Nnck2 ck ckb vss vss nmos_lvt l=20n nfin=2
Nprs1 rstb rst vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: eight NAND inputs
Nnrs1 rstb rst vss vss nmos_lvt l=20n nfin=2

* sample gate_open on the clk4 fall
* With clk4 rising on every tx_clk rise, the fall 125 ps later gives 95 ps of
* setup after the 30 ps launch of gate_open and 155 ps of hold.
Nnfmi fm_x ck gate_open vss nmos_lvt l=20n nfin=1
Npfmi fm_x ckb gate_open vdd pmos_lvt l=20n nfin=1
Npfmna fm_n fm_x vdd vdd pmos_lvt l=20n nfin=1
Npfmnb fm_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nnfmna fm_n fm_x fmn_s vss nmos_lvt l=20n nfin=1
Nnfmnb fmn_s rstb vss vss nmos_lvt l=20n nfin=1
Npfmf fm_f fm_n vdd vdd pmos_lvt l=20n nfin=1
Nnfmf fm_f fm_n vss vss nmos_lvt l=20n nfin=1
Nnfmk fm_x ckb fm_f vss nmos_lvt l=20n nfin=1
Npfmk fm_x ck fm_f vdd pmos_lvt l=20n nfin=1
Npfmq fm_q fm_n vdd vdd pmos_lvt l=20n nfin=1
Nnfmq fm_q fm_n vss vss nmos_lvt l=20n nfin=1
Nnfsi fs_x ckb fm_q vss nmos_lvt l=20n nfin=1
Npfsi fs_x ck fm_q vdd pmos_lvt l=20n nfin=1
Npfsna fs_n fs_x vdd vdd pmos_lvt l=20n nfin=1
Npfsnb fs_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nnfsna fs_n fs_x fsn_s vss nmos_lvt l=20n nfin=1
Nnfsnb fsn_s rstb vss vss nmos_lvt l=20n nfin=1
Npfsf fs_f fs_n vdd vdd pmos_lvt l=20n nfin=1
Nnfsf fs_f fs_n vss vss nmos_lvt l=20n nfin=1
Nnfsk fs_x ck fs_f vss nmos_lvt l=20n nfin=1
Npfsk fs_x ckb fs_f vdd pmos_lvt l=20n nfin=1
Npfsq s0 fs_n vdd vdd pmos_lvt l=20n nfin=1
Nnfsq s0 fs_n vss vss nmos_lvt l=20n nfin=1

* half-cycle steps, one latch per clk4 phase
Nnl1i l1_x ck s0 vss nmos_lvt l=20n nfin=1
Npl1i l1_x ckb s0 vdd pmos_lvt l=20n nfin=1
Npl1na l1_n l1_x vdd vdd pmos_lvt l=20n nfin=1
Npl1nb l1_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nnl1na l1_n l1_x l1n_s vss nmos_lvt l=20n nfin=1
Nnl1nb l1n_s rstb vss vss nmos_lvt l=20n nfin=1
Npl1f l1_f l1_n vdd vdd pmos_lvt l=20n nfin=1
Nnl1f l1_f l1_n vss vss nmos_lvt l=20n nfin=1
Nnl1k l1_x ckb l1_f vss nmos_lvt l=20n nfin=1
Npl1k l1_x ck l1_f vdd pmos_lvt l=20n nfin=1
Npl1q s1 l1_n vdd vdd pmos_lvt l=20n nfin=1
Nnl1q s1 l1_n vss vss nmos_lvt l=20n nfin=1
Nnl2i l2_x ckb s1 vss nmos_lvt l=20n nfin=1
Npl2i l2_x ck s1 vdd pmos_lvt l=20n nfin=1
Npl2na l2_n l2_x vdd vdd pmos_lvt l=20n nfin=1
Npl2nb l2_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nnl2na l2_n l2_x l2n_s vss nmos_lvt l=20n nfin=1
Nnl2nb l2n_s rstb vss vss nmos_lvt l=20n nfin=1
Npl2f l2_f l2_n vdd vdd pmos_lvt l=20n nfin=1
Nnl2f l2_f l2_n vss vss nmos_lvt l=20n nfin=1
Nnl2k l2_x ck l2_f vss nmos_lvt l=20n nfin=1
Npl2k l2_x ckb l2_f vdd pmos_lvt l=20n nfin=1
Npl2q s2 l2_n vdd vdd pmos_lvt l=20n nfin=1
Nnl2q s2 l2_n vss vss nmos_lvt l=20n nfin=1
Nnl3i l3_x ck s2 vss nmos_lvt l=20n nfin=1
Npl3i l3_x ckb s2 vdd pmos_lvt l=20n nfin=1
Npl3na l3_n l3_x vdd vdd pmos_lvt l=20n nfin=1
Npl3nb l3_n rstb vdd vdd pmos_lvt l=20n nfin=1
Nnl3na l3_n l3_x l3n_s vss nmos_lvt l=20n nfin=1
Nnl3nb l3n_s rstb vss vss nmos_lvt l=20n nfin=1
Npl3f l3_f l3_n vdd vdd pmos_lvt l=20n nfin=1
Nnl3f l3_f l3_n vss vss nmos_lvt l=20n nfin=1
Nnl3k l3_x ckb l3_f vss nmos_lvt l=20n nfin=1
Npl3k l3_x ck l3_f vdd pmos_lvt l=20n nfin=1
Npl3q s3 l3_n vdd vdd pmos_lvt l=20n nfin=1
Nnl3q s3 l3_n vss vss nmos_lvt l=20n nfin=1

* gate_phase select
Npgs0 gp0b gp0 vdd vdd pmos_lvt l=20n nfin=1
Nngs0 gp0b gp0 vss vss nmos_lvt l=20n nfin=1
Npgt0 gp0t gp0b vdd vdd pmos_lvt l=20n nfin=1
Nngt0 gp0t gp0b vss vss nmos_lvt l=20n nfin=1
Npgs1 gp1b gp1 vdd vdd pmos_lvt l=20n nfin=1
Nngs1 gp1b gp1 vss vss nmos_lvt l=20n nfin=1
Npgt1 gp1t gp1b vdd vdd pmos_lvt l=20n nfin=1
Nngt1 gp1t gp1b vss vss nmos_lvt l=20n nfin=1
Nnsa0 ma gp0b s0 vss nmos_lvt l=20n nfin=1
Npsa0 ma gp0t s0 vdd pmos_lvt l=20n nfin=1
Nnsa1 ma gp0t s1 vss nmos_lvt l=20n nfin=1
Npsa1 ma gp0b s1 vdd pmos_lvt l=20n nfin=1
Nnsb0 mb gp0b s2 vss nmos_lvt l=20n nfin=1
Npsb0 mb gp0t s2 vdd pmos_lvt l=20n nfin=1
Nnsb1 mb gp0t s3 vss nmos_lvt l=20n nfin=1
Npsb1 mb gp0b s3 vdd pmos_lvt l=20n nfin=1
Nnsc0 mo gp1b ma vss nmos_lvt l=20n nfin=1
Npsc0 mo gp1t ma vdd pmos_lvt l=20n nfin=1
Nnsc1 mo gp1t mb vss nmos_lvt l=20n nfin=1
Npsc1 mo gp1b mb vdd pmos_lvt l=20n nfin=1
Npor1 open_b mo vdd vdd pmos_lvt l=20n nfin=1
Nnor1 open_b mo vss vss nmos_lvt l=20n nfin=1
Npor2 open_r open_b vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: enable, close flop and pulse chain
Nnor2 open_r open_b vss vss nmos_lvt l=20n nfin=2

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
Nngta gated_b in gt_s vss nmos_lvt l=20n nfin=2
Nngtb gt_s en vss vss nmos_lvt l=20n nfin=2
Npout out gated_b vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: delay line input and wire
Nnout out gated_b vss vss nmos_lvt l=20n nfin=4

* divider reset pulse
* Five slow inverters give about 80 ps, so the pulse is long enough for the
* dividers and ends well before the toggling preamble.
Npd1 dl1 open_r vdd vdd pmos_rvt l=20n nfin=1   $ rvt, 1 fin and a load capacitor: about 16 ps a stage
Nnd1 dl1 open_r vss vss nmos_rvt l=20n nfin=1
Cd1 dl1 vss {0.45f*cscale}
Npd2 dl2 dl1 vdd vdd pmos_rvt l=20n nfin=1
Nnd2 dl2 dl1 vss vss nmos_rvt l=20n nfin=1
Cd2 dl2 vss {0.45f*cscale}
Npd3 dl3 dl2 vdd vdd pmos_rvt l=20n nfin=1
Nnd3 dl3 dl2 vss vss nmos_rvt l=20n nfin=1
Cd3 dl3 vss {0.45f*cscale}
Npd4 dl4 dl3 vdd vdd pmos_rvt l=20n nfin=1
Nnd4 dl4 dl3 vss vss nmos_rvt l=20n nfin=1
Cd4 dl4 vss {0.45f*cscale}
Npd5 dl5 dl4 vdd vdd pmos_rvt l=20n nfin=1
Nnd5 dl5 dl4 vss vss nmos_rvt l=20n nfin=1
Cd5 dl5 vss {0.45f*cscale}
Nppla pulse_b open_r vdd vdd pmos_lvt l=20n nfin=1
Npplb pulse_b dl5 vdd vdd pmos_lvt l=20n nfin=1
Nnpla pulse_b open_r pl_s vss nmos_lvt l=20n nfin=1
Nnplb pl_s dl5 vss vss nmos_lvt l=20n nfin=1
Npdra div_rst pulse_b vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: two divider reset inputs
Npdrb div_rst rstb vdd vdd pmos_lvt l=20n nfin=2
Nndra div_rst pulse_b dr_s vss nmos_lvt l=20n nfin=2
Nndrb dr_s rstb vss vss nmos_lvt l=20n nfin=2

* local wiring
Cw1 ckb vss {0.15f*wire*cscale}
Cw2 ck vss {0.15f*wire*cscale}
Cw3 rstb vss {0.15f*wire*cscale}
Cw4 fm_n vss {0.15f*wire*cscale}
Cw5 fmn_s vss {0.15f*wire*cscale}
Cw6 fm_f vss {0.15f*wire*cscale}
Cw7 fm_q vss {0.15f*wire*cscale}
Cw8 fm_x vss {0.15f*wire*cscale}
Cw9 fs_n vss {0.15f*wire*cscale}
Cw10 fsn_s vss {0.15f*wire*cscale}
Cw11 fs_f vss {0.15f*wire*cscale}
Cw12 s0 vss {0.15f*wire*cscale}
Cw13 fs_x vss {0.15f*wire*cscale}
Cw14 l1_n vss {0.15f*wire*cscale}
Cw15 l1n_s vss {0.15f*wire*cscale}
Cw16 l1_f vss {0.15f*wire*cscale}
Cw17 s1 vss {0.15f*wire*cscale}
Cw18 l1_x vss {0.15f*wire*cscale}
Cw19 l2_n vss {0.15f*wire*cscale}
Cw20 l2n_s vss {0.15f*wire*cscale}
Cw21 l2_f vss {0.15f*wire*cscale}
Cw22 s2 vss {0.15f*wire*cscale}
Cw23 l2_x vss {0.15f*wire*cscale}
Cw24 l3_n vss {0.15f*wire*cscale}
Cw25 l3n_s vss {0.15f*wire*cscale}
Cw26 l3_f vss {0.15f*wire*cscale}
Cw27 s3 vss {0.15f*wire*cscale}
Cw28 l3_x vss {0.15f*wire*cscale}
Cw29 gp0b vss {0.15f*wire*cscale}
Cw30 gp0t vss {0.15f*wire*cscale}
Cw31 gp1b vss {0.15f*wire*cscale}
Cw32 gp1t vss {0.15f*wire*cscale}
Cw33 ma vss {0.15f*wire*cscale}
Cw34 mb vss {0.15f*wire*cscale}
Cw35 mo vss {0.15f*wire*cscale}
Cw36 open_b vss {0.15f*wire*cscale}
Cw37 open_r vss {0.15f*wire*cscale}
Cw38 inb vss {0.15f*wire*cscale}
Cw39 int vss {0.15f*wire*cscale}
Cw40 qm_n vss {0.15f*wire*cscale}
Cw41 qmn_s vss {0.15f*wire*cscale}
Cw42 qm_f vss {0.15f*wire*cscale}
Cw43 qm_q vss {0.15f*wire*cscale}
Cw44 qm_x vss {0.15f*wire*cscale}
Cw45 qs_n vss {0.15f*wire*cscale}
Cw46 qsn_s vss {0.15f*wire*cscale}
Cw47 qs_f vss {0.15f*wire*cscale}
Cw48 q vss {0.15f*wire*cscale}
Cw49 qs_x vss {0.15f*wire*cscale}
Cw50 en_b vss {0.15f*wire*cscale}
Cw51 en_s vss {0.15f*wire*cscale}
Cw52 en vss {0.15f*wire*cscale}
Cw53 gated_b vss {0.15f*wire*cscale}
Cw54 gt_s vss {0.15f*wire*cscale}
Cw55 out vss {0.15f*wire*cscale}
Cw56 dl1 vss {0.15f*wire*cscale}
Cw57 dl2 vss {0.15f*wire*cscale}
Cw58 dl3 vss {0.15f*wire*cscale}
Cw59 dl4 vss {0.15f*wire*cscale}
Cw60 dl5 vss {0.15f*wire*cscale}
Cw61 pulse_b vss {0.15f*wire*cscale}
Cw62 pl_s vss {0.15f*wire*cscale}
Cw63 div_rst vss {0.15f*wire*cscale}
Cw64 dr_s vss {0.15f*wire*cscale}
.ends dqs_gate
