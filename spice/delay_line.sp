* delay_line: 16 coarse taps with an 8-step switched-load fine stage
.subckt delay_line in c0 c1 c2 c3 f0 f1 f2 out outb vdd vss

* input buffer
* Loaded like a coarse stage, so tap 0 sees the same edge rate as the taps behind it.
Npi1 ib in vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: one gate load on the gate output
Nni1 ib in vss vss nmos_lvt l=20n nfin=2
Npi2 d0 ib vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: same drive as every coarse stage
Nni2 d0 ib vss vss nmos_lvt l=20n nfin=2
Cib ib vss {0.15f*wire*cscale}
Clib ib vss {0.92f*cscale}
Cld0 d0 vss {0.92f*cscale}

* coarse chain
* Every inverter drives an on-die capacitor like the fine units do, so both
* steps scale with cscale and the coarse step stays near 8 fine steps at every
* corner. The e nodes carry 0.3 fF more to balance the tap buffer on the d
* nodes, which keeps the high time from shrinking along the chain.
Npa0 e0 d0 vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins into about 2 fF: 19 ps per inverter at tt
Nna0 e0 d0 vss vss nmos_lvt l=20n nfin=2
Npb0 d1 e0 vdd vdd pmos_lvt l=20n nfin=2
Nnb0 d1 e0 vss vss nmos_lvt l=20n nfin=2
Cla0 e0 vss {1.22f*cscale}
Clb0 d1 vss {0.92f*cscale}
Cwa0 e0 vss {0.15f*wire*cscale}
Cwb0 d1 vss {0.15f*wire*cscale}
Npa1 e1 d1 vdd vdd pmos_lvt l=20n nfin=2
Nna1 e1 d1 vss vss nmos_lvt l=20n nfin=2
Npb1 d2 e1 vdd vdd pmos_lvt l=20n nfin=2
Nnb1 d2 e1 vss vss nmos_lvt l=20n nfin=2
Cla1 e1 vss {1.22f*cscale}
Clb1 d2 vss {0.92f*cscale}
Cwa1 e1 vss {0.15f*wire*cscale}
Cwb1 d2 vss {0.15f*wire*cscale}
Npa2 e2 d2 vdd vdd pmos_lvt l=20n nfin=2
Nna2 e2 d2 vss vss nmos_lvt l=20n nfin=2
Npb2 d3 e2 vdd vdd pmos_lvt l=20n nfin=2
Nnb2 d3 e2 vss vss nmos_lvt l=20n nfin=2
Cla2 e2 vss {1.22f*cscale}
Clb2 d3 vss {0.92f*cscale}
Cwa2 e2 vss {0.15f*wire*cscale}
Cwb2 d3 vss {0.15f*wire*cscale}
Npa3 e3 d3 vdd vdd pmos_lvt l=20n nfin=2
Nna3 e3 d3 vss vss nmos_lvt l=20n nfin=2
Npb3 d4 e3 vdd vdd pmos_lvt l=20n nfin=2
Nnb3 d4 e3 vss vss nmos_lvt l=20n nfin=2
Cla3 e3 vss {1.22f*cscale}
Clb3 d4 vss {0.92f*cscale}
Cwa3 e3 vss {0.15f*wire*cscale}
Cwb3 d4 vss {0.15f*wire*cscale}
Npa4 e4 d4 vdd vdd pmos_lvt l=20n nfin=2
Nna4 e4 d4 vss vss nmos_lvt l=20n nfin=2
Npb4 d5 e4 vdd vdd pmos_lvt l=20n nfin=2
Nnb4 d5 e4 vss vss nmos_lvt l=20n nfin=2
Cla4 e4 vss {1.22f*cscale}
Clb4 d5 vss {0.92f*cscale}
Cwa4 e4 vss {0.15f*wire*cscale}
Cwb4 d5 vss {0.15f*wire*cscale}
Npa5 e5 d5 vdd vdd pmos_lvt l=20n nfin=2
Nna5 e5 d5 vss vss nmos_lvt l=20n nfin=2
Npb5 d6 e5 vdd vdd pmos_lvt l=20n nfin=2
Nnb5 d6 e5 vss vss nmos_lvt l=20n nfin=2
Cla5 e5 vss {1.22f*cscale}
Clb5 d6 vss {0.92f*cscale}
Cwa5 e5 vss {0.15f*wire*cscale}
Cwb5 d6 vss {0.15f*wire*cscale}
Npa6 e6 d6 vdd vdd pmos_lvt l=20n nfin=2
Nna6 e6 d6 vss vss nmos_lvt l=20n nfin=2
Npb6 d7 e6 vdd vdd pmos_lvt l=20n nfin=2
Nnb6 d7 e6 vss vss nmos_lvt l=20n nfin=2
Cla6 e6 vss {1.22f*cscale}
Clb6 d7 vss {0.92f*cscale}
Cwa6 e6 vss {0.15f*wire*cscale}
Cwb6 d7 vss {0.15f*wire*cscale}
Npa7 e7 d7 vdd vdd pmos_lvt l=20n nfin=2
Nna7 e7 d7 vss vss nmos_lvt l=20n nfin=2
Npb7 d8 e7 vdd vdd pmos_lvt l=20n nfin=2
Nnb7 d8 e7 vss vss nmos_lvt l=20n nfin=2
Cla7 e7 vss {1.22f*cscale}
Clb7 d8 vss {0.92f*cscale}
Cwa7 e7 vss {0.15f*wire*cscale}
Cwb7 d8 vss {0.15f*wire*cscale}
Npa8 e8 d8 vdd vdd pmos_lvt l=20n nfin=2
Nna8 e8 d8 vss vss nmos_lvt l=20n nfin=2
Npb8 d9 e8 vdd vdd pmos_lvt l=20n nfin=2
Nnb8 d9 e8 vss vss nmos_lvt l=20n nfin=2
Cla8 e8 vss {1.22f*cscale}
Clb8 d9 vss {0.92f*cscale}
Cwa8 e8 vss {0.15f*wire*cscale}
Cwb8 d9 vss {0.15f*wire*cscale}
Npa9 e9 d9 vdd vdd pmos_lvt l=20n nfin=2
Nna9 e9 d9 vss vss nmos_lvt l=20n nfin=2
Npb9 d10 e9 vdd vdd pmos_lvt l=20n nfin=2
Nnb9 d10 e9 vss vss nmos_lvt l=20n nfin=2
Cla9 e9 vss {1.22f*cscale}
Clb9 d10 vss {0.92f*cscale}
Cwa9 e9 vss {0.15f*wire*cscale}
Cwb9 d10 vss {0.15f*wire*cscale}
Npa10 e10 d10 vdd vdd pmos_lvt l=20n nfin=2
Nna10 e10 d10 vss vss nmos_lvt l=20n nfin=2
Npb10 d11 e10 vdd vdd pmos_lvt l=20n nfin=2
Nnb10 d11 e10 vss vss nmos_lvt l=20n nfin=2
Cla10 e10 vss {1.22f*cscale}
Clb10 d11 vss {0.92f*cscale}
Cwa10 e10 vss {0.15f*wire*cscale}
Cwb10 d11 vss {0.15f*wire*cscale}
Npa11 e11 d11 vdd vdd pmos_lvt l=20n nfin=2
Nna11 e11 d11 vss vss nmos_lvt l=20n nfin=2
Npb11 d12 e11 vdd vdd pmos_lvt l=20n nfin=2
Nnb11 d12 e11 vss vss nmos_lvt l=20n nfin=2
Cla11 e11 vss {1.22f*cscale}
Clb11 d12 vss {0.92f*cscale}
Cwa11 e11 vss {0.15f*wire*cscale}
Cwb11 d12 vss {0.15f*wire*cscale}
Npa12 e12 d12 vdd vdd pmos_lvt l=20n nfin=2
Nna12 e12 d12 vss vss nmos_lvt l=20n nfin=2
Npb12 d13 e12 vdd vdd pmos_lvt l=20n nfin=2
Nnb12 d13 e12 vss vss nmos_lvt l=20n nfin=2
Cla12 e12 vss {1.22f*cscale}
Clb12 d13 vss {0.92f*cscale}
Cwa12 e12 vss {0.15f*wire*cscale}
Cwb12 d13 vss {0.15f*wire*cscale}
Npa13 e13 d13 vdd vdd pmos_lvt l=20n nfin=2
Nna13 e13 d13 vss vss nmos_lvt l=20n nfin=2
Npb13 d14 e13 vdd vdd pmos_lvt l=20n nfin=2
Nnb13 d14 e13 vss vss nmos_lvt l=20n nfin=2
Cla13 e13 vss {1.22f*cscale}
Clb13 d14 vss {0.92f*cscale}
Cwa13 e13 vss {0.15f*wire*cscale}
Cwb13 d14 vss {0.15f*wire*cscale}
Npa14 e14 d14 vdd vdd pmos_lvt l=20n nfin=2
Nna14 e14 d14 vss vss nmos_lvt l=20n nfin=2
Npb14 d15 e14 vdd vdd pmos_lvt l=20n nfin=2
Nnb14 d15 e14 vss vss nmos_lvt l=20n nfin=2
Cla14 e14 vss {1.22f*cscale}
Clb14 d15 vss {0.92f*cscale}
Cwa14 e14 vss {0.15f*wire*cscale}
Cwb14 d15 vss {0.15f*wire*cscale}
Npa15 e15 d15 vdd vdd pmos_lvt l=20n nfin=2
Nna15 e15 d15 vss vss nmos_lvt l=20n nfin=2
Npb15 d16 e15 vdd vdd pmos_lvt l=20n nfin=2
Nnb15 d16 e15 vss vss nmos_lvt l=20n nfin=2
Cla15 e15 vss {1.22f*cscale}
Clb15 d16 vss {0.92f*cscale}
Cwa15 e15 vss {0.15f*wire*cscale}
Cwb15 d16 vss {0.15f*wire*cscale}

