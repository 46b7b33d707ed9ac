* ring_tap, extracted by Magic
.subckt ring_tap RESET_B VDD VSS
X0 ring9 ring8 VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=1.025u l=0.13u pre_layout=0
X1 ring9 ring8 VSS VSS sg13_lv_nmos ad=0.14p pd=1.12u as=0.14p ps=1.12u w=0.74u l=0.13u pre_layout=0
Cw0 VDD ring7 1.5e-15
Cw1 ring7 VSS 2e-15
Cw2 ring7 ring8 4e-16
Cw3 ring8 VSS 3.1e-15
Cw4 ring9 ring8 6e-16
Cw5 ring9 VSS 4.2e-15
Cw6 ring10 ring9 3e-16
Cw7 ring10 VSS 3.5e-15
Cw8 div1 VSS 2.5e-15
Cw9 RESET_B div1 7e-16
Cw10 div2 VSS 2.2e-15
Cw11 div1_n VDD 1e-15
.ends ring_tap
