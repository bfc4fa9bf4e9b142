* study_two_ifp_loads, two rppd loads from IFP to VDD, written line by line in the form Magic extracts, with no generator
.subckt study_two_ifp_loads VDD VSS IFP IFN
X0 IFP__label4xt1 VDD__label0xt0 VSS rppd l=16.8u w=2u b=0 postsim=1
X1 VDD__label0xt2 IFP__label4xt2 VSS rppd l=16.8u w=2u b=0 postsim=1
X2 IFN__label5xt1 VDD__label0xt1 VSS rppd l=16.8u w=2u b=0 postsim=1
Rw0 VDD VDD__label0xt0 2
Rw1 VDD VDD__label0xt1 2
Rw2 VDD VDD__label0xt2 2
Rw3 IFP IFP__label4xt1 1
Rw4 IFP IFP__label4xt2 1
Rw5 IFN IFN__label5xt1 1
.ends study_two_ifp_loads
