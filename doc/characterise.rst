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

One ngspice run covers one table point of one arc at one side state. The
input rises and then falls as straight ramps, each followed by a window in
which the output settles. The supplies are ideal sources, the side inputs
sit on ideal sources at a rail, and the load is a capacitor to ground.

- Delay runs from the input's 50 % to the output's 50 %. Slew runs from
  20 % to 80 % with ``slew_derate_from_library : 1``, as in the kit's
  Liberty, so a ramp with index value ``s`` takes ``s / 0.6`` rail to rail.
- A window lasts two ramps plus five time constants of a 6 kOhm driver on
  the load and 5 fF. The output must end within 1 % of its rail, or the run
  is an error.
- Each window has at most 400 time steps. A throwaway comparison on five
  points of wilt_oaoi211_1 at typ_1p20V_25C against 0.2 ps steps kept
  delays and slews within 0.3 % or 0.1 ps, and input capacitance within
  2 %. The pytest ``test_step_is_fine_enough`` holds one point to 0.5 %.
- Every run has its own deck and one thread. The runs go through a process
  pool with one worker for each core the process may use, and each worker
  keeps its own folder under ``build/characterise/CORNER/``.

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
Internal energy        the supply's energy in each window less its leakage and, where the output rises, less the load's CV²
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
25 capture runs, 100 clear runs and 57 searches of six runs each, 468 runs
a corner, and a pytest holds that count too. They took 61
CPU-minutes on six workers, against the plan's 8 CPU-minutes for the
searches, so the characterise step runs well past its 10 minutes in CI
(``signoff/pending``).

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
Pulse widths           ``min_pulse_width_high`` and ``_low`` of CLK and ``_low`` of RESET_B, with the sharpest edges of the grid
Pin capacitance        charge over swing: CLK on its edges that move no output, D on its edges with CLK low, RESET_B on a clear, at slew index 2 and the least load
Leakage                12 states of CLK, D, RESET_B and Q, from an operating point with the latch nets set by ``.nodeset``
Internal energy        each capture's energy split evenly between Q and Q_N, likewise each clear; CLK, D and RESET_B carry the energy of their edges that move no output
=====================  ===========================================================

- A constraint is met when Q passes half the swing no later than 1.1 times
  the clock-to-Q delay of that edge after the clock's 50 % crossing, and
  ends within 1 % of its rail. For removal Q must stay under 10 % of the
  swing, and for the RESET_B pulse it must fall in 1.1 times the clear
  delay. Every margin is measured between 50 % crossings.
- The search scans 8 margins in one transient, from minus to plus half the
  two ramps and 0.5 ns times the corner's scale, scans 8 more across the
  last failure and the first pass after it, and then bisects four times.
  The table takes the passing end, so it never claims less margin than the
  netlist needs.
- The leakage of a transient's tail is wrong here. The nets between series
  devices of the hold gates settle through leakage alone, in microseconds,
  so an average 1 ns after an edge read 50 to 130 nW against about 1 nW
  from an operating point. A netlist without our latch nets, such as the
  kit's flip-flop, is walked into each state in a transient and held there
  for 20 us times the corner's scale instead. On wilt_dfrbp_1 at
  typ_1p20V_25C the walk and the operating point agreed within 5 % in all
  12 states.
- The time step is 5 ps times the corner's scale, as in the plan, but never
  finer than a fiftieth of the sharpest edge under test, and the scans take
  steps twice as long. With 5 ps steps throughout, the slowest points cost
  up to 260 s a search. A larger step tied to the slowest edge moved a
  setup at a 0.02 ns clock and a 1.62 ns D by 9 %, so the step follows the
  sharpest edge.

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
