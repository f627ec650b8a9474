* dqs_receiver: POD differential strobe receiver with CMOS output
.subckt dqs_receiver inp inn out vdd vss

* bias
Rb vdd vb {6k*rscale}   $ about 30 uA into the diode at tt
Nbias vb vb vss vss nmos_rvt l=20n nfin=2

* first stage, resistor loads
Ntail1 t1 vb vss vss nmos_rvt l=20n nfin=4   $ about 60 uA, twice the diode
Nin1 a1 inp t1 vss nmos_lvt l=20n nfin=6   $ 6 fins: gain at the 0.57 V POD common mode
Nin2 a2 inn t1 vss nmos_lvt l=20n nfin=6
Rl1 vdd a1 {4k*rscale}   $ about 230 mV swing per side
Rl2 vdd a2 {4k*rscale}

* second stage, two mirror loads with swapped inputs
Ntail2 t2 vb vss vss nmos_rvt l=20n nfin=2   $ 2 fins: light tail keeps the mirror output swinging to 0.2 V
Nq1 m1 a2 t2 vss nmos_lvt l=20n nfin=4
Nq2 y1 a1 t2 vss nmos_lvt l=20n nfin=4
Nqp1 m1 m1 vdd vdd pmos_lvt l=20n nfin=2
Nqp2 y1 m1 vdd vdd pmos_lvt l=20n nfin=2
Ntail3 t3 vb vss vss nmos_rvt l=20n nfin=2
Nq3 m2 a1 t3 vss nmos_lvt l=20n nfin=4
Nq4 y2 a2 t3 vss nmos_lvt l=20n nfin=4
Nqp3 m2 m2 vdd vdd pmos_lvt l=20n nfin=2
Nqp4 y2 m2 vdd vdd pmos_lvt l=20n nfin=2

* restore to full swing
Npz1 z1 y1 vdd vdd pmos_lvt l=20n nfin=1
Nnz1 z1 y1 vss vss nmos_lvt l=20n nfin=1
Npz2 z2 y2 vdd vdd pmos_lvt l=20n nfin=1
Nnz2 z2 y2 vss vss nmos_lvt l=20n nfin=1
Npk1 z1 z2 vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: pulls the two crossings together
Nnk1 z1 z2 vss vss nmos_lvt l=20n nfin=1
Npk2 z2 z1 vdd vdd pmos_lvt l=20n nfin=1
Nnk2 z2 z1 vss vss nmos_lvt l=20n nfin=1
Npo out z1 vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: the gate's clock and data inputs
Nno out z1 vss vss nmos_lvt l=20n nfin=2
Npd zd z2 vdd vdd pmos_lvt l=20n nfin=2   $ dummy matches the load on z2
Nnd zd z2 vss vss nmos_lvt l=20n nfin=2

* local wiring
Cw1 vb vss {0.15f*wire*cscale}
Cw2 t1 vss {0.15f*wire*cscale}
Cw3 a1 vss {0.15f*wire*cscale}
Cw4 a2 vss {0.15f*wire*cscale}
Cw5 t2 vss {0.15f*wire*cscale}
Cw6 m1 vss {0.15f*wire*cscale}
Cw7 y1 vss {0.15f*wire*cscale}
Cw8 t3 vss {0.15f*wire*cscale}
Cw9 m2 vss {0.15f*wire*cscale}
Cw10 y2 vss {0.15f*wire*cscale}
Cw11 z1 vss {0.15f*wire*cscale}
Cw12 z2 vss {0.15f*wire*cscale}
Cw13 zd vss {0.15f*wire*cscale}
Cw14 out vss {0.15f*wire*cscale}
.ends dqs_receiver
