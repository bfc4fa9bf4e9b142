* study_mixer, four LO switches, two rppd loads and a wired VDD, written line by line in the form Magic extracts, with no generator
.subckt study_mixer VDD VSS RFP LOP LON IFP IFN
X0 xp__a_0_0t1 LOP__label2xt1 IFP__label4xt0 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 IFN__label5xt0 LOP__label2xt0 xn__a_0_1t1 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 xp__a_0_0t2 LON__label3xt0 IFN__label5xt2 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 IFP__label4xt2 LON__label3xt1 xn__a_0_1t2 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 IFP__label4xt1 VDD__label0xt0 VSS rppd l=16.8u w=2u b=0 postsim=1
X5 IFN__label5xt1 VDD__label0xt1 VSS rppd l=16.8u w=2u b=0 postsim=1
X6 IFP IFN VSS rhigh l=20u w=0.5u b=0 postsim=1
X7 xp__a_0_0t3 cmfb VDD__label0xt2 VDD__label0xt2 sg13_lv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X8 xn__a_0_1t3 cmfb VDD__label0xt3 VDD__label0xt2 sg13_lv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X9 RFP g1 cap_cmim l=36u w=36u
X10 net_n1_81_01__a_n200_16202t0 VDD__label0xt4 VSS rppd l=16.8u w=2u b=0 postsim=1
Rw0 LOP LOP__label2xn0 4
Rw1 LOP__label2xn0 LOP__label2xt0 8
Rw2 LOP__label2xn0 LOP__label2xt1 50
Rw3 LON LON__label3xn0 3
Rw4 LON__label3xn0 LON__label3xt0 6
Rw5 LON__label3xn0 LON__label3xt1 40
Rw6 VDD VDD__label0xn0 0.5
Rw7 VDD__label0xn0 VDD__label0xt0 2
Rw8 VDD__label0xn0 VDD__label0xt1 2.5
Rw9 VDD__label0xn0 VDD__label0xt2 1.2
Rw10 VDD__label0xt2 VDD__label0xt3 0.8
Rw11 VDD__label0xn0 VDD__label0xt4 3
Rw12 IFP IFP__label4xt0 1.5
Rw13 IFP IFP__label4xt1 1
Rw14 IFP IFP__label4xt2 1.5
Rw15 IFN IFN__label5xt0 1.5
Rw16 IFN IFN__label5xt1 1
Rw17 IFN IFN__label5xt2 1.5
Rw18 xp__a_0_0t1 xp__a_0_0t3 3
Rw19 xp__a_0_0t2 xp__a_0_0t3 3
Rw20 xn__a_0_1t1 xn__a_0_1t3 3
Rw21 xn__a_0_1t2 xn__a_0_1t3 3
Cw0 VDD__label0xn0 VSS 2e-15
Cw1 LOP__label2xn0 VDD__label0xn0 1e-16
Cw2 IFP IFN 1e-16
Cw3 xp__a_0_0t3 VDD__label0xt2 3e-16
Cw4 LON__label3xn0 VSS 4e-16
Rfloat0 net_n1_81_01 0 1e15
.ends study_mixer
