* 1:2 demultiplexer behind one slicer
.subckt demux1to2 d ph qa qb vdd vss

* phase buffers
Nphbp phb ph vdd vdd pmos_lvt l=20n nfin=2       $ 2 fins: one inverter drives six gates per phase
Nphbn phb ph vss vss nmos_lvt l=20n nfin=2
Nphtp pht phb vdd vdd pmos_lvt l=20n nfin=2      $ true phase, one inverter behind phb
Nphtn pht phb vss vss nmos_lvt l=20n nfin=2

* master of qa, transparent while ph is low
Nmip ma pht d vdd pmos_lvt l=20n nfin=1          $ 1 fin: minimum latch, setup and hold are near 100 ps
Nmin ma phb d vss nmos_lvt l=20n nfin=1
Nmop mab ma vdd vdd pmos_lvt l=20n nfin=1
Nmon mab ma vss vss nmos_lvt l=20n nfin=1
Nmfp1 mfp mab vdd vdd pmos_lvt l=20n nfin=1
Nmfp2 ma phb mfp vdd pmos_lvt l=20n nfin=1
Nmfn2 ma pht mfn vss nmos_lvt l=20n nfin=1
Nmfn1 mfn mab vss vss nmos_lvt l=20n nfin=1
Nmbp mo mab vdd vdd pmos_lvt l=20n nfin=1        $ isolates the master node from the slave input
Nmbn mo mab vss vss nmos_lvt l=20n nfin=1

* slave of qa, transparent while ph is high
* The slave closes on the same ph fall that opens the master. Its hold margin is the
* master path (pass gate and two inverters) less the one-inverter skew of pht behind phb.
Nsip sa phb mo vdd pmos_lvt l=20n nfin=1         $ 1 fin: as the master
Nsin sa pht mo vss nmos_lvt l=20n nfin=1
Nsop sab sa vdd vdd pmos_lvt l=20n nfin=1
Nson sab sa vss vss nmos_lvt l=20n nfin=1
Nsfp1 sfp sab vdd vdd pmos_lvt l=20n nfin=1
Nsfp2 sa pht sfp vdd pmos_lvt l=20n nfin=1
Nsfn2 sa phb sfn vss nmos_lvt l=20n nfin=1
Nsfn1 sfn sab vss vss nmos_lvt l=20n nfin=1
Nqap qa sab vdd vdd pmos_lvt l=20n nfin=2        $ 2 fins: 17 ps edge into 2 fF of logic
Nqan qa sab vss vss nmos_lvt l=20n nfin=2

* latch of qb, transparent while ph is high
Nbip ba phb d vdd pmos_lvt l=20n nfin=1          $ 1 fin: as the master
Nbin ba pht d vss nmos_lvt l=20n nfin=1
Nbop bab ba vdd vdd pmos_lvt l=20n nfin=1
Nbon bab ba vss vss nmos_lvt l=20n nfin=1
Nbfp1 bfp bab vdd vdd pmos_lvt l=20n nfin=1
Nbfp2 ba pht bfp vdd pmos_lvt l=20n nfin=1
Nbfn2 ba phb bfn vss nmos_lvt l=20n nfin=1
Nbfn1 bfn bab vss vss nmos_lvt l=20n nfin=1
Nqbp qb bab vdd vdd pmos_lvt l=20n nfin=2        $ as qa
Nqbn qb bab vss vss nmos_lvt l=20n nfin=2

* wiring
Cwphb phb vss {0.15f*wire*cscale}
Cwpht pht vss {0.15f*wire*cscale}
Cwma ma vss {0.15f*wire*cscale}
Cwmab mab vss {0.15f*wire*cscale}
Cwmfp mfp vss {0.15f*wire*cscale}
Cwmfn mfn vss {0.15f*wire*cscale}
Cwmo mo vss {0.15f*wire*cscale}
Cwsa sa vss {0.15f*wire*cscale}
Cwsab sab vss {0.15f*wire*cscale}
Cwsfp sfp vss {0.15f*wire*cscale}
Cwsfn sfn vss {0.15f*wire*cscale}
Cwba ba vss {0.15f*wire*cscale}
Cwbab bab vss {0.15f*wire*cscale}
Cwbfp bfp vss {0.15f*wire*cscale}
Cwbfn bfn vss {0.15f*wire*cscale}
Cwqa qa vss {0.15f*wire*cscale}
Cwqb qb vss {0.15f*wire*cscale}
.ends demux1to2
