.include cells/spice/wilt_inv_1.spice
.include cells/spice/wilt_nand2_1.spice
.subckt ring_two_loads EN VDD VSS
Xstage0 ring2 EN ring0 VDD VSS wilt_nand2_1
Xstage1 ring0 ring1 VDD VSS wilt_inv_1
Xstage2 ring1 ring2 VDD VSS wilt_inv_1
Xspare ring1 spare VDD VSS wilt_inv_1
.ends
