* VrefDQ ladder, 64 taps on one string, with a switch tree for VrefH and one for VrefL
.subckt vref_ladder h0 h1 h2 h3 h4 h5 l0 l1 l2 l3 l4 l5 vrefh vrefl vddq vss

* code inverses
Nbp_h0 hb0 h0 vddq vddq pmos_lvt l=20n nfin=1  $ 1 fin: static, switches in well under 1 ns
Nbn_h0 hb0 h0 vss vss nmos_lvt l=20n nfin=1
Nbp_h1 hb1 h1 vddq vddq pmos_lvt l=20n nfin=1
Nbn_h1 hb1 h1 vss vss nmos_lvt l=20n nfin=1
Nbp_h2 hb2 h2 vddq vddq pmos_lvt l=20n nfin=1
Nbn_h2 hb2 h2 vss vss nmos_lvt l=20n nfin=1
Nbp_h3 hb3 h3 vddq vddq pmos_lvt l=20n nfin=1
Nbn_h3 hb3 h3 vss vss nmos_lvt l=20n nfin=1
Nbp_h4 hb4 h4 vddq vddq pmos_lvt l=20n nfin=1
Nbn_h4 hb4 h4 vss vss nmos_lvt l=20n nfin=1
Nbp_h5 hb5 h5 vddq vddq pmos_lvt l=20n nfin=1
Nbn_h5 hb5 h5 vss vss nmos_lvt l=20n nfin=1
Nbp_l0 lb0 l0 vddq vddq pmos_lvt l=20n nfin=1
Nbn_l0 lb0 l0 vss vss nmos_lvt l=20n nfin=1
Nbp_l1 lb1 l1 vddq vddq pmos_lvt l=20n nfin=1
Nbn_l1 lb1 l1 vss vss nmos_lvt l=20n nfin=1
Nbp_l2 lb2 l2 vddq vddq pmos_lvt l=20n nfin=1
Nbn_l2 lb2 l2 vss vss nmos_lvt l=20n nfin=1
Nbp_l3 lb3 l3 vddq vddq pmos_lvt l=20n nfin=1
Nbn_l3 lb3 l3 vss vss nmos_lvt l=20n nfin=1
Nbp_l4 lb4 l4 vddq vddq pmos_lvt l=20n nfin=1
Nbn_l4 lb4 l4 vss vss nmos_lvt l=20n nfin=1
Nbp_l5 lb5 l5 vddq vddq pmos_lvt l=20n nfin=1
Nbn_l5 lb5 l5 vss vss nmos_lvt l=20n nfin=1

* resistor string
* The 40 ohm unit keeps the tap impedance near 1.3 kohm at 139 uA. Both trees
* hang off the same taps, so VrefH and VrefL at one code sit at one level.
Rbottom vss tap0 {2268*rscale}
R1 tap0 tap1 {40*rscale}
R2 tap1 tap2 {40*rscale}
R3 tap2 tap3 {40*rscale}
R4 tap3 tap4 {40*rscale}
R5 tap4 tap5 {40*rscale}
R6 tap5 tap6 {40*rscale}
R7 tap6 tap7 {40*rscale}
R8 tap7 tap8 {40*rscale}
R9 tap8 tap9 {40*rscale}
R10 tap9 tap10 {40*rscale}
R11 tap10 tap11 {40*rscale}
R12 tap11 tap12 {40*rscale}
R13 tap12 tap13 {40*rscale}
R14 tap13 tap14 {40*rscale}
R15 tap14 tap15 {40*rscale}
R16 tap15 tap16 {40*rscale}
R17 tap16 tap17 {40*rscale}
R18 tap17 tap18 {40*rscale}
R19 tap18 tap19 {40*rscale}
R20 tap19 tap20 {40*rscale}
R21 tap20 tap21 {40*rscale}
R22 tap21 tap22 {40*rscale}
R23 tap22 tap23 {40*rscale}
R24 tap23 tap24 {40*rscale}
R25 tap24 tap25 {40*rscale}
R26 tap25 tap26 {40*rscale}
R27 tap26 tap27 {40*rscale}
R28 tap27 tap28 {40*rscale}
R29 tap28 tap29 {40*rscale}
R30 tap29 tap30 {40*rscale}
R31 tap30 tap31 {40*rscale}
R32 tap31 tap32 {40*rscale}
R33 tap32 tap33 {40*rscale}
R34 tap33 tap34 {40*rscale}
R35 tap34 tap35 {40*rscale}
R36 tap35 tap36 {40*rscale}
R37 tap36 tap37 {40*rscale}
R38 tap37 tap38 {40*rscale}
R39 tap38 tap39 {40*rscale}
R40 tap39 tap40 {40*rscale}
R41 tap40 tap41 {40*rscale}
R42 tap41 tap42 {40*rscale}
R43 tap42 tap43 {40*rscale}
R44 tap43 tap44 {40*rscale}
R45 tap44 tap45 {40*rscale}
R46 tap45 tap46 {40*rscale}
R47 tap46 tap47 {40*rscale}
R48 tap47 tap48 {40*rscale}
R49 tap48 tap49 {40*rscale}
R50 tap49 tap50 {40*rscale}
R51 tap50 tap51 {40*rscale}
R52 tap51 tap52 {40*rscale}
R53 tap52 tap53 {40*rscale}
R54 tap53 tap54 {40*rscale}
R55 tap54 tap55 {40*rscale}
R56 tap55 tap56 {40*rscale}
R57 tap56 tap57 {40*rscale}
R58 tap57 tap58 {40*rscale}
R59 tap58 tap59 {40*rscale}
R60 tap59 tap60 {40*rscale}
R61 tap60 tap61 {40*rscale}
R62 tap61 tap62 {40*rscale}
R63 tap62 tap63 {40*rscale}
Rtop tap63 vddq {252*rscale}

