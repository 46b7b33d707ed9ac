Central cells
=============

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
candidates by estimated width, then by the number of diffusion breaks, then
by the diffusion on Y, and keeps the first one the router completes. The
router joins contacts on the Metal1 tracks with a shortest-path search. A
search step is checked for space to other nets, and the whole run it
becomes for notches against its own net. When a net cannot be routed, the
router rips up the placement's nets and routes again with that net first,
at most once for each net.

Area
----

Widths and areas come from ``make`` (``python -m wilt.build``), and signoff
reports the same areas as ``CELL.area_um2`` in ``signoff run
signoff/wilt.toml``. The run on 2026-12-20 gave the figures below. The
flip-flop's layout has its own section further down.

=================  =======  ============  ================  =======  ============
Cell               Columns  Area (um²)    Kit cell          Sites    Area (um²)
=================  =======  ============  ================  =======  ============
wilt_inv_1         4        7.26          sg13g2_inv_1      3        5.44
wilt_nand2_1       6        10.89         sg13g2_nand2_1    4        7.26
wilt_aoi21_1       11       19.96         sg13g2_a21oi_1    5        9.07
wilt_oaoi211_1     18       32.66         none              .        .
wilt_dfrbp_1       66       119.75        sg13g2_dfrbp_1    29       52.62
=================  =======  ============  ================  =======  ============

The kit's cells are smaller for two reasons.

- The kit draws every nMOS at 0.74 um and every pMOS at 1.12 um, stacked or
  not. We widen series stacks to match the inverter and start pMOS at
  r = 1.85 times the unit, so wilt_inv_1 needs two pMOS fingers where
  sg13g2_inv_1 has one, and the pMOS of wilt_aoi21_1 total 8.2 um against
  the kit's 3.4 um.
- Every diffusion region that carries a net out of the band gets a contact,
  so most gates sit at the contacted pitch of 0.51 um.

wilt_aoi21_1 was 12 columns wide with a break in its pMOS. A step of a
net's search was checked for notches against the net's own pads, so a net
could not run along a track away from its contact and zig-zagged between
tracks p0 and p1, which fenced in Y. With steps checked against other nets
only and the rip-up above, it routes at 11 columns with its nine pMOS
fingers on one diffusion. Its nMOS keeps one break, since none of the
placer's 256 candidates has one diffusion in both bands. Breaking ties by the diffusion on Y took
wilt_oaoi211_1's from 2.44 to 1.31 um² and wilt_aoi21_1's from 2.98 to
1.58 um² at unchanged widths.

The kit has no single-stage cell for !(D | A & (B | C)).

Timing against the kit
----------------------

``make kit-comparison`` extracts sg13g2_inv_1 and sg13g2_nand2_1 with
``signoff extract`` and characterises them with our tool beside
wilt_inv_1 and wilt_nand2_1, at typ_1p20V_25C, on the same grid. The table
is the report committed beside this note, pin A to Y at an input slew of
0.06 ns and a load of 0.015 pF. It comes from ``python -m
wilt.characterise.compare`` (the last step of ``make kit-comparison``) on
2026-12-21, with the present characteriser. Leakage is the mean over the
input states, and energy is rise_power plus fall_power at that point.

================  ==========  =========  =========  =========  =========  =========  ==========  =========
Cell              Area (um²)  Rise (ps)  Fall (ps)  Slew rise  Slew fall  C(A) (fF)  Leak (pW)   E (fJ)
================  ==========  =========  =========  =========  =========  =========  ==========  =========
wilt_inv_1        7.26        68.1       68.6       55.3       50.6       3.82       68.8        3.73
sg13g2_inv_1      5.44        76.3       67.8       67.6       50.7       3.10       58.0        3.53
wilt_nand2_1      10.89       72.6       66.5       59.3       50.8       5.23       113.8       6.19
sg13g2_nand2_1    7.26        79.2       102.5      70.3       95.5       3.31       73.7        4.80
================  ==========  =========  =========  =========  =========  =========  ==========  =========

