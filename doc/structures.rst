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
- A row that runs back from the right (``back_rows``) places its cells
  mirrored about their vertical axis as well, DEF orientation S in row 1,
  so each output faces the next cell's input. Pin columns, obstructions
  and the GDS reference follow the mirror.
- The trunks of a spaced net (``spaced``) keep the tracks beside them
  free of other nets along their span, as a double-spacing rule does.
  ring_central spaces RESET_B, whose release edge is the sharpest in the
  structure.
- Pin columns, widths and Metal2 obstructions come from the cells' LEF,
  port order from their schematics.
- Every net is cut at each of its pin columns into pieces (Deutsch's
  doglegs). A column with a pin of one net above and of another below
  puts every piece of the upper net that ends there above every piece of
  the lower one. A cycle in these constraints is broken by a dogleg in a
  free column inside a piece of the cycle.
- Pieces are packed left edge first from the top track down, each only
  below every piece it must lie under. A track may stay empty beside a
  spaced net, never two in a row.

The router refuses, naming what it refuses:

- a pin off the 0.48 um column grid,
- a net with one pin, and an input on no net,
- an instance or pin that is not in the library,
- two nets or instances whose names differ only in case, which SPICE reads
  as one node,
- a branch that would meet other Metal2 of its own cell,
- a net it cannot complete, because a constraint cycle has no free column
  or the packing needs more tracks than it was given,
- a back row or a spaced net that the structure does not have.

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
- ``make route-probes`` routes five small structures of wilt_inv_1 and
  wilt_nand2_1 (``scripts/route_probes.py``): one row, two rows with
  three, two and one tracks, and two rows whose upper one runs back with
  its cells mirrored. It runs ``signoff run --only drc,lvs`` on them with
  ``tests/cases/structures/probes.toml``, and all five passed on
  2026-12-20. With the well joining left out of an earlier run, the one-
  and two-track probes failed NW.b. The probes are not in CI.

Chain
-----

Sixteen wilt_dfrbp_1 form a shift register in two rows of eight. Row 0
runs from stage 1 on the left to stage 8, and row 1 back from stage 9 on
the right to stage 16 with its cells mirrored, so the turn from Q of stage
8 to D of stage 9 spans 5 columns and every other Q reaches the next D
across 20 columns in either row. D enters at the first flip-flop's gate. ``make pictures`` renders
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
Channel                    4 tracks, 2.10 um
Size                       256.64 by 9.66 um, straps and ports included
Area (signoff ``lvs``)     2,592.1 um²
Wiring (signoff ``pex``)   647.2 fF
=========================  ==========================================

These come from ``make structures`` and ``signoff run
signoff/structures.toml`` in ``.ci/run`` on a clean clone of e49b478 on
two otherwise idle cores (``taskset -c 0,1``) on 2026-12-21, which passed
the structures whole in 875 s: ``drc`` 99 s, ``lvs`` and ``pex`` 4 s each,
the spec rows of the chain and ring_central 577 s and the faults 296 s.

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
millivolt), at tt, ss, sf and fs. That floor holds for nominal devices
only, as the note Central cells says under Toggle limit and lowest supply.
In the run above:

======  ==========  =========  ============  ==================
Corner  Supply (V)  Period     Wrong bits    Worst level (%)
======  ==========  =========  ============  ==================
tt      1.2         0.788 ns   0             0.019
ss      1.2         0.973 ns   0             0.023
sf      1.2         0.771 ns   0             0.022
fs      1.2         0.798 ns   0             0.014
tt      0.212       24.0 us    0             0.309
ss      0.212       306 us     0             0.190
sf      0.212       54.7 us    0             3.828
fs      0.212       21.7 us    0             0.165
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
was 1.05 % of VDD, at sf and 0.25 V. That run was on the chain before its
row 1 was mirrored, and the study has not been run on the mirrored chain.

Ring_central
------------

ring_central is the first enable-gated ring. Its loop is one wilt_nand2_1
with EN, then k stages each of wilt_inv_1, wilt_nand2_1, wilt_aoi21_1 and
wilt_oaoi211_1 in that repeating order, so it holds 4k + 1 inverting
stages. Every ring input is the one next to Y in the pull-down, and every
side input sits at its non-controlling level, tied to a rail (until
wilt_tiehi and wilt_tielo exist).

