* study_caps_suffix, a wiring capacitor value with a unit letter after its exponent, written line by line in the form Magic extracts, with no generator
.subckt study_caps_suffix VSS
X0 xp__a_0_0t1 g1 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.2u pre_layout=0
Rw0 xp xp__a_0_0n1 2
Rw1 xp__a_0_0n1 xp__a_0_0t1 3
Cw0 xp__a_0_0n1 VSS 1.5e-15
Cw3 xp__a_0_0n1 VSS 4.9e-15f
.ends study_caps_suffix
