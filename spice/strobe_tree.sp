* strobe_tree: balanced clock tree from the delay line to 16 slicer clocks and two divider clocks
.subckt strobe_tree in inb r0 r1 r2 r3 r4 r5 r6 r7 f0 f1 f2 f3 f4 f5 f6 f7 dr df vdd vss

* wire per um on M7, each 20 um a pi section
.param rw=1 cw=0.2f

* rise tree, root at the byte centre
* Six inverters from root to leaf. The root driver and the quarter-point
* buffers are sized so that the odd and the even stages add up to the same
* delay. The p devices are slower than the n devices at ss, and with 40 ps
* more in the even stages the rise and fall leaves drifted 13 ps apart.
* The buffers on the M7 branches are sized for twice the estimated wire C at
* ss. With 36, 10 and 8 fins the far rise leaves never switched there, because
* the half-byte points swung only 0.18 to 0.67 V within a 125 ps half period.
* With 72, 20 and 16 fins the rise leaves ran 3 ps ahead of the fall leaves at
* wire=1, so the root grew less and the leaf's first inverter went to 3 fins.
* At three times the wire estimate the far rise leaves stop again at ss.
Npra r_a in vdd vdd pmos_lvt l=20n nfin=6   $ 6 fins: fan-out of 9, and the splitter keeps its load
Nnra r_a in vss vss nmos_lvt l=20n nfin=6
Nprb r_b r_a vdd vdd pmos_lvt l=20n nfin=54   $ 54 fins: three 80 um branches, about 55 fF, 110 fF at wire=2
Nnrb r_b r_a vss vss nmos_lvt l=20n nfin=54

* 80 um branches to the half-byte points and the replica
* The replica repeats one root-to-leaf path at the byte centre, with a dummy
* twin at each split, so dr and df see the same buffers, wires and loads.
Rrw1m0 r_b rw1m_1 {20*rw*rscale}
Rrw1m1 rw1m_1 rw1m_2 {20*rw*rscale}
Rrw1m2 rw1m_2 rw1m_3 {20*rw*rscale}
Rrw1m3 rw1m_3 r_hm {20*rw*rscale}
Crw1mc0 r_b vss {10*cw*wire*cscale}
Crw1mc1 rw1m_1 vss {20*cw*wire*cscale}
Crw1mc2 rw1m_2 vss {20*cw*wire*cscale}
Crw1mc3 rw1m_3 vss {20*cw*wire*cscale}
Crw1mc4 r_hm vss {10*cw*wire*cscale}
Nprhm r_gm r_hm vdd vdd pmos_lvt l=20n nfin=16   $ 16 fins: two 40 um branches, about 20 fF, 37 fF at wire=2
Nnrhm r_gm r_hm vss vss nmos_lvt l=20n nfin=16
Rrw1p0 r_b rw1p_1 {20*rw*rscale}
Rrw1p1 rw1p_1 rw1p_2 {20*rw*rscale}
Rrw1p2 rw1p_2 rw1p_3 {20*rw*rscale}
Rrw1p3 rw1p_3 r_hp {20*rw*rscale}
Crw1pc0 r_b vss {10*cw*wire*cscale}
Crw1pc1 rw1p_1 vss {20*cw*wire*cscale}
Crw1pc2 rw1p_2 vss {20*cw*wire*cscale}
Crw1pc3 rw1p_3 vss {20*cw*wire*cscale}
Crw1pc4 r_hp vss {10*cw*wire*cscale}
Nprhp r_gp r_hp vdd vdd pmos_lvt l=20n nfin=16
Nnrhp r_gp r_hp vss vss nmos_lvt l=20n nfin=16
Rrw1x0 r_b rw1x_1 {20*rw*rscale}
Rrw1x1 rw1x_1 rw1x_2 {20*rw*rscale}
Rrw1x2 rw1x_2 rw1x_3 {20*rw*rscale}
Rrw1x3 rw1x_3 r_hx {20*rw*rscale}
Crw1xc0 r_b vss {10*cw*wire*cscale}
Crw1xc1 rw1x_1 vss {20*cw*wire*cscale}
Crw1xc2 rw1x_2 vss {20*cw*wire*cscale}
Crw1xc3 rw1x_3 vss {20*cw*wire*cscale}
Crw1xc4 r_hx vss {10*cw*wire*cscale}
Nprhx r_gx r_hx vdd vdd pmos_lvt l=20n nfin=16
Nnrhx r_gx r_hx vss vss nmos_lvt l=20n nfin=16

