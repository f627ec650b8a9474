* clock_buffer: true and complement 4 GHz clock
.subckt clock_buffer in clk clkb vdd vss

* input stage
Nmp1 x1 in vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: light load on the 50 ohm source
Nmn1 x1 in vss vss nmos_lvt l=20n nfin=2

* true path, three inverters
Nmp2 x2 x1 vdd vdd pmos_lvt l=20n nfin=2
Nmn2 x2 x1 vss vss nmos_lvt l=20n nfin=2
Nmp3 x3 x2 vdd vdd pmos_lvt l=20n nfin=4   $ fan-out of about 3 into the driver
Nmn3 x3 x2 vss vss nmos_lvt l=20n nfin=4
Nmp4 clk x3 vdd vdd pmos_lvt l=20n nfin=12   $ 12 fins: about 4 fF of latches, select and retimer, 6 ps edges at ss keep the select handover short
Nmn4 clk x3 vss vss nmos_lvt l=20n nfin=12

* complement path, pass gate in place of one inverter
* The pass gate is always on. It matches the delay of the extra inverter in
* the true path, so both outputs come from the same node x1.
Nmnt x1 vdd y1 vss nmos_lvt l=20n nfin=2
Nmpt x1 vss y1 vdd pmos_lvt l=20n nfin=2
Nmp5 y2 y1 vdd vdd pmos_lvt l=20n nfin=4
Nmn5 y2 y1 vss vss nmos_lvt l=20n nfin=4
Nmp6 clkb y2 vdd vdd pmos_lvt l=20n nfin=12   $ same as the true driver
Nmn6 clkb y2 vss vss nmos_lvt l=20n nfin=12

* cross-coupled pairs pull the two paths together
Nmp7 y2 x3 vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: weak against the 4-fin stage
Nmn7 y2 x3 vss vss nmos_lvt l=20n nfin=1
Nmp8 x3 y2 vdd vdd pmos_lvt l=20n nfin=1
Nmn8 x3 y2 vss vss nmos_lvt l=20n nfin=1
Nmp9 clkb clk vdd vdd pmos_lvt l=20n nfin=3   $ 3 fins: a quarter of the driver
Nmn9 clkb clk vss vss nmos_lvt l=20n nfin=3
Nmp10 clk clkb vdd vdd pmos_lvt l=20n nfin=3
Nmn10 clk clkb vss vss nmos_lvt l=20n nfin=3

* wiring
Cx1 x1 vss {0.15f*wire*cscale}
Cx2 x2 vss {0.15f*wire*cscale}
Cx3 x3 vss {0.15f*wire*cscale}
Cy1 y1 vss {0.15f*wire*cscale}
Cy2 y2 vss {0.15f*wire*cscale}
Cclk clk vss {0.15f*wire*cscale}
Cclkb clkb vss {0.15f*wire*cscale}

.ends clock_buffer