* select drivers
Npsb0 c0b c0 vdd vdd pmos_lvt l=20n nfin=1
Nnsb0 c0b c0 vss vss nmos_lvt l=20n nfin=1
Npst0 c0t c0b vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: up to 16 gates
Nnst0 c0t c0b vss vss nmos_lvt l=20n nfin=2
Csb0 c0b vss {0.15f*wire*cscale}
Cst0 c0t vss {0.15f*wire*cscale}
Npsb1 c1b c1 vdd vdd pmos_lvt l=20n nfin=1
Nnsb1 c1b c1 vss vss nmos_lvt l=20n nfin=1
Npst1 c1t c1b vdd vdd pmos_lvt l=20n nfin=1
Nnst1 c1t c1b vss vss nmos_lvt l=20n nfin=1
Csb1 c1b vss {0.15f*wire*cscale}
Cst1 c1t vss {0.15f*wire*cscale}
Npsb2 c2b c2 vdd vdd pmos_lvt l=20n nfin=1
Nnsb2 c2b c2 vss vss nmos_lvt l=20n nfin=1
Npst2 c2t c2b vdd vdd pmos_lvt l=20n nfin=1
Nnst2 c2t c2b vss vss nmos_lvt l=20n nfin=1
Csb2 c2b vss {0.15f*wire*cscale}
Cst2 c2t vss {0.15f*wire*cscale}
Npsb3 c3b c3 vdd vdd pmos_lvt l=20n nfin=1
Nnsb3 c3b c3 vss vss nmos_lvt l=20n nfin=1
Npst3 c3t c3b vdd vdd pmos_lvt l=20n nfin=1
Nnst3 c3t c3b vss vss nmos_lvt l=20n nfin=1
Csb3 c3b vss {0.15f*wire*cscale}
Cst3 c3t vss {0.15f*wire*cscale}

