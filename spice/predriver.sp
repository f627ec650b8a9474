* DQ predriver, mode gating and fan-out to the 14 legs
.subckt predriver din drive_en odt_en up0 up1 up2 up3 up4 up5 up6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 vdd vss

* data buffer
Nbuf1_n din_b din vss vss nmos_lvt l=20n nfin=2 $ light load on the serialiser mux
Nbuf1_p din_b din vdd vdd pmos_lvt l=20n nfin=2
Cdin_b din_b vss {0.15f*wire*cscale}
Nbuf2_n data din_b vss vss nmos_lvt l=20n nfin=4 $ 1 NAND2 and 7 NOR2, about 2.5 fF
Nbuf2_p data din_b vdd vdd pmos_lvt l=20n nfin=5
Cdata data vss {0.15f*wire*cscale}

* static mode inverters
Nen_n drive_b drive_en vss vss nmos_lvt l=20n nfin=1
Nen_p drive_b drive_en vdd vdd pmos_lvt l=20n nfin=1
Cdrive_b drive_b vss {0.15f*wire*cscale}
Nodt_n odt_b odt_en vss vss nmos_lvt l=20n nfin=1
Nodt_p odt_b odt_en vdd vdd pmos_lvt l=20n nfin=1
Codt_b odt_b vss {0.15f*wire*cscale}

* Edges that turn a leg off are sized strong and edges that turn it on weak, so
* the pull-up and pull-down legs break before make (up_b rise, up fall, dn fall).

* gated data, low when driving a 1
Nx_na up_b data x_mid vss nmos_lvt l=20n nfin=5 $ 7 NAND2 inputs, about 3.5 fF
Nx_nb x_mid drive_en vss vss nmos_lvt l=20n nfin=5
Nx_pa up_b data vdd vdd pmos_lvt l=20n nfin=10
Nx_pb up_b drive_en vdd vdd pmos_lvt l=20n nfin=10
Cup_b up_b vss {0.15f*wire*cscale}
Cx_mid x_mid vss {0.15f*wire*cscale}

* pull-up outputs, NAND2 each
* up0..up4 also come on with odt_en. up5 and up6 keep a NAND2 with the second
* input tied to vdd, so their delay and load match the others.
Nup0_na up0 up_b up0_mid vss nmos_lvt l=20n nfin=8 $ up leg input, about 3 fF
Nup0_nb up0_mid odt_b vss vss nmos_lvt l=20n nfin=8
Nup0_pa up0 up_b vdd vdd pmos_lvt l=20n nfin=4
Nup0_pb up0 odt_b vdd vdd pmos_lvt l=20n nfin=4
Cup0 up0 vss {0.15f*wire*cscale}
Cup0_mid up0_mid vss {0.15f*wire*cscale}

Nup1_na up1 up_b up1_mid vss nmos_lvt l=20n nfin=8
Nup1_nb up1_mid odt_b vss vss nmos_lvt l=20n nfin=8
Nup1_pa up1 up_b vdd vdd pmos_lvt l=20n nfin=4
Nup1_pb up1 odt_b vdd vdd pmos_lvt l=20n nfin=4
Cup1 up1 vss {0.15f*wire*cscale}
Cup1_mid up1_mid vss {0.15f*wire*cscale}

Nup2_na up2 up_b up2_mid vss nmos_lvt l=20n nfin=8
Nup2_nb up2_mid odt_b vss vss nmos_lvt l=20n nfin=8
Nup2_pa up2 up_b vdd vdd pmos_lvt l=20n nfin=4
Nup2_pb up2 odt_b vdd vdd pmos_lvt l=20n nfin=4
Cup2 up2 vss {0.15f*wire*cscale}
Cup2_mid up2_mid vss {0.15f*wire*cscale}

Nup3_na up3 up_b up3_mid vss nmos_lvt l=20n nfin=8
Nup3_nb up3_mid odt_b vss vss nmos_lvt l=20n nfin=8
Nup3_pa up3 up_b vdd vdd pmos_lvt l=20n nfin=4
Nup3_pb up3 odt_b vdd vdd pmos_lvt l=20n nfin=4
Cup3 up3 vss {0.15f*wire*cscale}
Cup3_mid up3_mid vss {0.15f*wire*cscale}

Nup4_na up4 up_b up4_mid vss nmos_lvt l=20n nfin=8
Nup4_nb up4_mid odt_b vss vss nmos_lvt l=20n nfin=8
Nup4_pa up4 up_b vdd vdd pmos_lvt l=20n nfin=4
Nup4_pb up4 odt_b vdd vdd pmos_lvt l=20n nfin=4
Cup4 up4 vss {0.15f*wire*cscale}
Cup4_mid up4_mid vss {0.15f*wire*cscale}

