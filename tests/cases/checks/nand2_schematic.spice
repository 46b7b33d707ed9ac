* NAND2, each device in two fingers, n1 strapped
.subckt wilt_nand2_1 A B Y VDD VSS
XMN_A_0 Y A n1 VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
XMN_A_1 Y A n1 VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
XMN_B_0 n1 B VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
XMN_B_1 n1 B VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
XMP_A_0 Y A VDD VDD sg13_lv_pmos w=0.685u l=0.13u ng=1 m=1
XMP_A_1 Y A VDD VDD sg13_lv_pmos w=0.685u l=0.13u ng=1 m=1
XMP_B_0 Y B VDD VDD sg13_lv_pmos w=0.685u l=0.13u ng=1 m=1
XMP_B_1 Y B VDD VDD sg13_lv_pmos w=0.685u l=0.13u ng=1 m=1
.ends