==============  ===========  ====================================
Cell            Ring input   Side inputs
==============  ===========  ====================================
wilt_nand2_1    A            B on EN (the enable) or on VDD
wilt_inv_1      A
wilt_aoi21_1    A1           A2 on VDD, B1 on VSS
wilt_oaoi211_1  A            B on VDD, C and D on VSS
==============  ===========  ====================================

The divider is eight wilt_dfrbp_1 toggle stages. Each has D on its own
Q_N and its CLK on the previous stage's Q, and the first is clocked from
the tap, the output of the inverter that splits the ring's width most
evenly between the rows. All eight clear on RESET_B. A cleared ripple
divider clocked on Q counts down from zero, so the first rising tap edge
after reset sets every stage.

=========  =========  =====  ==========================================
Port       Direction  End    Net
=========  =========  =====  ==========================================
EN         input      left   the enable stage's B
RESET_B    input      right  every divider stage's RESET_B
DIV64      output     right  Q of divider stage 6
DIV256     output     left   Q of divider stage 8
VDD, VSS   supply     left   the rails, through the straps
=========  =========  =====  ==========================================

Row 0 runs from the enable to the tap inverter and then divider stages 1
to 4, and row 1 runs back from the right with divider stages 5 to 8 and
the rest of the ring, its cells mirrored, so the loop closes at the left
end and every Q meets the next stage's CLK in the neighbouring cell.

``structures/verilog/ring_central.v`` oscillates only with the cells'
specify delays (``iverilog -gspecify``); without them the loop has zero
delay and simulated time stops.

- With the cells mirrored, stage 8's Q faces left, so DIV256 leaves at the
  left end. Its trunk to the right ran 125 um between two RESET_B trunks.
- RESET_B is a spaced net, since DIV64 still runs 61 um beside its trunk.
  The free track on each side of RESET_B costs one track.

``benches/ring.py`` at tt and 1.2 V on the extraction of each layout, on
2026-12-20, read these highest divider Qs after RESET_B's 10 ps release.
The first four layouts hold three stages of each gate.

==========================================  ===========  ==========
Layout                                      Node         Level (%)
==========================================  ===========  ==========
row 1 unmirrored, as committed at 4899045   div5         57.0
row 1 mirrored                              DIV256       57.2
DIV256 to the left end                      DIV64        46.6
RESET_B spaced                              DIV64        21.1
four stages of each gate, as committed      DIV64        10.1
==========================================  ===========  ==========

The router
draws a tied input as Metal2 in the pin's own column down to a Via1 in the
inner half of its rail, which keeps it 0.29 um from a branch that the
other row brings down the same column. ``make pictures`` renders the left
end to ``build/pictures/ring_central.png``.

.. image:: ../build/pictures/ring_central.png

=========================  ==========================================
Figure                     Value
=========================  ==========================================
Instances                  17 gates and 8 wilt_dfrbp_1, 712 devices
Nets drawn                 31, every net of the structure netlist
Ties                       24 side inputs, 12 on each rail
Channel                    7 tracks, 3.36 um
Size                       172.16 by 10.92 um, straps and ports included
Area (signoff ``lvs``)     1,955.7 um²
Wiring (signoff ``pex``)   404.9 fF
=========================  ==========================================

These come from ``make structures`` and the clean-clone run below.

``python -m wilt.structures`` refuses a ring whose loop holds an even
number of inversions, or whose side inputs hold a stage's output
(``wilt/structures/check.py``). ``tests/test_ring.py`` checks the
committed netlist's divider: every stage has D on its own Q_N, RESET_B on
the divider's reset and the ring's supplies, and DIV64 and DIV256 hang on
stages 6 and 8. That check stays out of the build, so that the planted
fault below builds and reaches the ripple row.

Reference step
--------------

The ring's period is the reference of the stage-delay study, so it is
taken at a step shown converged: halving the largest step moves it by
less than 0.2 %. ``make ring-convergence`` (``benches/ring_convergence.py``)
runs the extracted ring_central at tt and 1.2 V, tt and 0.35 V and sf and
0.212 V, with gear integration at a hundredth to a four-hundredth of the
period and trapezoidal integration at a hundredth to an eight-hundredth.
Every setting of a point runs from the same estimated period.

