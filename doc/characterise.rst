Characterisation
================

We characterise each catalogue cell on the netlist that ``signoff extract``
writes (``build/extracted/CELL.spice``), with the kit's sg13_lv models, and
write one whole Liberty library for each corner of the locked limits.
``make characterise`` runs ``python -m wilt.characterise``, which writes
``build/lib/wilt_CORNER.lib`` and the Verilog models with their ``specify``
blocks. ``make views`` copies both under ``cells/``, and signoff's
``rebuilt`` compares them with a fresh build.

Benches
-------

One ngspice run covers one table point of one arc at one side state. It
holds two instances of the cell. In one the input rises and in the other it
falls, each as a straight ramp from that instance's operating point,
followed by a window in which the outputs settle. The supplies are ideal
sources, one for each instance, the side inputs sit on shared ideal sources
at a rail, and each load is a capacitor to ground.

- Each edge starts from rest. The inner nodes of a stack leak to rest over
  nanoseconds, so an edge soon after the opposite one would start with
  them still charged and run fast.
  ``test_a_rise_from_rest_meets_the_committed_liberty`` runs the A to Y
  rise of wilt_oaoi211_1 in a deck of its own, from an operating point with
  A high, and holds the committed typical Liberty to it within 5 % or 2 ps.

- Delay runs from the input's 50 % to the output's 50 %. Slew runs from
  20 % to 80 % with ``slew_derate_from_library : 1``, as in the kit's
  Liberty, so a ramp with index value ``s`` takes ``s / 0.6`` rail to rail.
- A window lasts two ramps plus five time constants of a 6 kOhm driver on
  the load and 5 fF. The output must end within 1 % of its rail, or the run
  is an error.
- The step of a gate's run is a 400th of its window. A comparison against
  0.2 ps steps on 2026-12-21, from a script we did not commit, ran pin A of
  wilt_oaoi211_1 at typ_1p20V_25C at its first side state, at the four
  corners and the centre of the grid. It kept delays and slews within
  0.3 % and input capacitance within 1 %. The pytest
  ``test_step_is_fine_enough`` holds one point to 0.5 %.
- Every output edge must hold at least three timepoints between its 20 %
  and 80 % crossings. Where the step is coarser, the run is repeated with
  breakpoints across the edge, a ninth of the slew that the first run
  measured apart, from one slew before the edge to one after. The
  breakpoints are the corners of a PWL source on a node of its own, which
  ngspice must step on. A coarse run overestimates a slew up to threefold,
  which the ninth allows for, and a third run follows if the edges still
  fall short.
- A table (one arc at one side state over the 25 points) runs in one
  ngspice process in pipe mode, which reads the kit's models once. Each run
  sets every PWL source and load capacitor of its deck with ``alter``, runs
  its control commands and destroys its vectors, so no run reads another's
  settings. ``tests/test_ngspice.py`` holds the delays and slews of two
  points run in one process to those of the same points run alone, within
  one part in a million.
- Each ngspice process has one thread. The tables go through a process
  pool with one worker for each core the process may use, and each worker
  keeps its own folder under ``build/characterise/CORNER/``. The
  flip-flop's rows at the constraint slews go first, since its searches
  start from their delays, then the searches as those rows come in, then
  the rest.

Tables
------

=====================  ===========================================================
Item                   Definition
=====================  ===========================================================
Index                  slews 0.02, 0.06, 0.18, 0.54, 1.62 ns times the corner's scale; loads 0.001, 0.004, 0.015, 0.05, 0.15 pF times the drive
Corner scale           vdd over the summed nMOS and pMOS on-current per um (``wilt.ratio``), against the first corner, to two figures; 1.6 at slow_1p08V_125C
Arc                    one a pin, with no ``when``
Side state             each table point and output edge at the state whose delay is greatest; its slew and energy go with it
Pin capacitance        input charge over the swing, at slew index 2 and the least load, the greatest over side states and both edges
Leakage                every input state from an operating point, the supply's power plus that of the inputs held high
Internal energy        each instance's supply energy over its window less its leakage and, where the output rises, less the load's CV²
=====================  ===========================================================

The ``specify`` delays are the first corner's ``cell_rise`` and
``cell_fall`` at slew index 2 and load index 2, printed to 1 ps, and a
comment in each model names the library and the point. A pytest reads them
back against the committed Liberty.

Run count and errors
--------------------

The runs for a library are one scale run for each corner, and for each cell
and corner one leakage run and 25 runs for each side state of each arc. The
four combinational cells have 18 side states over their arcs, so two corners
need 910 runs, against the plan's budget of about 1,500. A pytest holds the
count to that budget. The flip-flop adds, for each corner, its leakage run,
25 capture runs, 100 clear runs and 62 searches of nine runs each, 684 runs
a corner, and a pytest holds that count too. A run repeated for its output
edges, an end of a search's range and a search in the full range count
again when they are done.