* tap buffers
* Each tap drives one inverter, whatever the code. With the pass gates hung
* on the taps, the chain delay depended on the select code, so an edge already
* in the chain kept part of the old code's delay.
Npx0 x0 d0 vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: drives two pass gates of the first mux level
Nnx0 x0 d0 vss vss nmos_lvt l=20n nfin=2
Cx0 x0 vss {0.15f*wire*cscale}
Npx1 x1 d1 vdd vdd pmos_lvt l=20n nfin=2
Nnx1 x1 d1 vss vss nmos_lvt l=20n nfin=2
Cx1 x1 vss {0.15f*wire*cscale}
Npx2 x2 d2 vdd vdd pmos_lvt l=20n nfin=2
Nnx2 x2 d2 vss vss nmos_lvt l=20n nfin=2
Cx2 x2 vss {0.15f*wire*cscale}
Npx3 x3 d3 vdd vdd pmos_lvt l=20n nfin=2
Nnx3 x3 d3 vss vss nmos_lvt l=20n nfin=2
Cx3 x3 vss {0.15f*wire*cscale}
Npx4 x4 d4 vdd vdd pmos_lvt l=20n nfin=2
Nnx4 x4 d4 vss vss nmos_lvt l=20n nfin=2
Cx4 x4 vss {0.15f*wire*cscale}
Npx5 x5 d5 vdd vdd pmos_lvt l=20n nfin=2
Nnx5 x5 d5 vss vss nmos_lvt l=20n nfin=2
Cx5 x5 vss {0.15f*wire*cscale}
Npx6 x6 d6 vdd vdd pmos_lvt l=20n nfin=2
Nnx6 x6 d6 vss vss nmos_lvt l=20n nfin=2
Cx6 x6 vss {0.15f*wire*cscale}
Npx7 x7 d7 vdd vdd pmos_lvt l=20n nfin=2
Nnx7 x7 d7 vss vss nmos_lvt l=20n nfin=2
Cx7 x7 vss {0.15f*wire*cscale}
Npx8 x8 d8 vdd vdd pmos_lvt l=20n nfin=2
Nnx8 x8 d8 vss vss nmos_lvt l=20n nfin=2
Cx8 x8 vss {0.15f*wire*cscale}
Npx9 x9 d9 vdd vdd pmos_lvt l=20n nfin=2
Nnx9 x9 d9 vss vss nmos_lvt l=20n nfin=2
Cx9 x9 vss {0.15f*wire*cscale}
Npx10 x10 d10 vdd vdd pmos_lvt l=20n nfin=2
Nnx10 x10 d10 vss vss nmos_lvt l=20n nfin=2
Cx10 x10 vss {0.15f*wire*cscale}
Npx11 x11 d11 vdd vdd pmos_lvt l=20n nfin=2
Nnx11 x11 d11 vss vss nmos_lvt l=20n nfin=2
Cx11 x11 vss {0.15f*wire*cscale}
Npx12 x12 d12 vdd vdd pmos_lvt l=20n nfin=2
Nnx12 x12 d12 vss vss nmos_lvt l=20n nfin=2
Cx12 x12 vss {0.15f*wire*cscale}
Npx13 x13 d13 vdd vdd pmos_lvt l=20n nfin=2
Nnx13 x13 d13 vss vss nmos_lvt l=20n nfin=2
Cx13 x13 vss {0.15f*wire*cscale}
Npx14 x14 d14 vdd vdd pmos_lvt l=20n nfin=2
Nnx14 x14 d14 vss vss nmos_lvt l=20n nfin=2
Cx14 x14 vss {0.15f*wire*cscale}
Npx15 x15 d15 vdd vdd pmos_lvt l=20n nfin=2
Nnx15 x15 d15 vss vss nmos_lvt l=20n nfin=2
Cx15 x15 vss {0.15f*wire*cscale}