- The kit's NAND2 falls about 30 % slower than it rises, because its
  series nMOS keep the inverter's width. Ours doubles them to match the
  inverter, so its edges stay within 10 % of each other, for about 1.5 times
  the input capacitance and leakage.
- Our inverter's pMOS is r = 1.85 units wide against the kit's 1.5, so it
  rises faster and loads its driver more.

The Liberty of all four cells at both locked corners is in ``cells/lib``,
and the note Characterisation says how it is made.

Flip-flop
---------

wilt_dfrbp_1 is a static master-slave flip-flop, positive edge, with an
asynchronous active-low RESET_B and outputs Q and Q_N. It is a list of
eleven stages in ``wilt/catalogue.py``, and ``wilt/logic/stages.py``
sizes each stage's networks with the stack-matching sizer at drive 1 and
r = 1.85. The schematic is written from the stage list.

==============  ============  ===============================  ===========================  =================================
Stage           Kind          Function, Y                      nMOS fingers (um)            pMOS fingers (um)
==============  ============  ===============================  ===========================  =================================
clock_n         static        clk_n = !CLK                     1 x 0.74                     2 x 0.685
clock_p         static        clk_p = !clk_n                   1 x 0.74                     2 x 0.685
data            static        data_n = !(D & RESET_B)          2 x 0.74 each                2 x 0.685 each
master_pass     transmission  master = data_n, CLK low         1 x 0.74 (clk_n)             2 x 0.685 (clk_p)
master          static        master_b = !master               1 x 0.74                     2 x 0.685
master_hold     clocked       master = !(master_b & RESET_B)   3 x 0.74 each, clock too     3 x 0.915 each, clock too
slave_pass      transmission  slave = master_b, CLK high       1 x 0.74 (clk_p)             2 x 0.685 (clk_n)
slave           static        slave_b = !(slave & RESET_B)     2 x 0.74 each                2 x 0.685 each
slave_hold      clocked       slave = !slave_b, CLK low        2 x 0.74 each, clock too     3 x 0.915 each, clock too
q               static        Q = !slave_b                     1 x 0.74                     2 x 0.685
q_n             static        Q_N = !slave                     1 x 0.74                     2 x 0.685
==============  ============  ===============================  ===========================  =================================

- CLK loads one inverter, which makes both clock phases. D enters at the
  NAND with RESET_B, never at a diffusion.
- The passes write while the hold gate of the same latch is off, so no
  write fights a keeper. The clock devices of a hold gate sit next to its
  output.
- Reset stores 0 in master and slave in either clock phase. With CLK
  high the master's hold NAND forces master to 1, and the slave copies
  master_b = 0. With CLK low the data NAND forces master to 1, and the
  slave's NAND forces slave_b to 1, which its hold gate turns into
  slave = 0. Releasing RESET_B then changes no stored node (design review
  row 16).
- Each output has its own inverter, so no load sits on a latch node.
- The schematic has 32 devices in 65 fingers. Stack matching gives the
  hold gates three-high and two-high stacks at full drive, which makes
  them the largest stages. A keeper at the unit width would be smaller, but
  the project's rule is the same sizer for every stage.

Flip-flop layout
----------------

``wilt/layout/stages.py`` draws each stage as a slice of its own, with a
Metal2 pin bar and its Via1 in row B for every net the stage touches. It
uses the single-stage placer and a Metal1 router with negotiated
congestion, and adds up to three columns where the pins need room.
``wilt/layout/joined.py`` then abuts the eleven stage slices in the stage
list's order, in the mirror set that needs the fewest trunk rows and then
the shortest trunks. Every net that meets more than one stage gets a
Metal3 trunk, with a Metal2 branch and a Via2 at each of its pins (design
review row 20).

