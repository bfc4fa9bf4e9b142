* study_caps, a switch quad on its input pair with the wiring capacitors of XP, XN, G1 and G2, written line by line in the form Magic extracts, with no generator
.subckt study_caps VDD VSS RFP RFN LOP LON IFP IFN
X0 xp__a_0_0t1 g1__a_0_2t0 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.2u pre_layout=0
X1 xn__a_0_1t1 g2__a_0_3t0 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.2u pre_layout=0
X2 xp__a_0_0t2 LOP__label4xt0 IFP__label2xt0 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 xn__a_0_1t2 LOP__label4xt1 IFN__label3xt1 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 xp__a_0_0t2 LON__label5xt0 IFN__label3xt0 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 xn__a_0_1t2 LON__label5xt1 IFP__label2xt1 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 xp cmfb VDD__label0xt0 VDD__label0xt0 sg13_lv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X7 xn cmfb__a_0_4t0 VDD__label0xt1 VDD__label0xt1 sg13_lv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X8 RFP g1 cap_cmim l=36u w=36u
X9 RFN g2__a_0_3t1 cap_cmim l=36u w=36u
Rw0 xp xp__a_0_0n0 2
Rw1 xp__a_0_0n0 xp__a_0_0t1 3
Rw2 xp__a_0_0n0 xp__a_0_0t2 4
Rw3 xn xn__a_0_1n0 2
Rw4 xn__a_0_1n0 xn__a_0_1t1 3
Rw5 xn__a_0_1n0 xn__a_0_1t2 4
Rw6 g1 g1__a_0_2t0 6
Rw7 g1 g1__a_0_2t1 5
Rw8 g2__a_0_3t0 g2__a_0_3t1 6
Rw9 LOP LOP__label4xt0 8
Rw10 LOP LOP__label4xt1 8
Rw11 LON LON__label5xt0 8
Rw12 LON LON__label5xt1 8
Rw13 cmfb cmfb__a_0_4t0 1
Rw14 IFP IFP__label2xt0 1.5
Rw15 IFP IFP__label2xt1 1.5
Rw16 IFN IFN__label3xt0 1.5
Rw17 IFN IFN__label3xt1 1.5
Rw18 VDD VDD__label0xn0 0.5
Rw19 VDD__label0xn0 VDD__label0xt0 1
Rw20 VDD__label0xn0 VDD__label0xt1 1
Cw0 xp__a_0_0n0 VSS 1.5e-15
Cw1 xp__a_0_0t1 VSS 1.5e-15
Cw2 VDD__label0xn0 xp__a_0_0n0 2e-15
Cw3 IFN__label3xt0 xp__a_0_0t2 8e-16
Cw4 IFP__label2xt0 xp__a_0_0t2 1.2e-15
Cw5 xp__a_0_0n0 xn__a_0_1n0 6e-16
Cw6 g1__a_0_2t0 xp__a_0_0t1 2.5e-16
Cw7 xp__a_0_0t1 xp__a_0_0t2 4e-16
Cw8 xn__a_0_1n0 VSS 2.5e-15
Cw9 xn__a_0_1t1 VDD__label0xt1 1.6e-15
Cw10 xn__a_0_1t2 IFP__label2xt1 7e-16
Cw11 xn__a_0_1t2 IFN__label3xt1 1.1e-15
Cw12 g2__a_0_3t0 xn__a_0_1t1 3e-16
Cw13 g1 VSS 9e-16
Cw14 g1__a_0_2t1 VDD 4e-16
Cw15 g2__a_0_3t1 VSS 1e-15
Cw16 VDD g2__a_0_3t0 2e-16
Cw17 cmfb cmfb__a_0_4t0 5e-16
.ends study_caps
