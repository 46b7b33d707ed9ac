Design review
=============

We keep one row for each failing case found against the plan. The first
thirteen come from the review of the first plan, rows 14 and 15 from a
second reading of it, rows 16 to 19 from a third reading of the parts
that the flip-flop, divider and block work change, and row 20 from our own
attempts at the flip-flop's slice. A row whose test belongs to a part not built yet names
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
     - inversion count test, with the rings (``plan:structure:ring-inversions``)
   * - 5
     - A divider sized for 100 kHz at the lowest supply puts hundreds of MHz on
       an analog pad.
     - wrong result
     - Divide by 256 with a divide-by-64 tap for low supplies (row 14); the
       ring at least twice as slow as the flip-flop's toggle limit.
     - divider ratio test, with the divider (``plan:structure:divider``)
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
       centres; the router's own case comes with the router (``plan:router``)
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
     - with the rings (``plan:structure:ring_*``)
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
     - the divider rows of each ring (``plan:structure:divider``)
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
     - the toggle table of ``make flipflop-study`` and the divider rows
       (``plan:structure:divider``)
   * - 18
     - Third review, corners. The kit's flip-flop never captures at sf and
       0.2 V while tt, ss and fs divide there, so rows at tt and ss alone
       would pass a die that gives no output at sf.
     - wrong result on silicon
     - The lowest working supply is found at tt, ss, sf and fs, and the
       structures are judged in a configuration with sf and fs.
     - ``plan:study:lowest-supply`` and ``plan:structure:config``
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
       ``tests/test_stage_slice.py``
