Test structures
===============

The test structures are rows of our slices wired by our own channel
router. ``make structures`` routes them from the slices in ``build/gds``
into ``build/structures/gds/``, and writes each structure's schematic and
Verilog model beside it. The committed copies in ``structures/`` are under
``[[rebuilt]]``. The structures are judged by ``signoff run
signoff/structures.toml``, of kind analog, at tt, ss, sf and fs and
25 °C (the locked ``signoff/structures.limits.toml``).

Router
------

``wilt/route`` takes a structure netlist and returns the geometry and the
list of nets it drew.

- The netlist gives rows of instances from left to right, nets by
  terminal (``stage1.Q``) and ports, each at the left or right end of the
  channel. Every instance's VDD and VSS join the rails. The same netlist,
  written as SPICE around the cells' own subcircuits, is the schematic
  that ``lvs`` compares the layout with.
- Row 0 stands upright at y = 0 and row 1 is flipped above the channel, so
  both rails that face the channel are VDD. A single row routes in a
  channel above it. Three or more rows are refused, because their straps
  could not nest.
- Pin columns, widths and Metal2 obstructions come from the cells' LEF,
  port order from their schematics.
- Every net is cut at each of its pin columns into pieces (Deutsch's
  doglegs). A column with a pin of one net above and of another below
  puts every piece of the upper net that ends there above every piece of
  the lower one. A cycle in these constraints is broken by a dogleg in a
  free column inside a piece of the cycle.
- Pieces are packed left edge first from the top track down, each only
  below every piece it must lie under.

The router refuses, naming what it refuses:

- a pin off the 0.48 um column grid,
- a net with one pin, and an input on no net,
- an instance or pin that is not in the library,
- two nets or instances whose names differ only in case, which SPICE reads
  as one node,
- a branch that would meet other Metal2 of its own cell,
- a net it cannot complete, because a constraint cycle has no free column
  or the packing needs more tracks than it was given.

Channel geometry
----------------

Rule names are those of the kit's DRC deck.

=============================  ===============================================  ==================
Item                           Geometry                                         Rule
=============================  ===============================================  ==================
Branch                         Metal2, 0.20 um wide on the pin's column         M2.a, M2.b
                               centre, from the pin bar across the rail to
                               the trunk
Trunk                          Metal3, 0.20 um wide on tracks 0.42 um apart,    M3.a, M3.b
                               counted from the lower row's edge
Via2 at a trunk                0.19 um cut, Metal2 pad 0.29 by 0.20 um,         V2.a, V2.c, V2.c1,
                               trunk 0.05 um past the cut                       M3.c1
Branches from both sides of    pads 0.22 um apart on neighbouring tracks        M2.b
one column
Two nets on one track          one free column between their ends, since the   M3.b, M2.b
                               pads of neighbouring columns lie 0.19 um apart
Pads of one net in             joined by a Metal2 bar                           M2.b
neighbouring columns
Channel height                 tracks plus one, in 0.42 um steps, so the        no Metal3 over a
                               outer trunks keep 0.32 um from the slices        slice
Facing wells                   NWell joined across the channel when the gap     NW.b
                               would be under 0.62 um (one or two tracks)
Straps                         Metal1, 0.44 um wide, VDD 0.48 um and VSS        M1.b, M1.e
                               1.16 um beyond the row ends at both sides
=============================  ===============================================  ==================

- Over a slice the router draws Metal2 only in a pin's own column and no
  Metal3, because wilt_dfrbp_1 carries its inner trunks on Metal3. A
  Metal2 obstruction of the cell that touches the pin bar is taken as the
  pin's own metal (wilt_dfrbp_1's RESET_B has one).
- A net whose pins all sit in one column crosses the channel on Metal2
  with no trunk.
- Ports are Metal3 pins with labels at the structure's left or right edge,
  beyond the straps. VDD and VSS are labelled on the left straps.
- ``make route-probes`` routes four small structures of wilt_inv_1 and
  wilt_nand2_1 (``scripts/route_probes.py``): one row, and two rows with
  three, two and one tracks. It runs ``signoff run --only drc,lvs`` on
  them with ``tests/cases/structures/probes.toml``, and all passed on
  2026-12-20. With the well joining left out of a run, the one- and
  two-track probes failed NW.b. The probes are not in CI.

Chain
-----

Sixteen wilt_dfrbp_1 form a shift register in two rows of eight. Row 0
runs from stage 1 on the left to stage 8, and row 1 back from stage 9 on
the right to stage 16, so the turn from Q of stage 8 to D of stage 9 stays
short. D enters at the first flip-flop's gate. ``make pictures`` renders
the left end to ``build/pictures/chain.png``.

