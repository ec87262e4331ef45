* Test input: a shortened HBT card in the kit's layout, values typed for the test
.subckt npn13G2 c b e bn
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ cbeo = '8.00E-16*(Nx*0.25)**0.975'
+ nf = 1.018
+ tnf = 0.00015
.ends
.model npn13G2l_NX_vbic npn
+ tnom = 27
+ nf = 1.004
+ tnf = 0.00015
