* study_ladder, LOP - 10 ohm - a - (20 || 30 ohm) - b, written line by line in the form Magic extracts, with no generator
.subckt study_ladder LOP LON VSS
X0 VSS LOP__label0xt1 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 VSS LON__label1xt0 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 VSS LOP__label0xt9 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Rw0 LOP LOP__label0xn0 10
Rw1 LOP__label0xn0 LOP__label0xt1 20
Rw2 LOP__label0xn0 LOP__label0xt1 30
Rw3 LON LON__label1xt0 5
Cw0 LOP__label0xn0 VSS 1e-15
.ends study_ladder
