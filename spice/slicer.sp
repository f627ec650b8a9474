* StrongARM slicer with NAND hold latch
.subckt slicer inp inn clk outp outn vdd vss params: kn=1

* tail and input pair
Ntail tail clk vss vss nmos_lvt l=20n nfin=14    $ 14 fins: current for the 16-fin pair at ss, with a light clock pin
Ninp midp inp tail vss nmos_lvt l=20n nfin=16    $ 16 fins: 5.3 mV offset sigma from the pair alone
Ninn midn inn tail vss nmos_lvt l=20n nfin=16    $ matches Ninp

* regenerating pair
Nlatp topp topn midp vss nmos_lvt l=20n nfin=10  $ 10 fins: half its shift reaches the input, 3.6 mV sigma for the pair
Nlatn topn topp midn vss nmos_lvt l=20n nfin=10  $ matches Nlatp
Nlpp topp topn vdd vdd pmos_lvt l=20n nfin=4     $ 4 fins: restores the winning side
Nlpn topn topp vdd vdd pmos_lvt l=20n nfin=4     $ matches Nlpp

* precharge
Nprp topp clk vdd vdd pmos_lvt l=20n nfin=3      $ 3 fins: full precharge of the 10-fin latch drains in the 125 ps low phase
Nprn topn clk vdd vdd pmos_lvt l=20n nfin=3      $ matches Nprp
Nmpp midp clk vdd vdd pmos_lvt l=20n nfin=2      $ 2 fins: clears the memory of the previous decision on the larger pair drains
Nmpn midn clk vdd vdd pmos_lvt l=20n nfin=2      $ matches Nmpp

* neutralisation
* A delayed copy of the clock reaches each input through Cnp and Cnn. When the tail and
* both drains fall at evaluation, the input pair pulls charge out of inp and inn whichever
* side wins, and the clock step puts the same charge back. Precharge reverses both.
* The copy passes a transmission gate, whose on-resistance follows the same devices as
* the drains' fall, so the step follows them over process and supply, where an RC
* delay did not. Its 50 % point comes 1.2 to 1.6 times the drains' 50 % fall time after
* the clock at ff, tt and ss, and it starts with the clock, as the tail's kick does.
* We use no cross-coupled drain caps, because both drains fall and they only add
* common-mode kick. kn=0 removes Cnp and Cnn and leaves the gate on its wire alone.
Ndn clk vdd clkd vss nmos_lvt l=20n nfin=2       $ 2 fins: carries the first half of the edge, in line with the tail's kick
Ndp clk vss clkd vdd pmos_lvt l=20n nfin=1       $ 1 fin: takes clkd the last |Vtp| to vdd, and the first to vss
Cnp clkd inp {0.54f*kn*cscale}                   $ input pair charge over vdd (0.50 fF at tt) plus 10 % for ff
Cnn clkd inn {0.54f*kn*cscale}                   $ matches Cnp
Cwclkd clkd vss {0.15f*wire*cscale}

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
