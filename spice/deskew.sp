* deskew: per-slicer clock delay, switched loads on three groups of nodes under one 6-bit code
.subckt deskew in d0 d1 d2 d3 d4 d5 en out vdd vss

* enable gate
* en sits at the bottom of the stack, so a held cell's in only charges ng
* once and x stays high.
Npg1 x in vdd vdd pmos_lvt l=20n nfin=3   $ 3 fins: as the chain's p devices
Npg2 x en vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: only holds x high while held
Nng1 x in ng vss nmos_lvt l=20n nfin=4   $ 4 fins: two in series pull down like one of 2 fins
Nng2 ng en vss vss nmos_lvt l=20n nfin=4
Cwx x vss {0.15f*wire*cscale}
Cwng ng vss {0.15f*wire*cscale}

* d4 group
* Each group is made of inverter pairs, one node rising and one falling on
* either edge, so both output edges carry the same load. The p devices have
* 3 fins because at ss they are the slower ones, and a high pulse that
* shrinks along the chain leaves its loads short of the rail.
Npa a x vdd vdd pmos_lvt l=20n nfin=3   $ 3 fins against 2: equal rising and falling edges at ss
Nna a x vss vss nmos_lvt l=20n nfin=2   $ 2 fins: as the delay line's fine stage
Npb b a vdd vdd pmos_lvt l=20n nfin=3
Nnb b a vss vss nmos_lvt l=20n nfin=2
Cwa a vss {0.15f*wire*cscale}
Cwb b vss {0.15f*wire*cscale}

* restoring inverter
* A slow edge into a loaded node adds delay that depends on both loads, so
* without this inverter code 47 to 48 stepped 7.3 ps at tt against 2.0 ps
* for 15 to 16. Each group therefore starts from a sharp edge.
Npr1 r1 b vdd vdd pmos_lvt l=20n nfin=2
Nnr1 r1 b vss vss nmos_lvt l=20n nfin=2
Cwr1 r1 vss {0.15f*wire*cscale}

* d0 to d3 group
Npd d r1 vdd vdd pmos_lvt l=20n nfin=3
Nnd d r1 vss vss nmos_lvt l=20n nfin=2
Npe e d vdd vdd pmos_lvt l=20n nfin=3
Nne e d vss vss nmos_lvt l=20n nfin=2
Cwd d vss {0.15f*wire*cscale}
Cwe e vss {0.15f*wire*cscale}

* restoring inverter
Npr2 r2 e vdd vdd pmos_lvt l=20n nfin=2
Nnr2 r2 e vss vss nmos_lvt l=20n nfin=2
Cwr2 r2 vss {0.15f*wire*cscale}

* d5 group
* Four nodes, so each carries no more than a quarter of the range and
* settles within the 125 ps half period at ss.
Npg g r2 vdd vdd pmos_lvt l=20n nfin=3
Nng g r2 vss vss nmos_lvt l=20n nfin=2
Nph h g vdd vdd pmos_lvt l=20n nfin=3
Nnh h g vss vss nmos_lvt l=20n nfin=2
Npi i h vdd vdd pmos_lvt l=20n nfin=3
Nni i h vss vss nmos_lvt l=20n nfin=2
Npj j i vdd vdd pmos_lvt l=20n nfin=3
Nnj j i vss vss nmos_lvt l=20n nfin=2
Cwg g vss {0.15f*wire*cscale}
Cwh h vss {0.15f*wire*cscale}
Cwi i vss {0.15f*wire*cscale}
Cwj j vss {0.15f*wire*cscale}

* output driver
Npo out j vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: the slicer clock input, as the tree's leaf drove it
Nno out j vss vss nmos_lvt l=20n nfin=4
Cwout out vss {0.15f*wire*cscale}

* code complements
Npk0 d0b d0 vdd vdd pmos_lvt l=20n nfin=1
Nnk0 d0b d0 vss vss nmos_lvt l=20n nfin=1
Npk1 d1b d1 vdd vdd pmos_lvt l=20n nfin=1
Nnk1 d1b d1 vss vss nmos_lvt l=20n nfin=1
Npk2 d2b d2 vdd vdd pmos_lvt l=20n nfin=1
Nnk2 d2b d2 vss vss nmos_lvt l=20n nfin=1
Npk3 d3b d3 vdd vdd pmos_lvt l=20n nfin=1
Nnk3 d3b d3 vss vss nmos_lvt l=20n nfin=1
Npk4 d4b d4 vdd vdd pmos_lvt l=20n nfin=1
Nnk4 d4b d4 vss vss nmos_lvt l=20n nfin=1
Npk5 d5b d5 vdd vdd pmos_lvt l=20n nfin=1
Nnk5 d5b d5 vss vss nmos_lvt l=20n nfin=1
Cwk0 d0b vss {0.15f*wire*cscale}
Cwk1 d1b vss {0.15f*wire*cscale}
Cwk2 d2b vss {0.15f*wire*cscale}
Cwk3 d3b vss {0.15f*wire*cscale}
Cwk4 d4b vss {0.15f*wire*cscale}
Cwk5 d5b vss {0.15f*wire*cscale}