* tap mux, first level on c0
Nnm1a0 x0 c0b m1_0 vss nmos_lvt l=20n nfin=2
Npm1a0 x0 c0t m1_0 vdd pmos_lvt l=20n nfin=2
Nnm1b0 x1 c0t m1_0 vss nmos_lvt l=20n nfin=2
Npm1b0 x1 c0b m1_0 vdd pmos_lvt l=20n nfin=2
Cm1_0 m1_0 vss {0.15f*wire*cscale}
Nnm1a1 x2 c0b m1_1 vss nmos_lvt l=20n nfin=2
Npm1a1 x2 c0t m1_1 vdd pmos_lvt l=20n nfin=2
Nnm1b1 x3 c0t m1_1 vss nmos_lvt l=20n nfin=2
Npm1b1 x3 c0b m1_1 vdd pmos_lvt l=20n nfin=2
Cm1_1 m1_1 vss {0.15f*wire*cscale}
Nnm1a2 x4 c0b m1_2 vss nmos_lvt l=20n nfin=2
Npm1a2 x4 c0t m1_2 vdd pmos_lvt l=20n nfin=2
Nnm1b2 x5 c0t m1_2 vss nmos_lvt l=20n nfin=2
Npm1b2 x5 c0b m1_2 vdd pmos_lvt l=20n nfin=2
Cm1_2 m1_2 vss {0.15f*wire*cscale}
Nnm1a3 x6 c0b m1_3 vss nmos_lvt l=20n nfin=2
Npm1a3 x6 c0t m1_3 vdd pmos_lvt l=20n nfin=2
Nnm1b3 x7 c0t m1_3 vss nmos_lvt l=20n nfin=2
Npm1b3 x7 c0b m1_3 vdd pmos_lvt l=20n nfin=2
Cm1_3 m1_3 vss {0.15f*wire*cscale}
Nnm1a4 x8 c0b m1_4 vss nmos_lvt l=20n nfin=2
Npm1a4 x8 c0t m1_4 vdd pmos_lvt l=20n nfin=2
Nnm1b4 x9 c0t m1_4 vss nmos_lvt l=20n nfin=2
Npm1b4 x9 c0b m1_4 vdd pmos_lvt l=20n nfin=2
Cm1_4 m1_4 vss {0.15f*wire*cscale}
Nnm1a5 x10 c0b m1_5 vss nmos_lvt l=20n nfin=2
Npm1a5 x10 c0t m1_5 vdd pmos_lvt l=20n nfin=2
Nnm1b5 x11 c0t m1_5 vss nmos_lvt l=20n nfin=2
Npm1b5 x11 c0b m1_5 vdd pmos_lvt l=20n nfin=2
Cm1_5 m1_5 vss {0.15f*wire*cscale}
Nnm1a6 x12 c0b m1_6 vss nmos_lvt l=20n nfin=2
Npm1a6 x12 c0t m1_6 vdd pmos_lvt l=20n nfin=2
Nnm1b6 x13 c0t m1_6 vss nmos_lvt l=20n nfin=2
Npm1b6 x13 c0b m1_6 vdd pmos_lvt l=20n nfin=2
Cm1_6 m1_6 vss {0.15f*wire*cscale}
Nnm1a7 x14 c0b m1_7 vss nmos_lvt l=20n nfin=2
Npm1a7 x14 c0t m1_7 vdd pmos_lvt l=20n nfin=2
Nnm1b7 x15 c0t m1_7 vss nmos_lvt l=20n nfin=2
Npm1b7 x15 c0b m1_7 vdd pmos_lvt l=20n nfin=2
Cm1_7 m1_7 vss {0.15f*wire*cscale}

