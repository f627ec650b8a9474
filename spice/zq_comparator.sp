* ZQ comparator: node select, input swap, preamplifier, StrongARM, hold latch and swap undo
.subckt zq_comparator pin node ref select swap sample high vdd vss

* control inverses
Nselb_n selb select vss vss nmos_lvt l=20n nfin=1  $ 1 fin: static during a compare
Nselb_p selb select vdd vdd pmos_lvt l=20n nfin=1
Nswapb_n swapb swap vss vss nmos_lvt l=20n nfin=1  $ 1 fin: the swap settles in the 2 ns before zq_sample
Nswapb_p swapb swap vdd vdd pmos_lvt l=20n nfin=1

* node select, 0: pin, 1: internal node
Nspin_n pin selb sel vss nmos_lvt l=20n nfin=4     $ 4 fins: the preamplifier's gates settle within 100 ps
Nspin_p pin select sel vdd pmos_lvt l=20n nfin=4   $ both halves conduct at 0.33 V from a 0.67 V gate
Nsnode_n node select sel vss nmos_lvt l=20n nfin=4 $ matches Nspin_n
Nsnode_p node selb sel vdd pmos_lvt l=20n nfin=4   $ matches Nspin_p

* input swap, 0: selected node on inp
Nsw_sp_n sel swapb inp vss nmos_lvt l=20n nfin=4   $ 4 fins, as the select gates
Nsw_sp_p sel swap inp vdd pmos_lvt l=20n nfin=4
Nsw_rn_n ref swapb inn vss nmos_lvt l=20n nfin=4
Nsw_rn_p ref swap inn vdd pmos_lvt l=20n nfin=4
Nsw_sn_n sel swap inn vss nmos_lvt l=20n nfin=4
Nsw_sn_p sel swapb inn vdd pmos_lvt l=20n nfin=4
Nsw_rp_n ref swap inp vss nmos_lvt l=20n nfin=4
Nsw_rp_p ref swapb inp vdd pmos_lvt l=20n nfin=4

* preamplifier
* A static stage in front of the StrongARM keeps its kick off the ZQ nodes. Without
* it the kick's recovery through the switches set a few mV of offset that the swap
* does not cancel. The pair is NMOS because VDDQ/2 is then its own gate drive, and
* a PMOS pair on VDD would lose headroom wherever VDD sits below VDDQ.
Rbias vdd bias {7k*rscale}                         $ 7 kohm: about 45 uA into the diode
Nbias bias bias vss vss nmos_lvt l=20n nfin=4      $ 4 fins, mirrored twice into the tail
Npre_tail ptail bias vss vss nmos_lvt l=20n nfin=8  $ 8 fins: about 90 uA, deep subthreshold in the pair
Npre_p pren inp ptail vss nmos_lvt l=20n nfin=200  $ 200 fins: 1.5 mV pair offset sigma, under 1 LSB at ss
Npre_n prep inn ptail vss nmos_lvt l=20n nfin=200  $ matches Npre_p
Rpre_p vdd prep {4k*rscale}                        $ 4 kohm: gain near 5, outputs near VDD - 0.2 V
Rpre_n vdd pren {4k*rscale}                        $ matches Rpre_p
Cpre_p prep vss {50f*cscale}                       $ 50 fF: soaks up the StrongARM's kick, 0.2 ns with Rpre_p
Cpre_n pren vss {50f*cscale}                       $ matches Cpre_p

* StrongARM
Ntail tail sample vss vss nmos_lvt l=20n nfin=8    $ 8 fins: does not starve the 40-fin pair at ss
Ninp midp prep tail vss nmos_lvt l=20n nfin=40     $ 40 fins: 3.4 mV pair sigma, under 1 mV at the input
Ninn midn pren tail vss nmos_lvt l=20n nfin=40     $ matches Ninp
Nlatp topp topn midp vss nmos_lvt l=20n nfin=8     $ 8 fins: regeneration well inside 1 ns at ss
Nlatn topn topp midn vss nmos_lvt l=20n nfin=8     $ matches Nlatp
Nlpp topp topn vdd vdd pmos_lvt l=20n nfin=8       $ 8 fins: as the NMOS latch
Nlpn topn topp vdd vdd pmos_lvt l=20n nfin=8       $ matches Nlpp
Nprp topp sample vdd vdd pmos_lvt l=20n nfin=2     $ 2 fins: resets the latch well inside 2 ns
Nprn topn sample vdd vdd pmos_lvt l=20n nfin=2     $ matches Nprp
Nmpp midp sample vdd vdd pmos_lvt l=20n nfin=2     $ 2 fins: clears the pair's drains
Nmpn midn sample vdd vdd pmos_lvt l=20n nfin=2     $ matches Nmpp

* hold latch, dec high for inp above inn
* The topp and topn gates sit at the bottom of the NAND stacks, so their load does
* not follow the held bit.
Nd1_pa dec topp vdd vdd pmos_lvt l=20n nfin=1      $ 1 fin: static load, the logic samples it 2 ns later
Nd1_pb dec decb vdd vdd pmos_lvt l=20n nfin=1
Nd1_na dec decb dmid vss nmos_lvt l=20n nfin=1
Nd1_nb dmid topp vss vss nmos_lvt l=20n nfin=1
Nd2_pa decb topn vdd vdd pmos_lvt l=20n nfin=1
Nd2_pb decb dec vdd vdd pmos_lvt l=20n nfin=1
Nd2_na decb dec bmid vss nmos_lvt l=20n nfin=1
Nd2_nb bmid topn vss vss nmos_lvt l=20n nfin=1

* swap undo, a transmission-gate XOR into the output inverter
* zq_high follows zq_swap between compares. The logic reads it on the
* edge that ends the compare, before its own zq_swap moves.
Nx0_n dec swap highb vss nmos_lvt l=20n nfin=1     $ 1 fin: drives one inverter
Nx0_p dec swapb highb vdd pmos_lvt l=20n nfin=1
Nx1_n decb swapb highb vss nmos_lvt l=20n nfin=1
Nx1_p decb swap highb vdd pmos_lvt l=20n nfin=1
Nout_n high highb vss vss nmos_lvt l=20n nfin=2    $ 2 fins: a flop input and its wire
Nout_p high highb vdd vdd pmos_lvt l=20n nfin=2

* wiring
Cwselb selb vss {0.15f*wire*cscale}
Cwswapb swapb vss {0.15f*wire*cscale}
Cwsel sel vss {0.15f*wire*cscale}
Cwinp inp vss {0.15f*wire*cscale}
Cwinn inn vss {0.15f*wire*cscale}
Cwbias bias vss {0.15f*wire*cscale}
Cwptail ptail vss {0.15f*wire*cscale}
Cwprep prep vss {0.15f*wire*cscale}
Cwpren pren vss {0.15f*wire*cscale}
Cwtail tail vss {0.15f*wire*cscale}
Cwmidp midp vss {0.15f*wire*cscale}
Cwmidn midn vss {0.15f*wire*cscale}
Cwtopp topp vss {0.15f*wire*cscale}
Cwtopn topn vss {0.15f*wire*cscale}
Cwdec dec vss {0.15f*wire*cscale}
Cwdecb decb vss {0.15f*wire*cscale}
Cwdmid dmid vss {0.15f*wire*cscale}
Cwbmid bmid vss {0.15f*wire*cscale}
Cwhighb highb vss {0.15f*wire*cscale}
Cwhigh high vss {0.15f*wire*cscale}
.ends zq_comparator
