* mux4to2: four 2 Gb/s inputs to two 4 Gb/s streams
.subckt mux4to2 d0 d1 d2 d3 clk2 a b vdd vss

* local phases of clk2
Nmpc1 c2b clk2 vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: 18 pass gates, about 30 fins on each phase
Nmnc1 c2b clk2 vss vss nmos_lvt l=20n nfin=4
Nmpc2 c2 c2b vdd vdd pmos_lvt l=20n nfin=6   $ 6 fins: the stream muxes switch on this phase
Nmnc2 c2 c2b vss vss nmos_lvt l=20n nfin=6

* capture on the falling edge of clk2, d0 goes straight to the a mux
Nmnh01 d0 c2 h0i vss nmos_lvt l=20n nfin=2   $ 2 fins: driven through 100 ohm by the logic
Nmph01 d0 c2b h0i vdd pmos_lvt l=20n nfin=2
Nmph02 x0 h0i vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: next pass gate and keeper
Nmnh02 x0 h0i vss vss nmos_lvt l=20n nfin=2
Nmph03 h0k x0 vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: keeper
Nmnh03 h0k x0 vss vss nmos_lvt l=20n nfin=1
Nmnh04 h0k c2b h0i vss nmos_lvt l=20n nfin=1
Nmph04 h0k c2 h0i vdd pmos_lvt l=20n nfin=1

* d2 and d1 held one more half period, latches sized as the d0 one
Nmnh21 d2 c2 h2i vss nmos_lvt l=20n nfin=2
Nmph21 d2 c2b h2i vdd pmos_lvt l=20n nfin=2
Nmph22 y2 h2i vdd vdd pmos_lvt l=20n nfin=2
Nmnh22 y2 h2i vss vss nmos_lvt l=20n nfin=2
Nmph23 h2k y2 vdd vdd pmos_lvt l=20n nfin=1
Nmnh23 h2k y2 vss vss nmos_lvt l=20n nfin=1
Nmnh24 h2k c2b h2i vss nmos_lvt l=20n nfin=1
Nmph24 h2k c2 h2i vdd pmos_lvt l=20n nfin=1
Nmnl21 y2 c2b l2i vss nmos_lvt l=20n nfin=2
Nmpl21 y2 c2 l2i vdd pmos_lvt l=20n nfin=2
Nmpl22 z2 l2i vdd vdd pmos_lvt l=20n nfin=2
Nmnl22 z2 l2i vss vss nmos_lvt l=20n nfin=2
Nmpl23 l2k z2 vdd vdd pmos_lvt l=20n nfin=1
Nmnl23 l2k z2 vss vss nmos_lvt l=20n nfin=1
Nmnl24 l2k c2 l2i vss nmos_lvt l=20n nfin=1
Nmpl24 l2k c2b l2i vdd pmos_lvt l=20n nfin=1
Nmpo2 x2 z2 vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: back to the inverted sense of x0
Nmno2 x2 z2 vss vss nmos_lvt l=20n nfin=2
Nmnh11 d1 c2 h1i vss nmos_lvt l=20n nfin=2
Nmph11 d1 c2b h1i vdd pmos_lvt l=20n nfin=2
Nmph12 y1 h1i vdd vdd pmos_lvt l=20n nfin=2
Nmnh12 y1 h1i vss vss nmos_lvt l=20n nfin=2
Nmph13 h1k y1 vdd vdd pmos_lvt l=20n nfin=1
Nmnh13 h1k y1 vss vss nmos_lvt l=20n nfin=1
Nmnh14 h1k c2b h1i vss nmos_lvt l=20n nfin=1
Nmph14 h1k c2 h1i vdd pmos_lvt l=20n nfin=1
Nmnl11 y1 c2b l1i vss nmos_lvt l=20n nfin=2
Nmpl11 y1 c2 l1i vdd pmos_lvt l=20n nfin=2
Nmpl12 z1 l1i vdd vdd pmos_lvt l=20n nfin=2
Nmnl12 z1 l1i vss vss nmos_lvt l=20n nfin=2
Nmpl13 l1k z1 vdd vdd pmos_lvt l=20n nfin=1
Nmnl13 l1k z1 vss vss nmos_lvt l=20n nfin=1
Nmnl14 l1k c2 l1i vss nmos_lvt l=20n nfin=1
Nmpl14 l1k c2b l1i vdd pmos_lvt l=20n nfin=1
Nmpo1 x1 z1 vdd vdd pmos_lvt l=20n nfin=2
Nmno1 x1 z1 vss vss nmos_lvt l=20n nfin=2