* VrefH tree
* level 0, h0: 8 fins here and at level 1, which hold 96 of the tree's 126 switches.
* Both trees load every tap, so wider switches would add their junctions twice.
Nh0_0an nh1_0 hb0 tap0 vss nmos_lvt l=20n nfin=8
Nh0_0ap nh1_0 h0 tap0 vddq pmos_lvt l=20n nfin=8
Nh0_0bn nh1_0 h0 tap1 vss nmos_lvt l=20n nfin=8
Nh0_0bp nh1_0 hb0 tap1 vddq pmos_lvt l=20n nfin=8
Nh0_1an nh1_1 hb0 tap2 vss nmos_lvt l=20n nfin=8
Nh0_1ap nh1_1 h0 tap2 vddq pmos_lvt l=20n nfin=8
Nh0_1bn nh1_1 h0 tap3 vss nmos_lvt l=20n nfin=8
Nh0_1bp nh1_1 hb0 tap3 vddq pmos_lvt l=20n nfin=8
Nh0_2an nh1_2 hb0 tap4 vss nmos_lvt l=20n nfin=8
Nh0_2ap nh1_2 h0 tap4 vddq pmos_lvt l=20n nfin=8
Nh0_2bn nh1_2 h0 tap5 vss nmos_lvt l=20n nfin=8
Nh0_2bp nh1_2 hb0 tap5 vddq pmos_lvt l=20n nfin=8
Nh0_3an nh1_3 hb0 tap6 vss nmos_lvt l=20n nfin=8
Nh0_3ap nh1_3 h0 tap6 vddq pmos_lvt l=20n nfin=8
Nh0_3bn nh1_3 h0 tap7 vss nmos_lvt l=20n nfin=8
Nh0_3bp nh1_3 hb0 tap7 vddq pmos_lvt l=20n nfin=8
Nh0_4an nh1_4 hb0 tap8 vss nmos_lvt l=20n nfin=8
Nh0_4ap nh1_4 h0 tap8 vddq pmos_lvt l=20n nfin=8
Nh0_4bn nh1_4 h0 tap9 vss nmos_lvt l=20n nfin=8
Nh0_4bp nh1_4 hb0 tap9 vddq pmos_lvt l=20n nfin=8
Nh0_5an nh1_5 hb0 tap10 vss nmos_lvt l=20n nfin=8
Nh0_5ap nh1_5 h0 tap10 vddq pmos_lvt l=20n nfin=8
Nh0_5bn nh1_5 h0 tap11 vss nmos_lvt l=20n nfin=8
Nh0_5bp nh1_5 hb0 tap11 vddq pmos_lvt l=20n nfin=8
Nh0_6an nh1_6 hb0 tap12 vss nmos_lvt l=20n nfin=8
Nh0_6ap nh1_6 h0 tap12 vddq pmos_lvt l=20n nfin=8
Nh0_6bn nh1_6 h0 tap13 vss nmos_lvt l=20n nfin=8
Nh0_6bp nh1_6 hb0 tap13 vddq pmos_lvt l=20n nfin=8
Nh0_7an nh1_7 hb0 tap14 vss nmos_lvt l=20n nfin=8
Nh0_7ap nh1_7 h0 tap14 vddq pmos_lvt l=20n nfin=8
Nh0_7bn nh1_7 h0 tap15 vss nmos_lvt l=20n nfin=8
Nh0_7bp nh1_7 hb0 tap15 vddq pmos_lvt l=20n nfin=8
Nh0_8an nh1_8 hb0 tap16 vss nmos_lvt l=20n nfin=8
Nh0_8ap nh1_8 h0 tap16 vddq pmos_lvt l=20n nfin=8
Nh0_8bn nh1_8 h0 tap17 vss nmos_lvt l=20n nfin=8
Nh0_8bp nh1_8 hb0 tap17 vddq pmos_lvt l=20n nfin=8
Nh0_9an nh1_9 hb0 tap18 vss nmos_lvt l=20n nfin=8
Nh0_9ap nh1_9 h0 tap18 vddq pmos_lvt l=20n nfin=8
Nh0_9bn nh1_9 h0 tap19 vss nmos_lvt l=20n nfin=8
Nh0_9bp nh1_9 hb0 tap19 vddq pmos_lvt l=20n nfin=8
Nh0_10an nh1_10 hb0 tap20 vss nmos_lvt l=20n nfin=8
Nh0_10ap nh1_10 h0 tap20 vddq pmos_lvt l=20n nfin=8
Nh0_10bn nh1_10 h0 tap21 vss nmos_lvt l=20n nfin=8
Nh0_10bp nh1_10 hb0 tap21 vddq pmos_lvt l=20n nfin=8
Nh0_11an nh1_11 hb0 tap22 vss nmos_lvt l=20n nfin=8
Nh0_11ap nh1_11 h0 tap22 vddq pmos_lvt l=20n nfin=8
Nh0_11bn nh1_11 h0 tap23 vss nmos_lvt l=20n nfin=8
Nh0_11bp nh1_11 hb0 tap23 vddq pmos_lvt l=20n nfin=8
Nh0_12an nh1_12 hb0 tap24 vss nmos_lvt l=20n nfin=8
Nh0_12ap nh1_12 h0 tap24 vddq pmos_lvt l=20n nfin=8
Nh0_12bn nh1_12 h0 tap25 vss nmos_lvt l=20n nfin=8
Nh0_12bp nh1_12 hb0 tap25 vddq pmos_lvt l=20n nfin=8
Nh0_13an nh1_13 hb0 tap26 vss nmos_lvt l=20n nfin=8
Nh0_13ap nh1_13 h0 tap26 vddq pmos_lvt l=20n nfin=8
Nh0_13bn nh1_13 h0 tap27 vss nmos_lvt l=20n nfin=8
Nh0_13bp nh1_13 hb0 tap27 vddq pmos_lvt l=20n nfin=8
Nh0_14an nh1_14 hb0 tap28 vss nmos_lvt l=20n nfin=8
Nh0_14ap nh1_14 h0 tap28 vddq pmos_lvt l=20n nfin=8
Nh0_14bn nh1_14 h0 tap29 vss nmos_lvt l=20n nfin=8
Nh0_14bp nh1_14 hb0 tap29 vddq pmos_lvt l=20n nfin=8
Nh0_15an nh1_15 hb0 tap30 vss nmos_lvt l=20n nfin=8
Nh0_15ap nh1_15 h0 tap30 vddq pmos_lvt l=20n nfin=8
Nh0_15bn nh1_15 h0 tap31 vss nmos_lvt l=20n nfin=8
Nh0_15bp nh1_15 hb0 tap31 vddq pmos_lvt l=20n nfin=8
Nh0_16an nh1_16 hb0 tap32 vss nmos_lvt l=20n nfin=8
Nh0_16ap nh1_16 h0 tap32 vddq pmos_lvt l=20n nfin=8
Nh0_16bn nh1_16 h0 tap33 vss nmos_lvt l=20n nfin=8
Nh0_16bp nh1_16 hb0 tap33 vddq pmos_lvt l=20n nfin=8
Nh0_17an nh1_17 hb0 tap34 vss nmos_lvt l=20n nfin=8
Nh0_17ap nh1_17 h0 tap34 vddq pmos_lvt l=20n nfin=8
Nh0_17bn nh1_17 h0 tap35 vss nmos_lvt l=20n nfin=8
Nh0_17bp nh1_17 hb0 tap35 vddq pmos_lvt l=20n nfin=8
Nh0_18an nh1_18 hb0 tap36 vss nmos_lvt l=20n nfin=8
Nh0_18ap nh1_18 h0 tap36 vddq pmos_lvt l=20n nfin=8
Nh0_18bn nh1_18 h0 tap37 vss nmos_lvt l=20n nfin=8
Nh0_18bp nh1_18 hb0 tap37 vddq pmos_lvt l=20n nfin=8
Nh0_19an nh1_19 hb0 tap38 vss nmos_lvt l=20n nfin=8
Nh0_19ap nh1_19 h0 tap38 vddq pmos_lvt l=20n nfin=8
Nh0_19bn nh1_19 h0 tap39 vss nmos_lvt l=20n nfin=8
Nh0_19bp nh1_19 hb0 tap39 vddq pmos_lvt l=20n nfin=8
Nh0_20an nh1_20 hb0 tap40 vss nmos_lvt l=20n nfin=8
Nh0_20ap nh1_20 h0 tap40 vddq pmos_lvt l=20n nfin=8
Nh0_20bn nh1_20 h0 tap41 vss nmos_lvt l=20n nfin=8
Nh0_20bp nh1_20 hb0 tap41 vddq pmos_lvt l=20n nfin=8
Nh0_21an nh1_21 hb0 tap42 vss nmos_lvt l=20n nfin=8
Nh0_21ap nh1_21 h0 tap42 vddq pmos_lvt l=20n nfin=8
Nh0_21bn nh1_21 h0 tap43 vss nmos_lvt l=20n nfin=8
Nh0_21bp nh1_21 hb0 tap43 vddq pmos_lvt l=20n nfin=8
Nh0_22an nh1_22 hb0 tap44 vss nmos_lvt l=20n nfin=8
Nh0_22ap nh1_22 h0 tap44 vddq pmos_lvt l=20n nfin=8
Nh0_22bn nh1_22 h0 tap45 vss nmos_lvt l=20n nfin=8
Nh0_22bp nh1_22 hb0 tap45 vddq pmos_lvt l=20n nfin=8
Nh0_23an nh1_23 hb0 tap46 vss nmos_lvt l=20n nfin=8
Nh0_23ap nh1_23 h0 tap46 vddq pmos_lvt l=20n nfin=8
Nh0_23bn nh1_23 h0 tap47 vss nmos_lvt l=20n nfin=8
Nh0_23bp nh1_23 hb0 tap47 vddq pmos_lvt l=20n nfin=8
Nh0_24an nh1_24 hb0 tap48 vss nmos_lvt l=20n nfin=8
Nh0_24ap nh1_24 h0 tap48 vddq pmos_lvt l=20n nfin=8
Nh0_24bn nh1_24 h0 tap49 vss nmos_lvt l=20n nfin=8
Nh0_24bp nh1_24 hb0 tap49 vddq pmos_lvt l=20n nfin=8
Nh0_25an nh1_25 hb0 tap50 vss nmos_lvt l=20n nfin=8
Nh0_25ap nh1_25 h0 tap50 vddq pmos_lvt l=20n nfin=8
Nh0_25bn nh1_25 h0 tap51 vss nmos_lvt l=20n nfin=8
Nh0_25bp nh1_25 hb0 tap51 vddq pmos_lvt l=20n nfin=8
Nh0_26an nh1_26 hb0 tap52 vss nmos_lvt l=20n nfin=8
Nh0_26ap nh1_26 h0 tap52 vddq pmos_lvt l=20n nfin=8
Nh0_26bn nh1_26 h0 tap53 vss nmos_lvt l=20n nfin=8
Nh0_26bp nh1_26 hb0 tap53 vddq pmos_lvt l=20n nfin=8
Nh0_27an nh1_27 hb0 tap54 vss nmos_lvt l=20n nfin=8
Nh0_27ap nh1_27 h0 tap54 vddq pmos_lvt l=20n nfin=8
Nh0_27bn nh1_27 h0 tap55 vss nmos_lvt l=20n nfin=8
Nh0_27bp nh1_27 hb0 tap55 vddq pmos_lvt l=20n nfin=8
Nh0_28an nh1_28 hb0 tap56 vss nmos_lvt l=20n nfin=8
Nh0_28ap nh1_28 h0 tap56 vddq pmos_lvt l=20n nfin=8
Nh0_28bn nh1_28 h0 tap57 vss nmos_lvt l=20n nfin=8
Nh0_28bp nh1_28 hb0 tap57 vddq pmos_lvt l=20n nfin=8
Nh0_29an nh1_29 hb0 tap58 vss nmos_lvt l=20n nfin=8
Nh0_29ap nh1_29 h0 tap58 vddq pmos_lvt l=20n nfin=8
Nh0_29bn nh1_29 h0 tap59 vss nmos_lvt l=20n nfin=8
Nh0_29bp nh1_29 hb0 tap59 vddq pmos_lvt l=20n nfin=8
Nh0_30an nh1_30 hb0 tap60 vss nmos_lvt l=20n nfin=8
Nh0_30ap nh1_30 h0 tap60 vddq pmos_lvt l=20n nfin=8
Nh0_30bn nh1_30 h0 tap61 vss nmos_lvt l=20n nfin=8
Nh0_30bp nh1_30 hb0 tap61 vddq pmos_lvt l=20n nfin=8
Nh0_31an nh1_31 hb0 tap62 vss nmos_lvt l=20n nfin=8
Nh0_31ap nh1_31 h0 tap62 vddq pmos_lvt l=20n nfin=8
Nh0_31bn nh1_31 h0 tap63 vss nmos_lvt l=20n nfin=8
Nh0_31bp nh1_31 hb0 tap63 vddq pmos_lvt l=20n nfin=8