* 40 um branches to the quarter points
Rrw2mm0 r_gm rw2mm_1 {20*rw*rscale}
Rrw2mm1 rw2mm_1 r_qmm {20*rw*rscale}
Crw2mmc0 r_gm vss {10*cw*wire*cscale}
Crw2mmc1 rw2mm_1 vss {20*cw*wire*cscale}
Crw2mmc2 r_qmm vss {10*cw*wire*cscale}
Nprqmm r_kmm r_qmm vdd vdd pmos_lvt l=20n nfin=12   $ 12 fins: two 20 um branches, about 10 fF, 18 fF at wire=2
Nnrqmm r_kmm r_qmm vss vss nmos_lvt l=20n nfin=12
Rrw2mp0 r_gm rw2mp_1 {20*rw*rscale}
Rrw2mp1 rw2mp_1 r_qmp {20*rw*rscale}
Crw2mpc0 r_gm vss {10*cw*wire*cscale}
Crw2mpc1 rw2mp_1 vss {20*cw*wire*cscale}
Crw2mpc2 r_qmp vss {10*cw*wire*cscale}
Nprqmp r_kmp r_qmp vdd vdd pmos_lvt l=20n nfin=12
Nnrqmp r_kmp r_qmp vss vss nmos_lvt l=20n nfin=12
Rrw2pm0 r_gp rw2pm_1 {20*rw*rscale}
Rrw2pm1 rw2pm_1 r_qpm {20*rw*rscale}
Crw2pmc0 r_gp vss {10*cw*wire*cscale}
Crw2pmc1 rw2pm_1 vss {20*cw*wire*cscale}
Crw2pmc2 r_qpm vss {10*cw*wire*cscale}
Nprqpm r_kpm r_qpm vdd vdd pmos_lvt l=20n nfin=12
Nnrqpm r_kpm r_qpm vss vss nmos_lvt l=20n nfin=12
Rrw2pp0 r_gp rw2pp_1 {20*rw*rscale}
Rrw2pp1 rw2pp_1 r_qpp {20*rw*rscale}
Crw2ppc0 r_gp vss {10*cw*wire*cscale}
Crw2ppc1 rw2pp_1 vss {20*cw*wire*cscale}
Crw2ppc2 r_qpp vss {10*cw*wire*cscale}
Nprqpp r_kpp r_qpp vdd vdd pmos_lvt l=20n nfin=12
Nnrqpp r_kpp r_qpp vss vss nmos_lvt l=20n nfin=12
Rrw2x0 r_gx rw2x_1 {20*rw*rscale}
Rrw2x1 rw2x_1 r_qx {20*rw*rscale}
Crw2xc0 r_gx vss {10*cw*wire*cscale}
Crw2xc1 rw2x_1 vss {20*cw*wire*cscale}
Crw2xc2 r_qx vss {10*cw*wire*cscale}
Nprqx r_kx r_qx vdd vdd pmos_lvt l=20n nfin=12
Nnrqx r_kx r_qx vss vss nmos_lvt l=20n nfin=12
Rrw2y0 r_gx rw2y_1 {20*rw*rscale}
Rrw2y1 rw2y_1 r_qy {20*rw*rscale}
Crw2yc0 r_gx vss {10*cw*wire*cscale}
Crw2yc1 rw2y_1 vss {20*cw*wire*cscale}
Crw2yc2 r_qy vss {10*cw*wire*cscale}
Nprqy r_ky r_qy vdd vdd pmos_lvt l=20n nfin=12   $ dummy load, the twin of the replica branch
Nnrqy r_ky r_qy vss vss nmos_lvt l=20n nfin=12

