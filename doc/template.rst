Slice template
==============

Every WILT slice is a row cell on the kit's CoreSite. The numbers below are
the plan's. `wilt/layout/template.py` holds them, and `Template.check()`
compares each one with the kit's rule table by rule name before any slice
is drawn.

Outline
-------

========================  ===========================  ============================================
Quantity                  Value                        Rule or reason
========================  ===========================  ============================================
Height                    3.78 um                      CoreSite, nine 0.42 um tracks
Column                    0.48 um                      CoreSite width; a slice is whole columns
Rails                     Metal1 0.44 um, centred      VSS on y = 0, VDD on y = 3.78
Well line                 y = 1.75 um                  NWell and pMOS pSD lower edges, level with the kit's NWell
nMOS band                 Activ 0.59 to 1.44 um        NW_d below the well line, pSD_d to the ptap
pMOS band                 Activ 2.06 to 3.22 um        NW_c above the well line
pMOS pSD                  1.75 to 3.55 um              pSD_i over the band, pSD_d1 to the ntap
ptap                      Activ -0.15 to 0.15 um       pSD 0.03 um past it on every side (pSD_c1)
ntap                      Activ 3.63 to 3.93 um        NWell 0.24 um past it (NW_e)
NWell                     0.24 um past both sides      abutted wells merge
Signal Metal1             0.09 um from the sides       half of M1_b
Pins                      Metal2, 0.20 um wide         on column centres x = 0.24 + 0.48 k
Pin bars                  y = 1.525 to 2.255 um        two points of the 0.42 um grid (1.68, 2.10) with a Via2 endcap, Mn_d area
Gate length               0.13 um                      Gat_a
========================  ===========================  ============================================

The pMOS pSD runs 0.03 um past both sides, as the ptap's does. pSD_c then
keeps every pMOS Activ at least 0.15 um inside the slice, and the placer
holds it there.

The kit's table names the Metal2 to Metal5 rules `Mn_*` and the Via2 to
Via4 rules `Vn_*`, so a pin bar reads `Mn_a`, `Mn_b` and `Mn_d`.

Metal1 tracks
-------------

Inside a single-stage slice all wiring is Metal1 and poly. The flip-flop
joins its stages on Metal3 and Metal2 as well (the cells note says how). We
route Metal1 on seven
horizontal tracks. Their heights follow from the rules, so the table is what
`Template` computes from the kit's values.

=========  ============  ============================================================
Track      y (um)        Use
=========  ============  ============================================================
p0         3.07          pMOS contacts next to VDD, VDD straps
p1         2.73          pMOS contacts and wires
p2         2.39          pMOS wires; contacts where a finger is 0.98 um or wider
row B      1.785         gate contacts, Via1 of every pin, 0.21 um tall
row A      1.42          wires only
n1         1.08          nMOS contacts and wires
n0         0.74          nMOS contacts next to VSS, VSS straps
=========  ============  ============================================================

A gate contact in row B keeps Cnt_e to both bands and its poly pad keeps
Gat_d to the pMOS band. Row B is also the only row with Via1, so every pin
bar is the same height and lies over the gap at the well line.

Drive ratio
-----------

The sizer starts pMOS at r times the unit width Wn = 0.74 um, the nMOS of the
kit's sg13g2_inv_1. We take r as the ratio of sg13_lv_nmos to sg13_lv_pmos
on-current per um at the unit width, with |Vgs| = |Vds| = VDD, tt, 25 C,
l = 0.13 um. The run is
``python -m wilt.ratio --width 0.74 1.2 0.9 0.6 0.45 0.35 0.3 0.25``
(`benches/drive_ratio.sp`, ngspice 45).

==========  =======
VDD (V)     r
==========  =======
1.2         1.846
0.9         1.773
0.6         1.394
0.45        1.125
0.35        0.869
0.3         0.753
0.25        0.652
==========  =======

The central family is sized at 1.2 V with r = 1.85 (`RATIO_1P2V` in
`wilt/catalogue.py`). A pytest runs the bench again and compares.

r grows with the width at which it is taken, because the nMOS current per
um rises with width. At 1 um the same bench gives 1.895 at 1.2 V and 0.924
at 0.35 V, and at 2 um it gives 2.030 and 1.147. A subthreshold family
sized from this table therefore crosses r = 1 at a supply that depends on
its finger widths.

Folding
-------

A device wider than its band is folded into the fewest fingers that fit,
each of the same width on the 5 nm grid. Every finger of a device joins the
same two nets. Where a folded series device splits an internal node into
several diffusion islands, the network lists the node as strapped and the
slice joins the islands with Metal1, so the schematic and the extracted
netlist hold the same nodes (design review, row 2).
