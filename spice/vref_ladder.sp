* VrefDQ ladder, 64 taps with a binary switch tree
.subckt vref_ladder c0 c1 c2 c3 c4 c5 vref vddq vss

* code inverses
Ncbp0 cb0 c0 vddq vddq pmos_lvt l=20n nfin=1  $ 1 fin: static, switches in well under 1 ns
Ncbn0 cb0 c0 vss vss nmos_lvt l=20n nfin=1
Ncbp1 cb1 c1 vddq vddq pmos_lvt l=20n nfin=1
Ncbn1 cb1 c1 vss vss nmos_lvt l=20n nfin=1
Ncbp2 cb2 c2 vddq vddq pmos_lvt l=20n nfin=1
Ncbn2 cb2 c2 vss vss nmos_lvt l=20n nfin=1
Ncbp3 cb3 c3 vddq vddq pmos_lvt l=20n nfin=1
Ncbn3 cb3 c3 vss vss nmos_lvt l=20n nfin=1
Ncbp4 cb4 c4 vddq vddq pmos_lvt l=20n nfin=1
Ncbn4 cb4 c4 vss vss nmos_lvt l=20n nfin=1
Ncbp5 cb5 c5 vddq vddq pmos_lvt l=20n nfin=1
Ncbn5 cb5 c5 vss vss nmos_lvt l=20n nfin=1

* resistor string
* The 40 ohm unit keeps the tap impedance near 1.3 kohm at 139 uA.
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