* 20 um branches and leaf buffers at each slice
Rrw3mmm0 r_kmm r_l0 {20*rw*rscale}
Crw3mmmc0 r_kmm vss {10*cw*wire*cscale}
Crw3mmmc1 r_l0 vss {10*cw*wire*cscale}
Nprl0 r_o0 r_l0 vdd vdd pmos_lvt l=20n nfin=3   $ 3 fins: light load on the 20 um branch, sized for the odd-even balance
Nnrl0 r_o0 r_l0 vss vss nmos_lvt l=20n nfin=3
Nprd0 r0 r_o0 vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: slicer clock input, about 2 fF, under 15 ps edge
Nnrd0 r0 r_o0 vss vss nmos_lvt l=20n nfin=4
Rrw3mmp0 r_kmm r_l1 {20*rw*rscale}
Crw3mmpc0 r_kmm vss {10*cw*wire*cscale}
Crw3mmpc1 r_l1 vss {10*cw*wire*cscale}
Nprl1 r_o1 r_l1 vdd vdd pmos_lvt l=20n nfin=3
Nnrl1 r_o1 r_l1 vss vss nmos_lvt l=20n nfin=3
Nprd1 r1 r_o1 vdd vdd pmos_lvt l=20n nfin=4
Nnrd1 r1 r_o1 vss vss nmos_lvt l=20n nfin=4
Rrw3mpm0 r_kmp r_l2 {20*rw*rscale}
Crw3mpmc0 r_kmp vss {10*cw*wire*cscale}
Crw3mpmc1 r_l2 vss {10*cw*wire*cscale}
Nprl2 r_o2 r_l2 vdd vdd pmos_lvt l=20n nfin=3
Nnrl2 r_o2 r_l2 vss vss nmos_lvt l=20n nfin=3
Nprd2 r2 r_o2 vdd vdd pmos_lvt l=20n nfin=4
Nnrd2 r2 r_o2 vss vss nmos_lvt l=20n nfin=4
Rrw3mpp0 r_kmp r_l3 {20*rw*rscale}
Crw3mppc0 r_kmp vss {10*cw*wire*cscale}
Crw3mppc1 r_l3 vss {10*cw*wire*cscale}
Nprl3 r_o3 r_l3 vdd vdd pmos_lvt l=20n nfin=3
Nnrl3 r_o3 r_l3 vss vss nmos_lvt l=20n nfin=3
Nprd3 r3 r_o3 vdd vdd pmos_lvt l=20n nfin=4
Nnrd3 r3 r_o3 vss vss nmos_lvt l=20n nfin=4
Rrw3pmm0 r_kpm r_l4 {20*rw*rscale}
Crw3pmmc0 r_kpm vss {10*cw*wire*cscale}
Crw3pmmc1 r_l4 vss {10*cw*wire*cscale}
Nprl4 r_o4 r_l4 vdd vdd pmos_lvt l=20n nfin=3
Nnrl4 r_o4 r_l4 vss vss nmos_lvt l=20n nfin=3
Nprd4 r4 r_o4 vdd vdd pmos_lvt l=20n nfin=4
Nnrd4 r4 r_o4 vss vss nmos_lvt l=20n nfin=4
Rrw3pmp0 r_kpm r_l5 {20*rw*rscale}
Crw3pmpc0 r_kpm vss {10*cw*wire*cscale}
Crw3pmpc1 r_l5 vss {10*cw*wire*cscale}
Nprl5 r_o5 r_l5 vdd vdd pmos_lvt l=20n nfin=3
Nnrl5 r_o5 r_l5 vss vss nmos_lvt l=20n nfin=3
Nprd5 r5 r_o5 vdd vdd pmos_lvt l=20n nfin=4
Nnrd5 r5 r_o5 vss vss nmos_lvt l=20n nfin=4
Rrw3ppm0 r_kpp r_l6 {20*rw*rscale}
Crw3ppmc0 r_kpp vss {10*cw*wire*cscale}
Crw3ppmc1 r_l6 vss {10*cw*wire*cscale}
Nprl6 r_o6 r_l6 vdd vdd pmos_lvt l=20n nfin=3
Nnrl6 r_o6 r_l6 vss vss nmos_lvt l=20n nfin=3
Nprd6 r6 r_o6 vdd vdd pmos_lvt l=20n nfin=4
Nnrd6 r6 r_o6 vss vss nmos_lvt l=20n nfin=4
Rrw3ppp0 r_kpp r_l7 {20*rw*rscale}
Crw3pppc0 r_kpp vss {10*cw*wire*cscale}
Crw3pppc1 r_l7 vss {10*cw*wire*cscale}
Nprl7 r_o7 r_l7 vdd vdd pmos_lvt l=20n nfin=3
Nnrl7 r_o7 r_l7 vss vss nmos_lvt l=20n nfin=3
Nprd7 r7 r_o7 vdd vdd pmos_lvt l=20n nfin=4
Nnrd7 r7 r_o7 vss vss nmos_lvt l=20n nfin=4

