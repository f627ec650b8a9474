* StrongARM slicer with NAND hold latch
.subckt slicer inp inn clk outp outn vdd vss params: kn=1

* tail and input pair
Ntail tail clk vss vss nmos_lvt l=20n nfin=12    $ 12 fins: tail must not starve the 10-fin pair at ss
Ninp midp inp tail vss nmos_lvt l=20n nfin=10    $ 10 fins: 4.7 mV offset sigma, 60 ps decision at ss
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
* Each input drain also couples to the opposite input through 0.12 fF, the pair's
* gate-drain capacitance in saturation. To first order the kick on an input then no
* longer depends on which side wins, and the VrefDQ decap holds the common part.
* kn=0 removes them for the kickback comparison.
Cnp midp inn {0.12f*kn*cscale}
Cnn midn inp {0.12f*kn*cscale}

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