* level 0, c0: 8 fins here and at level 1, where 96 switches hang off the string
Nt0_0an n1_0 cb0 tap0 vss nmos_lvt l=20n nfin=8
Nt0_0ap n1_0 c0 tap0 vddq pmos_lvt l=20n nfin=8
Nt0_0bn n1_0 c0 tap1 vss nmos_lvt l=20n nfin=8
Nt0_0bp n1_0 cb0 tap1 vddq pmos_lvt l=20n nfin=8
Nt0_1an n1_1 cb0 tap2 vss nmos_lvt l=20n nfin=8
Nt0_1ap n1_1 c0 tap2 vddq pmos_lvt l=20n nfin=8
Nt0_1bn n1_1 c0 tap3 vss nmos_lvt l=20n nfin=8
Nt0_1bp n1_1 cb0 tap3 vddq pmos_lvt l=20n nfin=8
Nt0_2an n1_2 cb0 tap4 vss nmos_lvt l=20n nfin=8
Nt0_2ap n1_2 c0 tap4 vddq pmos_lvt l=20n nfin=8
Nt0_2bn n1_2 c0 tap5 vss nmos_lvt l=20n nfin=8
Nt0_2bp n1_2 cb0 tap5 vddq pmos_lvt l=20n nfin=8
Nt0_3an n1_3 cb0 tap6 vss nmos_lvt l=20n nfin=8
Nt0_3ap n1_3 c0 tap6 vddq pmos_lvt l=20n nfin=8
Nt0_3bn n1_3 c0 tap7 vss nmos_lvt l=20n nfin=8
Nt0_3bp n1_3 cb0 tap7 vddq pmos_lvt l=20n nfin=8
Nt0_4an n1_4 cb0 tap8 vss nmos_lvt l=20n nfin=8
Nt0_4ap n1_4 c0 tap8 vddq pmos_lvt l=20n nfin=8
Nt0_4bn n1_4 c0 tap9 vss nmos_lvt l=20n nfin=8
Nt0_4bp n1_4 cb0 tap9 vddq pmos_lvt l=20n nfin=8
Nt0_5an n1_5 cb0 tap10 vss nmos_lvt l=20n nfin=8
Nt0_5ap n1_5 c0 tap10 vddq pmos_lvt l=20n nfin=8
Nt0_5bn n1_5 c0 tap11 vss nmos_lvt l=20n nfin=8
Nt0_5bp n1_5 cb0 tap11 vddq pmos_lvt l=20n nfin=8
Nt0_6an n1_6 cb0 tap12 vss nmos_lvt l=20n nfin=8
Nt0_6ap n1_6 c0 tap12 vddq pmos_lvt l=20n nfin=8
Nt0_6bn n1_6 c0 tap13 vss nmos_lvt l=20n nfin=8
Nt0_6bp n1_6 cb0 tap13 vddq pmos_lvt l=20n nfin=8
Nt0_7an n1_7 cb0 tap14 vss nmos_lvt l=20n nfin=8
Nt0_7ap n1_7 c0 tap14 vddq pmos_lvt l=20n nfin=8
Nt0_7bn n1_7 c0 tap15 vss nmos_lvt l=20n nfin=8
Nt0_7bp n1_7 cb0 tap15 vddq pmos_lvt l=20n nfin=8
Nt0_8an n1_8 cb0 tap16 vss nmos_lvt l=20n nfin=8
Nt0_8ap n1_8 c0 tap16 vddq pmos_lvt l=20n nfin=8
Nt0_8bn n1_8 c0 tap17 vss nmos_lvt l=20n nfin=8
Nt0_8bp n1_8 cb0 tap17 vddq pmos_lvt l=20n nfin=8
Nt0_9an n1_9 cb0 tap18 vss nmos_lvt l=20n nfin=8
Nt0_9ap n1_9 c0 tap18 vddq pmos_lvt l=20n nfin=8
Nt0_9bn n1_9 c0 tap19 vss nmos_lvt l=20n nfin=8
Nt0_9bp n1_9 cb0 tap19 vddq pmos_lvt l=20n nfin=8
Nt0_10an n1_10 cb0 tap20 vss nmos_lvt l=20n nfin=8
Nt0_10ap n1_10 c0 tap20 vddq pmos_lvt l=20n nfin=8
Nt0_10bn n1_10 c0 tap21 vss nmos_lvt l=20n nfin=8
Nt0_10bp n1_10 cb0 tap21 vddq pmos_lvt l=20n nfin=8
Nt0_11an n1_11 cb0 tap22 vss nmos_lvt l=20n nfin=8
Nt0_11ap n1_11 c0 tap22 vddq pmos_lvt l=20n nfin=8
Nt0_11bn n1_11 c0 tap23 vss nmos_lvt l=20n nfin=8
Nt0_11bp n1_11 cb0 tap23 vddq pmos_lvt l=20n nfin=8
Nt0_12an n1_12 cb0 tap24 vss nmos_lvt l=20n nfin=8
Nt0_12ap n1_12 c0 tap24 vddq pmos_lvt l=20n nfin=8
Nt0_12bn n1_12 c0 tap25 vss nmos_lvt l=20n nfin=8
Nt0_12bp n1_12 cb0 tap25 vddq pmos_lvt l=20n nfin=8
Nt0_13an n1_13 cb0 tap26 vss nmos_lvt l=20n nfin=8
Nt0_13ap n1_13 c0 tap26 vddq pmos_lvt l=20n nfin=8
Nt0_13bn n1_13 c0 tap27 vss nmos_lvt l=20n nfin=8
Nt0_13bp n1_13 cb0 tap27 vddq pmos_lvt l=20n nfin=8
Nt0_14an n1_14 cb0 tap28 vss nmos_lvt l=20n nfin=8
Nt0_14ap n1_14 c0 tap28 vddq pmos_lvt l=20n nfin=8
Nt0_14bn n1_14 c0 tap29 vss nmos_lvt l=20n nfin=8
Nt0_14bp n1_14 cb0 tap29 vddq pmos_lvt l=20n nfin=8
Nt0_15an n1_15 cb0 tap30 vss nmos_lvt l=20n nfin=8
Nt0_15ap n1_15 c0 tap30 vddq pmos_lvt l=20n nfin=8
Nt0_15bn n1_15 c0 tap31 vss nmos_lvt l=20n nfin=8
Nt0_15bp n1_15 cb0 tap31 vddq pmos_lvt l=20n nfin=8
Nt0_16an n1_16 cb0 tap32 vss nmos_lvt l=20n nfin=8
Nt0_16ap n1_16 c0 tap32 vddq pmos_lvt l=20n nfin=8
Nt0_16bn n1_16 c0 tap33 vss nmos_lvt l=20n nfin=8
Nt0_16bp n1_16 cb0 tap33 vddq pmos_lvt l=20n nfin=8
Nt0_17an n1_17 cb0 tap34 vss nmos_lvt l=20n nfin=8
Nt0_17ap n1_17 c0 tap34 vddq pmos_lvt l=20n nfin=8
Nt0_17bn n1_17 c0 tap35 vss nmos_lvt l=20n nfin=8
Nt0_17bp n1_17 cb0 tap35 vddq pmos_lvt l=20n nfin=8
Nt0_18an n1_18 cb0 tap36 vss nmos_lvt l=20n nfin=8
Nt0_18ap n1_18 c0 tap36 vddq pmos_lvt l=20n nfin=8
Nt0_18bn n1_18 c0 tap37 vss nmos_lvt l=20n nfin=8
Nt0_18bp n1_18 cb0 tap37 vddq pmos_lvt l=20n nfin=8
Nt0_19an n1_19 cb0 tap38 vss nmos_lvt l=20n nfin=8
Nt0_19ap n1_19 c0 tap38 vddq pmos_lvt l=20n nfin=8
Nt0_19bn n1_19 c0 tap39 vss nmos_lvt l=20n nfin=8
Nt0_19bp n1_19 cb0 tap39 vddq pmos_lvt l=20n nfin=8
Nt0_20an n1_20 cb0 tap40 vss nmos_lvt l=20n nfin=8
Nt0_20ap n1_20 c0 tap40 vddq pmos_lvt l=20n nfin=8
Nt0_20bn n1_20 c0 tap41 vss nmos_lvt l=20n nfin=8
Nt0_20bp n1_20 cb0 tap41 vddq pmos_lvt l=20n nfin=8
Nt0_21an n1_21 cb0 tap42 vss nmos_lvt l=20n nfin=8
Nt0_21ap n1_21 c0 tap42 vddq pmos_lvt l=20n nfin=8
Nt0_21bn n1_21 c0 tap43 vss nmos_lvt l=20n nfin=8
Nt0_21bp n1_21 cb0 tap43 vddq pmos_lvt l=20n nfin=8
Nt0_22an n1_22 cb0 tap44 vss nmos_lvt l=20n nfin=8
Nt0_22ap n1_22 c0 tap44 vddq pmos_lvt l=20n nfin=8
Nt0_22bn n1_22 c0 tap45 vss nmos_lvt l=20n nfin=8
Nt0_22bp n1_22 cb0 tap45 vddq pmos_lvt l=20n nfin=8
Nt0_23an n1_23 cb0 tap46 vss nmos_lvt l=20n nfin=8
Nt0_23ap n1_23 c0 tap46 vddq pmos_lvt l=20n nfin=8
Nt0_23bn n1_23 c0 tap47 vss nmos_lvt l=20n nfin=8
Nt0_23bp n1_23 cb0 tap47 vddq pmos_lvt l=20n nfin=8
Nt0_24an n1_24 cb0 tap48 vss nmos_lvt l=20n nfin=8
Nt0_24ap n1_24 c0 tap48 vddq pmos_lvt l=20n nfin=8
Nt0_24bn n1_24 c0 tap49 vss nmos_lvt l=20n nfin=8
Nt0_24bp n1_24 cb0 tap49 vddq pmos_lvt l=20n nfin=8
Nt0_25an n1_25 cb0 tap50 vss nmos_lvt l=20n nfin=8
Nt0_25ap n1_25 c0 tap50 vddq pmos_lvt l=20n nfin=8
Nt0_25bn n1_25 c0 tap51 vss nmos_lvt l=20n nfin=8
Nt0_25bp n1_25 cb0 tap51 vddq pmos_lvt l=20n nfin=8
Nt0_26an n1_26 cb0 tap52 vss nmos_lvt l=20n nfin=8
Nt0_26ap n1_26 c0 tap52 vddq pmos_lvt l=20n nfin=8
Nt0_26bn n1_26 c0 tap53 vss nmos_lvt l=20n nfin=8
Nt0_26bp n1_26 cb0 tap53 vddq pmos_lvt l=20n nfin=8
Nt0_27an n1_27 cb0 tap54 vss nmos_lvt l=20n nfin=8
Nt0_27ap n1_27 c0 tap54 vddq pmos_lvt l=20n nfin=8
Nt0_27bn n1_27 c0 tap55 vss nmos_lvt l=20n nfin=8
Nt0_27bp n1_27 cb0 tap55 vddq pmos_lvt l=20n nfin=8
Nt0_28an n1_28 cb0 tap56 vss nmos_lvt l=20n nfin=8
Nt0_28ap n1_28 c0 tap56 vddq pmos_lvt l=20n nfin=8
Nt0_28bn n1_28 c0 tap57 vss nmos_lvt l=20n nfin=8
Nt0_28bp n1_28 cb0 tap57 vddq pmos_lvt l=20n nfin=8
Nt0_29an n1_29 cb0 tap58 vss nmos_lvt l=20n nfin=8
Nt0_29ap n1_29 c0 tap58 vddq pmos_lvt l=20n nfin=8
Nt0_29bn n1_29 c0 tap59 vss nmos_lvt l=20n nfin=8
Nt0_29bp n1_29 cb0 tap59 vddq pmos_lvt l=20n nfin=8
Nt0_30an n1_30 cb0 tap60 vss nmos_lvt l=20n nfin=8
Nt0_30ap n1_30 c0 tap60 vddq pmos_lvt l=20n nfin=8
Nt0_30bn n1_30 c0 tap61 vss nmos_lvt l=20n nfin=8
Nt0_30bp n1_30 cb0 tap61 vddq pmos_lvt l=20n nfin=8
Nt0_31an n1_31 cb0 tap62 vss nmos_lvt l=20n nfin=8
Nt0_31ap n1_31 c0 tap62 vddq pmos_lvt l=20n nfin=8
Nt0_31bn n1_31 c0 tap63 vss nmos_lvt l=20n nfin=8
Nt0_31bp n1_31 cb0 tap63 vddq pmos_lvt l=20n nfin=8