* level 1, h1
Nh1_0an nh2_0 hb1 nh1_0 vss nmos_lvt l=20n nfin=8
Nh1_0ap nh2_0 h1 nh1_0 vddq pmos_lvt l=20n nfin=8
Nh1_0bn nh2_0 h1 nh1_1 vss nmos_lvt l=20n nfin=8
Nh1_0bp nh2_0 hb1 nh1_1 vddq pmos_lvt l=20n nfin=8
Nh1_1an nh2_1 hb1 nh1_2 vss nmos_lvt l=20n nfin=8
Nh1_1ap nh2_1 h1 nh1_2 vddq pmos_lvt l=20n nfin=8
Nh1_1bn nh2_1 h1 nh1_3 vss nmos_lvt l=20n nfin=8
Nh1_1bp nh2_1 hb1 nh1_3 vddq pmos_lvt l=20n nfin=8
Nh1_2an nh2_2 hb1 nh1_4 vss nmos_lvt l=20n nfin=8
Nh1_2ap nh2_2 h1 nh1_4 vddq pmos_lvt l=20n nfin=8
Nh1_2bn nh2_2 h1 nh1_5 vss nmos_lvt l=20n nfin=8
Nh1_2bp nh2_2 hb1 nh1_5 vddq pmos_lvt l=20n nfin=8
Nh1_3an nh2_3 hb1 nh1_6 vss nmos_lvt l=20n nfin=8
Nh1_3ap nh2_3 h1 nh1_6 vddq pmos_lvt l=20n nfin=8
Nh1_3bn nh2_3 h1 nh1_7 vss nmos_lvt l=20n nfin=8
Nh1_3bp nh2_3 hb1 nh1_7 vddq pmos_lvt l=20n nfin=8
Nh1_4an nh2_4 hb1 nh1_8 vss nmos_lvt l=20n nfin=8
Nh1_4ap nh2_4 h1 nh1_8 vddq pmos_lvt l=20n nfin=8
Nh1_4bn nh2_4 h1 nh1_9 vss nmos_lvt l=20n nfin=8
Nh1_4bp nh2_4 hb1 nh1_9 vddq pmos_lvt l=20n nfin=8
Nh1_5an nh2_5 hb1 nh1_10 vss nmos_lvt l=20n nfin=8
Nh1_5ap nh2_5 h1 nh1_10 vddq pmos_lvt l=20n nfin=8
Nh1_5bn nh2_5 h1 nh1_11 vss nmos_lvt l=20n nfin=8
Nh1_5bp nh2_5 hb1 nh1_11 vddq pmos_lvt l=20n nfin=8
Nh1_6an nh2_6 hb1 nh1_12 vss nmos_lvt l=20n nfin=8
Nh1_6ap nh2_6 h1 nh1_12 vddq pmos_lvt l=20n nfin=8
Nh1_6bn nh2_6 h1 nh1_13 vss nmos_lvt l=20n nfin=8
Nh1_6bp nh2_6 hb1 nh1_13 vddq pmos_lvt l=20n nfin=8
Nh1_7an nh2_7 hb1 nh1_14 vss nmos_lvt l=20n nfin=8
Nh1_7ap nh2_7 h1 nh1_14 vddq pmos_lvt l=20n nfin=8
Nh1_7bn nh2_7 h1 nh1_15 vss nmos_lvt l=20n nfin=8
Nh1_7bp nh2_7 hb1 nh1_15 vddq pmos_lvt l=20n nfin=8
Nh1_8an nh2_8 hb1 nh1_16 vss nmos_lvt l=20n nfin=8
Nh1_8ap nh2_8 h1 nh1_16 vddq pmos_lvt l=20n nfin=8
Nh1_8bn nh2_8 h1 nh1_17 vss nmos_lvt l=20n nfin=8
Nh1_8bp nh2_8 hb1 nh1_17 vddq pmos_lvt l=20n nfin=8
Nh1_9an nh2_9 hb1 nh1_18 vss nmos_lvt l=20n nfin=8
Nh1_9ap nh2_9 h1 nh1_18 vddq pmos_lvt l=20n nfin=8
Nh1_9bn nh2_9 h1 nh1_19 vss nmos_lvt l=20n nfin=8
Nh1_9bp nh2_9 hb1 nh1_19 vddq pmos_lvt l=20n nfin=8
Nh1_10an nh2_10 hb1 nh1_20 vss nmos_lvt l=20n nfin=8
Nh1_10ap nh2_10 h1 nh1_20 vddq pmos_lvt l=20n nfin=8
Nh1_10bn nh2_10 h1 nh1_21 vss nmos_lvt l=20n nfin=8
Nh1_10bp nh2_10 hb1 nh1_21 vddq pmos_lvt l=20n nfin=8
Nh1_11an nh2_11 hb1 nh1_22 vss nmos_lvt l=20n nfin=8
Nh1_11ap nh2_11 h1 nh1_22 vddq pmos_lvt l=20n nfin=8
Nh1_11bn nh2_11 h1 nh1_23 vss nmos_lvt l=20n nfin=8
Nh1_11bp nh2_11 hb1 nh1_23 vddq pmos_lvt l=20n nfin=8
Nh1_12an nh2_12 hb1 nh1_24 vss nmos_lvt l=20n nfin=8
Nh1_12ap nh2_12 h1 nh1_24 vddq pmos_lvt l=20n nfin=8
Nh1_12bn nh2_12 h1 nh1_25 vss nmos_lvt l=20n nfin=8
Nh1_12bp nh2_12 hb1 nh1_25 vddq pmos_lvt l=20n nfin=8
Nh1_13an nh2_13 hb1 nh1_26 vss nmos_lvt l=20n nfin=8
Nh1_13ap nh2_13 h1 nh1_26 vddq pmos_lvt l=20n nfin=8
Nh1_13bn nh2_13 h1 nh1_27 vss nmos_lvt l=20n nfin=8
Nh1_13bp nh2_13 hb1 nh1_27 vddq pmos_lvt l=20n nfin=8
Nh1_14an nh2_14 hb1 nh1_28 vss nmos_lvt l=20n nfin=8
Nh1_14ap nh2_14 h1 nh1_28 vddq pmos_lvt l=20n nfin=8
Nh1_14bn nh2_14 h1 nh1_29 vss nmos_lvt l=20n nfin=8
Nh1_14bp nh2_14 hb1 nh1_29 vddq pmos_lvt l=20n nfin=8
Nh1_15an nh2_15 hb1 nh1_30 vss nmos_lvt l=20n nfin=8
Nh1_15ap nh2_15 h1 nh1_30 vddq pmos_lvt l=20n nfin=8
Nh1_15bn nh2_15 h1 nh1_31 vss nmos_lvt l=20n nfin=8
Nh1_15bp nh2_15 hb1 nh1_31 vddq pmos_lvt l=20n nfin=8

* level 2, h2: 16 fins on the upper levels, which are few and set the settling
Nh2_0an nh3_0 hb2 nh2_0 vss nmos_lvt l=20n nfin=16
Nh2_0ap nh3_0 h2 nh2_0 vddq pmos_lvt l=20n nfin=16
Nh2_0bn nh3_0 h2 nh2_1 vss nmos_lvt l=20n nfin=16
Nh2_0bp nh3_0 hb2 nh2_1 vddq pmos_lvt l=20n nfin=16
Nh2_1an nh3_1 hb2 nh2_2 vss nmos_lvt l=20n nfin=16
Nh2_1ap nh3_1 h2 nh2_2 vddq pmos_lvt l=20n nfin=16
Nh2_1bn nh3_1 h2 nh2_3 vss nmos_lvt l=20n nfin=16
Nh2_1bp nh3_1 hb2 nh2_3 vddq pmos_lvt l=20n nfin=16
Nh2_2an nh3_2 hb2 nh2_4 vss nmos_lvt l=20n nfin=16
Nh2_2ap nh3_2 h2 nh2_4 vddq pmos_lvt l=20n nfin=16
Nh2_2bn nh3_2 h2 nh2_5 vss nmos_lvt l=20n nfin=16
Nh2_2bp nh3_2 hb2 nh2_5 vddq pmos_lvt l=20n nfin=16
Nh2_3an nh3_3 hb2 nh2_6 vss nmos_lvt l=20n nfin=16
Nh2_3ap nh3_3 h2 nh2_6 vddq pmos_lvt l=20n nfin=16
Nh2_3bn nh3_3 h2 nh2_7 vss nmos_lvt l=20n nfin=16
Nh2_3bp nh3_3 hb2 nh2_7 vddq pmos_lvt l=20n nfin=16
Nh2_4an nh3_4 hb2 nh2_8 vss nmos_lvt l=20n nfin=16
Nh2_4ap nh3_4 h2 nh2_8 vddq pmos_lvt l=20n nfin=16
Nh2_4bn nh3_4 h2 nh2_9 vss nmos_lvt l=20n nfin=16
Nh2_4bp nh3_4 hb2 nh2_9 vddq pmos_lvt l=20n nfin=16
Nh2_5an nh3_5 hb2 nh2_10 vss nmos_lvt l=20n nfin=16
Nh2_5ap nh3_5 h2 nh2_10 vddq pmos_lvt l=20n nfin=16
Nh2_5bn nh3_5 h2 nh2_11 vss nmos_lvt l=20n nfin=16
Nh2_5bp nh3_5 hb2 nh2_11 vddq pmos_lvt l=20n nfin=16
Nh2_6an nh3_6 hb2 nh2_12 vss nmos_lvt l=20n nfin=16
Nh2_6ap nh3_6 h2 nh2_12 vddq pmos_lvt l=20n nfin=16
Nh2_6bn nh3_6 h2 nh2_13 vss nmos_lvt l=20n nfin=16
Nh2_6bp nh3_6 hb2 nh2_13 vddq pmos_lvt l=20n nfin=16
Nh2_7an nh3_7 hb2 nh2_14 vss nmos_lvt l=20n nfin=16
Nh2_7ap nh3_7 h2 nh2_14 vddq pmos_lvt l=20n nfin=16
Nh2_7bn nh3_7 h2 nh2_15 vss nmos_lvt l=20n nfin=16
Nh2_7bp nh3_7 hb2 nh2_15 vddq pmos_lvt l=20n nfin=16