The characteriser prints a line as each cell finishes at a corner, with the
runs done against those planned, the CPU seconds of its runs and the time
since the runs started. For the committed libraries, ``python -m
wilt.characterise --jobs 6`` on 2026-12-21 gave these lines in 243 s on the
eight-core machine, beside a one-core ngspice probe. The flip-flop's extra
runs are output edges repeated with breakpoints, and no search left its
narrow range.

==============  ===============  ===============  ===============  ===============
Cell            Runs, typical    CPU-s, typical   Runs, slow       CPU-s, slow
==============  ===============  ===============  ===============  ===============
wilt_inv_1      26 of 26         3                26 of 26         3
wilt_nand2_1    51 of 51         11               51 of 51         11
wilt_aoi21_1    126 of 126       49               126 of 126       46
wilt_oaoi211_1  251 of 251       137              251 of 251       130
wilt_dfrbp_1    710 of 684       521              709 of 684       497
==============  ===============  ===============  ===============  ===============

A run that fails to converge, loses a measurement or misses a limit stops
the whole library with an error that names the cell, the arc, the side
state, the corner and the table point. Both Liberty files are removed before
the runs start and written only when every run has passed, so no library is
left with a hole in it.

Flip-flop
---------

wilt_dfrbp_1 is characterised in the same run and written into the same
two libraries, with an ``ff (IQ, IQN)`` group that clocks D on the rising
edge of CLK and clears on RESET_B low. Its benches are in
``wilt/characterise/sequential.py``, on the same extracted netlist and
index grid, with the same load on Q and Q_N.

=====================  ===========================================================
Item                   Definition
=====================  ===========================================================
CLK to Q and Q_N       ``rising_edge`` tables over clock slew and load: a capture of 1, then of 0
RESET_B to Q and Q_N   ``clear`` tables over RESET_B slew and load: a stored 1 cleared, at the slowest of the four CLK and D states, each output edge on its own
Setup and hold         ``setup_rising`` and ``hold_rising`` for D rising and falling, 3 by 3 over clock and D slews 0, 2 and 4 of the grid
Recovery and removal   ``recovery_rising`` and ``removal_rising`` for RESET_B rising, 3 by 3 over clock and RESET_B slews
Pulse widths           ``min_pulse_width_high`` and ``_low`` of CLK and ``_low`` of RESET_B, with the sharpest edges of the grid, each the greatest of its states: CLK pulses capture a 1 and a 0, and RESET_B clears a stored 1 in the four CLK and D states
Pin capacitance        charge over swing: CLK on its edges that move no output, D on its edges with CLK low, RESET_B on a clear, at slew index 2 and the least load
Leakage                12 states of CLK, D, RESET_B and Q, from an operating point with the latch nets set by ``.nodeset``
Internal energy        each capture's energy split evenly between Q and Q_N, likewise each clear; CLK, D and RESET_B carry the energy of their edges that move no output
=====================  ===========================================================

- A clear's energy is the greatest over the four CLK and D states, as its
  delays are the slowest. At the slowest RESET_B edges the four delays lie
  within 3 ps of each other, so an energy that went with the slowest state
  jumped between runs.
- A constraint is met when Q passes half the swing no later than 1.1 times
  the clock-to-Q delay of that edge after the clock's 50 % crossing, and
  ends within 1 % of its rail. For removal Q must stay under 10 % of the
  swing, and for the RESET_B pulse it must fall in 1.1 times the clear
  delay. Every margin is measured between 50 % crossings.
- The search halves a range of margins nine times, one cycle a run, and
  takes the passing end, so it never claims less margin than the netlist
  needs. The range runs from minus to plus a quarter of the two ramps and
  0.25 ns times the corner's scale. An end of the range that no run has
  tried is tried last. If the least margin passes or the greatest fails,
  the search starts again over twice the range with ten halvings, and if
  that misses too it stops with an error. The last step is a 1,024th of
  the full range, 1.0 ps at two 0.02 ns edges at typ_1p20V_25C and 6.3 ps
  at two 1.62 ns edges.
- A flip-flop's constraint searches, and its capture and clear runs at one
  slew and every load, each run in one ngspice process as the tables do.
- Each cycle first forces the state its kind starts from, with quiet edges.
  A stored 0 comes from RESET_B and a stored 1 from a capture, and CLK, D
  and RESET_B go to their starting levels. Then come the test edges, and
  the cycle ends when Q has had 1.1 times the reference delay and the
  settling time. In a throwaway run of the 57 searches at typ_1p20V_25C,
  with an earlier form of this search, a cycle of four equal halves, each
  with room for the whole range, took 1.8 times the CPU of this cycle and
  gave values within one last step of it.