* level 1, c1
Nt1_0an n2_0 cb1 n1_0 vss nmos_lvt l=20n nfin=8
Nt1_0ap n2_0 c1 n1_0 vddq pmos_lvt l=20n nfin=8
Nt1_0bn n2_0 c1 n1_1 vss nmos_lvt l=20n nfin=8
Nt1_0bp n2_0 cb1 n1_1 vddq pmos_lvt l=20n nfin=8
Nt1_1an n2_1 cb1 n1_2 vss nmos_lvt l=20n nfin=8
Nt1_1ap n2_1 c1 n1_2 vddq pmos_lvt l=20n nfin=8
Nt1_1bn n2_1 c1 n1_3 vss nmos_lvt l=20n nfin=8
Nt1_1bp n2_1 cb1 n1_3 vddq pmos_lvt l=20n nfin=8
Nt1_2an n2_2 cb1 n1_4 vss nmos_lvt l=20n nfin=8
Nt1_2ap n2_2 c1 n1_4 vddq pmos_lvt l=20n nfin=8
Nt1_2bn n2_2 c1 n1_5 vss nmos_lvt l=20n nfin=8
Nt1_2bp n2_2 cb1 n1_5 vddq pmos_lvt l=20n nfin=8
Nt1_3an n2_3 cb1 n1_6 vss nmos_lvt l=20n nfin=8
Nt1_3ap n2_3 c1 n1_6 vddq pmos_lvt l=20n nfin=8
Nt1_3bn n2_3 c1 n1_7 vss nmos_lvt l=20n nfin=8
Nt1_3bp n2_3 cb1 n1_7 vddq pmos_lvt l=20n nfin=8
Nt1_4an n2_4 cb1 n1_8 vss nmos_lvt l=20n nfin=8
Nt1_4ap n2_4 c1 n1_8 vddq pmos_lvt l=20n nfin=8
Nt1_4bn n2_4 c1 n1_9 vss nmos_lvt l=20n nfin=8
Nt1_4bp n2_4 cb1 n1_9 vddq pmos_lvt l=20n nfin=8
Nt1_5an n2_5 cb1 n1_10 vss nmos_lvt l=20n nfin=8
Nt1_5ap n2_5 c1 n1_10 vddq pmos_lvt l=20n nfin=8
Nt1_5bn n2_5 c1 n1_11 vss nmos_lvt l=20n nfin=8
Nt1_5bp n2_5 cb1 n1_11 vddq pmos_lvt l=20n nfin=8
Nt1_6an n2_6 cb1 n1_12 vss nmos_lvt l=20n nfin=8
Nt1_6ap n2_6 c1 n1_12 vddq pmos_lvt l=20n nfin=8
Nt1_6bn n2_6 c1 n1_13 vss nmos_lvt l=20n nfin=8
Nt1_6bp n2_6 cb1 n1_13 vddq pmos_lvt l=20n nfin=8
Nt1_7an n2_7 cb1 n1_14 vss nmos_lvt l=20n nfin=8
Nt1_7ap n2_7 c1 n1_14 vddq pmos_lvt l=20n nfin=8
Nt1_7bn n2_7 c1 n1_15 vss nmos_lvt l=20n nfin=8
Nt1_7bp n2_7 cb1 n1_15 vddq pmos_lvt l=20n nfin=8
Nt1_8an n2_8 cb1 n1_16 vss nmos_lvt l=20n nfin=8
Nt1_8ap n2_8 c1 n1_16 vddq pmos_lvt l=20n nfin=8
Nt1_8bn n2_8 c1 n1_17 vss nmos_lvt l=20n nfin=8
Nt1_8bp n2_8 cb1 n1_17 vddq pmos_lvt l=20n nfin=8
Nt1_9an n2_9 cb1 n1_18 vss nmos_lvt l=20n nfin=8
Nt1_9ap n2_9 c1 n1_18 vddq pmos_lvt l=20n nfin=8
Nt1_9bn n2_9 c1 n1_19 vss nmos_lvt l=20n nfin=8
Nt1_9bp n2_9 cb1 n1_19 vddq pmos_lvt l=20n nfin=8
Nt1_10an n2_10 cb1 n1_20 vss nmos_lvt l=20n nfin=8
Nt1_10ap n2_10 c1 n1_20 vddq pmos_lvt l=20n nfin=8
Nt1_10bn n2_10 c1 n1_21 vss nmos_lvt l=20n nfin=8
Nt1_10bp n2_10 cb1 n1_21 vddq pmos_lvt l=20n nfin=8
Nt1_11an n2_11 cb1 n1_22 vss nmos_lvt l=20n nfin=8
Nt1_11ap n2_11 c1 n1_22 vddq pmos_lvt l=20n nfin=8
Nt1_11bn n2_11 c1 n1_23 vss nmos_lvt l=20n nfin=8
Nt1_11bp n2_11 cb1 n1_23 vddq pmos_lvt l=20n nfin=8
Nt1_12an n2_12 cb1 n1_24 vss nmos_lvt l=20n nfin=8
Nt1_12ap n2_12 c1 n1_24 vddq pmos_lvt l=20n nfin=8
Nt1_12bn n2_12 c1 n1_25 vss nmos_lvt l=20n nfin=8
Nt1_12bp n2_12 cb1 n1_25 vddq pmos_lvt l=20n nfin=8
Nt1_13an n2_13 cb1 n1_26 vss nmos_lvt l=20n nfin=8
Nt1_13ap n2_13 c1 n1_26 vddq pmos_lvt l=20n nfin=8
Nt1_13bn n2_13 c1 n1_27 vss nmos_lvt l=20n nfin=8
Nt1_13bp n2_13 cb1 n1_27 vddq pmos_lvt l=20n nfin=8
Nt1_14an n2_14 cb1 n1_28 vss nmos_lvt l=20n nfin=8
Nt1_14ap n2_14 c1 n1_28 vddq pmos_lvt l=20n nfin=8
Nt1_14bn n2_14 c1 n1_29 vss nmos_lvt l=20n nfin=8
Nt1_14bp n2_14 cb1 n1_29 vddq pmos_lvt l=20n nfin=8
Nt1_15an n2_15 cb1 n1_30 vss nmos_lvt l=20n nfin=8
Nt1_15ap n2_15 c1 n1_30 vddq pmos_lvt l=20n nfin=8
Nt1_15bn n2_15 c1 n1_31 vss nmos_lvt l=20n nfin=8
Nt1_15bp n2_15 cb1 n1_31 vddq pmos_lvt l=20n nfin=8