* level 3, h3
Nh3_0an nh4_0 hb3 nh3_0 vss nmos_lvt l=20n nfin=16
Nh3_0ap nh4_0 h3 nh3_0 vddq pmos_lvt l=20n nfin=16
Nh3_0bn nh4_0 h3 nh3_1 vss nmos_lvt l=20n nfin=16
Nh3_0bp nh4_0 hb3 nh3_1 vddq pmos_lvt l=20n nfin=16
Nh3_1an nh4_1 hb3 nh3_2 vss nmos_lvt l=20n nfin=16
Nh3_1ap nh4_1 h3 nh3_2 vddq pmos_lvt l=20n nfin=16
Nh3_1bn nh4_1 h3 nh3_3 vss nmos_lvt l=20n nfin=16
Nh3_1bp nh4_1 hb3 nh3_3 vddq pmos_lvt l=20n nfin=16
Nh3_2an nh4_2 hb3 nh3_4 vss nmos_lvt l=20n nfin=16
Nh3_2ap nh4_2 h3 nh3_4 vddq pmos_lvt l=20n nfin=16
Nh3_2bn nh4_2 h3 nh3_5 vss nmos_lvt l=20n nfin=16
Nh3_2bp nh4_2 hb3 nh3_5 vddq pmos_lvt l=20n nfin=16
Nh3_3an nh4_3 hb3 nh3_6 vss nmos_lvt l=20n nfin=16
Nh3_3ap nh4_3 h3 nh3_6 vddq pmos_lvt l=20n nfin=16
Nh3_3bn nh4_3 h3 nh3_7 vss nmos_lvt l=20n nfin=16
Nh3_3bp nh4_3 hb3 nh3_7 vddq pmos_lvt l=20n nfin=16

* level 4, h4
Nh4_0an nh5_0 hb4 nh4_0 vss nmos_lvt l=20n nfin=16
Nh4_0ap nh5_0 h4 nh4_0 vddq pmos_lvt l=20n nfin=16
Nh4_0bn nh5_0 h4 nh4_1 vss nmos_lvt l=20n nfin=16
Nh4_0bp nh5_0 hb4 nh4_1 vddq pmos_lvt l=20n nfin=16
Nh4_1an nh5_1 hb4 nh4_2 vss nmos_lvt l=20n nfin=16
Nh4_1ap nh5_1 h4 nh4_2 vddq pmos_lvt l=20n nfin=16
Nh4_1bn nh5_1 h4 nh4_3 vss nmos_lvt l=20n nfin=16
Nh4_1bp nh5_1 hb4 nh4_3 vddq pmos_lvt l=20n nfin=16

* level 5, h5
Nh5_0an vrefh hb5 nh5_0 vss nmos_lvt l=20n nfin=16
Nh5_0ap vrefh h5 nh5_0 vddq pmos_lvt l=20n nfin=16
Nh5_0bn vrefh h5 nh5_1 vss nmos_lvt l=20n nfin=16
Nh5_0bp vrefh hb5 nh5_1 vddq pmos_lvt l=20n nfin=16

