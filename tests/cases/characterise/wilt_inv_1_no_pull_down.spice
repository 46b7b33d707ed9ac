* Deliberately broken copy of the extracted wilt_inv_1 for tests/test_characterise.py. Its nMOS gate is
* tied to VSS, so Y never falls; a removed nMOS would also fail the leakage run, which may finish first.
* wilt_inv_1, extracted by Magic
.subckt wilt_inv_1 A Y VDD VSS
X0 VDD A Y VDD sg13_lv_pmos ad=0.2329p pd=2.05u as=0.13015p ps=1.065u w=0.685u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.13015p pd=1.065u as=0.2329p ps=2.05u w=0.685u l=0.13u pre_layout=0
X2 Y VSS VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A VDD 1.7935e-16
Cw1 A VSS 1.9738e-16
Cw2 A Y 2.3882e-16
Cw3 VDD VSS 1.411e-16
Cw4 VDD Y 8.602e-17
Cw5 VSS Y 1.8141e-16
.ends wilt_inv_1
