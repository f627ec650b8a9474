* StrongARM slicer with NAND hold latch
.subckt slicer inp inn clk outp outn vdd vss params: kn=1

* tail and input pair
Ntail tail clk vss vss nmos_lvt l=20n nfin=12    $ 12 fins: tail must not starve the 10-fin pair at ss
Ninp midp inp tail vss nmos_lvt l=20n nfin=10    $ 10 fins: 6.7 mV pair offset sigma, 60 ps decision at ss
Ninn midn inn tail vss nmos_lvt l=20n nfin=10    $ matches Ninp

* regenerating pair
Nlatp topp topn midp vss nmos_lvt l=20n nfin=4   $ 4 fins: regeneration within 20 ps
Nlatn topn topp midn vss nmos_lvt l=20n nfin=4   $ matches Nlatp
Nlpp topp topn vdd vdd pmos_lvt l=20n nfin=4     $ 4 fins: restores the winning side
Nlpn topn topp vdd vdd pmos_lvt l=20n nfin=4     $ matches Nlpp

* precharge
Nprp topp clk vdd vdd pmos_lvt l=20n nfin=2      $ 2 fins: full precharge in the 125 ps low phase
Nprn topn clk vdd vdd pmos_lvt l=20n nfin=2      $ matches Nprp
Nmpp midp clk vdd vdd pmos_lvt l=20n nfin=1      $ 1 fin: clears the memory of the previous decision
Nmpn midn clk vdd vdd pmos_lvt l=20n nfin=1      $ matches Nmpp

* neutralisation
* A delayed copy of the clock reaches each input through Cnp and Cnn. When the tail and
* both drains fall at evaluation, the input pair pulls charge out of inp and inn whichever
* side wins, and the clock step puts the same charge back. Precharge reverses both.
* The drains fall about 3 ps after the clock edge, so two RC sections slow the copy to
* line the steps up. A residual spike near 1 mV is left from the mismatch in edge shape.
* We use no cross-coupled drain caps, because both drains fall and they only add
* common-mode kick. kn=0 removes every capacitor here and leaves the resistors open.
Rnd1 clk clkd1 {4k*rscale}                       $ 4 kohm a section: about 3 ps into the 0.8 fF below
Rnd2 clkd1 clkd {4k*rscale}                      $ second section steepens the delayed edge
Cnp clkd inp {0.34f*kn*cscale}                   $ input pair charge over vdd (0.31 fF at tt) plus 10 % for ff
Cnn clkd inn {0.34f*kn*cscale}                   $ matches Cnp
Cwclkd1 clkd1 vss {0.15f*wire*kn*cscale}
Cwclkd clkd vss {0.15f*wire*kn*cscale}

* hold latch
* The topp and topn gates sit at the bottom of the NAND stacks. With the state-driven
* device at the bottom instead, the load on topp and topn follows the held bit and the
* slicer leans toward its last decision by more than 5 mV.
Nsp1 outp topp vdd vdd pmos_lvt l=20n nfin=1     $ 1 fin: weak pull-up keeps the latch threshold low
Nsp2 outp outn vdd vdd pmos_lvt l=20n nfin=1
Nsp3 outp outn sp vss nmos_lvt l=20n nfin=2      $ 2 fins: drives the demux input in 10 ps
Nsp4 sp topp vss vss nmos_lvt l=20n nfin=2
Nsn1 outn topn vdd vdd pmos_lvt l=20n nfin=1     $ mirror of the outp gate
Nsn2 outn outp vdd vdd pmos_lvt l=20n nfin=1
Nsn3 outn outp sn vss nmos_lvt l=20n nfin=2
Nsn4 sn topn vss vss nmos_lvt l=20n nfin=2

* wiring
Cwtail tail vss {0.15f*wire*cscale}
Cwmidp midp vss {0.15f*wire*cscale}
Cwmidn midn vss {0.15f*wire*cscale}
Cwtopp topp vss {0.15f*wire*cscale}
Cwtopn topn vss {0.15f*wire*cscale}
Cwsp sp vss {0.15f*wire*cscale}
Cwsn sn vss {0.15f*wire*cscale}
Cwoutp outp vss {0.15f*wire*cscale}
Cwoutn outn vss {0.15f*wire*cscale}
.ends slicer