* second level on c1
Nnm2a0 m1_0 c1b m2_0 vss nmos_lvt l=20n nfin=2
Npm2a0 m1_0 c1t m2_0 vdd pmos_lvt l=20n nfin=2
Nnm2b0 m1_1 c1t m2_0 vss nmos_lvt l=20n nfin=2
Npm2b0 m1_1 c1b m2_0 vdd pmos_lvt l=20n nfin=2
Cm2_0 m2_0 vss {0.15f*wire*cscale}
Nnm2a1 m1_2 c1b m2_1 vss nmos_lvt l=20n nfin=2
Npm2a1 m1_2 c1t m2_1 vdd pmos_lvt l=20n nfin=2
Nnm2b1 m1_3 c1t m2_1 vss nmos_lvt l=20n nfin=2
Npm2b1 m1_3 c1b m2_1 vdd pmos_lvt l=20n nfin=2
Cm2_1 m2_1 vss {0.15f*wire*cscale}
Nnm2a2 m1_4 c1b m2_2 vss nmos_lvt l=20n nfin=2
Npm2a2 m1_4 c1t m2_2 vdd pmos_lvt l=20n nfin=2
Nnm2b2 m1_5 c1t m2_2 vss nmos_lvt l=20n nfin=2
Npm2b2 m1_5 c1b m2_2 vdd pmos_lvt l=20n nfin=2
Cm2_2 m2_2 vss {0.15f*wire*cscale}
Nnm2a3 m1_6 c1b m2_3 vss nmos_lvt l=20n nfin=2
Npm2a3 m1_6 c1t m2_3 vdd pmos_lvt l=20n nfin=2
Nnm2b3 m1_7 c1t m2_3 vss nmos_lvt l=20n nfin=2
Npm2b3 m1_7 c1b m2_3 vdd pmos_lvt l=20n nfin=2
Cm2_3 m2_3 vss {0.15f*wire*cscale}

