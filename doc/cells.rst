Central combinational cells
===========================

Each cell is one catalogue expression, compiled, sized at r = 1.85 and
folded into the template bands (``doc/template.rst``). The first operand of
an AND sits next to Y in the pull-down and the first operand of an OR next
to Y in the pull-up. The schematic in ``cells/spice`` shows that stack order
device by device, so wilt_aoi21_1 has A1 next to Y and A2 next to VSS.

=================  ======================  ========================================
Cell               Function                Fingers (nMOS / pMOS)
=================  ======================  ========================================
wilt_inv_1         Y = !A                  A 1 / A 2
wilt_nand2_1       Y = !(A & B)            A 2, B 2 / A 2, B 2
wilt_aoi21_1       Y = !(A1 & A2 | B1)     A1 2, A2 2, B1 1 / A1 3, A2 3, B1 3
wilt_oaoi211_1     Y = !(D | A & (B | C))  A 2, B 2, C 2, D 1 / A 2, B 4, C 4, D 4
=================  ======================  ========================================

Placement
---------

Both bands share one row of gate slots. Each input owns a window of slots
as wide as its larger finger count, and its fingers in the other band sit at
one end of that window. The fingers of one input are joined by a poly bar
in the gap at the well line, with one gate contact in row B.

The placer tries every order of the inputs and both orientations of every
device in both bands, so it finds a common Euler path of the two networks
where one exists and breaks the diffusion where none does. It sorts the
candidates by estimated width, then by the number of diffusion breaks, and
keeps the first one the router completes. The router joins contacts on the
Metal1 tracks with a shortest-path search and checks Metal1 space and notch
on every piece it adds.

Area
----

Widths and areas come from ``make`` (``python -m wilt.build``), and signoff
reports the same areas as ``CELL.area_um2`` in ``signoff run
signoff/wilt.toml``.

=================  =======  ============  ================  =======  ============
Cell               Columns  Area (um²)    Kit cell          Sites    Area (um²)
=================  =======  ============  ================  =======  ============
wilt_inv_1         4        7.26          sg13g2_inv_1      3        5.44
wilt_nand2_1       6        10.89         sg13g2_nand2_1    4        7.26
wilt_aoi21_1       12       21.77         sg13g2_a21oi_1    5        9.07
wilt_oaoi211_1     18       32.66         none              .        .
=================  =======  ============  ================  =======  ============

The kit's cells are smaller for two reasons.

- The kit draws every nMOS at 0.74 um and every pMOS at 1.12 um, stacked or
  not. We widen series stacks to match the inverter and start pMOS at
  r = 1.85 times the unit, so wilt_inv_1 needs two pMOS fingers where
  sg13g2_inv_1 has one, and the pMOS of wilt_aoi21_1 total 8.2 um against
  the kit's 3.4 um.
- Every diffusion region that carries a net out of the band gets a contact,
  so most gates sit at the contacted pitch of 0.51 um.

wilt_aoi21_1 has a diffusion break in its pMOS. The placer has 32
candidates whose nine pMOS fingers share one diffusion, the narrowest
estimated at 5.19 um, and the router completed none of them with one spare
column. Fingers of 0.915 um leave contacts on two pMOS tracks only.

The kit has no single-stage cell for !(D | A & (B | C)).