* VrefL tree
* level 0, l0: sized as VrefH's tree, so the two spines settle and kick alike
Nl0_0an nl1_0 lb0 tap0 vss nmos_lvt l=20n nfin=8
Nl0_0ap nl1_0 l0 tap0 vddq pmos_lvt l=20n nfin=8
Nl0_0bn nl1_0 l0 tap1 vss nmos_lvt l=20n nfin=8
Nl0_0bp nl1_0 lb0 tap1 vddq pmos_lvt l=20n nfin=8
Nl0_1an nl1_1 lb0 tap2 vss nmos_lvt l=20n nfin=8
Nl0_1ap nl1_1 l0 tap2 vddq pmos_lvt l=20n nfin=8
Nl0_1bn nl1_1 l0 tap3 vss nmos_lvt l=20n nfin=8
Nl0_1bp nl1_1 lb0 tap3 vddq pmos_lvt l=20n nfin=8
Nl0_2an nl1_2 lb0 tap4 vss nmos_lvt l=20n nfin=8
Nl0_2ap nl1_2 l0 tap4 vddq pmos_lvt l=20n nfin=8
Nl0_2bn nl1_2 l0 tap5 vss nmos_lvt l=20n nfin=8
Nl0_2bp nl1_2 lb0 tap5 vddq pmos_lvt l=20n nfin=8
Nl0_3an nl1_3 lb0 tap6 vss nmos_lvt l=20n nfin=8
Nl0_3ap nl1_3 l0 tap6 vddq pmos_lvt l=20n nfin=8
Nl0_3bn nl1_3 l0 tap7 vss nmos_lvt l=20n nfin=8
Nl0_3bp nl1_3 lb0 tap7 vddq pmos_lvt l=20n nfin=8
Nl0_4an nl1_4 lb0 tap8 vss nmos_lvt l=20n nfin=8
Nl0_4ap nl1_4 l0 tap8 vddq pmos_lvt l=20n nfin=8
Nl0_4bn nl1_4 l0 tap9 vss nmos_lvt l=20n nfin=8
Nl0_4bp nl1_4 lb0 tap9 vddq pmos_lvt l=20n nfin=8
Nl0_5an nl1_5 lb0 tap10 vss nmos_lvt l=20n nfin=8
Nl0_5ap nl1_5 l0 tap10 vddq pmos_lvt l=20n nfin=8
Nl0_5bn nl1_5 l0 tap11 vss nmos_lvt l=20n nfin=8
Nl0_5bp nl1_5 lb0 tap11 vddq pmos_lvt l=20n nfin=8
Nl0_6an nl1_6 lb0 tap12 vss nmos_lvt l=20n nfin=8
Nl0_6ap nl1_6 l0 tap12 vddq pmos_lvt l=20n nfin=8
Nl0_6bn nl1_6 l0 tap13 vss nmos_lvt l=20n nfin=8
Nl0_6bp nl1_6 lb0 tap13 vddq pmos_lvt l=20n nfin=8
Nl0_7an nl1_7 lb0 tap14 vss nmos_lvt l=20n nfin=8
Nl0_7ap nl1_7 l0 tap14 vddq pmos_lvt l=20n nfin=8
Nl0_7bn nl1_7 l0 tap15 vss nmos_lvt l=20n nfin=8
Nl0_7bp nl1_7 lb0 tap15 vddq pmos_lvt l=20n nfin=8
Nl0_8an nl1_8 lb0 tap16 vss nmos_lvt l=20n nfin=8
Nl0_8ap nl1_8 l0 tap16 vddq pmos_lvt l=20n nfin=8
Nl0_8bn nl1_8 l0 tap17 vss nmos_lvt l=20n nfin=8
Nl0_8bp nl1_8 lb0 tap17 vddq pmos_lvt l=20n nfin=8
Nl0_9an nl1_9 lb0 tap18 vss nmos_lvt l=20n nfin=8
Nl0_9ap nl1_9 l0 tap18 vddq pmos_lvt l=20n nfin=8
Nl0_9bn nl1_9 l0 tap19 vss nmos_lvt l=20n nfin=8
Nl0_9bp nl1_9 lb0 tap19 vddq pmos_lvt l=20n nfin=8
Nl0_10an nl1_10 lb0 tap20 vss nmos_lvt l=20n nfin=8
Nl0_10ap nl1_10 l0 tap20 vddq pmos_lvt l=20n nfin=8
Nl0_10bn nl1_10 l0 tap21 vss nmos_lvt l=20n nfin=8
Nl0_10bp nl1_10 lb0 tap21 vddq pmos_lvt l=20n nfin=8
Nl0_11an nl1_11 lb0 tap22 vss nmos_lvt l=20n nfin=8
Nl0_11ap nl1_11 l0 tap22 vddq pmos_lvt l=20n nfin=8
Nl0_11bn nl1_11 l0 tap23 vss nmos_lvt l=20n nfin=8
Nl0_11bp nl1_11 lb0 tap23 vddq pmos_lvt l=20n nfin=8
Nl0_12an nl1_12 lb0 tap24 vss nmos_lvt l=20n nfin=8
Nl0_12ap nl1_12 l0 tap24 vddq pmos_lvt l=20n nfin=8
Nl0_12bn nl1_12 l0 tap25 vss nmos_lvt l=20n nfin=8
Nl0_12bp nl1_12 lb0 tap25 vddq pmos_lvt l=20n nfin=8
Nl0_13an nl1_13 lb0 tap26 vss nmos_lvt l=20n nfin=8
Nl0_13ap nl1_13 l0 tap26 vddq pmos_lvt l=20n nfin=8
Nl0_13bn nl1_13 l0 tap27 vss nmos_lvt l=20n nfin=8
Nl0_13bp nl1_13 lb0 tap27 vddq pmos_lvt l=20n nfin=8
Nl0_14an nl1_14 lb0 tap28 vss nmos_lvt l=20n nfin=8
Nl0_14ap nl1_14 l0 tap28 vddq pmos_lvt l=20n nfin=8
Nl0_14bn nl1_14 l0 tap29 vss nmos_lvt l=20n nfin=8
Nl0_14bp nl1_14 lb0 tap29 vddq pmos_lvt l=20n nfin=8
Nl0_15an nl1_15 lb0 tap30 vss nmos_lvt l=20n nfin=8
Nl0_15ap nl1_15 l0 tap30 vddq pmos_lvt l=20n nfin=8
Nl0_15bn nl1_15 l0 tap31 vss nmos_lvt l=20n nfin=8
Nl0_15bp nl1_15 lb0 tap31 vddq pmos_lvt l=20n nfin=8
Nl0_16an nl1_16 lb0 tap32 vss nmos_lvt l=20n nfin=8
Nl0_16ap nl1_16 l0 tap32 vddq pmos_lvt l=20n nfin=8
Nl0_16bn nl1_16 l0 tap33 vss nmos_lvt l=20n nfin=8
Nl0_16bp nl1_16 lb0 tap33 vddq pmos_lvt l=20n nfin=8
Nl0_17an nl1_17 lb0 tap34 vss nmos_lvt l=20n nfin=8
Nl0_17ap nl1_17 l0 tap34 vddq pmos_lvt l=20n nfin=8
Nl0_17bn nl1_17 l0 tap35 vss nmos_lvt l=20n nfin=8
Nl0_17bp nl1_17 lb0 tap35 vddq pmos_lvt l=20n nfin=8
Nl0_18an nl1_18 lb0 tap36 vss nmos_lvt l=20n nfin=8
Nl0_18ap nl1_18 l0 tap36 vddq pmos_lvt l=20n nfin=8
Nl0_18bn nl1_18 l0 tap37 vss nmos_lvt l=20n nfin=8
Nl0_18bp nl1_18 lb0 tap37 vddq pmos_lvt l=20n nfin=8
Nl0_19an nl1_19 lb0 tap38 vss nmos_lvt l=20n nfin=8
Nl0_19ap nl1_19 l0 tap38 vddq pmos_lvt l=20n nfin=8
Nl0_19bn nl1_19 l0 tap39 vss nmos_lvt l=20n nfin=8
Nl0_19bp nl1_19 lb0 tap39 vddq pmos_lvt l=20n nfin=8
Nl0_20an nl1_20 lb0 tap40 vss nmos_lvt l=20n nfin=8
Nl0_20ap nl1_20 l0 tap40 vddq pmos_lvt l=20n nfin=8
Nl0_20bn nl1_20 l0 tap41 vss nmos_lvt l=20n nfin=8
Nl0_20bp nl1_20 lb0 tap41 vddq pmos_lvt l=20n nfin=8
Nl0_21an nl1_21 lb0 tap42 vss nmos_lvt l=20n nfin=8
Nl0_21ap nl1_21 l0 tap42 vddq pmos_lvt l=20n nfin=8
Nl0_21bn nl1_21 l0 tap43 vss nmos_lvt l=20n nfin=8
Nl0_21bp nl1_21 lb0 tap43 vddq pmos_lvt l=20n nfin=8
Nl0_22an nl1_22 lb0 tap44 vss nmos_lvt l=20n nfin=8
Nl0_22ap nl1_22 l0 tap44 vddq pmos_lvt l=20n nfin=8
Nl0_22bn nl1_22 l0 tap45 vss nmos_lvt l=20n nfin=8
Nl0_22bp nl1_22 lb0 tap45 vddq pmos_lvt l=20n nfin=8
Nl0_23an nl1_23 lb0 tap46 vss nmos_lvt l=20n nfin=8
Nl0_23ap nl1_23 l0 tap46 vddq pmos_lvt l=20n nfin=8
Nl0_23bn nl1_23 l0 tap47 vss nmos_lvt l=20n nfin=8
Nl0_23bp nl1_23 lb0 tap47 vddq pmos_lvt l=20n nfin=8
Nl0_24an nl1_24 lb0 tap48 vss nmos_lvt l=20n nfin=8
Nl0_24ap nl1_24 l0 tap48 vddq pmos_lvt l=20n nfin=8
Nl0_24bn nl1_24 l0 tap49 vss nmos_lvt l=20n nfin=8
Nl0_24bp nl1_24 lb0 tap49 vddq pmos_lvt l=20n nfin=8
Nl0_25an nl1_25 lb0 tap50 vss nmos_lvt l=20n nfin=8
Nl0_25ap nl1_25 l0 tap50 vddq pmos_lvt l=20n nfin=8
Nl0_25bn nl1_25 l0 tap51 vss nmos_lvt l=20n nfin=8
Nl0_25bp nl1_25 lb0 tap51 vddq pmos_lvt l=20n nfin=8
Nl0_26an nl1_26 lb0 tap52 vss nmos_lvt l=20n nfin=8
Nl0_26ap nl1_26 l0 tap52 vddq pmos_lvt l=20n nfin=8
Nl0_26bn nl1_26 l0 tap53 vss nmos_lvt l=20n nfin=8
Nl0_26bp nl1_26 lb0 tap53 vddq pmos_lvt l=20n nfin=8
Nl0_27an nl1_27 lb0 tap54 vss nmos_lvt l=20n nfin=8
Nl0_27ap nl1_27 l0 tap54 vddq pmos_lvt l=20n nfin=8
Nl0_27bn nl1_27 l0 tap55 vss nmos_lvt l=20n nfin=8
Nl0_27bp nl1_27 lb0 tap55 vddq pmos_lvt l=20n nfin=8
Nl0_28an nl1_28 lb0 tap56 vss nmos_lvt l=20n nfin=8
Nl0_28ap nl1_28 l0 tap56 vddq pmos_lvt l=20n nfin=8
Nl0_28bn nl1_28 l0 tap57 vss nmos_lvt l=20n nfin=8
Nl0_28bp nl1_28 lb0 tap57 vddq pmos_lvt l=20n nfin=8
Nl0_29an nl1_29 lb0 tap58 vss nmos_lvt l=20n nfin=8
Nl0_29ap nl1_29 l0 tap58 vddq pmos_lvt l=20n nfin=8
Nl0_29bn nl1_29 l0 tap59 vss nmos_lvt l=20n nfin=8
Nl0_29bp nl1_29 lb0 tap59 vddq pmos_lvt l=20n nfin=8
Nl0_30an nl1_30 lb0 tap60 vss nmos_lvt l=20n nfin=8
Nl0_30ap nl1_30 l0 tap60 vddq pmos_lvt l=20n nfin=8
Nl0_30bn nl1_30 l0 tap61 vss nmos_lvt l=20n nfin=8
Nl0_30bp nl1_30 lb0 tap61 vddq pmos_lvt l=20n nfin=8
Nl0_31an nl1_31 lb0 tap62 vss nmos_lvt l=20n nfin=8
Nl0_31ap nl1_31 l0 tap62 vddq pmos_lvt l=20n nfin=8
Nl0_31bn nl1_31 l0 tap63 vss nmos_lvt l=20n nfin=8
Nl0_31bp nl1_31 lb0 tap63 vddq pmos_lvt l=20n nfin=8