* switched loads
* A unit is a transmission gate on a capacitor, with no grounding device.
* A grounded unit switched onto a node that idles high pulled it low enough
* at ss to put an extra edge on the slicer clock, and the fall cell's nodes
* idle opposite to the rise cell's, so no one idle level suits both. An off
* unit floats at the level its node idled at when it was switched off, and
* its gate's leakage keeps it near that level.
* The gates are wide because a unit settles through its gate. With 2-fin
* gates on the d4 and d5 units the fall cell, whose evaluate edge follows
* its precharge edge by one UI, ran up to 12 ps ahead of the rise cell at
* ss. Wide gates also keep a unit's delay from depending on the other
* units, and their channel charge, about a quarter of each unit, does not
* follow cscale, which brings the step at ss closer to the one at ff.
* Every bit from d2 up loads a rising and a falling node alike. d1 and d0
* load one node each, which moves one edge against the other by under a
* step.
Nnu4a a d4 u4a vss nmos_lvt l=20n nfin=8   $ 8 fins: the unit settles well inside the half period
Npu4a a d4b u4a vdd pmos_lvt l=20n nfin=8
Cu4a u4a vss {1.78f*cscale}   $ 8 steps with the gate's channel
Nnu4b b d4 u4b vss nmos_lvt l=20n nfin=8
Npu4b b d4b u4b vdd pmos_lvt l=20n nfin=8
Cu4b u4b vss {1.78f*cscale}
Nnu3d d d3 u3d vss nmos_lvt l=20n nfin=4   $ 4 fins: half the unit, half the gate
Npu3d d d3b u3d vdd pmos_lvt l=20n nfin=4
Cu3d u3d vss {0.87f*cscale}   $ 4 steps
Nnu3e e d3 u3e vss nmos_lvt l=20n nfin=4
Npu3e e d3b u3e vdd pmos_lvt l=20n nfin=4
Cu3e u3e vss {0.87f*cscale}
Nnu2d d d2 u2d vss nmos_lvt l=20n nfin=2
Npu2d d d2b u2d vdd pmos_lvt l=20n nfin=2
Cu2d u2d vss {0.47f*cscale}   $ 2 steps
Nnu2e e d2 u2e vss nmos_lvt l=20n nfin=2
Npu2e e d2b u2e vdd pmos_lvt l=20n nfin=2
Cu2e u2e vss {0.47f*cscale}
Nnu1 d d1 u1 vss nmos_lvt l=20n nfin=2
Npu1 d d1b u1 vdd pmos_lvt l=20n nfin=2
Cu1 u1 vss {0.44f*cscale}   $ 2 steps on one node
Nnu0 e d0 u0 vss nmos_lvt l=20n nfin=1
Npu0 e d0b u0 vdd pmos_lvt l=20n nfin=1
Cu0 u0 vss {0.25f*cscale}   $ 1 step, about 1.1 ps at ff and 2.4 ps at ss
Nnu5g g d5 u5g vss nmos_lvt l=20n nfin=8
Npu5g g d5b u5g vdd pmos_lvt l=20n nfin=8
Cu5g u5g vss {1.60f*cscale}   $ 8 steps, a quarter of d5
Nnu5h h d5 u5h vss nmos_lvt l=20n nfin=8
Npu5h h d5b u5h vdd pmos_lvt l=20n nfin=8
Cu5h u5h vss {1.60f*cscale}
Nnu5i i d5 u5i vss nmos_lvt l=20n nfin=8
Npu5i i d5b u5i vdd pmos_lvt l=20n nfin=8
Cu5i u5i vss {1.60f*cscale}
Nnu5j j d5 u5j vss nmos_lvt l=20n nfin=8
Npu5j j d5b u5j vdd pmos_lvt l=20n nfin=8
Cu5j u5j vss {1.60f*cscale}
.ends deskew