=========  =========  ==========================================
Port       Direction  Net
=========  =========  ==========================================
CLK        input      every stage's CLK
D          input      stage 1's D
RESET_B    input      every stage's RESET_B
Q          output     stage 16's Q
VDD, VSS   supply     the rails, through the straps
=========  =========  ==========================================

Q of each stage drives D of the next, and every Q_N is left open.
``structures/verilog/chain.v`` is a structural model of the same netlist
for the die's simulation. ``tests/test_chain_model.py`` shifts a 20-bit
pattern through it in Icarus Verilog, and a copy that skips a stage must
fail.

Results
-------

=========================  ==========================================
Figure                     Value
=========================  ==========================================
Instances                  16 wilt_dfrbp_1, 1,040 devices
Nets drawn                 19, every net of the structure netlist
Channel                    6 tracks, 2.94 um
Size                       256.64 by 10.50 um, straps and ports included
Area (signoff ``lvs``)     2,807.6 um²
Wiring (signoff ``pex``)   708.9 fF
=========================  ==========================================

These come from ``make structures`` and ``signoff run
signoff/structures.toml`` in the working checkout on 2026-12-20, on two
cores (``taskset -c 0,1``), which passed whole in 449 s: ``drc`` 92 s, ``lvs`` and ``pex``
6 s each, the spec rows 442 s and the router fault 5 s.

Chain bench
-----------

``benches/chain.py`` is the command of the ``chain`` bench. Signoff runs
it on the extracted chain once for each corner and supply.

- RESET_B rises half a period after the start, with the clock low. Rising
  clock edges follow on every whole period, and D changes half a period
  away from them.
- The pattern is ``1011001110100010``. It starts with a 1, so a bit that
  arrives one edge early or late shows against the zeros of reset, and it
  holds lone bits and runs of both values.
- Q is sampled just before each of the 31 rising edges and a period after
  the last. The first 16 samples must read the zeros of reset, the other
  16 the pattern.
- The clock period is twice the flip-flop's toggle limit at the corner and
  supply, read from ``benches/toggle_limits.toml``, which ``make
  flipflop-study`` writes. A point with no limit there stops the bench.
- Below 1 V the runs use abstol 1e-15 A and chgtol 5e-16 C per volt of
  supply, since ngspice's own stopped a run at ss and 0.6 V with "timestep
  too small". They use trap integration with at most ten steps a period.

===================  ====  =======================================
Row                  Max   Figure
===================  ====  =======================================
``chain_bits``       0     samples whose bit, read at VDD/2, is wrong
``chain_levels``     10    worst distance of a sample from its rail, in % of VDD
===================  ====  =======================================

Both rows run at 1.2 V and at 0.212 V, the die's lowest supply (the
flip-flop's floor at sf in ``make flipflop-study``, rounded up to the
millivolt), at tt, ss, sf and fs. In the run above:

======  ==========  =========  ============  ==================
Corner  Supply (V)  Period     Wrong bits    Worst level (%)
======  ==========  =========  ============  ==================
tt      1.2         0.788 ns   0             0.035
ss      1.2         0.973 ns   0             0.019
sf      1.2         0.771 ns   0             0.029
fs      1.2         0.798 ns   0             0.044
tt      0.212       24.0 us    0             0.310
ss      0.212       306 us     0             0.189
sf      0.212       54.7 us    0             3.834
fs      0.212       21.7 us    0             0.166
======  ==========  =========  ============  ==================

The sf corner at 0.212 V stands out, with every other point under 0.4 %.
A point cost 58 to 74 s of CPU at
1.2 V and 105 to 121 s at 0.212 V (``signoff sim`` runs of the same
bench).

The bench was compared at two points with runs at ten times the steps and
tighter tolerances (gear integration, abstol 1e-16 A). At tt and 1.2 V
both gave no wrong bit, with the worst level at 0.035 % against 0.0045 %.
At sf and 0.212 V both gave 3.834 %.

``make chain-study`` runs the same bench at the study supplies (1.2, 0.9,
0.6, 0.45, 0.35, 0.3 and 0.25 V) at the four corners on
``build/extracted/chain.spice``, into ``doc/reports/chain_study.txt``. Its
run on 2026-12-20 with four workers took 15 minutes and 59 CPU-minutes.
All 28 points shifted the pattern with no wrong bit, and the worst level
was 1.05 % of VDD, at sf and 0.25 V.