* level 2, c2: 16 fins on the upper levels, which are few and set the settling
Nt2_0an n3_0 cb2 n2_0 vss nmos_lvt l=20n nfin=16
Nt2_0ap n3_0 c2 n2_0 vddq pmos_lvt l=20n nfin=16
Nt2_0bn n3_0 c2 n2_1 vss nmos_lvt l=20n nfin=16
Nt2_0bp n3_0 cb2 n2_1 vddq pmos_lvt l=20n nfin=16
Nt2_1an n3_1 cb2 n2_2 vss nmos_lvt l=20n nfin=16
Nt2_1ap n3_1 c2 n2_2 vddq pmos_lvt l=20n nfin=16
Nt2_1bn n3_1 c2 n2_3 vss nmos_lvt l=20n nfin=16
Nt2_1bp n3_1 cb2 n2_3 vddq pmos_lvt l=20n nfin=16
Nt2_2an n3_2 cb2 n2_4 vss nmos_lvt l=20n nfin=16
Nt2_2ap n3_2 c2 n2_4 vddq pmos_lvt l=20n nfin=16
Nt2_2bn n3_2 c2 n2_5 vss nmos_lvt l=20n nfin=16
Nt2_2bp n3_2 cb2 n2_5 vddq pmos_lvt l=20n nfin=16
Nt2_3an n3_3 cb2 n2_6 vss nmos_lvt l=20n nfin=16
Nt2_3ap n3_3 c2 n2_6 vddq pmos_lvt l=20n nfin=16
Nt2_3bn n3_3 c2 n2_7 vss nmos_lvt l=20n nfin=16
Nt2_3bp n3_3 cb2 n2_7 vddq pmos_lvt l=20n nfin=16
Nt2_4an n3_4 cb2 n2_8 vss nmos_lvt l=20n nfin=16
Nt2_4ap n3_4 c2 n2_8 vddq pmos_lvt l=20n nfin=16
Nt2_4bn n3_4 c2 n2_9 vss nmos_lvt l=20n nfin=16
Nt2_4bp n3_4 cb2 n2_9 vddq pmos_lvt l=20n nfin=16
Nt2_5an n3_5 cb2 n2_10 vss nmos_lvt l=20n nfin=16
Nt2_5ap n3_5 c2 n2_10 vddq pmos_lvt l=20n nfin=16
Nt2_5bn n3_5 c2 n2_11 vss nmos_lvt l=20n nfin=16
Nt2_5bp n3_5 cb2 n2_11 vddq pmos_lvt l=20n nfin=16
Nt2_6an n3_6 cb2 n2_12 vss nmos_lvt l=20n nfin=16
Nt2_6ap n3_6 c2 n2_12 vddq pmos_lvt l=20n nfin=16
Nt2_6bn n3_6 c2 n2_13 vss nmos_lvt l=20n nfin=16
Nt2_6bp n3_6 cb2 n2_13 vddq pmos_lvt l=20n nfin=16
Nt2_7an n3_7 cb2 n2_14 vss nmos_lvt l=20n nfin=16
Nt2_7ap n3_7 c2 n2_14 vddq pmos_lvt l=20n nfin=16
Nt2_7bn n3_7 c2 n2_15 vss nmos_lvt l=20n nfin=16
Nt2_7bp n3_7 cb2 n2_15 vddq pmos_lvt l=20n nfin=16

