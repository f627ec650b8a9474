* POD pull-up leg, 240 ohm, ZQ trimmed
.subckt pod_leg_up up c0 c1 c2 c3 c4 pad vddq vss

* main gate, inverter
Nmain_n gate_main up vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 15 ps edge into the 30-fin main gate
Nmain_p gate_main up vddq vddq pmos_lvt l=20n nfin=4
Cgate_main gate_main vss {0.15f*wire*cscale}

* trim gates, NAND2 of up and c_k
* The up input sits on the top NMOS, next to the output, to keep the data edge fast.
Nt0_na gate0 up mid0 vss nmos_lvt l=20n nfin=2 $ 4-fin load, 12 ps edge
Nt0_nb mid0 c0 vss vss nmos_lvt l=20n nfin=2
Nt0_pa gate0 up vddq vddq pmos_lvt l=20n nfin=1
Nt0_pb gate0 c0 vddq vddq pmos_lvt l=20n nfin=1
Cgate0 gate0 vss {0.15f*wire*cscale}
Cmid0 mid0 vss {0.15f*wire*cscale}

Nt1_na gate1 up mid1 vss nmos_lvt l=20n nfin=3 $ 8-fin load
Nt1_nb mid1 c1 vss vss nmos_lvt l=20n nfin=3
Nt1_pa gate1 up vddq vddq pmos_lvt l=20n nfin=2
Nt1_pb gate1 c1 vddq vddq pmos_lvt l=20n nfin=2
Cgate1 gate1 vss {0.15f*wire*cscale}
Cmid1 mid1 vss {0.15f*wire*cscale}

Nt2_na gate2 up mid2 vss nmos_lvt l=20n nfin=4 $ 16-fin load
Nt2_nb mid2 c2 vss vss nmos_lvt l=20n nfin=4
Nt2_pa gate2 up vddq vddq pmos_lvt l=20n nfin=3
Nt2_pb gate2 c2 vddq vddq pmos_lvt l=20n nfin=3
Cgate2 gate2 vss {0.15f*wire*cscale}
Cmid2 mid2 vss {0.15f*wire*cscale}

Nt3_na gate3 up mid3 vss nmos_lvt l=20n nfin=7 $ 32-fin load
Nt3_nb mid3 c3 vss vss nmos_lvt l=20n nfin=7
Nt3_pa gate3 up vddq vddq pmos_lvt l=20n nfin=4
Nt3_pb gate3 c3 vddq vddq pmos_lvt l=20n nfin=4
Cgate3 gate3 vss {0.15f*wire*cscale}
Cmid3 mid3 vss {0.15f*wire*cscale}

Nt4_na gate4 up mid4 vss nmos_lvt l=20n nfin=13 $ 64-fin load, 15 ps edge, 20 ps at ss
Nt4_nb mid4 c4 vss vss nmos_lvt l=20n nfin=13
Nt4_pa gate4 up vddq vddq pmos_lvt l=20n nfin=7
Nt4_pb gate4 c4 vddq vddq pmos_lvt l=20n nfin=7
Cgate4 gate4 vss {0.15f*wire*cscale}
Cmid4 mid4 vss {0.15f*wire*cscale}

* output devices
* The unit is 4 fins and the main device 30, so 240 ohm falls near code 5 at ff and 26 at ss.
Nout_main drain gate_main vddq vddq pmos_lvt l=20n nfin=30
Nout0 drain gate0 vddq vddq pmos_lvt l=20n nfin=4
Nout1 drain gate1 vddq vddq pmos_lvt l=20n nfin=8
Nout2 drain gate2 vddq vddq pmos_lvt l=20n nfin=16
Nout3 drain gate3 vddq vddq pmos_lvt l=20n nfin=32
Nout4 drain gate4 vddq vddq pmos_lvt l=20n nfin=64
Cdrain drain vss {0.15f*wire*cscale}

* series resistor
* 130 ohm, over half the leg at tt, to keep the leg close to linear over the POD swing.
Rleg drain pad {130*rscale}
Cpad pad vss {0.15f*wire*cscale}
.ends pod_leg_up
