Routed block
============

The block places and routes every row cell of the catalogue with OpenROAD
from our own Tcl, and signoff's ``routed`` check runs the kit's DRC and LVS
on its GDS. ``make block`` builds it into ``build/block/``, and ``make
block-picture`` renders ``build/block/routed.png`` with KLayout.

Flow
----

- ``flow/block/netlist.py`` writes ``block.v`` from the catalogue and the
  cells' LEF. It starts with a shift register of four wilt_dfrbp_1 on the
  ports ``clk`` and ``reset_b``, whose first D is a wilt_nand2_1 of the
  last two Q. Every combinational cell then appears once before the rest
  are drawn at random with a fixed seed. Each of their inputs takes a
  primary input, a flip-flop output or the output of an earlier instance,
  so the only loop runs through the register, and no net drives more than
  four inputs. Unloaded outputs leave the block, and loaded ones join them
  up to sixteen outputs. The committed copy in ``flow/block/`` is under
  ``[[rebuilt]]``.
- ``flow/block/route.tcl`` reads the kit's technology LEF, the kit's cell
  LEF for its fill cells, our LEF and our typical Liberty. It floorplans on
  CoreSite at 65 % utilisation, with core spaces of whole rows and sites so
  that every column centre falls on a Metal2 track.
- Tracks are the platform's ``make_tracks.tcl`` except Metal2, which runs
  at 0.48 um from x = 0.24 um. Power is the platform's ``pdn.tcl``. Both
  are copied to ``build/block/platform/`` before the run.
- Then come pin placement on Metal2 and Metal3, global and detailed
  placement, the kit's ``sg13g2_fill_*``, global and detailed routing on
  Metal2 to Metal5, and ``check_antennas``. There is no ``repair_design``
  and no clock-tree synthesis, since no wilt buffer exists (design review
  row 6).
- ``scripts/def2gds.py`` reads the routed DEF in KLayout, puts our drawn
  cells from ``build/gds`` and the kit's fill cells in place of the LEF
  abstracts, and writes ``routed.gds``. A cell left without a drawing stops
  it.
- ``flow/block/antennas.tcl`` lists the nets that break an antenna rule,
  and ``flow/block/antennas.py`` compares them with rows
  ``block:antenna:NET`` in ``signoff/pending``. An unlisted violation, or a
  row with no violation, stops the build. The block has no violation, so a
  pytest runs the listing on the routed database with ``check_antennas``
  replaced by a stub that blames two nets.
- Signoff's ``routed`` check notes that it does not judge the block's
  density, so no metal fill is inserted.

Results
-------

From ``make block`` on two cores (``taskset -c 2,3``) on 2026-12-20, with
wilt_dfrbp_1 in the library. The flip-flop's inner Metal2 and Metal3 are
obstructions to the router.

========================  ==================================================
Figure                    Value
========================  ==================================================
Instances                 wilt_inv_1 96, wilt_nand2_1 90, wilt_aoi21_1 92, wilt_oaoi211_1 83, wilt_dfrbp_1 4
Ports                     18 inputs, 16 outputs
Cell area                 6,702 um²
Core                      101.28 by 98.28 um, 67.3 % used
Die                       140.91 by 146.91 um
Wirelength                25,675 um in global routing, 18,510 um routed
Detailed routing          98, 5, 8 and 0 violations in four iterations
Antenna violations        none
Time                      44 s, with the slice build
========================  ==================================================

Antenna figures
---------------

Each input pin of our LEF carries ``ANTENNAGATEAREA``, the drawn gate area
of its fingers in both bands, and each output pin ``ANTENNADIFFAREA``, the
drawn Activ on net Y. Neither names a layer, since our pins are on Metal2
and the gate area counts on every layer.

A hand check at pin A of wilt_nand2_1, from its two nMOS fingers of
0.74 um and two pMOS fingers of 0.685 um at a gate length of 0.13 um:

    2 x 0.74 x 0.13 + 2 x 0.685 x 0.13 = 0.1924 + 0.1781 = 0.3705 um²

The LEF gives 0.3705, and ``tests/test_antenna.py`` holds the same sum.
The kit's sg13g2_nand2_1 gives 0.2418 for its single fingers of 0.74 and
1.12 um.