* d3 held a full period
Nmnh31 d3 c2 h3i vss nmos_lvt l=20n nfin=2
Nmph31 d3 c2b h3i vdd pmos_lvt l=20n nfin=2
Nmph32 y3 h3i vdd vdd pmos_lvt l=20n nfin=2
Nmnh32 y3 h3i vss vss nmos_lvt l=20n nfin=2
Nmph33 h3k y3 vdd vdd pmos_lvt l=20n nfin=1
Nmnh33 h3k y3 vss vss nmos_lvt l=20n nfin=1
Nmnh34 h3k c2b h3i vss nmos_lvt l=20n nfin=1
Nmph34 h3k c2 h3i vdd pmos_lvt l=20n nfin=1
Nmnl31 y3 c2b l3i vss nmos_lvt l=20n nfin=2
Nmpl31 y3 c2 l3i vdd pmos_lvt l=20n nfin=2
Nmpl32 z3 l3i vdd vdd pmos_lvt l=20n nfin=2
Nmnl32 z3 l3i vss vss nmos_lvt l=20n nfin=2
Nmpl33 l3k z3 vdd vdd pmos_lvt l=20n nfin=1
Nmnl33 l3k z3 vss vss nmos_lvt l=20n nfin=1
Nmnl34 l3k c2 l3i vss nmos_lvt l=20n nfin=1
Nmpl34 l3k c2b l3i vdd pmos_lvt l=20n nfin=1
Nmng31 z3 c2 g3i vss nmos_lvt l=20n nfin=2
Nmpg31 z3 c2b g3i vdd pmos_lvt l=20n nfin=2
Nmpg32 x3 g3i vdd vdd pmos_lvt l=20n nfin=2
Nmng32 x3 g3i vss vss nmos_lvt l=20n nfin=2
Nmpg33 g3k x3 vdd vdd pmos_lvt l=20n nfin=1
Nmng33 g3k x3 vss vss nmos_lvt l=20n nfin=1
Nmng34 g3k c2b g3i vss nmos_lvt l=20n nfin=1
Nmpg34 g3k c2 g3i vdd pmos_lvt l=20n nfin=1

* stream a carries d0 while clk2 is low, d2 while high
Nmna0 x0 c2b ma vss nmos_lvt l=20n nfin=2   $ 2 fins: fan-out of 2 into the output stage
Nmpa0 x0 c2 ma vdd pmos_lvt l=20n nfin=2
Nmna2 x2 c2 ma vss nmos_lvt l=20n nfin=2
Nmpa2 x2 c2b ma vdd pmos_lvt l=20n nfin=2
Nmpa a ma vdd vdd pmos_lvt l=20n nfin=3   $ 3 fins: mux2to1 latch input and wire
Nmna a ma vss vss nmos_lvt l=20n nfin=3

* stream b carries d1 while clk2 is high, d3 while low
Nmnb1 x1 c2 mb vss nmos_lvt l=20n nfin=2
Nmpb1 x1 c2b mb vdd pmos_lvt l=20n nfin=2
Nmnb3 x3 c2b mb vss nmos_lvt l=20n nfin=2
Nmpb3 x3 c2 mb vdd pmos_lvt l=20n nfin=2
Nmpb b mb vdd vdd pmos_lvt l=20n nfin=3
Nmnb b mb vss vss nmos_lvt l=20n nfin=3

* wiring
Cc2b c2b vss {0.15f*wire*cscale}
Cc2 c2 vss {0.15f*wire*cscale}
Ch0i h0i vss {0.15f*wire*cscale}
Ch0k h0k vss {0.15f*wire*cscale}
Cx0 x0 vss {0.15f*wire*cscale}
Ch2i h2i vss {0.15f*wire*cscale}
Ch2k h2k vss {0.15f*wire*cscale}
Cy2 y2 vss {0.15f*wire*cscale}
Cl2i l2i vss {0.15f*wire*cscale}
Cl2k l2k vss {0.15f*wire*cscale}
Cz2 z2 vss {0.15f*wire*cscale}
Cx2 x2 vss {0.15f*wire*cscale}
Ch1i h1i vss {0.15f*wire*cscale}
Ch1k h1k vss {0.15f*wire*cscale}
Cy1 y1 vss {0.15f*wire*cscale}
Cl1i l1i vss {0.15f*wire*cscale}
Cl1k l1k vss {0.15f*wire*cscale}
Cz1 z1 vss {0.15f*wire*cscale}
Cx1 x1 vss {0.15f*wire*cscale}
Ch3i h3i vss {0.15f*wire*cscale}
Ch3k h3k vss {0.15f*wire*cscale}
Cy3 y3 vss {0.15f*wire*cscale}
Cl3i l3i vss {0.15f*wire*cscale}
Cl3k l3k vss {0.15f*wire*cscale}
Cz3 z3 vss {0.15f*wire*cscale}
Cg3i g3i vss {0.15f*wire*cscale}
Cg3k g3k vss {0.15f*wire*cscale}
Cx3 x3 vss {0.15f*wire*cscale}
Cma ma vss {0.15f*wire*cscale}
Ca a vss {0.15f*wire*cscale}
Cmb mb vss {0.15f*wire*cscale}
Cb b vss {0.15f*wire*cscale}

.ends mux4to2
