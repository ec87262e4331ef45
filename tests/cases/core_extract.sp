* Test input: a shortened extracted core in the layout that the extraction writes
.subckt core VDD VSS VCM D VOUT
X1 VSS VSS cap_cmim l=18.2u w=18.2u
X2 x D cap_cmim l=18.2u w=18.2u
X3 D x cap_cmim l=18.2u w=18.2u
X4 x y cap_cmim l=18.2u w=18.2u
X5 y x cap_cmim l=5.29u w=5.29u
X6 x bfix cap_cmim l=3.45u w=3.45u
Cw1 D x 1.5e-14
Cw2 x D 5e-15
Cw3 x y 3e-15
Cw4 x VSS 4e-14
.ends core