* replica leaf at the centre for the divider clock
Rrw3x0 r_kx r_lx {20*rw*rscale}
Crw3xc0 r_kx vss {10*cw*wire*cscale}
Crw3xc1 r_lx vss {10*cw*wire*cscale}
Nprlx r_ox r_lx vdd vdd pmos_lvt l=20n nfin=3
Nnrlx r_ox r_lx vss vss nmos_lvt l=20n nfin=3
Nprdx dr r_ox vdd vdd pmos_lvt l=20n nfin=4
Nnrdx dr r_ox vss vss nmos_lvt l=20n nfin=4
Rrw3y0 r_kx r_ly {20*rw*rscale}
Crw3yc0 r_kx vss {10*cw*wire*cscale}
Crw3yc1 r_ly vss {10*cw*wire*cscale}
Nprly r_oy r_ly vdd vdd pmos_lvt l=20n nfin=3   $ dummy load
Nnrly r_oy r_ly vss vss nmos_lvt l=20n nfin=3
Crtrim dr vss {0.7f*cscale}   $ makes up the slicer load the divider input lacks

* fall tree, root at the byte centre
Npfa f_a inb vdd vdd pmos_lvt l=20n nfin=6
Nnfa f_a inb vss vss nmos_lvt l=20n nfin=6
Npfb f_b f_a vdd vdd pmos_lvt l=20n nfin=54
Nnfb f_b f_a vss vss nmos_lvt l=20n nfin=54

* 80 um branches to the half-byte points and the replica
Rfw1m0 f_b fw1m_1 {20*rw*rscale}
Rfw1m1 fw1m_1 fw1m_2 {20*rw*rscale}
Rfw1m2 fw1m_2 fw1m_3 {20*rw*rscale}
Rfw1m3 fw1m_3 f_hm {20*rw*rscale}
Cfw1mc0 f_b vss {10*cw*wire*cscale}
Cfw1mc1 fw1m_1 vss {20*cw*wire*cscale}
Cfw1mc2 fw1m_2 vss {20*cw*wire*cscale}
Cfw1mc3 fw1m_3 vss {20*cw*wire*cscale}
Cfw1mc4 f_hm vss {10*cw*wire*cscale}
Npfhm f_gm f_hm vdd vdd pmos_lvt l=20n nfin=16
Nnfhm f_gm f_hm vss vss nmos_lvt l=20n nfin=16
Rfw1p0 f_b fw1p_1 {20*rw*rscale}
Rfw1p1 fw1p_1 fw1p_2 {20*rw*rscale}
Rfw1p2 fw1p_2 fw1p_3 {20*rw*rscale}
Rfw1p3 fw1p_3 f_hp {20*rw*rscale}
Cfw1pc0 f_b vss {10*cw*wire*cscale}
Cfw1pc1 fw1p_1 vss {20*cw*wire*cscale}
Cfw1pc2 fw1p_2 vss {20*cw*wire*cscale}
Cfw1pc3 fw1p_3 vss {20*cw*wire*cscale}
Cfw1pc4 f_hp vss {10*cw*wire*cscale}
Npfhp f_gp f_hp vdd vdd pmos_lvt l=20n nfin=16
Nnfhp f_gp f_hp vss vss nmos_lvt l=20n nfin=16
Rfw1x0 f_b fw1x_1 {20*rw*rscale}
Rfw1x1 fw1x_1 fw1x_2 {20*rw*rscale}
Rfw1x2 fw1x_2 fw1x_3 {20*rw*rscale}
Rfw1x3 fw1x_3 f_hx {20*rw*rscale}
Cfw1xc0 f_b vss {10*cw*wire*cscale}
Cfw1xc1 fw1x_1 vss {20*cw*wire*cscale}
Cfw1xc2 fw1x_2 vss {20*cw*wire*cscale}
Cfw1xc3 fw1x_3 vss {20*cw*wire*cscale}
Cfw1xc4 f_hx vss {10*cw*wire*cscale}
Npfhx f_gx f_hx vdd vdd pmos_lvt l=20n nfin=16
Nnfhx f_gx f_hx vss vss nmos_lvt l=20n nfin=16