============  ===========  ===========  ===========
Setting       tt, 1.2 V    tt, 0.35 V   sf, 0.212 V
============  ===========  ===========  ===========
gear, 1/100   1.562 %      1.846 %      1.157 %
gear, 1/200   0.498 %      0.524 %      0.327 %
trap, 1/100   0.567 %      0.466 %      0.341 %
trap, 1/200   0.143 %      0.120 %      0.085 %
trap, 1/400   0.036 %      0.028 %      0.014 %
============  ===========  ===========  ===========

The figures are how far the period moves when the step is halved, from
the run of 2026-12-21 on the ring with four stages of each gate in
``doc/reports/ring_convergence.txt``, with seven workers. Trapezoidal integration at a two-hundredth of the period is the
cheapest setting that converges at all three points, and ``benches/ring.py``
takes it as its reference step (``REFERENCE_METHOD``, ``REFERENCE_STEPS``).
``make ring-study`` runs at it. ``tests/test_ring_convergence.py`` runs
sf and 0.212 V at that step and at half of it, three tap edges long, and
requires the periods within 0.2 %.

Stage count
-----------

The ring must run at least twice as slow as the first divider stage's
toggle limit at every study supply and at the die's lowest, at tt, ss, sf
and fs. ``make ring-toggle`` (``wilt/ring_toggle.py``) measures that limit
as the ring sees it. A PWL clock with a 2 % edge drives the ring input of
the aoi21 two stages ahead of the tap, so the tap's edge comes from the
ring's own oaoi211 and inverter. The tap also carries the next ring stage,
and Q clocks a second divider stage. All cells are extracted, and each of
these nets carries the wire capacitance read from the extracted ring. The
limit is the passing end of eight log-bisection steps. Against the
sharp-edge table of ``make flipflop-study`` it is 5 to 9 % longer at 1.2 V
and 0.9 V and lies between 11 % shorter and 16 % longer below, not the
26 % longer that design review row 21 saw with an inverter driving four
inverters. ``make ring-toggle`` ran again on the mirrored ring with four
stages of each gate on 2026-12-21. Against the table of the unmirrored
ring with three, eight of its 32 limits moved by one bisection step, five
up and three down.

The period of a ring with k stages of each gate is the enable's tpLH plus
tpHL and k times one group's, both measured in the same waveform of the
extracted ring (``benches/ring.py``, ``stage_delays``). The stage-count rule
in ``wilt/structures/ring.py`` picks the least k that meets the toggle rule
at every point, with no fewer than ten gate stages (design review row 4),
and that keeps both swing rows (design review row 31).

- The swing figures hold only at the k that was measured. More stages only
  lengthen each half period, so a swing that holds there holds above it.
- A swing row missed at any point puts k above the measured count, and the
  ring is built and measured again. The rows are not loosened.
- A k below the measured one that the toggle rule allows is measured again
  before it is taken.

We first built k = 5, and its delays let the toggle rule pick k = 3, on
which both tables were measured again. On the mirrored layout at the
reference step, the study at k = 3 read 32.0 % of VDD at sf and 0.212 V on
the last compound gate, in the first period after EN, so the swing row
missed and the rule put k at 4 (``make ring-study`` on 2026-12-20, whose
report at k = 3 was replaced by the one at k = 4). We rebuilt the ring at k = 4 and measured both tables on it again.
The swing rows hold there, and the rule keeps 4, since fewer stages are
not taken unmeasured. ``tests/test_ring.py`` holds the committed k to the
committed tables, which must have been measured at that k.

The table comes from ``make ring-toggle`` (``doc/reports/ring_toggle.txt``)
and ``make ring-study`` (``doc/reports/ring_study.txt``) on the k = 4 ring,
25 °C, on 2026-12-21. Times are the toggle limit and the ring period at
the reference step, and Low % is the highest minimum of any ring node in
any period.