* restore the edge between the pass-gate pairs
Npr0 r0 m2_0 vdd vdd pmos_lvt l=20n nfin=2
Nnr0 r0 m2_0 vss vss nmos_lvt l=20n nfin=2
Cr0 r0 vss {0.15f*wire*cscale}
Npr1 r1 m2_1 vdd vdd pmos_lvt l=20n nfin=2
Nnr1 r1 m2_1 vss vss nmos_lvt l=20n nfin=2
Cr1 r1 vss {0.15f*wire*cscale}
Npr2 r2 m2_2 vdd vdd pmos_lvt l=20n nfin=2
Nnr2 r2 m2_2 vss vss nmos_lvt l=20n nfin=2
Cr2 r2 vss {0.15f*wire*cscale}
Npr3 r3 m2_3 vdd vdd pmos_lvt l=20n nfin=2
Nnr3 r3 m2_3 vss vss nmos_lvt l=20n nfin=2
Cr3 r3 vss {0.15f*wire*cscale}

* third and fourth levels on c2 and c3
Nnm3a0 r0 c2b m3_0 vss nmos_lvt l=20n nfin=2
Npm3a0 r0 c2t m3_0 vdd pmos_lvt l=20n nfin=2
Nnm3b0 r1 c2t m3_0 vss nmos_lvt l=20n nfin=2
Npm3b0 r1 c2b m3_0 vdd pmos_lvt l=20n nfin=2
Cm3_0 m3_0 vss {0.15f*wire*cscale}
Nnm3a1 r2 c2b m3_1 vss nmos_lvt l=20n nfin=2
Npm3a1 r2 c2t m3_1 vdd pmos_lvt l=20n nfin=2
Nnm3b1 r3 c2t m3_1 vss nmos_lvt l=20n nfin=2
Npm3b1 r3 c2b m3_1 vdd pmos_lvt l=20n nfin=2
Cm3_1 m3_1 vss {0.15f*wire*cscale}
Nnm4a m3_0 c3b m4 vss nmos_lvt l=20n nfin=2
Npm4a m3_0 c3t m4 vdd pmos_lvt l=20n nfin=2
Nnm4b m3_1 c3t m4 vss nmos_lvt l=20n nfin=2
Npm4b m3_1 c3b m4 vdd pmos_lvt l=20n nfin=2
Cm4 m4 vss {0.15f*wire*cscale}

* fine stage
Npfa fa m4 vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: same drive as the coarse stages, so steps track
Nnfa fa m4 vss vss nmos_lvt l=20n nfin=2
Npfb fb fa vdd vdd pmos_lvt l=20n nfin=2
Nnfb fb fa vss vss nmos_lvt l=20n nfin=2
Cfa fa vss {0.15f*wire*cscale}
Cfb fb vss {0.15f*wire*cscale}

* isolation pair
* fb drives one inverter, as fa does. With the splitter hung on fb, its slow
* rising edge made the fb units worth about 30 % more on the rising output
* edge than on the falling one, and at ss the falling edge stepped 10 ps at
* every wrap from fine code 7 to the next tap.
Npic fc fb vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: the same load on fb as fb puts on fa
Nnic fc fb vss vss nmos_lvt l=20n nfin=2
Npid fd fc vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: drives the splitter as fb did before
Nnid fd fc vss vss nmos_lvt l=20n nfin=2
Cic fc vss {0.15f*wire*cscale}
Cid fd vss {0.15f*wire*cscale}

* fine code complements
Npfc0 f0b f0 vdd vdd pmos_lvt l=20n nfin=1
Nnfc0 f0b f0 vss vss nmos_lvt l=20n nfin=1
Cfc0 f0b vss {0.15f*wire*cscale}
Npfc1 f1b f1 vdd vdd pmos_lvt l=20n nfin=1
Nnfc1 f1b f1 vss vss nmos_lvt l=20n nfin=1
Cfc1 f1b vss {0.15f*wire*cscale}
Npfc2 f2b f2 vdd vdd pmos_lvt l=20n nfin=1
Nnfc2 f2b f2 vss vss nmos_lvt l=20n nfin=1
Cfc2 f2b vss {0.15f*wire*cscale}