- The leakage of a transient's tail is wrong here. The nets between series
  devices of the hold gates settle through leakage alone, in microseconds,
  so an average 1 ns after an edge read 50 to 130 nW against about 1 nW
  from an operating point. A netlist without our latch nets, such as the
  kit's flip-flop, is walked into each state in a transient and held there
  for 20 us times the corner's scale instead. On wilt_dfrbp_1 at
  typ_1p20V_25C the walk and the operating point agreed within 5 % in all
  12 states.
- The step of a capture or clear run is 5 ps times the corner's scale, or
  a fiftieth of the ramp under test where that is longer, with the output
  edges held to three timepoints as in the gates' runs. A step that
  followed the input ramp alone gave Q a rise_transition of 64.5 ps at a
  1.62 ns clock and 1 fF, where a 0.5 ps step gives 25.4 ps (design review
  24). ``test_delays_and_slews_hold_against_a_half_picosecond_step`` holds
  the rising_edge and clear figures at 0.02 and 1.62 ns and 1 fF within
  2 ps of the same decks run with a 0.5 ps step throughout.
- The step of a search is 25 ps times the corner's scale, or a fiftieth of
  the sharpest edge under test where that is longer. ``make search-floor``
  characterises the flip-flop with this floor and with 5 ps and compares
  the two in ``doc/reports/search_floor.txt``. In that run on eight
  workers, the flip-flop took 918 CPU-s at typ_1p20V_25C with the 5 ps
  floor against 493 with 25 ps. Of its 114 constraints and pulse
  widths, 108 stayed within one last step of the earlier search or 2 ps,
  and the other six moved by two to three of their own last steps, at most
  7.3 ps.

Changes against the earlier libraries
-------------------------------------

``make liberty-change`` compares every value of the built libraries with
those committed at a given commit and writes
``doc/reports/liberty_change.txt``. Delays and slews must agree within 1 %
or 0.5 ps, constraints and pulse widths within one last step of the
earlier search or 2 ps, and capacitance, leakage and energy within 1 %.
Each value outside its tolerance needs a reason in
``doc/reports/liberty_change_reasons.toml``, and a reason that matches no
such value is an error too.

The committed report compares the libraries of the run above with those at
commit 298923e, whose benches measured each rise a window after the fall.
Only the rising outputs of pins A, B and C of wilt_oaoi211_1 and of pin B1
of wilt_aoi21_1 moved, and the input capacitance of those pins.

- ``cell_rise`` rose by 1.0 to 16.3 %, most at A of wilt_oaoi211_1 at the
  sharpest slew and 1 fF at typ_1p20V_25C.
- ``rise_transition`` moved by -11.5 to +8.2 %.
- ``rise_power`` rose by up to 13.1 %.
- ``fall_capacitance``, and with it ``capacitance``, rose by up to 3.6 %.

Every other value, the flip-flop's included, stayed within its tolerance.

The step rule and breakpoints of the present benches were compared in the
same way against the libraries of commit 72125c9. Every gate value stayed
within tolerance there, and the flip-flop's changes were these.

- Slews at the two slowest clock and RESET_B edges and the lower loads fell
  by up to 52 ps, where the old step followed the input ramp.
- The clear delays at the slowest RESET_B edge and 1 fF rose by 1.0 and
  1.5 % at typ_1p20V_25C, for the same step.
- RESET_B's energy at the slowest edge moved by up to 52 %, since it then
  went with Q's slowest CLK and D state.
- CLK's energy at the slowest clock moved by up to 2.4 % with the finer
  steps across the output edges.
- Constraints and pulse widths moved by up to 13.3 ps with the searches'
  floor and new cycle.

What signoff judges and what we test
------------------------------------

Signoff's ``arcs`` simulates our delay and slew tables again at grid points
and bends, and the pin capacitance, leakage and energy within its own
bounds. Its ``liberty`` check reads the files with OpenSTA and Yosys and
compares the ``specify`` delays with the tables. Our own tests cover the
limits of the benches, the side-state pick, refused netlists and limits
files, and the run count.

Signoff does not simulate the kit's cells that ``make kit-comparison``
characterises beside ours. ``tests/test_kit_cross_check.py`` runs
sg13g2_nand2_1 at one point of the kit's own grid and compares each kind of
figure with the kit's typical Liberty. Delay and slew must agree within
15 %, and capacitance, leakage and the energy of both edges within 25 %.
Rise and fall differ by about 28 % at that point, so a factor of two or a
swapped edge fails.
