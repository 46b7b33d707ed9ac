Design review
=============

We keep one row for each failing case found against the plan. The first
thirteen come from the review of the first plan, rows 14 and 15 from a
second reading of it, rows 16 to 19 from a third reading of the parts
that the flip-flop, divider and block work change, row 20 from our own
attempts at the flip-flop's slice, rows 21 and 22 from measurements of the
built library against the kit and in the open flow, rows 23 to 27 from
a fourth reading of the parts that the characterisation speed-up and the
test structures change, and rows 28 to 32 from a fifth reading of the
study's reference, the ring layout, the upset study and the stage count. A row whose test belongs to a part not built yet names
its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - An nMOS Activ at 1.49 um beside a kit cell, whose NWell reaches 0.24 um
       into the slice from 1.75 um, is 0.26 um from that well. NW_d needs
       0.31 um.
     - blocks sign-off
     - Well line at 1.75 um, nMOS band up to 1.44 um, pMOS band from 2.06 um.
       The template refuses a band that breaks NW_d or NW_c.
     - signoff ``drc`` and ``abutment`` on every slice; ``tests/test_template.py``
       refuses a band top 5 nm past NW_d
   * - 2
     - A folded series stack splits its internal node into two diffusion
       islands, so extraction finds two branches where the schematic has one.
     - blocks sign-off
     - The sizer records the folding. Every finger of a device joins the same
       two nets, a split internal node is listed as strapped, and the slice
       joins its islands with Metal1. Schematic and slice read the same
       network.
     - signoff ``lvs`` on every catalogue cell, wilt_nand2_1, wilt_aoi21_1 and
       wilt_oaoi211_1 among them with strapped nodes. A pytest of device and
       node counts was withdrawn because it repeated what ``lvs`` checks.
   * - 3
     - The compound gate needs four pMOS fingers for B, C and D but two nMOS
       fingers for A, B and C.
     - blocks a central cell
     - Each band has its own finger count. The fingers of one input share a
       window of poly columns and a poly bar with one gate contact in row B.
     - wilt_oaoi211_1 (two nMOS and four pMOS fingers for B and C) through
       signoff ``drc``, ``lvs`` and ``abutment``; its fingered widths by hand
       in ``tests/cases/sizing.toml``, run by ``tests/test_sizing.py``
   * - 4
     - A ring of an odd number of stages plus the NAND2 enable has an even
       number of inversions and latches.
     - wrong result
     - An even number of stages, at least ten, plus the enable.
     - ``python -m wilt.structures`` refuses a loop with an even count;
       ``tests/test_ring.py`` counts the inversions of every ring netlist,
       with an even case that must be refused
   * - 5
     - A divider sized for 100 kHz at the lowest supply puts hundreds of MHz on
       an analog pad.
     - wrong result
     - Divide by 256 with a divide-by-64 tap for low supplies (row 14); the
       ring at least twice as slow as the flip-flop's toggle limit.
     - ring_central's rows at 1.2 V and 0.212 V; the divider ratio test
       waits for the output buffer (``plan:structure:divider-ratio``)
   * - 6
     - OpenROAD's repair and clock-tree steps stop without a buffer cell.
     - blocks sign-off
     - The central block is placed and routed by our own script without them.
     - signoff ``routed`` on the block of ``make block``
   * - 7
     - A ring period predicted from identical slice loads misses the full ring
       by about 9 %.
     - wrong result
     - Predict stage by stage with each stage's own extracted load.
     - the ring period rows (``plan:study:ring-period:*``)
   * - 8
     - A characteriser run on a compiler fault stops with an error, which
       signoff counts as no catch.
     - blocks sign-off
     - A fault build stops after schematic, GDS, LEF and Verilog.
     - signoff ``faults``, which plants each patch in a copy, builds it and
       judges the catch. A pytest that built each patched copy was withdrawn
       because it repeated that check.
   * - 9
     - Flip-flop characterisation with 5 by 5 constraint tables breaks the CI
       budget.
     - costly
     - 3 by 3 constraint tables, one bracketing run, four bisection steps.
     - run budget test of the combinational cells (910 runs for two corners
       against 1,500) and the flip-flop's own run count; the step's time
       is over budget (``plan:ci:characterise``)
   * - 10
     - Pins on a 0.42 um grid from each slice's edge fall off the Metal2
       tracks, and OpenROAD keeps violations it cannot clear.
     - blocks sign-off
     - Pins on column centres, spanning two points of the 0.42 um grid. The
       template refuses an off-grid pin.
     - ``tests/test_template.py`` refuses a pin 5 nm off the grid; signoff
       ``routed`` on the block, whose Metal2 tracks run on the column
       centres; ``tests/test_route.py`` refuses by name a pin 0.06 um off
       its column and routes the same structure with the pin on it
   * - 11
     - Pins 0.15 um from the right edge of some slice widths come 0.16 um
       from an abutted neighbour's pin.
     - blocks sign-off
     - Removed with row 10: column-centred pins keep 0.28 um across any edge.
     - signoff ``abutment``
   * - 12
     - An enabled ring never settles and has no Verilog model, so it cannot
       pass ``logic``.
     - blocks sign-off
     - Each ring gets a bench and spec rows; the chain gets a Verilog model.
     - ``structures/verilog/chain.v``, written from the chain's structure
       netlist, shifts a pattern through sixteen stages in
       ``tests/test_chain_model.py``; the rings' rows come with the rings
       (``plan:structure:ring_*``)
   * - 13
     - A 1.2 V pad input on a diffusion in the 0.25 V domain forward-biases a
       junction.
     - wrong result on silicon
     - Pad inputs enter the low-supply domain at an input inverter, and the
       flip-flop takes D at a gate.
     - with the die (``plan:die:pad-inputs``)
   * - 14
     - At 0.2 V a divide-by-8 tap toggles every 62.5 us, about the time the
       output buffer needs to charge the pad and a 10 pF probe. With one edge
       three times weaker the pad never reaches VDD_DUT / 2 and the tester
       counts nothing. Buffer time and ring stage delay scale together below
       threshold, so every low supply has the same problem.
     - wrong result on silicon
     - The low-supply tap is divide-by-64. A bench drives the selected tap
       through the buffer into the pad model plus 10 pF at 0.2 V at tt, ss and
       sf, and the pad must come within 10 % of both rails in every half
       period of the weaker edge.
     - the buffer bench's spec row, with the die (``plan:die:output-buffer``)
   * - 15
     - A divider stage with D on Q instead of Q_N matches LVS, because the
       structure netlist is the schematic, and no ring row looks past the ring
       node. The die shows only divided outputs, so a dead divider ships. The
       toggle margin was held only at 1.2 V, so a first stage that misses
       edges at 0.3 V miscounts unseen.
     - wrong result on silicon
     - Rows at the divider outputs: the first two stages divide by exactly 2
       from preset states at every study supply and at the die's lowest, and
       a netlist test holds every later stage's D on its own Q_N and its clock
       on the stage before. The toggle margin is held at every study supply.
     - ring_central's rows ``ring_divide`` and ``ring_ripple`` at 1.2 V and
       0.212 V in CI and at the study supplies in ``make ring-study``; the
       divider netlist test of ``tests/test_ring.py``
   * - 16
     - Third review, flip-flop. A NAND of the master node and RESET_B in the
       master loop with the slave fed from that node makes a set flop, and
       fed from the NAND's output it makes Q rise when RESET_B is released
       with CLK high.
     - blocks a central cell
     - D enters at a NAND with RESET_B ahead of the master, the master's hold
       gate is a clocked NAND with RESET_B, and the slave's static NAND with
       RESET_B feeds its clocked hold inverter. Reset stores 0 in both latches
       in either clock phase.
     - the flip-flop's function bench, with release in each clock phase, on
       the schematic in pytest at 1.2 V and 0.35 V; a pytest that removes the
       slave's reset gate and must see a miss; signoff ``logic`` on the
       slice
   * - 17
     - Third review, rings. The kit's flip-flop toggles only 1.57 times
       faster than an 11-stage ring at 0.35 V, so the rule of twice the
       toggle limit held only at 1.2 V.
     - wrong result
     - Each ring's stage count comes from the flip-flop's toggle table at
       every study supply and the die's lowest, at tt, ss, sf and fs.
     - the toggle table of ``make ring-toggle``, the stage count of
       ``make ring-study`` and the row ``ring_toggle_margin``
   * - 18
     - Third review, corners. The kit's flip-flop never captures at sf and
       0.2 V while tt, ss and fs divide there, so rows at tt and ss alone
       would pass a die that gives no output at sf.
     - wrong result on silicon
     - The lowest working supply is found at tt, ss, sf and fs, and the
       structures are judged in a configuration with sf and fs.
     - ``signoff/structures.toml`` judges the chain at tt, ss, sf and fs;
       the rings' lowest supply is ``plan:study:lowest-supply``
   * - 19
     - Third review, budget. Counting a whole divide-by-256 period costs
       about 250 s a ring and corner, and the kit's flip-flop doubles the
       flip-flop's characterisation time.
     - budget
     - CI checks the first two divider stages and the later stages' wiring;
       the whole count and the kit's cells are make targets with committed
       reports.
     - CI step times (``plan:structure:divider-count``); the kit's
       flip-flop is in ``make flipflop-study``
   * - 20
     - Flip-flop layout. Every stage's output runs on Metal1 from the nMOS
       band to the pMOS band, the latch nets must cross those runs, and a
       Via1 pad fits only in row B, since on a band track it comes closer
       than M1_b to the next track. Two routers on the seven tracks, one
       with rip-up and one with negotiated congestion over 40 rounds and up
       to two spare columns at each stage boundary, left Metal1 clashes
       between the latch nets on wilt_dfrbp_1.
     - blocks a central cell
     - Each stage is routed alone as a slice with a pin for every net it
       touches, and the abutted stages are joined by Metal3 trunks and
       Metal2 branches, one branch per pin column. A Metal2 router on six
       rows and the pin row, with negotiated congestion over 100 rounds,
       left shared nodes in each of the 256 mirror sets it ranked best, and
       in the best 64 with an empty column at every stage boundary, because
       every clocked stage carries both clock phases. This departs from the plan's Metal1 and
       poly only for internal wiring, and the Metal3 over the flip-flop is
       OBS for the block router.
     - signoff ``drc``, ``lvs``, ``lef`` and ``routed`` on wilt_dfrbp_1;
       ``tests/test_stage_slice.py``; ``tests/test_route.py`` keeps the
       chain's Metal3 inside its channel
   * - 21
     - Toggle limit. ``make flipflop-study`` measures it with a clock edge of
       2 % of the period and no load on Q. With the edge of an inverter
       driving four inverters and Q driving four inverter inputs,
       wilt_dfrbp_1 needs 26 % more at 1.2 V, so a ring sized from the
       study's table has less margin than the rule asks.
     - wrong result
     - The toggle limit for the ring rule is measured with the clock edge of
       the ring's tap node and Q loaded by the next divider stage's CLK pin
       and wire.
     - ``make ring-toggle`` (``doc/reports/ring_toggle.txt``) and the row
       ``ring_toggle_margin``
   * - 22
     - Yosys's default ``abc -liberty`` stops with a segmentation fault in
       ``&nf`` on a design mapped onto the wilt Liberty alone, which holds
       no buffer.
     - blocks the library's use in the standard flow
     - wilt_buf_1 and wilt_buf_4 after the brief's cells, as two-stage
       stage lists.
     - synthesis of a small design onto the wilt Liberty with Yosys's
       default script, once the buffers exist (``plan:cell:wilt_buf_1``,
       ``plan:cell:wilt_buf_4``)
   * - 23
     - Ring levels. In ring_central at sf and 0.212 V the AOI21 and
       compound-gate nodes bottom at 24 to 27 % of VDD while the ring
       oscillates and the divider divides exactly, so a row asking every
       ring node for 10 % of both rails fails a working ring.
     - blocks sign-off
     - Ring nodes must cross below 30 % and above 70 % of VDD in every
       period, and the divider outputs must come within 10 % of both rails.
     - the rows ``ring_swing_low``, ``ring_swing_high`` and
       ``ring_divider_levels`` at sf and 0.212 V
   * - 24
     - Flip-flop slew. The committed Q rise_transition at typ_1p20V_25C was
       64.5 ps at a 1.62 ns clock and 1 fF, against 25 ps at every sharper
       clock, because the step of the delay decks followed the input ramp
       and not the output edge. Signoff's ``arcs`` samples other points.
     - wrong result
     - In the delay and slew tables every output edge holds at least three
       timepoints between its 20 % and 80 % crossings; where the step is
       coarser the run is repeated with breakpoints across the edge. The
       coarse floor of the searches stays out of the delay decks. Both
       corners are characterised again.
     - ``tests/test_sequential.py::test_delays_and_slews_hold_against_a_half_picosecond_step``
       (rising_edge and clear at 0.02 and 1.62 ns and 1 fF, within 2 ps of
       a 0.5 ps step); the comparison of the libraries in
       ``doc/reports/liberty_change.txt``
   * - 25
     - Structures budget. A CI point of ring_central costs about 11 ring
       periods of 2.7 to 3.6 s of CPU, and the chain about 127 s. Six rings
       and the chain at eight supplies and four corners need about 82
       minutes on 2 cores against the structures' 15.
     - budget
     - In CI the rows run at 1.2 V and the die's lowest supply at four
       corners; the study supplies are a make target with a committed
       report.
     - CI step times against the budget table. The chain's eight CI points
       took 442 s of the structures' run of 449 s on 2 cores
       (``doc/structures.rst``); ``make chain-study`` runs the study
       supplies. ring_central's eight CI points and its fault are in the
       same step (``doc/structures.rst``), and ``make ring-study`` runs
       the study supplies.
   * - 26
     - Characterisation budget. The characterise step took 1,787 s on 2
       cores, 78 % of it in the flip-flop's searches, against 12 minutes.
     - budget
     - One ngspice process for each table, flip-flop row and search reads
       the models once. The searches take a 25 ps floor and halve a range
       half as wide nine times, one short cycle a run, each cycle starting
       from its kind's state. The input pins' windows run at one point
       only.
     - the characterise step's time in ``.ci/run`` on a clean clone on 2
       cores; ``make search-floor`` for the floor; the run count pytest
   * - 27
     - Divider reset. A divider stage after the second with RESET_B tied to
       VSS passes LVS, the netlist test of D and clock, and rows that watch
       the first two stages, while every output the die brings out is dead.
     - wrong result on silicon
     - The netlist test also checks every stage's RESET_B and supplies, and
       a row requires every divider output to rise on the first ring edge
       after RESET_B is released.
     - the row ``ring_ripple`` with ``tests/faults/divider_reset_tied.patch``,
       a ``[[fault]]`` of ``signoff/structures.toml``; the divider netlist
       test of ``tests/test_ring.py``
   * - 28
     - Reference step. ring_central's period at gear integration and a
       hundredth of the period is 1.1 to 1.7 % longer than at trapezoidal
       integration and a two-hundredth or a four-hundredth, which agree
       within 0.1 %. The stage-delay study compares its prediction with
       that period, within 5 %.
     - wrong result
     - A period that a prediction is compared with is taken at a step shown
       converged, where halving it moves the period by under 0.2 %. The
       function rows keep the coarser step.
     - ``make ring-convergence`` (``doc/reports/ring_convergence.txt``)
       picks the reference step, ``make ring-study`` writes
       ``benches/ring_periods.toml`` at it, and
       ``tests/test_ring_convergence.py`` runs one point at that step and at
       half of it
   * - 29
     - Reset coupling. In row 1 of ring_central each unmirrored
       wilt_dfrbp_1 sends Q about 58 um back along the RESET_B trunk to the
       next stage's CLK, and a fast RESET_B edge at 1.2 V lifts div5, DIV64
       and div7 past the threshold of the clock each drives.
     - wrong result on silicon
     - A row that runs back from the right mirrors its cells, so each
       output faces the next input. RESET_B is released in 10 ps, and no
       divider Q may pass 30 % of VDD before the first tap edge. With the
       cells mirrored, DIV64 and DIV256 still ran to the right end beside
       the RESET_B trunk, so DIV256 now leaves at the left and the router
       keeps the tracks beside RESET_B free.
     - the row ``ring_reset_release`` at tt, ss, sf and fs and 1.2 V; the
       mirror and spacing cases of ``tests/test_route.py``; ``make
       route-probes`` with a mirrored row
   * - 30
     - Upset of storage nodes. wilt_dfrbp_1's slave node at 0.35 V needs 2.9
       to 4 times C·VDD/2 of charge to flip, since a short pulse must carry
       a latch node past its separatrix, so a C·VDD/2 check fails a correct
       simulation.
     - blocks sign-off
     - C·VDD/2 stays the cross-check of gate outputs and a lower bound for
       storage nodes, whose Qcrit is checked against the node's charge
       from its rail to the flip voltage that an ``.ic`` bisection finds.
     - the pending rows ``plan:study:upset`` and
       ``plan:study:cross-check:qcrit``
   * - 31
     - Stage count and swing. Ten wilt_oaoi211_1 and the enable at sf and
       0.212 V meet the toggle rule but bottom at 30 to 34 % of VDD while
       the divider works, since the half period is too short for the node's
       slow approach to its static low of 28 %.
     - blocks sign-off
     - The stage count is the least that meets the toggle rule and both
       swing rows at every point. A swing row missed at the measured count
       puts the count above it; the rows are not loosened.
     - the stage-count cases of ``tests/test_ring.py`` and the committed
       count held to ``benches/ring_periods.toml``; the swing rows at sf
       and 0.212 V. ring_central with three stages of each gate read 32.0 %
       there on the mirrored layout, so it now holds four
       (``doc/structures.rst``)
   * - 32
     - Stack order on one die. With the kit's mismatch models at tt and
       0.25 V the far AOI21 ring is 4.0 % slower on average, while two
       rings on one die differ with a spread of 5.9 %, so about a quarter
       of single dies read the order backwards.
     - wrong result on silicon
     - The study runs both rings with mismatch samples at each study
       supply, publishes the mean difference and its spread and the number
       of dies a measured order needs. One die's order is a measurement
       with its confidence, never a check.
     - the pending row ``plan:study:stack-order``
   * - 33
     - Pulse widths in one state. A capture of 0 needs a longer CLK low
       pulse, and a clear with CLK high a longer RESET_B pulse.
     - wrong result on silicon
     - Each width is the greatest over its states.
     - ``tests/test_sequential.py``
   * - 34
     - Rising delays from a charged stack. A rise measured a window after
       the fall starts with the pull-up's inner nodes charged.
     - wrong result on silicon
     - Each input edge drives its own instance from its operating point.
     - ``tests/test_characterise.py``
   * - 35
     - The die's lowest supply read as working with mismatch, and
       ring_central.v run without specify delays, which stops simulated
       time.
     - wrong result
     - Both notes say 0.212 V is nominal only and the model needs
       ``-gspecify``.
     - Central cells, Test structures
