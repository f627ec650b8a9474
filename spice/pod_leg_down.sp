* POD pull-down leg, 240 ohm, ZQ trimmed
.subckt pod_leg_down dn c0 c1 c2 c3 c4 pad vddq vss

* main gate, two inverters
* Two stages here, like the trim path, so every gate of the leg moves together.
Nmain1_n main_b dn vss vss nmos_lvt l=20n nfin=1
Nmain1_p main_b dn vddq vddq pmos_lvt l=20n nfin=1
Cmain_b main_b vss {0.15f*wire*cscale}
Nmain2_n gate_main main_b vss vss nmos_lvt l=20n nfin=3 $ 27-fin main gate, 14 ps edge
Nmain2_p gate_main main_b vddq vddq pmos_lvt l=20n nfin=4
Cgate_main gate_main vss {0.15f*wire*cscale}

* trim gates, NAND2 then inverter
Nt0_na nand0 dn mid0 vss nmos_lvt l=20n nfin=1
Nt0_nb mid0 c0 vss vss nmos_lvt l=20n nfin=1
Nt0_pa nand0 dn vddq vddq pmos_lvt l=20n nfin=1
Nt0_pb nand0 c0 vddq vddq pmos_lvt l=20n nfin=1
Nt0_n gate0 nand0 vss vss nmos_lvt l=20n nfin=1 $ 3-fin load
Nt0_p gate0 nand0 vddq vddq pmos_lvt l=20n nfin=1
Cnand0 nand0 vss {0.15f*wire*cscale}
Cmid0 mid0 vss {0.15f*wire*cscale}
Cgate0 gate0 vss {0.15f*wire*cscale}

Nt1_na nand1 dn mid1 vss nmos_lvt l=20n nfin=1
Nt1_nb mid1 c1 vss vss nmos_lvt l=20n nfin=1
Nt1_pa nand1 dn vddq vddq pmos_lvt l=20n nfin=1
Nt1_pb nand1 c1 vddq vddq pmos_lvt l=20n nfin=1
Nt1_n gate1 nand1 vss vss nmos_lvt l=20n nfin=1 $ 6-fin load
Nt1_p gate1 nand1 vddq vddq pmos_lvt l=20n nfin=2
Cnand1 nand1 vss {0.15f*wire*cscale}
Cmid1 mid1 vss {0.15f*wire*cscale}
Cgate1 gate1 vss {0.15f*wire*cscale}

Nt2_na nand2 dn mid2 vss nmos_lvt l=20n nfin=1
Nt2_nb mid2 c2 vss vss nmos_lvt l=20n nfin=1
Nt2_pa nand2 dn vddq vddq pmos_lvt l=20n nfin=1
Nt2_pb nand2 c2 vddq vddq pmos_lvt l=20n nfin=1
Nt2_n gate2 nand2 vss vss nmos_lvt l=20n nfin=1 $ 12-fin load
Nt2_p gate2 nand2 vddq vddq pmos_lvt l=20n nfin=2
Cnand2 nand2 vss {0.15f*wire*cscale}
Cmid2 mid2 vss {0.15f*wire*cscale}
Cgate2 gate2 vss {0.15f*wire*cscale}

Nt3_na nand3 dn mid3 vss nmos_lvt l=20n nfin=2
Nt3_nb mid3 c3 vss vss nmos_lvt l=20n nfin=2
Nt3_pa nand3 dn vddq vddq pmos_lvt l=20n nfin=1
Nt3_pb nand3 c3 vddq vddq pmos_lvt l=20n nfin=1
Nt3_n gate3 nand3 vss vss nmos_lvt l=20n nfin=2 $ 24-fin load
Nt3_p gate3 nand3 vddq vddq pmos_lvt l=20n nfin=4
Cnand3 nand3 vss {0.15f*wire*cscale}
Cmid3 mid3 vss {0.15f*wire*cscale}
Cgate3 gate3 vss {0.15f*wire*cscale}

Nt4_na nand4 dn mid4 vss nmos_lvt l=20n nfin=3
Nt4_nb mid4 c4 vss vss nmos_lvt l=20n nfin=3
Nt4_pa nand4 dn vddq vddq pmos_lvt l=20n nfin=2
Nt4_pb nand4 c4 vddq vddq pmos_lvt l=20n nfin=2
Nt4_n gate4 nand4 vss vss nmos_lvt l=20n nfin=4 $ 48-fin load, 14 ps edge
Nt4_p gate4 nand4 vddq vddq pmos_lvt l=20n nfin=7
Cnand4 nand4 vss {0.15f*wire*cscale}
Cmid4 mid4 vss {0.15f*wire*cscale}
Cgate4 gate4 vss {0.15f*wire*cscale}

* output devices
* The unit is 3 fins and the main device 27, so 240 ohm falls near code 5 at ff and 25 at ss.
Nout_main drain gate_main vss vss nmos_lvt l=20n nfin=27
Nout0 drain gate0 vss vss nmos_lvt l=20n nfin=3
Nout1 drain gate1 vss vss nmos_lvt l=20n nfin=6
Nout2 drain gate2 vss vss nmos_lvt l=20n nfin=12
Nout3 drain gate3 vss vss nmos_lvt l=20n nfin=24
Nout4 drain gate4 vss vss nmos_lvt l=20n nfin=48
Cdrain drain vss {0.15f*wire*cscale}

* series resistor
Rleg drain pad {140*rscale} $ 140 ohm, over half the leg at tt, for linearity
Cpad pad vss {0.15f*wire*cscale}
.ends pod_leg_down