* 40 um branches to the quarter points
Rfw2mm0 f_gm fw2mm_1 {20*rw*rscale}
Rfw2mm1 fw2mm_1 f_qmm {20*rw*rscale}
Cfw2mmc0 f_gm vss {10*cw*wire*cscale}
Cfw2mmc1 fw2mm_1 vss {20*cw*wire*cscale}
Cfw2mmc2 f_qmm vss {10*cw*wire*cscale}
Npfqmm f_kmm f_qmm vdd vdd pmos_lvt l=20n nfin=12
Nnfqmm f_kmm f_qmm vss vss nmos_lvt l=20n nfin=12
Rfw2mp0 f_gm fw2mp_1 {20*rw*rscale}
Rfw2mp1 fw2mp_1 f_qmp {20*rw*rscale}
Cfw2mpc0 f_gm vss {10*cw*wire*cscale}
Cfw2mpc1 fw2mp_1 vss {20*cw*wire*cscale}
Cfw2mpc2 f_qmp vss {10*cw*wire*cscale}
Npfqmp f_kmp f_qmp vdd vdd pmos_lvt l=20n nfin=12
Nnfqmp f_kmp f_qmp vss vss nmos_lvt l=20n nfin=12
Rfw2pm0 f_gp fw2pm_1 {20*rw*rscale}
Rfw2pm1 fw2pm_1 f_qpm {20*rw*rscale}
Cfw2pmc0 f_gp vss {10*cw*wire*cscale}
Cfw2pmc1 fw2pm_1 vss {20*cw*wire*cscale}
Cfw2pmc2 f_qpm vss {10*cw*wire*cscale}
Npfqpm f_kpm f_qpm vdd vdd pmos_lvt l=20n nfin=12
Nnfqpm f_kpm f_qpm vss vss nmos_lvt l=20n nfin=12
Rfw2pp0 f_gp fw2pp_1 {20*rw*rscale}
Rfw2pp1 fw2pp_1 f_qpp {20*rw*rscale}
Cfw2ppc0 f_gp vss {10*cw*wire*cscale}
Cfw2ppc1 fw2pp_1 vss {20*cw*wire*cscale}
Cfw2ppc2 f_qpp vss {10*cw*wire*cscale}
Npfqpp f_kpp f_qpp vdd vdd pmos_lvt l=20n nfin=12
Nnfqpp f_kpp f_qpp vss vss nmos_lvt l=20n nfin=12
Rfw2x0 f_gx fw2x_1 {20*rw*rscale}
Rfw2x1 fw2x_1 f_qx {20*rw*rscale}
Cfw2xc0 f_gx vss {10*cw*wire*cscale}
Cfw2xc1 fw2x_1 vss {20*cw*wire*cscale}
Cfw2xc2 f_qx vss {10*cw*wire*cscale}
Npfqx f_kx f_qx vdd vdd pmos_lvt l=20n nfin=12
Nnfqx f_kx f_qx vss vss nmos_lvt l=20n nfin=12
Rfw2y0 f_gx fw2y_1 {20*rw*rscale}
Rfw2y1 fw2y_1 f_qy {20*rw*rscale}
Cfw2yc0 f_gx vss {10*cw*wire*cscale}
Cfw2yc1 fw2y_1 vss {20*cw*wire*cscale}
Cfw2yc2 f_qy vss {10*cw*wire*cscale}
Npfqy f_ky f_qy vdd vdd pmos_lvt l=20n nfin=12   $ dummy load
Nnfqy f_ky f_qy vss vss nmos_lvt l=20n nfin=12