* switched loads
* Equal units on a falling and a rising node, so a pass gate that charges
* its capacitor unevenly adds the same delay to both edges. Cu is sized so
* that eight fine steps come close to one coarse step at every corner.
* Cu stands for the unit net's plate and wiring together, so the unit nets
* carry no 0.15f*wire*cscale of their own and keep their load at wire=2.
* With that term in place of Cu the line is the same at wire=1, but at wire=2
* the unit doubles while the coarse step grows by about a tenth, and the
* curve folds back at every wrap from fine code 7 to the next tap. The line
* alone then steps 14.4 ps at ss and 7.3 ps at ff, against 8.5 ps and 2.6 ps
* in this form without the trim below (make wires-curve, full sweeps on
* transistors). Both are over the specification's step limit at ss, because
* in this form each wrap jumps by the coarse step's growth.
* Each unit therefore carries a 6 aF trim beside Cu, which makes it about 4 %
* heavier, so that eight fine steps match the coarse step between wire=1 and
* wire=2 at ss. The wraps then come out a little short at wire=1 and a little
* long at wire=2. With the trim, the delay bench at ss steps 5.9 ps rising
* and 5.4 ps falling at wire=1, and the line alone at ss steps 7.7 and 6.7 ps
* at wire=2 (make wires-curve), full sweeps on transistors. At ff the line
* alone steps 2.7 and 2.6 ps at either wire factor.
* Cu keeps its own value because the unit-wires comparison swaps exactly
* that capacitor.
Nnu0 fa f0 u0 vss nmos_lvt l=20n nfin=1
Npu0 fa f0b u0 vdd pmos_lvt l=20n nfin=1
Nng0 u0 f0b vss vss nmos_lvt l=20n nfin=1   $ grounds the unit while off, so it holds no charge from an earlier code
Cu0 u0 vss {0.15f*cscale}   $ 0.15 fF: about 3.3 ps a step at tt with its pass gate
Ct0 u0 vss {0.006f*cscale}   $ 6 aF: the unit sized for the middle of the wire estimate
Nnu1 fb f0 u1 vss nmos_lvt l=20n nfin=1
Npu1 fb f0b u1 vdd pmos_lvt l=20n nfin=1
Nng1 u1 f0b vss vss nmos_lvt l=20n nfin=1
Cu1 u1 vss {0.15f*cscale}
Ct1 u1 vss {0.006f*cscale}
Nnu2 fa f1 u2 vss nmos_lvt l=20n nfin=1
Npu2 fa f1b u2 vdd pmos_lvt l=20n nfin=1
Nng2 u2 f1b vss vss nmos_lvt l=20n nfin=1
Cu2 u2 vss {0.15f*cscale}
Ct2 u2 vss {0.006f*cscale}
Nnu3 fa f1 u3 vss nmos_lvt l=20n nfin=1
Npu3 fa f1b u3 vdd pmos_lvt l=20n nfin=1
Nng3 u3 f1b vss vss nmos_lvt l=20n nfin=1
Cu3 u3 vss {0.15f*cscale}
Ct3 u3 vss {0.006f*cscale}
Nnu4 fb f1 u4 vss nmos_lvt l=20n nfin=1
Npu4 fb f1b u4 vdd pmos_lvt l=20n nfin=1
Nng4 u4 f1b vss vss nmos_lvt l=20n nfin=1
Cu4 u4 vss {0.15f*cscale}
Ct4 u4 vss {0.006f*cscale}
Nnu5 fb f1 u5 vss nmos_lvt l=20n nfin=1
Npu5 fb f1b u5 vdd pmos_lvt l=20n nfin=1
Nng5 u5 f1b vss vss nmos_lvt l=20n nfin=1
Cu5 u5 vss {0.15f*cscale}
Ct5 u5 vss {0.006f*cscale}
Nnu6 fa f2 u6 vss nmos_lvt l=20n nfin=1
Npu6 fa f2b u6 vdd pmos_lvt l=20n nfin=1
Nng6 u6 f2b vss vss nmos_lvt l=20n nfin=1
Cu6 u6 vss {0.15f*cscale}
Ct6 u6 vss {0.006f*cscale}
Nnu7 fa f2 u7 vss nmos_lvt l=20n nfin=1
Npu7 fa f2b u7 vdd pmos_lvt l=20n nfin=1
Nng7 u7 f2b vss vss nmos_lvt l=20n nfin=1
Cu7 u7 vss {0.15f*cscale}
Ct7 u7 vss {0.006f*cscale}
Nnu8 fa f2 u8 vss nmos_lvt l=20n nfin=1
Npu8 fa f2b u8 vdd pmos_lvt l=20n nfin=1
Nng8 u8 f2b vss vss nmos_lvt l=20n nfin=1
Cu8 u8 vss {0.15f*cscale}
Ct8 u8 vss {0.006f*cscale}
Nnu9 fa f2 u9 vss nmos_lvt l=20n nfin=1
Npu9 fa f2b u9 vdd pmos_lvt l=20n nfin=1
Nng9 u9 f2b vss vss nmos_lvt l=20n nfin=1
Cu9 u9 vss {0.15f*cscale}
Ct9 u9 vss {0.006f*cscale}
Nnu10 fb f2 u10 vss nmos_lvt l=20n nfin=1
Npu10 fb f2b u10 vdd pmos_lvt l=20n nfin=1
Nng10 u10 f2b vss vss nmos_lvt l=20n nfin=1
Cu10 u10 vss {0.15f*cscale}
Ct10 u10 vss {0.006f*cscale}
Nnu11 fb f2 u11 vss nmos_lvt l=20n nfin=1
Npu11 fb f2b u11 vdd pmos_lvt l=20n nfin=1
Nng11 u11 f2b vss vss nmos_lvt l=20n nfin=1
Cu11 u11 vss {0.15f*cscale}
Ct11 u11 vss {0.006f*cscale}
Nnu12 fb f2 u12 vss nmos_lvt l=20n nfin=1
Npu12 fb f2b u12 vdd pmos_lvt l=20n nfin=1
Nng12 u12 f2b vss vss nmos_lvt l=20n nfin=1
Cu12 u12 vss {0.15f*cscale}
Ct12 u12 vss {0.006f*cscale}
Nnu13 fb f2 u13 vss nmos_lvt l=20n nfin=1
Npu13 fb f2b u13 vdd pmos_lvt l=20n nfin=1
Nng13 u13 f2b vss vss nmos_lvt l=20n nfin=1
Cu13 u13 vss {0.15f*cscale}
Ct13 u13 vss {0.006f*cscale}

