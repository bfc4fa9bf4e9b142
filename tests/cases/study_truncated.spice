* study_truncated, a wiring resistor cut after its first node, written line by line in the form Magic extracts, with no generator
.subckt study_truncated LOP VSS
X0 VSS LOP__label0xt1 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Rw0 LOP LOP__label0xn0 10
Rw1 LOP__label0xn0
.ends study_truncated
