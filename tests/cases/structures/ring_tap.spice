* ring_central's instances around divider1's clock, from its structure netlist
.include cells/spice/wilt_aoi21_1.spice
.include cells/spice/wilt_dfrbp_1.spice
.include cells/spice/wilt_inv_1.spice
.include cells/spice/wilt_nand2_1.spice
.include cells/spice/wilt_oaoi211_1.spice
.subckt ring_tap RESET_B VDD VSS
Xstage6 ring5 VDD ring6 VDD VSS wilt_nand2_1
Xstage7 ring6 VDD VSS ring7 VDD VSS wilt_aoi21_1
Xstage8 VSS ring7 VDD VSS ring8 VDD VSS wilt_oaoi211_1
Xstage9 ring8 ring9 VDD VSS wilt_inv_1
Xdivider1 ring9 div1_n RESET_B div1 div1_n VDD VSS wilt_dfrbp_1
Xdivider2 div1 div2_n RESET_B div2 div2_n VDD VSS wilt_dfrbp_1
Xdivider3 div2 div3_n RESET_B div3 div3_n VDD VSS wilt_dfrbp_1
Xstage12 VSS ring11 VDD VSS ring12 VDD VSS wilt_oaoi211_1
Xstage11 ring10 VDD VSS ring11 VDD VSS wilt_aoi21_1
Xstage10 ring9 VDD ring10 VDD VSS wilt_nand2_1
.ends
