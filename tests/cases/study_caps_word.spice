* study_caps_word, a wiring capacitor value that is a word, written line by line in the form Magic extracts, with no generator
.subckt study_caps_word VSS
X0 xp__a_0_0t1 g1 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.2u pre_layout=0
Rw0 xp xp__a_0_0n1 2
Cw0 xp__a_0_0n1 VSS abc
Rw1 xp__a_0_0n1 xp__a_0_0t1 3
.ends study_caps_word