* level 1, l1
Nl1_0an nl2_0 lb1 nl1_0 vss nmos_lvt l=20n nfin=8
Nl1_0ap nl2_0 l1 nl1_0 vddq pmos_lvt l=20n nfin=8
Nl1_0bn nl2_0 l1 nl1_1 vss nmos_lvt l=20n nfin=8
Nl1_0bp nl2_0 lb1 nl1_1 vddq pmos_lvt l=20n nfin=8
Nl1_1an nl2_1 lb1 nl1_2 vss nmos_lvt l=20n nfin=8
Nl1_1ap nl2_1 l1 nl1_2 vddq pmos_lvt l=20n nfin=8
Nl1_1bn nl2_1 l1 nl1_3 vss nmos_lvt l=20n nfin=8
Nl1_1bp nl2_1 lb1 nl1_3 vddq pmos_lvt l=20n nfin=8
Nl1_2an nl2_2 lb1 nl1_4 vss nmos_lvt l=20n nfin=8
Nl1_2ap nl2_2 l1 nl1_4 vddq pmos_lvt l=20n nfin=8
Nl1_2bn nl2_2 l1 nl1_5 vss nmos_lvt l=20n nfin=8
Nl1_2bp nl2_2 lb1 nl1_5 vddq pmos_lvt l=20n nfin=8
Nl1_3an nl2_3 lb1 nl1_6 vss nmos_lvt l=20n nfin=8
Nl1_3ap nl2_3 l1 nl1_6 vddq pmos_lvt l=20n nfin=8
Nl1_3bn nl2_3 l1 nl1_7 vss nmos_lvt l=20n nfin=8
Nl1_3bp nl2_3 lb1 nl1_7 vddq pmos_lvt l=20n nfin=8
Nl1_4an nl2_4 lb1 nl1_8 vss nmos_lvt l=20n nfin=8
Nl1_4ap nl2_4 l1 nl1_8 vddq pmos_lvt l=20n nfin=8
Nl1_4bn nl2_4 l1 nl1_9 vss nmos_lvt l=20n nfin=8
Nl1_4bp nl2_4 lb1 nl1_9 vddq pmos_lvt l=20n nfin=8
Nl1_5an nl2_5 lb1 nl1_10 vss nmos_lvt l=20n nfin=8
Nl1_5ap nl2_5 l1 nl1_10 vddq pmos_lvt l=20n nfin=8
Nl1_5bn nl2_5 l1 nl1_11 vss nmos_lvt l=20n nfin=8
Nl1_5bp nl2_5 lb1 nl1_11 vddq pmos_lvt l=20n nfin=8
Nl1_6an nl2_6 lb1 nl1_12 vss nmos_lvt l=20n nfin=8
Nl1_6ap nl2_6 l1 nl1_12 vddq pmos_lvt l=20n nfin=8
Nl1_6bn nl2_6 l1 nl1_13 vss nmos_lvt l=20n nfin=8
Nl1_6bp nl2_6 lb1 nl1_13 vddq pmos_lvt l=20n nfin=8
Nl1_7an nl2_7 lb1 nl1_14 vss nmos_lvt l=20n nfin=8
Nl1_7ap nl2_7 l1 nl1_14 vddq pmos_lvt l=20n nfin=8
Nl1_7bn nl2_7 l1 nl1_15 vss nmos_lvt l=20n nfin=8
Nl1_7bp nl2_7 lb1 nl1_15 vddq pmos_lvt l=20n nfin=8
Nl1_8an nl2_8 lb1 nl1_16 vss nmos_lvt l=20n nfin=8
Nl1_8ap nl2_8 l1 nl1_16 vddq pmos_lvt l=20n nfin=8
Nl1_8bn nl2_8 l1 nl1_17 vss nmos_lvt l=20n nfin=8
Nl1_8bp nl2_8 lb1 nl1_17 vddq pmos_lvt l=20n nfin=8
Nl1_9an nl2_9 lb1 nl1_18 vss nmos_lvt l=20n nfin=8
Nl1_9ap nl2_9 l1 nl1_18 vddq pmos_lvt l=20n nfin=8
Nl1_9bn nl2_9 l1 nl1_19 vss nmos_lvt l=20n nfin=8
Nl1_9bp nl2_9 lb1 nl1_19 vddq pmos_lvt l=20n nfin=8
Nl1_10an nl2_10 lb1 nl1_20 vss nmos_lvt l=20n nfin=8
Nl1_10ap nl2_10 l1 nl1_20 vddq pmos_lvt l=20n nfin=8
Nl1_10bn nl2_10 l1 nl1_21 vss nmos_lvt l=20n nfin=8
Nl1_10bp nl2_10 lb1 nl1_21 vddq pmos_lvt l=20n nfin=8
Nl1_11an nl2_11 lb1 nl1_22 vss nmos_lvt l=20n nfin=8
Nl1_11ap nl2_11 l1 nl1_22 vddq pmos_lvt l=20n nfin=8
Nl1_11bn nl2_11 l1 nl1_23 vss nmos_lvt l=20n nfin=8
Nl1_11bp nl2_11 lb1 nl1_23 vddq pmos_lvt l=20n nfin=8
Nl1_12an nl2_12 lb1 nl1_24 vss nmos_lvt l=20n nfin=8
Nl1_12ap nl2_12 l1 nl1_24 vddq pmos_lvt l=20n nfin=8
Nl1_12bn nl2_12 l1 nl1_25 vss nmos_lvt l=20n nfin=8
Nl1_12bp nl2_12 lb1 nl1_25 vddq pmos_lvt l=20n nfin=8
Nl1_13an nl2_13 lb1 nl1_26 vss nmos_lvt l=20n nfin=8
Nl1_13ap nl2_13 l1 nl1_26 vddq pmos_lvt l=20n nfin=8
Nl1_13bn nl2_13 l1 nl1_27 vss nmos_lvt l=20n nfin=8
Nl1_13bp nl2_13 lb1 nl1_27 vddq pmos_lvt l=20n nfin=8
Nl1_14an nl2_14 lb1 nl1_28 vss nmos_lvt l=20n nfin=8
Nl1_14ap nl2_14 l1 nl1_28 vddq pmos_lvt l=20n nfin=8
Nl1_14bn nl2_14 l1 nl1_29 vss nmos_lvt l=20n nfin=8
Nl1_14bp nl2_14 lb1 nl1_29 vddq pmos_lvt l=20n nfin=8
Nl1_15an nl2_15 lb1 nl1_30 vss nmos_lvt l=20n nfin=8
Nl1_15ap nl2_15 l1 nl1_30 vddq pmos_lvt l=20n nfin=8
Nl1_15bn nl2_15 l1 nl1_31 vss nmos_lvt l=20n nfin=8
Nl1_15bp nl2_15 lb1 nl1_31 vddq pmos_lvt l=20n nfin=8

* level 2, l2
Nl2_0an nl3_0 lb2 nl2_0 vss nmos_lvt l=20n nfin=16
Nl2_0ap nl3_0 l2 nl2_0 vddq pmos_lvt l=20n nfin=16
Nl2_0bn nl3_0 l2 nl2_1 vss nmos_lvt l=20n nfin=16
Nl2_0bp nl3_0 lb2 nl2_1 vddq pmos_lvt l=20n nfin=16
Nl2_1an nl3_1 lb2 nl2_2 vss nmos_lvt l=20n nfin=16
Nl2_1ap nl3_1 l2 nl2_2 vddq pmos_lvt l=20n nfin=16
Nl2_1bn nl3_1 l2 nl2_3 vss nmos_lvt l=20n nfin=16
Nl2_1bp nl3_1 lb2 nl2_3 vddq pmos_lvt l=20n nfin=16
Nl2_2an nl3_2 lb2 nl2_4 vss nmos_lvt l=20n nfin=16
Nl2_2ap nl3_2 l2 nl2_4 vddq pmos_lvt l=20n nfin=16
Nl2_2bn nl3_2 l2 nl2_5 vss nmos_lvt l=20n nfin=16
Nl2_2bp nl3_2 lb2 nl2_5 vddq pmos_lvt l=20n nfin=16
Nl2_3an nl3_3 lb2 nl2_6 vss nmos_lvt l=20n nfin=16
Nl2_3ap nl3_3 l2 nl2_6 vddq pmos_lvt l=20n nfin=16
Nl2_3bn nl3_3 l2 nl2_7 vss nmos_lvt l=20n nfin=16
Nl2_3bp nl3_3 lb2 nl2_7 vddq pmos_lvt l=20n nfin=16
Nl2_4an nl3_4 lb2 nl2_8 vss nmos_lvt l=20n nfin=16
Nl2_4ap nl3_4 l2 nl2_8 vddq pmos_lvt l=20n nfin=16
Nl2_4bn nl3_4 l2 nl2_9 vss nmos_lvt l=20n nfin=16
Nl2_4bp nl3_4 lb2 nl2_9 vddq pmos_lvt l=20n nfin=16
Nl2_5an nl3_5 lb2 nl2_10 vss nmos_lvt l=20n nfin=16
Nl2_5ap nl3_5 l2 nl2_10 vddq pmos_lvt l=20n nfin=16
Nl2_5bn nl3_5 l2 nl2_11 vss nmos_lvt l=20n nfin=16
Nl2_5bp nl3_5 lb2 nl2_11 vddq pmos_lvt l=20n nfin=16
Nl2_6an nl3_6 lb2 nl2_12 vss nmos_lvt l=20n nfin=16
Nl2_6ap nl3_6 l2 nl2_12 vddq pmos_lvt l=20n nfin=16
Nl2_6bn nl3_6 l2 nl2_13 vss nmos_lvt l=20n nfin=16
Nl2_6bp nl3_6 lb2 nl2_13 vddq pmos_lvt l=20n nfin=16
Nl2_7an nl3_7 lb2 nl2_14 vss nmos_lvt l=20n nfin=16
Nl2_7ap nl3_7 l2 nl2_14 vddq pmos_lvt l=20n nfin=16
Nl2_7bn nl3_7 l2 nl2_15 vss nmos_lvt l=20n nfin=16
Nl2_7bp nl3_7 lb2 nl2_15 vddq pmos_lvt l=20n nfin=16

