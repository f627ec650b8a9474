* divider: divide-by-two with asynchronous reset
.subckt divider clk rst q qb vdd vss

* local clock phases
Nmp1 ckb clk vdd vdd pmos_lvt l=20n nfin=3   $ 3 fins: the second phase and four pass gates
Nmn1 ckb clk vss vss nmos_lvt l=20n nfin=3
Nmp2 ck ckb vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: four pass gates, slave opens fast
Nmn2 ck ckb vss vss nmos_lvt l=20n nfin=4
Nmp3 rstb rst vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: reset is quasi-static
Nmn3 rstb rst vss vss nmos_lvt l=20n nfin=1

* master, open while clk is low, takes qb
Nmn4 qb ckb m1 vss nmos_lvt l=20n nfin=2   $ 2 fins: a half period to settle
Nmp4 qb ck m1 vdd pmos_lvt l=20n nfin=2
Nmp5 m2 m1 vdd vdd pmos_lvt l=20n nfin=3   $ nand with rstb, 3 fins: drives the output stage through the slave
Nmp6 m2 rstb vdd vdd pmos_lvt l=20n nfin=3
Nmn5 m2 m1 mx vss nmos_lvt l=20n nfin=5   $ 5 fins: two in series
Nmn6 mx rstb vss vss nmos_lvt l=20n nfin=5
Nmp7 mf m2 vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: keeper
Nmn7 mf m2 vss vss nmos_lvt l=20n nfin=1
Nmn8 mf ck m1 vss nmos_lvt l=20n nfin=1
Nmp8 mf ckb m1 vdd pmos_lvt l=20n nfin=1

* slave, open while clk is high
Nmn9 m2 ck s1 vss nmos_lvt l=20n nfin=3   $ 3 fins: clk to q is the serialiser's critical path
Nmp9 m2 ckb s1 vdd pmos_lvt l=20n nfin=3
Nmp10 sx s1 vdd vdd pmos_lvt l=20n nfin=3   $ nor with rst, 3 fins: two in series
Nmp11 s2 rst sx vdd pmos_lvt l=20n nfin=3
Nmn10 s2 s1 vss vss nmos_lvt l=20n nfin=2   $ 2 fins: qb and the keeper only
Nmn11 s2 rst vss vss nmos_lvt l=20n nfin=2
Nmp12 sf s2 vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: keeper
Nmn12 sf s2 vss vss nmos_lvt l=20n nfin=1
Nmn13 sf ckb s1 vss nmos_lvt l=20n nfin=1
Nmp13 sf ck s1 vdd pmos_lvt l=20n nfin=1

* outputs
Nmp14 q s1 vdd vdd pmos_lvt l=20n nfin=8   $ 8 fins: 3 fF, an inverter 4/4 and the mux4to2 clock input
Nmn14 q s1 vss vss nmos_lvt l=20n nfin=8
Nmp15 qb s2 vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: 3 fF, an inverter 4/4 and the master input
Nmn15 qb s2 vss vss nmos_lvt l=20n nfin=4

* wiring
Cckb ckb vss {0.15f*wire*cscale}
Cck ck vss {0.15f*wire*cscale}
Crstb rstb vss {0.15f*wire*cscale}
Cm1 m1 vss {0.15f*wire*cscale}
Cm2 m2 vss {0.15f*wire*cscale}
Cmx mx vss {0.15f*wire*cscale}
Cmf mf vss {0.15f*wire*cscale}
Cs1 s1 vss {0.15f*wire*cscale}
Cs2 s2 vss {0.15f*wire*cscale}
Csx sx vss {0.15f*wire*cscale}
Csf sf vss {0.15f*wire*cscale}
Cq q vss {0.15f*wire*cscale}
Cqb qb vss {0.15f*wire*cscale}

.ends divider
