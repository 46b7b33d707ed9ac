* NAND2 in the extracted form without the strap, so n1 splits into two islands
.subckt wilt_nand2_1 A B Y VDD VSS
X0 VDD B Y VDD sg13_lv_pmos ad=0.13015p pd=1.065u as=0.13015p ps=1.065u w=0.685u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.13015p pd=1.065u as=0.13015p ps=1.065u w=0.685u l=0.13u pre_layout=0
X2 Y B VDD VDD sg13_lv_pmos ad=0.13015p pd=1.065u as=0.2329p ps=2.05u w=0.685u l=0.13u pre_layout=0
X3 VDD A Y VDD sg13_lv_pmos ad=0.2329p pd=2.05u
+ as=0.13015p ps=1.065u w=0.685u l=0.13u pre_layout=0
X4 n1 B VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X5 VSS B n1_1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 Y A n1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X7 n1_1 A Y VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
Cw0 A B 1.1027e-16
Cw1 Y n1 2.1462e-16
.ends wilt_nand2_1