- The trunks run on the 0.42 um track grid at y = 0.84, 1.26, 2.10, 2.52
  and 2.94 um. That keeps Mn_b from the Metal3 of a Via2 on either rail,
  and from each pin's Via1. Left-edge packing with one empty column between
  trunks on a row puts the eight nets that meet more than one stage on all five rows.
- A branch runs only in the column of its pin, so no two branches meet. A
  short branch grows away from its trunk to Mn_d.
- CLK, D, RESET_B, Q and Q_N keep their Metal2 bars. RESET_B's bar is at
  its leftmost stage, and its branch stops at the bar, so no obstruction
  covers the pin. Every other Metal2 and all Metal3 are OBS in the LEF.
  Metal3 at y = 1.68 um stays free over the pins, so the block router
  reaches each pin from Metal3 there, or from Metal2 in its column.
- No diffusion is shared between stages. Each stage keeps its own rails,
  taps and side clearances, as a row cell does.

=============  =======  ========
Stage          Columns  Mirrored
=============  =======  ========
clock_n        4        yes
clock_p        4        yes
data           6        yes
master_pass    5        yes
master         4        yes
master_hold    14       no
slave_pass     5        yes
slave          6        yes
slave_hold     10       yes
q              4        no
q_n            4        no
=============  =======  ========

The flip-flop is 66 columns, 31.68 um, against the kit's 29 sites for
sg13g2_dfrbp_1. Three things make up the factor of 2.3.

- The hold gates take 24 columns, because the stack-matching sizer gives
  their three-high and two-high stacks full drive.
- Every pin of every stage needs a free column in row B, 33 pins in all.
- Breaks between stages cost the end spacing of both neighbours.

Every signoff check that applies to a row cell passes for wilt_dfrbp_1,
and the routed block holds four of them.

Flip-flop timing
----------------

The characteriser gives wilt_dfrbp_1 its Liberty at both locked corners
(the note Characterisation says how). Clock-to-Q and RESET_B to Q are at a
slew of 0.18 ns times the corner's scale and a load of 15 fF, the
constraints at clock and D or RESET_B slews of 0.18 ns times the scale.
The figures are from the characterisation whose libraries are committed,
with the benches of the characterisation note.

=======================  ==============  ================
Figure                   typ_1p20V_25C   slow_1p08V_125C
=======================  ==============  ================
CLK to Q, rise / fall    380 / 432 ps    620 / 708 ps
RESET_B to Q, fall       194 ps          316 ps
Setup, D rise / fall     91 / 61 ps      155 / 102 ps
Hold, D rise / fall      -53 / 41 ps     -90 / 70 ps
Recovery / removal       84 / -64 ps     148 / -112 ps
CLK high / low pulse     170 / 192 ps    283 / 308 ps
RESET_B low pulse        108 ps          173 ps
CLK / D / RESET_B        4.0 / 5.3 / 19.2 fF  3.9 / 5.1 / 18.5 fF
Leakage, mean            1.01 nW         4.79 nW
=======================  ==============  ================

RESET_B loads 19 fF. It drives the data NAND, the slave's NAND and the
master's hold gate, where stack matching gives it three fingers in each
band.

Flip-flop beside the kit's
--------------------------

``make flipflop-study`` extracts sg13g2_dfrbp_1 with ``signoff extract``
and characterises it with our tool beside wilt_dfrbp_1 at typ_1p20V_25C,
at the same points. The table is its report of 2026-12-20, committed
beside this note, which the characteriser made before its present
searches and step rule; ``make flipflop-study`` has not been run since. Clock-to-Q is at a clock slew of 0.06 ns and 15 fF, setup
and hold at clock and D slews of 0.18 ns, leakage is the mean of the 12
states, and the energy is one capture of 1 and one of 0.

