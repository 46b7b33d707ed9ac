.include cells/spice/wilt_inv_1.spice
.include cells/spice/wilt_nand2_1.spice
.subckt ring_controlling_side EN VDD VSS
Xstage0 ring4 EN ring0 VDD VSS wilt_nand2_1
Xstage1 ring0 ring1 VDD VSS wilt_inv_1
Xstage2 ring1 VSS ring2 VDD VSS wilt_nand2_1
Xstage3 ring2 ring3 VDD VSS wilt_inv_1
Xstage4 ring3 ring4 VDD VSS wilt_inv_1
.ends