* level 3, c3
Nt3_0an n4_0 cb3 n3_0 vss nmos_lvt l=20n nfin=16
Nt3_0ap n4_0 c3 n3_0 vddq pmos_lvt l=20n nfin=16
Nt3_0bn n4_0 c3 n3_1 vss nmos_lvt l=20n nfin=16
Nt3_0bp n4_0 cb3 n3_1 vddq pmos_lvt l=20n nfin=16
Nt3_1an n4_1 cb3 n3_2 vss nmos_lvt l=20n nfin=16
Nt3_1ap n4_1 c3 n3_2 vddq pmos_lvt l=20n nfin=16
Nt3_1bn n4_1 c3 n3_3 vss nmos_lvt l=20n nfin=16
Nt3_1bp n4_1 cb3 n3_3 vddq pmos_lvt l=20n nfin=16
Nt3_2an n4_2 cb3 n3_4 vss nmos_lvt l=20n nfin=16
Nt3_2ap n4_2 c3 n3_4 vddq pmos_lvt l=20n nfin=16
Nt3_2bn n4_2 c3 n3_5 vss nmos_lvt l=20n nfin=16
Nt3_2bp n4_2 cb3 n3_5 vddq pmos_lvt l=20n nfin=16
Nt3_3an n4_3 cb3 n3_6 vss nmos_lvt l=20n nfin=16
Nt3_3ap n4_3 c3 n3_6 vddq pmos_lvt l=20n nfin=16
Nt3_3bn n4_3 c3 n3_7 vss nmos_lvt l=20n nfin=16
Nt3_3bp n4_3 cb3 n3_7 vddq pmos_lvt l=20n nfin=16