================  ==========  ============  ============  ============  =========  ======
Cell              Area (um²)  CLK-Q r / f   Setup r / f   Hold r / f    Leak (pW)  E (fJ)
================  ==========  ============  ============  ============  =========  ======
wilt_dfrbp_1      119.75      327 / 379     90 / 61       -51 / 43      1008       115
sg13g2_dfrbp_1    52.62       214 / 210     176 / 157     -35 / -53     506        53
================  ==========  ============  ============  ============  =========  ======

- The kit's flip-flop takes 35 to 45 % less time from the clock, and it
  needs about twice our setup time. The sum of setup and clock-to-Q
  differs by less than 10 % on rising data.
- We spend twice the leakage and the energy, in line with the area and
  the full-drive hold gates.

Toggle limit and lowest supply
------------------------------

``make flipflop-study`` runs ``python -m wilt.divider`` on the extracted
wilt_dfrbp_1 and sg13g2_dfrbp_1 at 25 C. The toggle limit is the shortest
clock period at which the flip-flop with D on Q_N still divides by two over
eight edges after reset, from eight bisection steps in log period between
eight times the function bench's period and 64 times less. The lowest
supply is the least at which the function bench passes and the divider
divides, both at eight times the function bench's period, from six
bisection steps between 0.05 and 0.5 V. Both reports of the run on
2026-12-20 are committed beside this note. Toggle limits in ns:

=======  ====================================  ====================================
Supply   wilt_dfrbp_1 (tt, ss, sf, fs)         sg13g2_dfrbp_1 (tt, ss, sf, fs)
=======  ====================================  ====================================
1.2 V    0.394, 0.487, 0.386, 0.399            0.309, 0.394, 0.302, 0.318
0.9 V    0.859, 1.21, 0.854, 0.875             0.707, 1.05, 0.692, 0.744
0.6 V    5.34, 12.7, 6.48, 5.44                4.39, 11.2, 5.42, 5.10
0.45 V   47.6, 262, 88.3, 48.5                 40.5, 257, 75.1, 50.1
0.35 V   473, 4090, 1025, 450                  383, 3771, 816, 457
0.3 V    1574, 16040, 3475, 1452               1233, 14080, 2594, 1405
0.25 V   5103, 59720, 11010, 4671              3871, 49940, 8491, 4237
0.2 V    15610, 207900, fails, 14320           11650, 168300, fails, 11970
=======  ====================================  ====================================

=======  ============  ==============
Process  wilt_dfrbp_1  sg13g2_dfrbp_1
=======  ============  ==============
tt       0.127 V       0.141 V
ss       0.120 V       0.134 V
sf       0.212 V       0.226 V
fs       0.099 V       0.134 V
=======  ============  ==============

- Ours needs a 1.18 to 1.34 times longer period than the kit's at tt and
  sf, and 0.97 to 1.26 times at ss and fs.
- Neither divides at sf and 0.2 V, and sf sets the lowest supply of both,
  so the die's lowest supply from the flip-flop is 0.212 V with ours.
  This floor is that of nominal devices and leaves no margin for device
  mismatch. With mismatch, wilt_dfrbp_1 fails to capture or divide at sf
  and 0.212 V, and so do the chain and ring_central's divider.
- The study's clock is eight times the function bench's because the bench
  scales its period by vdd over the summed on-currents, which favours sf
  and fs. At sf and 0.35 V our flip-flop missed captures at the bench's
  843 ns and divided at four times that.

Flip-flop bench
---------------

``make flipflop`` runs ``benches/dfrbp_function.sp`` through
``python -m wilt.flipflop`` on the netlist that ``signoff extract`` writes
for wilt_dfrbp_1, at tt and 25 C, at 1.2 V with a 2 ns clock and at
0.35 V with the clock scaled by vdd over on-current (1.21 us). The
sequence resets in either clock phase, releases RESET_B in either phase,
captures 0 and 1, and holds each value for 100 clock periods with the
clock stopped high and with it stopped low, D set against the stored
value. Every settled level of the run on 2026-12-20 is within 10 % of its
rail, and the report is committed beside this note.