* splitter with cross-coupled keepers
Nnpass t1 vdd fd vss nmos_lvt l=20n nfin=2   $ always-on pass gate matches the complement's inverter
Nppass t1 vss fd vdd pmos_lvt l=20n nfin=2
Npt2 t2 t1 vdd vdd pmos_lvt l=20n nfin=2
Nnt2 t2 t1 vss vss nmos_lvt l=20n nfin=2
Npt3 out t2 vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: drives the tree's first inverter
Nnt3 out t2 vss vss nmos_lvt l=20n nfin=4
Npc1 s1 fd vdd vdd pmos_lvt l=20n nfin=2
Nnc1 s1 fd vss vss nmos_lvt l=20n nfin=2
Npc2 s2 s1 vdd vdd pmos_lvt l=20n nfin=2
Nnc2 s2 s1 vss vss nmos_lvt l=20n nfin=2
Npc3 outb s2 vdd vdd pmos_lvt l=20n nfin=4
Nnc3 outb s2 vss vss nmos_lvt l=20n nfin=4
Npk1 t1 s1 vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: keepers pull crossings together without fighting the main path
Nnk1 t1 s1 vss vss nmos_lvt l=20n nfin=1
Npk2 s1 t1 vdd vdd pmos_lvt l=20n nfin=1
Nnk2 s1 t1 vss vss nmos_lvt l=20n nfin=1
Npk3 t2 s2 vdd vdd pmos_lvt l=20n nfin=1
Nnk3 t2 s2 vss vss nmos_lvt l=20n nfin=1
Npk4 s2 t2 vdd vdd pmos_lvt l=20n nfin=1
Nnk4 s2 t2 vss vss nmos_lvt l=20n nfin=1
Cwt1 t1 vss {0.15f*wire*cscale}
Cwt2 t2 vss {0.15f*wire*cscale}
Cws1 s1 vss {0.15f*wire*cscale}
Cws2 s2 vss {0.15f*wire*cscale}
Cwout out vss {0.15f*wire*cscale}
Cwoutb outb vss {0.15f*wire*cscale}
.ends delay_line