* level 4, c4
Nt4_0an n5_0 cb4 n4_0 vss nmos_lvt l=20n nfin=16
Nt4_0ap n5_0 c4 n4_0 vddq pmos_lvt l=20n nfin=16
Nt4_0bn n5_0 c4 n4_1 vss nmos_lvt l=20n nfin=16
Nt4_0bp n5_0 cb4 n4_1 vddq pmos_lvt l=20n nfin=16
Nt4_1an n5_1 cb4 n4_2 vss nmos_lvt l=20n nfin=16
Nt4_1ap n5_1 c4 n4_2 vddq pmos_lvt l=20n nfin=16
Nt4_1bn n5_1 c4 n4_3 vss nmos_lvt l=20n nfin=16
Nt4_1bp n5_1 cb4 n4_3 vddq pmos_lvt l=20n nfin=16

* level 5, c5
Nt5_0an vref cb5 n5_0 vss nmos_lvt l=20n nfin=16
Nt5_0ap vref c5 n5_0 vddq pmos_lvt l=20n nfin=16
Nt5_0bn vref c5 n5_1 vss nmos_lvt l=20n nfin=16
Nt5_0bp vref cb5 n5_1 vddq pmos_lvt l=20n nfin=16

* decap
* 400 fF keeps the ripple of 16 slicers near 2 mV and still settles a full-scale
* step in 16 ns at ss.
Cdecap vref vss {400f*cscale}