=========  ======  ===========  ============  ======  =====
Supply V   Corner  Toggle (ns)  Period (ns)   Margin  Low %
=========  ======  ===========  ============  ======  =====
1.2        tt      0.4204       1.823         4.34    0.0
1.2        ss      0.5194       2.25          4.33    0.0
1.2        sf      0.4183       1.795         4.29    0.0
1.2        fs      0.4188       1.852         4.42    0.0
0.9        tt      0.9019       3.893         4.32    0.0
0.9        ss      1.272        5.428         4.27    0.0
0.9        sf      0.9267       3.889         4.20    0.0
0.9        fs      0.9185       3.961         4.31    0.0
0.6        tt      5.512        22.54         4.09    0.0
0.6        ss      13.11        52.56         4.01    0.0
0.6        sf      6.38         25.34         3.97    0.0
0.6        fs      5.902        23.25         3.94    0.0
0.45       tt      47.62        186.0         3.91    0.0
0.45       ss      265.8        1,048         3.94    0.0
0.45       sf      80.11        295.3         3.69    0.0
0.45       fs      54.35        196.9         3.62    0.0
0.35       tt      450.1        1,734         3.85    0.0
0.35       ss      3,960        15,385        3.89    0.0
0.35       sf      929.7        3,406         3.66    0.0
0.35       fs      495.8        1,827         3.68    0.0
0.3        tt      1,499        5,736         3.83    0.0
0.3        ss      15,270       58,748        3.85    0.0
0.3        sf      3,102        11,767        3.79    0.0
0.3        fs      1,575        5,993         3.81    0.0
0.25       tt      4,860        18,567        3.82    0.0
0.25       ss      56,880       216,680       3.81    0.0
0.25       sf      10,320       39,931        3.87    3.9
0.25       fs      4,825        19,232        3.99    0.0
0.212      tt      11,440       44,071        3.85    0.1
0.212      ss      148,300      565,390       3.81    0.0
0.212      sf      31,650       104,800       3.31    27.7
0.212      fs      11,230       45,275        4.03    0.0
=========  ======  ===========  ============  ======  =====

All 32 points of the study passed every row below, with no wrong divider
level, no edge with EN low and no missed ripple. The least toggle margin
is 3.31 and the highest ring-node minimum 27.7 % of VDD, both at sf and
0.212 V. The highest divider Q after RESET_B's 10 ps release was 10.0 to
11.2 % at 1.2 V and rose to 28.0 % at sf and 0.212 V, where no row asks
for it. The sum of the stage delays in each waveform lay within 0.06 % of
the period measured at the tap. The study took about 11 minutes on eight
workers, 84 to 143 s of CPU a point, most points running twice because
their estimates came from the ring with three stages of each gate.

Ring bench
----------

``benches/ring.py`` is the command of the ``ring`` bench. Signoff runs it
on the extracted ring once for each corner and supply.

- EN and RESET_B start low. RESET_B rises at 0.3 ring periods in 10 ps
  at every supply, the sharpest edge we expect of the die's input
  inverter at 1.2 V (design review row 29). EN rises at 0.6 periods in
  4 % of a period, about one stage delay. The run goes on 5.6 periods
  after EN, so the tap rises five times.
- The run's length comes from ``benches/ring_periods.toml``, which ``make
  ring-study`` writes. Every row runs at gear integration and at most a
  hundredth of a period a step, which reads the period 1 to 2 % long
  against the reference step below. The function rows do not need the
  reference step, and the printed period and the toggle margin carry that
  error.
- ngspice writes every ring node and divider output, and the bench finds
  their crossings of VDD/2 by linear interpolation. A period runs from one
  rising tap edge to the next, and the period figure is the mean of all
  but the first.
- A divider stage is read at a tap edge's crossing, before that edge's
  clock-to-Q. Stage k of a ripple divider that counts down from zero stays
  high from the first edge until edge 2^(k-1) + 1, so the ripple row reads
  stage k at that edge, or at the last edge of the run.
- The toggle limit comes from ``benches/ring_toggle_limits.toml``.