* 20 um branches and leaf buffers at each slice
Rfw3mmm0 f_kmm f_l0 {20*rw*rscale}
Cfw3mmmc0 f_kmm vss {10*cw*wire*cscale}
Cfw3mmmc1 f_l0 vss {10*cw*wire*cscale}
Npfl0 f_o0 f_l0 vdd vdd pmos_lvt l=20n nfin=3
Nnfl0 f_o0 f_l0 vss vss nmos_lvt l=20n nfin=3
Npfd0 f0 f_o0 vdd vdd pmos_lvt l=20n nfin=4
Nnfd0 f0 f_o0 vss vss nmos_lvt l=20n nfin=4
Rfw3mmp0 f_kmm f_l1 {20*rw*rscale}
Cfw3mmpc0 f_kmm vss {10*cw*wire*cscale}
Cfw3mmpc1 f_l1 vss {10*cw*wire*cscale}
Npfl1 f_o1 f_l1 vdd vdd pmos_lvt l=20n nfin=3
Nnfl1 f_o1 f_l1 vss vss nmos_lvt l=20n nfin=3
Npfd1 f1 f_o1 vdd vdd pmos_lvt l=20n nfin=4
Nnfd1 f1 f_o1 vss vss nmos_lvt l=20n nfin=4
Rfw3mpm0 f_kmp f_l2 {20*rw*rscale}
Cfw3mpmc0 f_kmp vss {10*cw*wire*cscale}
Cfw3mpmc1 f_l2 vss {10*cw*wire*cscale}
Npfl2 f_o2 f_l2 vdd vdd pmos_lvt l=20n nfin=3
Nnfl2 f_o2 f_l2 vss vss nmos_lvt l=20n nfin=3
Npfd2 f2 f_o2 vdd vdd pmos_lvt l=20n nfin=4
Nnfd2 f2 f_o2 vss vss nmos_lvt l=20n nfin=4
Rfw3mpp0 f_kmp f_l3 {20*rw*rscale}
Cfw3mppc0 f_kmp vss {10*cw*wire*cscale}
Cfw3mppc1 f_l3 vss {10*cw*wire*cscale}
Npfl3 f_o3 f_l3 vdd vdd pmos_lvt l=20n nfin=3
Nnfl3 f_o3 f_l3 vss vss nmos_lvt l=20n nfin=3
Npfd3 f3 f_o3 vdd vdd pmos_lvt l=20n nfin=4
Nnfd3 f3 f_o3 vss vss nmos_lvt l=20n nfin=4
Rfw3pmm0 f_kpm f_l4 {20*rw*rscale}
Cfw3pmmc0 f_kpm vss {10*cw*wire*cscale}
Cfw3pmmc1 f_l4 vss {10*cw*wire*cscale}
Npfl4 f_o4 f_l4 vdd vdd pmos_lvt l=20n nfin=3
Nnfl4 f_o4 f_l4 vss vss nmos_lvt l=20n nfin=3
Npfd4 f4 f_o4 vdd vdd pmos_lvt l=20n nfin=4
Nnfd4 f4 f_o4 vss vss nmos_lvt l=20n nfin=4
Rfw3pmp0 f_kpm f_l5 {20*rw*rscale}
Cfw3pmpc0 f_kpm vss {10*cw*wire*cscale}
Cfw3pmpc1 f_l5 vss {10*cw*wire*cscale}
Npfl5 f_o5 f_l5 vdd vdd pmos_lvt l=20n nfin=3
Nnfl5 f_o5 f_l5 vss vss nmos_lvt l=20n nfin=3
Npfd5 f5 f_o5 vdd vdd pmos_lvt l=20n nfin=4
Nnfd5 f5 f_o5 vss vss nmos_lvt l=20n nfin=4
Rfw3ppm0 f_kpp f_l6 {20*rw*rscale}
Cfw3ppmc0 f_kpp vss {10*cw*wire*cscale}
Cfw3ppmc1 f_l6 vss {10*cw*wire*cscale}
Npfl6 f_o6 f_l6 vdd vdd pmos_lvt l=20n nfin=3
Nnfl6 f_o6 f_l6 vss vss nmos_lvt l=20n nfin=3
Npfd6 f6 f_o6 vdd vdd pmos_lvt l=20n nfin=4
Nnfd6 f6 f_o6 vss vss nmos_lvt l=20n nfin=4
Rfw3ppp0 f_kpp f_l7 {20*rw*rscale}
Cfw3pppc0 f_kpp vss {10*cw*wire*cscale}
Cfw3pppc1 f_l7 vss {10*cw*wire*cscale}
Npfl7 f_o7 f_l7 vdd vdd pmos_lvt l=20n nfin=3
Nnfl7 f_o7 f_l7 vss vss nmos_lvt l=20n nfin=3
Npfd7 f7 f_o7 vdd vdd pmos_lvt l=20n nfin=4
Nnfd7 f7 f_o7 vss vss nmos_lvt l=20n nfin=4