Nup5_na up5 up_b up5_mid vss nmos_lvt l=20n nfin=8
Nup5_nb up5_mid vdd vss vss nmos_lvt l=20n nfin=8
Nup5_pa up5 up_b vdd vdd pmos_lvt l=20n nfin=4
Nup5_pb up5 vdd vdd vdd pmos_lvt l=20n nfin=4
Cup5 up5 vss {0.15f*wire*cscale}
Cup5_mid up5_mid vss {0.15f*wire*cscale}

Nup6_na up6 up_b up6_mid vss nmos_lvt l=20n nfin=8
Nup6_nb up6_mid vdd vss vss nmos_lvt l=20n nfin=8
Nup6_pa up6 up_b vdd vdd pmos_lvt l=20n nfin=4
Nup6_pb up6 vdd vdd vdd pmos_lvt l=20n nfin=4
Cup6 up6 vss {0.15f*wire*cscale}
Cup6_mid up6_mid vss {0.15f*wire*cscale}

* pull-down outputs, NOR2 each
* One stage fewer than the pull-up path, because the down leg has one stage more.
Ndn0_na dn0 data vss vss nmos_lvt l=20n nfin=2 $ down leg input, about 1.5 fF
Ndn0_nb dn0 drive_b vss vss nmos_lvt l=20n nfin=2
Ndn0_pa dn0 data dn0_mid vdd pmos_lvt l=20n nfin=3
Ndn0_pb dn0_mid drive_b vdd vdd pmos_lvt l=20n nfin=3
Cdn0 dn0 vss {0.15f*wire*cscale}
Cdn0_mid dn0_mid vss {0.15f*wire*cscale}

Ndn1_na dn1 data vss vss nmos_lvt l=20n nfin=2
Ndn1_nb dn1 drive_b vss vss nmos_lvt l=20n nfin=2
Ndn1_pa dn1 data dn1_mid vdd pmos_lvt l=20n nfin=3
Ndn1_pb dn1_mid drive_b vdd vdd pmos_lvt l=20n nfin=3
Cdn1 dn1 vss {0.15f*wire*cscale}
Cdn1_mid dn1_mid vss {0.15f*wire*cscale}

Ndn2_na dn2 data vss vss nmos_lvt l=20n nfin=2
Ndn2_nb dn2 drive_b vss vss nmos_lvt l=20n nfin=2
Ndn2_pa dn2 data dn2_mid vdd pmos_lvt l=20n nfin=3
Ndn2_pb dn2_mid drive_b vdd vdd pmos_lvt l=20n nfin=3
Cdn2 dn2 vss {0.15f*wire*cscale}
Cdn2_mid dn2_mid vss {0.15f*wire*cscale}

Ndn3_na dn3 data vss vss nmos_lvt l=20n nfin=2
Ndn3_nb dn3 drive_b vss vss nmos_lvt l=20n nfin=2
Ndn3_pa dn3 data dn3_mid vdd pmos_lvt l=20n nfin=3
Ndn3_pb dn3_mid drive_b vdd vdd pmos_lvt l=20n nfin=3
Cdn3 dn3 vss {0.15f*wire*cscale}
Cdn3_mid dn3_mid vss {0.15f*wire*cscale}

Ndn4_na dn4 data vss vss nmos_lvt l=20n nfin=2
Ndn4_nb dn4 drive_b vss vss nmos_lvt l=20n nfin=2
Ndn4_pa dn4 data dn4_mid vdd pmos_lvt l=20n nfin=3
Ndn4_pb dn4_mid drive_b vdd vdd pmos_lvt l=20n nfin=3
Cdn4 dn4 vss {0.15f*wire*cscale}
Cdn4_mid dn4_mid vss {0.15f*wire*cscale}

Ndn5_na dn5 data vss vss nmos_lvt l=20n nfin=2
Ndn5_nb dn5 drive_b vss vss nmos_lvt l=20n nfin=2
Ndn5_pa dn5 data dn5_mid vdd pmos_lvt l=20n nfin=3
Ndn5_pb dn5_mid drive_b vdd vdd pmos_lvt l=20n nfin=3
Cdn5 dn5 vss {0.15f*wire*cscale}
Cdn5_mid dn5_mid vss {0.15f*wire*cscale}

Ndn6_na dn6 data vss vss nmos_lvt l=20n nfin=2
Ndn6_nb dn6 drive_b vss vss nmos_lvt l=20n nfin=2
Ndn6_pa dn6 data dn6_mid vdd pmos_lvt l=20n nfin=3
Ndn6_pb dn6_mid drive_b vdd vdd pmos_lvt l=20n nfin=3
Cdn6 dn6 vss {0.15f*wire*cscale}
Cdn6_mid dn6_mid vss {0.15f*wire*cscale}
.ends predriver