=========================  ========  =========================================
Row                        Limit     Figure
=========================  ========  =========================================
``ring_periods``           min 4     whole ring periods after EN rises
``ring_swing_low``         max 30    highest minimum of any ring node in any period, % of VDD
``ring_swing_high``        min 70    lowest maximum of any ring node in any period, % of VDD
``ring_divider_levels``    max 10    farthest DIV64 or DIV256 from its rail, low before EN and high after the ripple, % of VDD
``ring_reset_release``     max 30    highest divider Q from RESET_B's release to the first tap edge, % of VDD, at 1.2 V only
``ring_static``            max 0     crossings of VDD/2 on any ring node with EN low
``ring_divide``            max 0     wrong levels of divider stages 1 and 2 at each tap edge
``ring_ripple``            max 0     divider stages not high after the first tap edge
``ring_toggle_margin``     min 2     ring period over the toggle limit
``ring_period``            printed   ring period, at tt and ss
=========================  ========  =========================================

Every row but ``ring_reset_release`` runs at 1.2 V and at 0.212 V, at
tt, ss, sf and fs; the period row is a stretch row at tt and ss only.
The 0.212 V rows hold for nominal devices only (Chain bench above).
The release row watches the Q nodes, each the clock of the next stage or
an output. The Q_N nodes sit high at release, where RESET_B's rising edge
pushes them away from any threshold. In the clean-clone run of e49b478
above the structures passed whole, and the release column is a row at
1.2 V only:

======  ==========  ==========  ======  ==========  ==========  ==========  ===========
Corner  Supply (V)  Period      Margin  Low (%)     High (%)    Div (%)     Release (%)
======  ==========  ==========  ======  ==========  ==========  ==========  ===========
tt      1.2         1.861 ns    4.43    0.0         102.0       0.000       10.0
ss      1.2         2.297 ns    4.42    0.0         102.3       0.000       11.1
sf      1.2         1.831 ns    4.38    0.0         102.1       0.000       10.0
fs      1.2         1.891 ns    4.51    0.0         101.9       0.000       9.9
tt      0.212       44.85 us    3.92    0.18        101.1       0.31        24.4
ss      0.212       575.5 us    3.88    0.0         101.4       0.19        23.9
sf      0.212       106.4 us    3.36    27.8        100.0       3.84        28.0
fs      0.212       46.15 us    4.11    0.0         100.3       0.17        24.2
======  ==========  ==========  ======  ==========  ==========  ==========  ===========

Each point gave five periods, no edge with EN low, no wrong level of the
first two stages and no missed ripple. The sf corner at 0.212 V stands
out on every level, as in design review row 23. The periods run 1.5 to
2.1 % longer than the study's at the reference step, the error of the
coarser step.

We compare the bench's period with two other methods.

- The stage delays measured in the same waveform add up to the period
  within 0.06 % at every point of the study (``sum ns`` in the report).
  A stage's output edge is the crossing nearest its input's, since at sf
  and 0.212 V the enable's and the inverters' outputs cross VDD/2 before
  their inputs do.
- ``tests/test_ring.py`` walks the loop through the committed typical
  Liberty, each stage loaded by the next stage's pin, 2 fF of wire and the
  flip-flop's CLK at the tap, with each input slew the previous output's.
  It gives 1.793 ns at tt and 1.2 V against 1.823 ns in the committed
  study table, and must agree within 25 %.

Divider count and fault
-----------------------

``make ring-count`` runs the extracted ring at tt and 1.2 V for 260 ring
periods after reset (``benches/ring_count.py``). Every stage is judged by
its own rising edges: the tap must rise exactly 2^k times between two of
stage k's, and stage k must first rise before its first fall would be due.
The report is ``doc/reports/ring_count.txt``. Its run on 2026-12-20 saw 273
rising tap edges, and every stage rose exactly 2^k tap edges apart, DIV64
over four whole periods and DIV256 over one. Stages 5 to 8 first rose
after the second tap edge, since the ripple through five stages takes
longer than a ring period. The run took 1,101 s of CPU. It was on the
ring with three stages of each gate before its row 1 was mirrored, and the
count has not been run on the present ring.

``tests/faults/divider_reset_tied.patch`` ties divider stage 5's RESET_B to
VSS in the structure netlist and its committed views. It builds, passes
``lvs`` against its own schematic, and a ``[[fault]]`` of
``signoff/structures.toml`` requires ``ring_ripple`` to fail. In the
clean-clone run of e49b478 it failed with four stages missed at all eight
points. The ring fault's rows run one point after another.