* level 3, l3
Nl3_0an nl4_0 lb3 nl3_0 vss nmos_lvt l=20n nfin=16
Nl3_0ap nl4_0 l3 nl3_0 vddq pmos_lvt l=20n nfin=16
Nl3_0bn nl4_0 l3 nl3_1 vss nmos_lvt l=20n nfin=16
Nl3_0bp nl4_0 lb3 nl3_1 vddq pmos_lvt l=20n nfin=16
Nl3_1an nl4_1 lb3 nl3_2 vss nmos_lvt l=20n nfin=16
Nl3_1ap nl4_1 l3 nl3_2 vddq pmos_lvt l=20n nfin=16
Nl3_1bn nl4_1 l3 nl3_3 vss nmos_lvt l=20n nfin=16
Nl3_1bp nl4_1 lb3 nl3_3 vddq pmos_lvt l=20n nfin=16
Nl3_2an nl4_2 lb3 nl3_4 vss nmos_lvt l=20n nfin=16
Nl3_2ap nl4_2 l3 nl3_4 vddq pmos_lvt l=20n nfin=16
Nl3_2bn nl4_2 l3 nl3_5 vss nmos_lvt l=20n nfin=16
Nl3_2bp nl4_2 lb3 nl3_5 vddq pmos_lvt l=20n nfin=16
Nl3_3an nl4_3 lb3 nl3_6 vss nmos_lvt l=20n nfin=16
Nl3_3ap nl4_3 l3 nl3_6 vddq pmos_lvt l=20n nfin=16
Nl3_3bn nl4_3 l3 nl3_7 vss nmos_lvt l=20n nfin=16
Nl3_3bp nl4_3 lb3 nl3_7 vddq pmos_lvt l=20n nfin=16

* level 4, l4
Nl4_0an nl5_0 lb4 nl4_0 vss nmos_lvt l=20n nfin=16
Nl4_0ap nl5_0 l4 nl4_0 vddq pmos_lvt l=20n nfin=16
Nl4_0bn nl5_0 l4 nl4_1 vss nmos_lvt l=20n nfin=16
Nl4_0bp nl5_0 lb4 nl4_1 vddq pmos_lvt l=20n nfin=16
Nl4_1an nl5_1 lb4 nl4_2 vss nmos_lvt l=20n nfin=16
Nl4_1ap nl5_1 l4 nl4_2 vddq pmos_lvt l=20n nfin=16
Nl4_1bn nl5_1 l4 nl4_3 vss nmos_lvt l=20n nfin=16
Nl4_1bp nl5_1 lb4 nl4_3 vddq pmos_lvt l=20n nfin=16

* level 5, l5
Nl5_0an vrefl lb5 nl5_0 vss nmos_lvt l=20n nfin=16
Nl5_0ap vrefl l5 nl5_0 vddq pmos_lvt l=20n nfin=16
Nl5_0bn vrefl l5 nl5_1 vss nmos_lvt l=20n nfin=16
Nl5_0bp vrefl lb5 nl5_1 vddq pmos_lvt l=20n nfin=16

* decaps
* 400 fF on each spine keeps the ripple of its slicers near 2 mV and still settles
* a full-scale step in 16 ns at ss.
Cdecap_h vrefh vss {400f*cscale}
Cdecap_l vrefl vss {400f*cscale}