* wiring
Cwcb0 cb0 vss {0.15f*wire*cscale}
Cwcb1 cb1 vss {0.15f*wire*cscale}
Cwcb2 cb2 vss {0.15f*wire*cscale}
Cwcb3 cb3 vss {0.15f*wire*cscale}
Cwcb4 cb4 vss {0.15f*wire*cscale}
Cwcb5 cb5 vss {0.15f*wire*cscale}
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
Cwn1_0 n1_0 vss {0.15f*wire*cscale}
Cwn1_1 n1_1 vss {0.15f*wire*cscale}
Cwn1_2 n1_2 vss {0.15f*wire*cscale}
Cwn1_3 n1_3 vss {0.15f*wire*cscale}
Cwn1_4 n1_4 vss {0.15f*wire*cscale}
Cwn1_5 n1_5 vss {0.15f*wire*cscale}
Cwn1_6 n1_6 vss {0.15f*wire*cscale}
Cwn1_7 n1_7 vss {0.15f*wire*cscale}
Cwn1_8 n1_8 vss {0.15f*wire*cscale}
Cwn1_9 n1_9 vss {0.15f*wire*cscale}
Cwn1_10 n1_10 vss {0.15f*wire*cscale}
Cwn1_11 n1_11 vss {0.15f*wire*cscale}
Cwn1_12 n1_12 vss {0.15f*wire*cscale}
Cwn1_13 n1_13 vss {0.15f*wire*cscale}
Cwn1_14 n1_14 vss {0.15f*wire*cscale}
Cwn1_15 n1_15 vss {0.15f*wire*cscale}
Cwn1_16 n1_16 vss {0.15f*wire*cscale}
Cwn1_17 n1_17 vss {0.15f*wire*cscale}
Cwn1_18 n1_18 vss {0.15f*wire*cscale}
Cwn1_19 n1_19 vss {0.15f*wire*cscale}
Cwn1_20 n1_20 vss {0.15f*wire*cscale}
Cwn1_21 n1_21 vss {0.15f*wire*cscale}
Cwn1_22 n1_22 vss {0.15f*wire*cscale}
Cwn1_23 n1_23 vss {0.15f*wire*cscale}
Cwn1_24 n1_24 vss {0.15f*wire*cscale}
Cwn1_25 n1_25 vss {0.15f*wire*cscale}
Cwn1_26 n1_26 vss {0.15f*wire*cscale}
Cwn1_27 n1_27 vss {0.15f*wire*cscale}
Cwn1_28 n1_28 vss {0.15f*wire*cscale}
Cwn1_29 n1_29 vss {0.15f*wire*cscale}
Cwn1_30 n1_30 vss {0.15f*wire*cscale}
Cwn1_31 n1_31 vss {0.15f*wire*cscale}
Cwn2_0 n2_0 vss {0.15f*wire*cscale}
Cwn2_1 n2_1 vss {0.15f*wire*cscale}
Cwn2_2 n2_2 vss {0.15f*wire*cscale}
Cwn2_3 n2_3 vss {0.15f*wire*cscale}
Cwn2_4 n2_4 vss {0.15f*wire*cscale}
Cwn2_5 n2_5 vss {0.15f*wire*cscale}
Cwn2_6 n2_6 vss {0.15f*wire*cscale}
Cwn2_7 n2_7 vss {0.15f*wire*cscale}
Cwn2_8 n2_8 vss {0.15f*wire*cscale}
Cwn2_9 n2_9 vss {0.15f*wire*cscale}
Cwn2_10 n2_10 vss {0.15f*wire*cscale}
Cwn2_11 n2_11 vss {0.15f*wire*cscale}
Cwn2_12 n2_12 vss {0.15f*wire*cscale}
Cwn2_13 n2_13 vss {0.15f*wire*cscale}
Cwn2_14 n2_14 vss {0.15f*wire*cscale}
Cwn2_15 n2_15 vss {0.15f*wire*cscale}
Cwn3_0 n3_0 vss {0.15f*wire*cscale}
Cwn3_1 n3_1 vss {0.15f*wire*cscale}
Cwn3_2 n3_2 vss {0.15f*wire*cscale}
Cwn3_3 n3_3 vss {0.15f*wire*cscale}
Cwn3_4 n3_4 vss {0.15f*wire*cscale}
Cwn3_5 n3_5 vss {0.15f*wire*cscale}
Cwn3_6 n3_6 vss {0.15f*wire*cscale}
Cwn3_7 n3_7 vss {0.15f*wire*cscale}
Cwn4_0 n4_0 vss {0.15f*wire*cscale}
Cwn4_1 n4_1 vss {0.15f*wire*cscale}
Cwn4_2 n4_2 vss {0.15f*wire*cscale}
Cwn4_3 n4_3 vss {0.15f*wire*cscale}
Cwn5_0 n5_0 vss {0.15f*wire*cscale}
Cwn5_1 n5_1 vss {0.15f*wire*cscale}
Cwvref vref vss {0.15f*wire*cscale}
.ends vref_ladder
