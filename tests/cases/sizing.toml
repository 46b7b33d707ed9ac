# Hand-derived sizes after the EE-429 lecture "Complex Logic Gates", slides
# "Transistor Sizing for Complex Gates" and "Strategy for Transistor Sizing
# for Complex Gates". Units count Wn = 0.74 um and include r for pMOS.
# Fingers fill the template bands, 0.85 um for nMOS and 1.16 um for pMOS,
# and finger widths are in um on the 5 nm grid.

# REFERENCE FUNCTIONS AT R = 2

[[case]]
name = "inverter"
expression = "!A"
r = 2.0
# unit nMOS, r pMOS
devices = [
    { name = "MN_A", units = 1.0, fingers = 1, finger_width = 0.74 },
    { name = "MP_A", units = 2.0, fingers = 2, finger_width = 0.74 },
]

[[case]]
name = "nand2"
expression = "!(A & B)"
r = 2.0
# nMOS stack of two doubled
devices = [
    { name = "MN_A", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MN_B", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MP_A", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MP_B", units = 2.0, fingers = 2, finger_width = 0.74 },
]

[[case]]
name = "nor2"
expression = "!(A | B)"
r = 2.0
# pMOS stack of two doubled
devices = [
    { name = "MN_A", units = 1.0, fingers = 1, finger_width = 0.74 },
    { name = "MN_B", units = 1.0, fingers = 1, finger_width = 0.74 },
    { name = "MP_A", units = 4.0, fingers = 3, finger_width = 0.985 },
    { name = "MP_B", units = 4.0, fingers = 3, finger_width = 0.985 },
]

[[case]]
name = "nand3"
expression = "!(A & B & C)"
r = 2.0
# nMOS stack of three tripled
devices = [
    { name = "MN_A", units = 3.0, fingers = 3, finger_width = 0.74 },
    { name = "MN_B", units = 3.0, fingers = 3, finger_width = 0.74 },
    { name = "MN_C", units = 3.0, fingers = 3, finger_width = 0.74 },
    { name = "MP_A", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MP_B", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MP_C", units = 2.0, fingers = 2, finger_width = 0.74 },
]

[[case]]
name = "aoi21"
expression = "!(A & B | C)"
r = 2.0
# nMOS A-B doubled, C unit
# pMOS every path two deep
devices = [
    { name = "MN_A", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MN_B", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MN_C", units = 1.0, fingers = 1, finger_width = 0.74 },
    { name = "MP_A", units = 4.0, fingers = 3, finger_width = 0.985 },
    { name = "MP_B", units = 4.0, fingers = 3, finger_width = 0.985 },
    { name = "MP_C", units = 4.0, fingers = 3, finger_width = 0.985 },
]

[[case]]
name = "oai21"
expression = "!((A1 | A2) & B1)"
r = 2.0
# nMOS every path two deep
# pMOS A1-A2 doubled, B1 unit
devices = [
    { name = "MN_A1", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MN_A2", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MN_B1", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MP_A1", units = 4.0, fingers = 3, finger_width = 0.985 },
    { name = "MP_A2", units = 4.0, fingers = 3, finger_width = 0.985 },
    { name = "MP_B1", units = 2.0, fingers = 2, finger_width = 0.74 },
]

[[case]]
name = "compound"
expression = "!(D | A & (B | C))"
r = 2.0
# nMOS A-B doubled, D unit
# pMOS D-B-C tripled, A matches B-C
devices = [
    { name = "MN_D", units = 1.0, fingers = 1, finger_width = 0.74 },
    { name = "MN_A", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MN_B", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MN_C", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MP_D", units = 6.0, fingers = 4, finger_width = 1.11 },
    { name = "MP_A", units = 3.0, fingers = 2, finger_width = 1.11 },
    { name = "MP_B", units = 6.0, fingers = 4, finger_width = 1.11 },
    { name = "MP_C", units = 6.0, fingers = 4, finger_width = 1.11 },
]

# PROGRESSIVE SIZING

# Widths c, 1.2 c and 1.44 c from Y to VSS keep the uniform stack's sum of
# 1/w (3/3) when c = 1 + 1/1.2 + 1/1.44 = 91/36. A, B and C are then 91/36,
# 91/30 and 91/25.
[[case]]
name = "nand3_taper"
expression = "!(A & B & C)"
r = 2.0
taper = 0.2
# 1.2 per step toward VSS
devices = [
    { name = "MN_A", units = 2.527778, fingers = 3, finger_width = 0.625 },
    { name = "MN_B", units = 3.033333, fingers = 3, finger_width = 0.75 },
    { name = "MN_C", units = 3.64, fingers = 4, finger_width = 0.675 },
    { name = "MP_A", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MP_B", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MP_C", units = 2.0, fingers = 2, finger_width = 0.74 },
]

# CENTRAL CELLS AT R = 1.85, THE 1.2 V RATIO

[[case]]
name = "wilt_inv_1"
expression = "!A"
r = 1.85
# 1.369 um pMOS in two
devices = [
    { name = "MN_A", units = 1.0, fingers = 1, finger_width = 0.74 },
    { name = "MP_A", units = 1.85, fingers = 2, finger_width = 0.685 },
]

[[case]]
name = "wilt_nand2_1"
expression = "!(A & B)"
r = 1.85
# nMOS stack doubled, pMOS r
devices = [
    { name = "MN_A", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MN_B", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MP_A", units = 1.85, fingers = 2, finger_width = 0.685 },
    { name = "MP_B", units = 1.85, fingers = 2, finger_width = 0.685 },
]

[[case]]
name = "wilt_aoi21_1"
expression = "!(A1 & A2 | B1)"
r = 1.85
# pMOS 2r, 2.738 um in three
devices = [
    { name = "MN_A1", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MN_A2", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MN_B1", units = 1.0, fingers = 1, finger_width = 0.74 },
    { name = "MP_A1", units = 3.7, fingers = 3, finger_width = 0.915 },
    { name = "MP_A2", units = 3.7, fingers = 3, finger_width = 0.915 },
    { name = "MP_B1", units = 3.7, fingers = 3, finger_width = 0.915 },
]

[[case]]
name = "wilt_oaoi211_1"
expression = "!(D | A & (B | C))"
r = 1.85
# pMOS 3r in four, A 1.5r in two
devices = [
    { name = "MN_D", units = 1.0, fingers = 1, finger_width = 0.74 },
    { name = "MN_A", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MN_B", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MN_C", units = 2.0, fingers = 2, finger_width = 0.74 },
    { name = "MP_D", units = 5.55, fingers = 4, finger_width = 1.025 },
    { name = "MP_A", units = 2.775, fingers = 2, finger_width = 1.025 },
    { name = "MP_B", units = 5.55, fingers = 4, finger_width = 1.025 },
    { name = "MP_C", units = 5.55, fingers = 4, finger_width = 1.025 },
]