* replica leaf at the centre for the divider clock
Rfw3x0 f_kx f_lx {20*rw*rscale}
Cfw3xc0 f_kx vss {10*cw*wire*cscale}
Cfw3xc1 f_lx vss {10*cw*wire*cscale}
Npflx f_ox f_lx vdd vdd pmos_lvt l=20n nfin=3
Nnflx f_ox f_lx vss vss nmos_lvt l=20n nfin=3
Npfdx df f_ox vdd vdd pmos_lvt l=20n nfin=4
Nnfdx df f_ox vss vss nmos_lvt l=20n nfin=4
Rfw3y0 f_kx f_ly {20*rw*rscale}
Cfw3yc0 f_kx vss {10*cw*wire*cscale}
Cfw3yc1 f_ly vss {10*cw*wire*cscale}
Npfly f_oy f_ly vdd vdd pmos_lvt l=20n nfin=3   $ dummy load
Nnfly f_oy f_ly vss vss nmos_lvt l=20n nfin=3
Cftrim df vss {0.7f*cscale}

* local wiring at the buffers
Cl1 r_a vss {0.15f*wire*cscale}
Cl2 r_b vss {0.15f*wire*cscale}
Cl3 r_gm vss {0.15f*wire*cscale}
Cl4 r_gp vss {0.15f*wire*cscale}
Cl5 r_gx vss {0.15f*wire*cscale}
Cl6 r_kmm vss {0.15f*wire*cscale}
Cl7 r_kmp vss {0.15f*wire*cscale}
Cl8 r_kpm vss {0.15f*wire*cscale}
Cl9 r_kpp vss {0.15f*wire*cscale}
Cl10 r_kx vss {0.15f*wire*cscale}
Cl11 r_ky vss {0.15f*wire*cscale}
Cl12 r_o0 vss {0.15f*wire*cscale}
Cl13 r0 vss {0.15f*wire*cscale}
Cl14 r_o1 vss {0.15f*wire*cscale}
Cl15 r1 vss {0.15f*wire*cscale}
Cl16 r_o2 vss {0.15f*wire*cscale}
Cl17 r2 vss {0.15f*wire*cscale}
Cl18 r_o3 vss {0.15f*wire*cscale}
Cl19 r3 vss {0.15f*wire*cscale}
Cl20 r_o4 vss {0.15f*wire*cscale}
Cl21 r4 vss {0.15f*wire*cscale}
Cl22 r_o5 vss {0.15f*wire*cscale}
Cl23 r5 vss {0.15f*wire*cscale}
Cl24 r_o6 vss {0.15f*wire*cscale}
Cl25 r6 vss {0.15f*wire*cscale}
Cl26 r_o7 vss {0.15f*wire*cscale}
Cl27 r7 vss {0.15f*wire*cscale}
Cl28 r_ox vss {0.15f*wire*cscale}
Cl29 dr vss {0.15f*wire*cscale}
Cl30 r_oy vss {0.15f*wire*cscale}
Cl31 f_a vss {0.15f*wire*cscale}
Cl32 f_b vss {0.15f*wire*cscale}
Cl33 f_gm vss {0.15f*wire*cscale}
Cl34 f_gp vss {0.15f*wire*cscale}
Cl35 f_gx vss {0.15f*wire*cscale}
Cl36 f_kmm vss {0.15f*wire*cscale}
Cl37 f_kmp vss {0.15f*wire*cscale}
Cl38 f_kpm vss {0.15f*wire*cscale}
Cl39 f_kpp vss {0.15f*wire*cscale}
Cl40 f_kx vss {0.15f*wire*cscale}
Cl41 f_ky vss {0.15f*wire*cscale}
Cl42 f_o0 vss {0.15f*wire*cscale}
Cl43 f0 vss {0.15f*wire*cscale}
Cl44 f_o1 vss {0.15f*wire*cscale}
Cl45 f1 vss {0.15f*wire*cscale}
Cl46 f_o2 vss {0.15f*wire*cscale}
Cl47 f2 vss {0.15f*wire*cscale}
Cl48 f_o3 vss {0.15f*wire*cscale}
Cl49 f3 vss {0.15f*wire*cscale}
Cl50 f_o4 vss {0.15f*wire*cscale}
Cl51 f4 vss {0.15f*wire*cscale}
Cl52 f_o5 vss {0.15f*wire*cscale}
Cl53 f5 vss {0.15f*wire*cscale}
Cl54 f_o6 vss {0.15f*wire*cscale}
Cl55 f6 vss {0.15f*wire*cscale}
Cl56 f_o7 vss {0.15f*wire*cscale}
Cl57 f7 vss {0.15f*wire*cscale}
Cl58 f_ox vss {0.15f*wire*cscale}
Cl59 df vss {0.15f*wire*cscale}
Cl60 f_oy vss {0.15f*wire*cscale}
.ends strobe_tree
