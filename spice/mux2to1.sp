* mux2to1: 4 Gb/s streams to the 8 Gb/s serial output
.subckt mux2to1 a b clk clkb out vdd vss

* a side, open while clk is low, selected while clk is high
Nmnla1 a clkb lai vss nmos_lvt l=20n nfin=2   $ 2 fins: fan-out of 1 from the mux4to2 output
Nmpla1 a clk lai vdd pmos_lvt l=20n nfin=2
Nmpla2 ax lai vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: output stage and keeper
Nmnla2 ax lai vss vss nmos_lvt l=20n nfin=2
Nmpla3 lak ax vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: keeper
Nmnla3 lak ax vss vss nmos_lvt l=20n nfin=1
Nmnla4 lak clk lai vss nmos_lvt l=20n nfin=1
Nmpla4 lak clkb lai vdd pmos_lvt l=20n nfin=1
Nmpla5 ha ax vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: keeps the latch output change later than the select
Nmnla5 ha ax vss vss nmos_lvt l=20n nfin=2

* b side, open while clk is high, selected while clk is low
Nmnlb1 b clk lbi vss nmos_lvt l=20n nfin=2
Nmplb1 b clkb lbi vdd pmos_lvt l=20n nfin=2
Nmplb2 bx lbi vdd vdd pmos_lvt l=20n nfin=2
Nmnlb2 bx lbi vss vss nmos_lvt l=20n nfin=2
Nmplb3 lbk bx vdd vdd pmos_lvt l=20n nfin=1
Nmnlb3 lbk bx vss vss nmos_lvt l=20n nfin=1
Nmnlb4 lbk clkb lbi vss nmos_lvt l=20n nfin=1
Nmplb4 lbk clk lbi vdd pmos_lvt l=20n nfin=1
Nmplb5 hb bx vdd vdd pmos_lvt l=20n nfin=2
Nmnlb5 hb bx vss vss nmos_lvt l=20n nfin=2

* selection
Nmnsa ha clk m vss nmos_lvt l=20n nfin=3   $ 3 fins: low resistance from ha and hb into the output stage
Nmpsa ha clkb m vdd pmos_lvt l=20n nfin=3
Nmnsb hb clkb m vss nmos_lvt l=20n nfin=3
Nmpsb hb clk m vdd pmos_lvt l=20n nfin=3
Nmpo1 mo m vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: fan-out of 4 into the output driver
Nmno1 mo m vss vss nmos_lvt l=20n nfin=2
Nmpo2 out mo vdd vdd pmos_lvt l=20n nfin=5   $ 5 fins: inverter 4/4 and 2 fF, 20-80 % in 9 ps at tt and 15 ps at ss
Nmno2 out mo vss vss nmos_lvt l=20n nfin=5

* wiring
Clai lai vss {0.15f*wire*cscale}
Clak lak vss {0.15f*wire*cscale}
Cax ax vss {0.15f*wire*cscale}
Clbi lbi vss {0.15f*wire*cscale}
Clbk lbk vss {0.15f*wire*cscale}
Cbx bx vss {0.15f*wire*cscale}
Cha ha vss {0.15f*wire*cscale}
Chb hb vss {0.15f*wire*cscale}
Cm m vss {0.15f*wire*cscale}
Cmo mo vss {0.15f*wire*cscale}
Cout out vss {0.15f*wire*cscale}

.ends mux2to1