* wiring
Cwhb0 hb0 vss {0.15f*wire*cscale}
Cwhb1 hb1 vss {0.15f*wire*cscale}
Cwhb2 hb2 vss {0.15f*wire*cscale}
Cwhb3 hb3 vss {0.15f*wire*cscale}
Cwhb4 hb4 vss {0.15f*wire*cscale}
Cwhb5 hb5 vss {0.15f*wire*cscale}
Cwlb0 lb0 vss {0.15f*wire*cscale}
Cwlb1 lb1 vss {0.15f*wire*cscale}
Cwlb2 lb2 vss {0.15f*wire*cscale}
Cwlb3 lb3 vss {0.15f*wire*cscale}
Cwlb4 lb4 vss {0.15f*wire*cscale}
Cwlb5 lb5 vss {0.15f*wire*cscale}
Cwtap0 tap0 vss {0.15f*wire*cscale}
Cwtap1 tap1 vss {0.15f*wire*cscale}
Cwtap2 tap2 vss {0.15f*wire*cscale}
Cwtap3 tap3 vss {0.15f*wire*cscale}
Cwtap4 tap4 vss {0.15f*wire*cscale}
Cwtap5 tap5 vss {0.15f*wire*cscale}
Cwtap6 tap6 vss {0.15f*wire*cscale}
Cwtap7 tap7 vss {0.15f*wire*cscale}
Cwtap8 tap8 vss {0.15f*wire*cscale}
Cwtap9 tap9 vss {0.15f*wire*cscale}
Cwtap10 tap10 vss {0.15f*wire*cscale}
Cwtap11 tap11 vss {0.15f*wire*cscale}
Cwtap12 tap12 vss {0.15f*wire*cscale}
Cwtap13 tap13 vss {0.15f*wire*cscale}
Cwtap14 tap14 vss {0.15f*wire*cscale}
Cwtap15 tap15 vss {0.15f*wire*cscale}
Cwtap16 tap16 vss {0.15f*wire*cscale}
Cwtap17 tap17 vss {0.15f*wire*cscale}
Cwtap18 tap18 vss {0.15f*wire*cscale}
Cwtap19 tap19 vss {0.15f*wire*cscale}
Cwtap20 tap20 vss {0.15f*wire*cscale}
Cwtap21 tap21 vss {0.15f*wire*cscale}
Cwtap22 tap22 vss {0.15f*wire*cscale}
Cwtap23 tap23 vss {0.15f*wire*cscale}
Cwtap24 tap24 vss {0.15f*wire*cscale}
Cwtap25 tap25 vss {0.15f*wire*cscale}
Cwtap26 tap26 vss {0.15f*wire*cscale}
Cwtap27 tap27 vss {0.15f*wire*cscale}
Cwtap28 tap28 vss {0.15f*wire*cscale}
Cwtap29 tap29 vss {0.15f*wire*cscale}
Cwtap30 tap30 vss {0.15f*wire*cscale}
Cwtap31 tap31 vss {0.15f*wire*cscale}
Cwtap32 tap32 vss {0.15f*wire*cscale}
Cwtap33 tap33 vss {0.15f*wire*cscale}
Cwtap34 tap34 vss {0.15f*wire*cscale}
Cwtap35 tap35 vss {0.15f*wire*cscale}
Cwtap36 tap36 vss {0.15f*wire*cscale}
Cwtap37 tap37 vss {0.15f*wire*cscale}
Cwtap38 tap38 vss {0.15f*wire*cscale}
Cwtap39 tap39 vss {0.15f*wire*cscale}
Cwtap40 tap40 vss {0.15f*wire*cscale}
Cwtap41 tap41 vss {0.15f*wire*cscale}
Cwtap42 tap42 vss {0.15f*wire*cscale}
Cwtap43 tap43 vss {0.15f*wire*cscale}
Cwtap44 tap44 vss {0.15f*wire*cscale}
Cwtap45 tap45 vss {0.15f*wire*cscale}
Cwtap46 tap46 vss {0.15f*wire*cscale}
Cwtap47 tap47 vss {0.15f*wire*cscale}
Cwtap48 tap48 vss {0.15f*wire*cscale}
Cwtap49 tap49 vss {0.15f*wire*cscale}
Cwtap50 tap50 vss {0.15f*wire*cscale}
Cwtap51 tap51 vss {0.15f*wire*cscale}
Cwtap52 tap52 vss {0.15f*wire*cscale}
Cwtap53 tap53 vss {0.15f*wire*cscale}
Cwtap54 tap54 vss {0.15f*wire*cscale}
Cwtap55 tap55 vss {0.15f*wire*cscale}
Cwtap56 tap56 vss {0.15f*wire*cscale}
Cwtap57 tap57 vss {0.15f*wire*cscale}
Cwtap58 tap58 vss {0.15f*wire*cscale}
Cwtap59 tap59 vss {0.15f*wire*cscale}
Cwtap60 tap60 vss {0.15f*wire*cscale}
Cwtap61 tap61 vss {0.15f*wire*cscale}
Cwtap62 tap62 vss {0.15f*wire*cscale}
Cwtap63 tap63 vss {0.15f*wire*cscale}
Cwnh1_0 nh1_0 vss {0.15f*wire*cscale}
Cwnh1_1 nh1_1 vss {0.15f*wire*cscale}
Cwnh1_2 nh1_2 vss {0.15f*wire*cscale}
Cwnh1_3 nh1_3 vss {0.15f*wire*cscale}
Cwnh1_4 nh1_4 vss {0.15f*wire*cscale}
Cwnh1_5 nh1_5 vss {0.15f*wire*cscale}
Cwnh1_6 nh1_6 vss {0.15f*wire*cscale}
Cwnh1_7 nh1_7 vss {0.15f*wire*cscale}
Cwnh1_8 nh1_8 vss {0.15f*wire*cscale}
Cwnh1_9 nh1_9 vss {0.15f*wire*cscale}
Cwnh1_10 nh1_10 vss {0.15f*wire*cscale}
Cwnh1_11 nh1_11 vss {0.15f*wire*cscale}
Cwnh1_12 nh1_12 vss {0.15f*wire*cscale}
Cwnh1_13 nh1_13 vss {0.15f*wire*cscale}
Cwnh1_14 nh1_14 vss {0.15f*wire*cscale}
Cwnh1_15 nh1_15 vss {0.15f*wire*cscale}
Cwnh1_16 nh1_16 vss {0.15f*wire*cscale}
Cwnh1_17 nh1_17 vss {0.15f*wire*cscale}
Cwnh1_18 nh1_18 vss {0.15f*wire*cscale}
Cwnh1_19 nh1_19 vss {0.15f*wire*cscale}
Cwnh1_20 nh1_20 vss {0.15f*wire*cscale}
Cwnh1_21 nh1_21 vss {0.15f*wire*cscale}
Cwnh1_22 nh1_22 vss {0.15f*wire*cscale}
Cwnh1_23 nh1_23 vss {0.15f*wire*cscale}
Cwnh1_24 nh1_24 vss {0.15f*wire*cscale}
Cwnh1_25 nh1_25 vss {0.15f*wire*cscale}
Cwnh1_26 nh1_26 vss {0.15f*wire*cscale}
Cwnh1_27 nh1_27 vss {0.15f*wire*cscale}
Cwnh1_28 nh1_28 vss {0.15f*wire*cscale}
Cwnh1_29 nh1_29 vss {0.15f*wire*cscale}
Cwnh1_30 nh1_30 vss {0.15f*wire*cscale}
Cwnh1_31 nh1_31 vss {0.15f*wire*cscale}
Cwnh2_0 nh2_0 vss {0.15f*wire*cscale}
Cwnh2_1 nh2_1 vss {0.15f*wire*cscale}
Cwnh2_2 nh2_2 vss {0.15f*wire*cscale}
Cwnh2_3 nh2_3 vss {0.15f*wire*cscale}
Cwnh2_4 nh2_4 vss {0.15f*wire*cscale}
Cwnh2_5 nh2_5 vss {0.15f*wire*cscale}
Cwnh2_6 nh2_6 vss {0.15f*wire*cscale}
Cwnh2_7 nh2_7 vss {0.15f*wire*cscale}
Cwnh2_8 nh2_8 vss {0.15f*wire*cscale}
Cwnh2_9 nh2_9 vss {0.15f*wire*cscale}
Cwnh2_10 nh2_10 vss {0.15f*wire*cscale}
Cwnh2_11 nh2_11 vss {0.15f*wire*cscale}
Cwnh2_12 nh2_12 vss {0.15f*wire*cscale}
Cwnh2_13 nh2_13 vss {0.15f*wire*cscale}
Cwnh2_14 nh2_14 vss {0.15f*wire*cscale}
Cwnh2_15 nh2_15 vss {0.15f*wire*cscale}
Cwnh3_0 nh3_0 vss {0.15f*wire*cscale}
Cwnh3_1 nh3_1 vss {0.15f*wire*cscale}
Cwnh3_2 nh3_2 vss {0.15f*wire*cscale}
Cwnh3_3 nh3_3 vss {0.15f*wire*cscale}
Cwnh3_4 nh3_4 vss {0.15f*wire*cscale}
Cwnh3_5 nh3_5 vss {0.15f*wire*cscale}
Cwnh3_6 nh3_6 vss {0.15f*wire*cscale}
Cwnh3_7 nh3_7 vss {0.15f*wire*cscale}
Cwnh4_0 nh4_0 vss {0.15f*wire*cscale}
Cwnh4_1 nh4_1 vss {0.15f*wire*cscale}
Cwnh4_2 nh4_2 vss {0.15f*wire*cscale}
Cwnh4_3 nh4_3 vss {0.15f*wire*cscale}
Cwnh5_0 nh5_0 vss {0.15f*wire*cscale}
Cwnh5_1 nh5_1 vss {0.15f*wire*cscale}
Cwnl1_0 nl1_0 vss {0.15f*wire*cscale}
Cwnl1_1 nl1_1 vss {0.15f*wire*cscale}
Cwnl1_2 nl1_2 vss {0.15f*wire*cscale}
Cwnl1_3 nl1_3 vss {0.15f*wire*cscale}
Cwnl1_4 nl1_4 vss {0.15f*wire*cscale}
Cwnl1_5 nl1_5 vss {0.15f*wire*cscale}
Cwnl1_6 nl1_6 vss {0.15f*wire*cscale}
Cwnl1_7 nl1_7 vss {0.15f*wire*cscale}
Cwnl1_8 nl1_8 vss {0.15f*wire*cscale}
Cwnl1_9 nl1_9 vss {0.15f*wire*cscale}
Cwnl1_10 nl1_10 vss {0.15f*wire*cscale}
Cwnl1_11 nl1_11 vss {0.15f*wire*cscale}
Cwnl1_12 nl1_12 vss {0.15f*wire*cscale}
Cwnl1_13 nl1_13 vss {0.15f*wire*cscale}
Cwnl1_14 nl1_14 vss {0.15f*wire*cscale}
Cwnl1_15 nl1_15 vss {0.15f*wire*cscale}
Cwnl1_16 nl1_16 vss {0.15f*wire*cscale}
Cwnl1_17 nl1_17 vss {0.15f*wire*cscale}
Cwnl1_18 nl1_18 vss {0.15f*wire*cscale}
Cwnl1_19 nl1_19 vss {0.15f*wire*cscale}
Cwnl1_20 nl1_20 vss {0.15f*wire*cscale}
Cwnl1_21 nl1_21 vss {0.15f*wire*cscale}
Cwnl1_22 nl1_22 vss {0.15f*wire*cscale}
Cwnl1_23 nl1_23 vss {0.15f*wire*cscale}
Cwnl1_24 nl1_24 vss {0.15f*wire*cscale}
Cwnl1_25 nl1_25 vss {0.15f*wire*cscale}
Cwnl1_26 nl1_26 vss {0.15f*wire*cscale}
Cwnl1_27 nl1_27 vss {0.15f*wire*cscale}
Cwnl1_28 nl1_28 vss {0.15f*wire*cscale}
Cwnl1_29 nl1_29 vss {0.15f*wire*cscale}
Cwnl1_30 nl1_30 vss {0.15f*wire*cscale}
Cwnl1_31 nl1_31 vss {0.15f*wire*cscale}
Cwnl2_0 nl2_0 vss {0.15f*wire*cscale}
Cwnl2_1 nl2_1 vss {0.15f*wire*cscale}
Cwnl2_2 nl2_2 vss {0.15f*wire*cscale}
Cwnl2_3 nl2_3 vss {0.15f*wire*cscale}
Cwnl2_4 nl2_4 vss {0.15f*wire*cscale}
Cwnl2_5 nl2_5 vss {0.15f*wire*cscale}
Cwnl2_6 nl2_6 vss {0.15f*wire*cscale}
Cwnl2_7 nl2_7 vss {0.15f*wire*cscale}
Cwnl2_8 nl2_8 vss {0.15f*wire*cscale}
Cwnl2_9 nl2_9 vss {0.15f*wire*cscale}
Cwnl2_10 nl2_10 vss {0.15f*wire*cscale}
Cwnl2_11 nl2_11 vss {0.15f*wire*cscale}
Cwnl2_12 nl2_12 vss {0.15f*wire*cscale}
Cwnl2_13 nl2_13 vss {0.15f*wire*cscale}
Cwnl2_14 nl2_14 vss {0.15f*wire*cscale}
Cwnl2_15 nl2_15 vss {0.15f*wire*cscale}
Cwnl3_0 nl3_0 vss {0.15f*wire*cscale}
Cwnl3_1 nl3_1 vss {0.15f*wire*cscale}
Cwnl3_2 nl3_2 vss {0.15f*wire*cscale}
Cwnl3_3 nl3_3 vss {0.15f*wire*cscale}
Cwnl3_4 nl3_4 vss {0.15f*wire*cscale}
Cwnl3_5 nl3_5 vss {0.15f*wire*cscale}
Cwnl3_6 nl3_6 vss {0.15f*wire*cscale}
Cwnl3_7 nl3_7 vss {0.15f*wire*cscale}
Cwnl4_0 nl4_0 vss {0.15f*wire*cscale}
Cwnl4_1 nl4_1 vss {0.15f*wire*cscale}
Cwnl4_2 nl4_2 vss {0.15f*wire*cscale}
Cwnl4_3 nl4_3 vss {0.15f*wire*cscale}
Cwnl5_0 nl5_0 vss {0.15f*wire*cscale}
Cwnl5_1 nl5_1 vss {0.15f*wire*cscale}
Cwvrefh vrefh vss {0.15f*wire*cscale}
Cwvrefl vrefl vss {0.15f*wire*cscale}
.ends vref_ladder
