* study_no_ifn_load, an IFP load but none on IFN, written line by line in the form Magic extracts, with no generator
.subckt study_no_ifn_load VDD VSS IFP IFN
X0 IFP__label4xt1 VDD__label0xt0 VSS rppd l=16.8u w=2u b=0 postsim=1
X1 IFN__label5xt1 net_n1_81_01 VSS rppd l=16.8u w=2u b=0 postsim=1
X2 IFP IFN VSS rhigh l=20u w=0.5u b=0 postsim=1
Rw0 VDD VDD__label0xt0 2
Rw1 IFP IFP__label4xt1 1
Rw2 IFN IFN__label5xt1 1
.ends study_no_ifn_load
