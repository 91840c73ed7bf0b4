Characterisation
================

Every cell with transistors is characterised by ``python -m yolk.characterise``
on the netlist that ``signoff extract`` writes into ``build/extracted``, with
the kit's combined models (``libs.tech/combined/sky130.lib.spice``) in ngspice
45. The result is one Liberty file per corner in ``build/lib``, and ``make``
copies them into ``lib/``.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - Liberty
   * - tt
     - tt
     - 1.80 V
     - 25 C
     - lib/yolk_tt_025C_1v80.lib
   * - ss
     - ss
     - 1.60 V
     - 100 C
     - lib/yolk_ss_100C_1v60.lib

How a table is measured
-----------------------

A timing deck holds one instance of the cell for each table point, each
with its own supply sources, input source and load capacitor. The input is
a straight ramp whose 20 % to 80 % time is the table's input transition, so
the ramp itself lasts that time divided by 0.6. It rises once and falls
once, far enough apart for the output to settle, so one transient gives
both output edges at every point. The deck then measures, per edge:

* the delay from the input's 50 % point to the output's 50 % crossing,
* the output transition between its 20 % and 80 % crossings (derate 1.0),
* the charge that VPWR and VPB deliver from the start of the input edge
  until the next edge, and the standing current just before that edge,
* the charge that the input source delivers over the same window.

The switching energy of an edge is the supplied charge times the supply,
less the standing current over the window (leakage), and on a rising
output less the load's C V\ :sup:`2`. It goes into ``rise_power`` or
``fall_power`` of the output edge. Pin capacitance is the input's charge
over the swing, per input edge, at the lightest load and the input
transition nearest 50 ps. Since the window runs until the cell has settled,
the rise and fall values come out nearly equal. Leakage is a DC operating
point in every input state, and the cell's figure is the mean of the
states. In each state every output must stand within 2 % of the supply
of the level that its function gives, because a cell with a second
stable state (the first drawing of yolk_conb_1) could otherwise report
the leakage of the wrong one. A deck fails, and writes nothing, when
ngspice reports an error, a figure is missing or unreadable, an output
has not settled to within 2 % of its rail when the next edge starts, or
a slew comes out at zero or less.

A cell without inputs has one state, a leakage deck and no timing deck.
Each of its outputs must be a constant ("1" or "0"), and its Liberty pins
carry the function and no timing. The writer stops on an output whose
arcs do not match the cell's inputs and on a leakage count other than
one per input state.

Where a cell has other inputs, each side state that lets the output follow
the input is measured, and each table holds the slowest side state at each
point (with that state's transition) and the largest energy.

Each deck holds at most 300 transistors, because ngspice's set-up time grows
faster than the transistor count, and runs in its own folder under
``build/characterise/CELL/CORNER`` with one thread. The decks of all cells
and both corners go through one pool of as many workers as there are cores
(``--jobs`` sets fewer).

Table axes
----------

The axes start from 7 points each, spaced geometrically:

.. list-table::
   :header-rows: 1

   * - axis
     - from
     - to
   * - input transition
     - 0.01 ns
     - 1.5 ns
   * - output load
     - 0.25 fF times the drive
     - 30 fF times the drive

The drive is the number at the end of the cell's name (4 for
yolk_clkinv_4, 1 where there is none). The last load is the output's
``max_capacitance``. Every deck also measures the geometric midpoint of
each interval. A midpoint is kept in the table where straight
interpolation between its neighbours misses it by more than 2 % (with a
floor of 4 ps) in any delay or transition table of the cell, up to three
per axis, the sharpest first. For yolk_clkinv_4 at tt this added three
transitions below 50 ps and at the heavy end, and two loads, so its tables
are 10 x 9.

Verilog delays
--------------

Each Verilog model's ``specify`` block takes its rise and fall delays from
the tt Liberty at the grid point nearest 50 ps of input transition and
5 fF times the drive of load. The model's first line names that point.

Sequential cells
----------------

yolk_clkdiv2 is a toggling flop with an active-low asynchronous clear, and
its entries go into the same two Liberty files as the other cells. Its
delay tables use the same 7 x 7 axes (the load axis at drive 1), with no
midpoints added, because every extra row of the table costs a deck of
seven 26-transistor instances at each corner.

Clock-to-Q and clear arcs
~~~~~~~~~~~~~~~~~~~~~~~~~

Each table point gets one instance, and CLK and RESET_B take it through
the same twelve edges, each a ramp of the point's input transition. After
an edge that moves Q the window is the ramp plus 1.2 ns, and after one
that leaves Q alone it is the ramp plus 0.6 ns. One deck holds the seven
loads of one input transition, so the decks with fast edges run shortest.

.. list-table::
   :header-rows: 1

   * - edge
     - input
     - CLK after
     - Q after
     - gives
   * - 1
     - RESET_B rises
     - 0
     - 0
     - RESET_B rise energy and capacitance
   * - 2
     - CLK rises
     - 1
     - 1
     - CLK rise capacitance
   * - 3
     - RESET_B falls
     - 1
     - 0
     - clear arc with CLK high
   * - 4
     - RESET_B rises
     - 1
     - 0
     - RESET_B rise energy and capacitance
   * - 5
     - CLK falls
     - 0
     - 0
     - CLK fall energy and capacitance
   * - 6
     - CLK rises
     - 1
     - 1
     - cell_rise, rise_transition, rise_power
   * - 7
     - CLK falls
     - 0
     - 1
     - CLK fall energy and capacitance
   * - 8
     - CLK rises
     - 1
     - 0
     - cell_fall, fall_transition, fall_power
   * - 9
     - CLK falls
     - 0
     - 0
     - CLK fall energy and capacitance
   * - 10
     - CLK rises
     - 1
     - 1
     - CLK rise capacitance
   * - 11
     - CLK falls
     - 0
     - 1
     - CLK fall energy and capacitance
   * - 12
     - RESET_B falls
     - 0
     - 0
     - clear arc with CLK low

Q must stand within 2 % of the level in the table at the end of every
window, or the deck fails, so a flop that misses a toggle or a clear
writes no Liberty. Delay and transition are measured as for a
combinational cell, and so is the energy, except that no standing current
is taken off. The windows are short, so the current at their end still
carries the tail of the output edge (about 30 fJ at ss into 30 fF), while
the leakage over a window is under 0.1 fJ. The clear arc (timing_type
clear, positive_unate, cell_fall and fall_transition) takes the slower of
edges 3 and 12 at each point, with that edge's transition, and the larger
energy. Where an input
has several edges of one kind, its capacitance and energy take the
largest.

A clock edge that toggles Q puts its whole energy into Q's internal_power
related to CLK, and the CLK pin's own internal_power holds only the
falling edge, which leaves Q where it is. In the same way the clear's
falling edge is in Q's internal_power related to RESET_B, and its rising
edge in the RESET_B pin's. A tool that adds pin and arc energy therefore
counts each edge once. The pin energies are tabled against the input
transition at the lightest load. signoff does not simulate them (its
arcs check notes that no input sequence shows them alone).

Leakage is taken in six states of CLK, RESET_B and Q (RESET_B low forces
Q low). A transient brings each instance to its state with 50 ps edges in
the first 4 ns and then holds the inputs for 20 us, and the supply
current is averaged over the last 1 us. The hold is that long because the
well currents settle slowly. Averaged from 25 to 30 ns, the state
CLK&RESET_B&!Q drew 7.8 nW at tt against 1.8 nW in signoff's arcs check
(``python -m yolk.characterise`` at 960fe68 merged with divlayout's
ab3a80d).

Constraints
~~~~~~~~~~~

Every constraint is found by bisection inside one ngspice process. Each
instance of a constraint deck is one search, and each step sets every
instance's sources from its own trial value with ``alter``, runs a new
``tran`` and judges each instance from its ``meas`` results. A deck holds
up to eleven searches (286 transistors), sorted by run length. The
searched value x is a time between 50 % points, in ns.

.. list-table::
   :header-rows: 1

   * - Liberty
     - x
     - the cell works when
     - tabled against
   * - recovery_rising of RESET_B, related to CLK
     - release of RESET_B after the rising CLK edge (the table holds -x)
     - Q passes half the supply within 1.1 times the delay that it has with RESET_B released at the far end of the search, and ends above 90 %
     - CLK and RESET_B transition
   * - removal_rising of RESET_B, related to CLK
     - the same
     - Q stays below 10 % of the supply from the CLK edge to the end of the run
     - CLK and RESET_B transition
   * - min_pulse_width of CLK, rise_constraint
     - width of a high CLK pulse
     - Q is above 90 % before the next rising CLK edge and below 10 % after it
     - CLK transition
   * - min_pulse_width of CLK, fall_constraint
     - width of a low CLK pulse
     - the rising edge that ends the pulse leaves Q above 90 %
     - CLK transition
   * - min_pulse_width of RESET_B, fall_constraint
     - width of a low RESET_B pulse, with Q high before it
     - Q ends below 10 %, with CLK held low and with CLK held high (the larger width)
     - RESET_B transition

The transition axes are the first, middle and last points of the delay
tables' axis (0.01, 0.1225 and 1.5 ns). The pin that a pulse is not tabled
against moves with 50 ps edges. A search runs once at the end where the
cell must work and once at the end where it must fail, and then takes 10
bisection steps. For recovery and removal the ends lie half the mean ramp
plus 0.4 ns either side of the CLK edge. For a pulse they are half the
ramp plus 0.4 ns and minus half the ramp, where a pulse narrower than its
own two ramps turns back before the rail and the narrowest one peaks at a
quarter of the supply. One step is therefore 0.8 ps at the fastest edges
and 3.2 ps at the slowest. The table holds the last x at which the cell
worked. A search fails, and nothing is written, when the cell fails at
the end where it must work (the search never passes), works at the end
where it must fail (it never fails), or the search ends on an interval
other than one step.

Each pulse starts 3 ns after the edges that set up its state, because the
flop keeps settling for about 2 ns after them. At ss 100 C, from CLK high
and Q high, a clear pulse of 150 ps cleared Q when it came 1.2 ns after
the clock edge and failed when it came 5 or 50 ns after it, and one of
148.7 ps failed 2 ns after it (transients of our own on the extraction of
divlayout's ab3a80d, not kept in the repository). With the pulse 0.7 ns after the set-up edges, as
first written, the table held 133.3 ps at ss and 10 ps edges, and
signoff's arcs check found that a pulse of 148.7 ps still failed from
CLK high and Q high.

Recovery and removal bound one window of release times from its two
sides. Inside it the clock edge still toggles Q, but late, so the sum of
the two is the width of that window (61.4 ps at tt with 0.01 ns edges). A
negative recovery means that RESET_B may rise after the clock edge and
the edge still counts.

Verilog model
~~~~~~~~~~~~~

The model holds the state in a register IQ, which toggles on the rising
CLK and clears on the falling RESET_B, and Q follows IQ. The specify block
gives the CLK to Q rise and fall delays and the clear's fall from the tt
Liberty at the same grid point as for the other cells, as edge paths
(``posedge CLK => (Q : CLK)`` and ``negedge RESET_B => (Q +: RESET_B)``).
It holds no timing checks, because signoff's liberty check compares only
specify delays, setup and hold with the tables.

Results
-------

yolk_clkbuf_4's entries in ``lib/`` are those committed in eccaede,
which no later ``make`` changed, and its row comes from them.
``make`` at 3929daf rewrote the entries of the redrawn yolk_dlygate4 and
yolk_conb_1 and left the others as they were, and those two cells' rows
come from it. ``make`` at 28ee9ea rewrote the entries of both inverters
for the sizing loop's devices, and yolk_clkinv_4's row comes from it.
``make`` at 8609ba1, committed in 736cd58, wrote the entries of
yolk_clkinv_8 and yolk_clkbuf_16 and rewrote those of the two-finger
yolk_clkinv_2, left the others as they were, and those three cells' rows
come from it. Read with ``yolk.characterise.reader`` from the tables at
30 ps of input transition (the benches' 50 ps edge) and the balance
rows' loads:

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - load
     - rise / fall delay (ps)
     - rise / fall transition (ps)
     - A capacitance (fF)
     - leakage, mean of states (nW)
   * - yolk_clkinv_2
     - tt
     - 10 fF
     - 38.0 / 36.4
     - 33.2 / 26.8
     - 6.20
     - 0.60
   * - yolk_clkinv_2
     - ss
     - 10 fF
     - 46.6 / 51.5
     - 42.4 / 41.1
     - 6.10
     - 2.94
   * - yolk_clkinv_4
     - tt
     - 20 fF
     - 48.8 / 45.6
     - 48.6 / 38.2
     - 7.49
     - 0.66
   * - yolk_clkinv_4
     - ss
     - 20 fF
     - 60.4 / 65.1
     - 62.2 / 58.6
     - 7.37
     - 3.10
   * - yolk_clkinv_8
     - tt
     - 40 fF
     - 47.9 / 46.0
     - 47.2 / 38.6
     - 15.20
     - 1.34
   * - yolk_clkinv_8
     - ss
     - 40 fF
     - 59.3 / 65.8
     - 60.5 / 59.2
     - 14.98
     - 6.27
   * - yolk_clkbuf_4
     - tt
     - 20 fF
     - 97.6 / 98.4
     - 52.4 / 43.7
     - 3.74
     - 0.98
   * - yolk_clkbuf_4
     - ss
     - 20 fF
     - 137.5 / 136.5
     - 69.7 / 65.5
     - 3.69
     - 4.63
   * - yolk_clkbuf_16
     - tt
     - 80 fF
     - 114.9 / 114.6
     - 77.9 / 54.4
     - 7.61
     - 2.82
   * - yolk_clkbuf_16
     - ss
     - 80 fF
     - 158.4 / 159.2
     - 101.7 / 81.7
     - 7.49
     - 14.46
   * - yolk_dlygate4
     - tt
     - 10 fF
     - 622.8 / 616.6
     - 150.8 / 91.3
     - 2.85
     - 0.38
   * - yolk_dlygate4
     - ss
     - 10 fF
     - 916.6 / 923.3
     - 206.7 / 136.5
     - 2.81
     - 2.17
   * - yolk_conb_1
     - tt
     - none
     - no arc
     - no arc
     - no input
     - 1.25e-07
   * - yolk_conb_1
     - ss
     - none
     - no arc
     - no arc
     - no input
     - 4.02e-08

The fall_power entries are slightly negative (about -4 to -8 fJ for
yolk_clkinv_4 at tt). On the falling output the input's rising edge
couples back through the gate into VPWR, and the rising output pays that
charge again, so only the sum of the two is a physical energy. signoff's
arcs check compares exactly that sum.

yolk_clkdiv2's entries were written by ``python -m yolk.characterise
--commit --jobs 6`` at 085211b (the 23-site drawing), on the netlist of
``signoff extract signoff/yolk.toml yolk_clkdiv2``, and committed as
f6ff522. The same run rewrote every other cell's entries exactly as they
were. Read from the tables at 30 ps of input transition and 10 fF:

.. list-table::
   :header-rows: 1

   * - corner
     - CLK to Q rise / fall (ps)
     - rise / fall transition (ps)
     - RESET_B to Q fall (ps)
     - CLK / RESET_B capacitance (fF)
     - leakage, mean of six states (nW)
   * - tt
     - 388.7 / 387.0
     - 90.5 / 66.5
     - 210.6
     - 2.81 / 4.85
     - 2.24
   * - ss
     - 594.1 / 585.6
     - 125.3 / 99.3
     - 294.3
     - 2.76 / 4.78
     - 12.63

The 28-site drawing characterised before it (``python -m
yolk.characterise --jobs 2 --commit`` at a745658, the characteriser
merged with that drawing's ab3a80d) gave 397.7 / 396.4 ps at tt and
608.1 / 599.4 ps at ss at the same point. The drawn cell is much slower
than its schematic, which gave 219.4 / 228.6 ps at tt and 324.8 / 337.4
ps at ss (``python -m
yolk.characterise yolk_clkdiv2 --jobs 1`` at 960fe68, with the schematic
of ``yolk.views.schematic`` written into ``build/extracted``). The
constraints with both pins at the same transition, in ps:

.. list-table::
   :header-rows: 1

   * - corner
     - transition (ns)
     - recovery
     - removal
     - CLK high
     - CLK low
     - RESET_B low
   * - tt
     - 0.01
     - -19.1
     - 77.4
     - 183.7
     - 176.8
     - 171.5
   * - tt
     - 0.1225
     - -36.3
     - 96.1
     - 191.2
     - 202.4
     - 242.5
   * - tt
     - 1.5
     - -16.1
     - 209.5
     - 384.1
     - 539.8
     - 732.4
   * - ss
     - 0.01
     - -27.9
     - 105.3
     - 288.3
     - 257.8
     - 238.7
   * - ss
     - 0.1225
     - -40.2
     - 118.7
     - 294.4
     - 264.9
     - 305.0
   * - ss
     - 1.5
     - -116.0
     - 277.1
     - 701.3
     - 596.5
     - 871.2

``signoff run signoff/yolk.toml --only logic,liberty,arcs,rebuilt -v`` on
the checkout of a745658 passed every yolk_clkdiv2 item at both corners,
and the whole run of ``make check`` at 1f16c82 and on the 23-site
drawing at 897b949 passes them again. At a745658 the items were: logic (19
steps of Liberty and Verilog), liberty (pins, area, tables, senses,
complete arcs, specify), and arcs (delays and transitions within 0.3 %,
the clear arc against the slower of its two clock levels, leakage,
capacitance and energy, and recovery, removal and the three pulse widths,
each working just past its table value and disturbed 30 % short of it). Its
rebuilt check passes all 33 items. OpenSTA 3.1.0 reads both files without
a warning and reports recovery, removal and width checks on a netlist of
two dividers, and Yosys reads both.

In the whole ``signoff run signoff/yolk.toml`` of ``make check`` at
e80420f, signoff's liberty and logic checks pass for every drawn cell at
both corners. Its arcs check passes at both corners for the three
inverters, both buffers and yolk_dlygate4, the cells that have arcs. At
the points that it draws in that run, its own ngspice runs agree with
the tables within 0.3 % for delay, 0.51 % for transition (yolk_clkbuf_4's
rise at ss) and 0.2 % for capacitance, energy and leakage, read from its
``report.json``. yolk_tap_1 and yolk_fill_1 carry area and pg_pins
only. They have no logic to simulate, and their benches
(``benches/rails_tap_1.sp``, ``benches/rails_fill_1.sp``) hold the
standing current between the rails under 1 pA at both corners in their
place. The tap's bench also prints the capacitance between the rails,
0.4649 fF at tt (``signoff sim signoff/yolk.toml rails_tap_1 --corner tt``
at d719de9), which is the one capacitor of its extraction (Cw0).

yolk_conb_1's entries in both Liberty files were written by ``make`` at
3929daf for the redrawn tie, whose three devices (XN, XP and the pull-up
XU) take four sites. It carries pins HI and LO with functions "1" and
"0", no arcs, an area of 7.5072 um\ :sup:`2` and a leakage of 1.25e-7 nW
at tt and 4.02e-8 nW at ss. In its one state no channel or junction of
the models has a voltage across it. XU's gate, drain, source and body
all sit at VPWR, and XP and XN are on with no voltage from drain to
source. The kit's models carry no gate current (igcmod = 0), so both
figures are what the operating point leaves over, 6.9e-17 A at tt and
2.5e-17 A at ss, far under ngspice's default current tolerance of 1 pA.
signoff's arcs check has no arc of the tie to simulate and compares no
leakage either, so ``tests/test_characterise.py`` holds the committed
figure between 0 and the supply times 1 pA. Note that a residue that came out negative would
stop the characteriser, which refuses a state whose supplies take power
back.

Second checks
~~~~~~~~~~~~~

Every figure that signoff simulates again needs no check of ours. The
bench figures and our edge measurement are each compared once with an
independent figure in ``tests/test_second_checks.py``:

.. list-table::
   :header-rows: 1

   * - check
     - ours
     - against
     - within
   * - timing deck on the unbalanced 1 / 1 inverter, tt 27 C, 30 ps, 20 fF
     - rise 132.13 ps, fall 55.71 ps
     - the inverter sizing problem, Example 1: 132.2 / 55.82 ps
     - 5 % (a swapped edge is off by 2.4)
   * - benches/balance_clkinv_4.sp on the extraction, tt 25 C, 20 fF
     - rise 48.72 ps, fall 45.53 ps
     - the tt Liberty at 30 ps and 20 fF: 48.71 / 45.49 ps
     - 5 %
   * - benches/balance_dlygate4.sp on the extraction, tt 25 C, 10 fF
     - delay_ps 620.70 ps, the mean of rise and fall
     - the tt Liberty at 30 ps and 10 fF: 619.71 ps, the mean of cell_rise and cell_fall of X
     - 5 %
   * - benches/marks_clkinv_4.sp input charge, 27 C
     - 13.49 fC
     - Liberty rise_capacitance x 1.8 V: 13.48 fC
     - 25 %
   * - benches/balance_clkinv_4.sp and marks_clkinv_4.sp at their 1 ps step, on the extraction
     - ratio 1.070011, rise 48.851 and 48.761 ps, fall 45.655 and 45.752 ps, charge 13.481 fC
     - the same benches at 0.1 ps: 1.069959, 48.851 and 48.761 ps, 45.657 and 45.755 ps, 13.480 fC
     - 0.1 % (0.006 % at most)
   * - yolk_clkdiv2's removal at tt with 0.01 ns edges, in a transient of its own on the extraction
     - 84.5 ps, from the tt Liberty
     - released at 84.5 ps, Q peaks at 6.0 mV; one search step (0.80 ps) earlier, it reaches 1.8 V
     - one bisection step

The delay gate's row takes delay_dlygate4 from the sign-off of ``make
check`` at 3929daf (its ``report.json``) and the tables that ``make``
wrote at 3929daf, which agree within 0.16 %. The yolk_clkinv_4 rows of
the balance bench and the charge take their bench figures from the
sign-off of ``make check`` at a77f704 and their Liberty figures from the
tables that ``make`` wrote at 9a6d82f. The charge is
marks_clkinv_4_charge of its ``report.json``.
That report gives the balance bench's ratio only, so the rise and fall
delays are the ``rise_ps`` and ``fall_ps`` that the bench printed in the
same run at tt (25 C) and 20 fF, in its ``run.log`` under
``build/signoff/yolk/spec/balance_clkinv_4``. The tests themselves ran
in that ``make check`` and passed, but the figures above are the
sign-off's, not the tests' own. The step row is the test's own pair of
runs, printed by a short script that calls the test's deck helper on
the extraction of ``make extract`` at 386fdc0 (the sizes and drawing of
73d327c). The divider's row is the test's own run, ``python -m pytest
tests/test_second_checks.py -k removal`` at a745658, read from its deck's
output.

Run time
~~~~~~~~

ngspice seconds per cell and corner, summed over the cell's decks, from
``python -m yolk.characterise yolk_clkinv_2 yolk_clkinv_4 yolk_clkbuf_4
yolk_dlygate4 yolk_conb_1 --jobs 1`` on a clone at 61e1001, one deck at
a time on 8 cores while two sizing loops ran on the other cores (9 min
7 s in all). yolk_clkinv_2 was then one finger of each device in three
sites:

.. list-table::
   :header-rows: 1

   * - cell
     - tt (s)
     - ss (s)
     - decks per corner
   * - yolk_clkinv_2
     - 46.3
     - 52.9
     - 2 timing, 1 leakage
   * - yolk_clkinv_4
     - 52.9
     - 53.9
     - 3 timing, 1 leakage
   * - yolk_clkbuf_4
     - 75.1
     - 69.9
     - 4 timing, 1 leakage
   * - yolk_dlygate4
     - 101.2
     - 81.4
     - 5 timing, 1 leakage
   * - yolk_conb_1
     - 6.9
     - 5.9
     - 1 leakage
   * - yolk_tap_1, yolk_fill_1
     - 0
     - 0
     - none

The plan's budget is 2 minutes of one core for a combinational cell's
two corners. The inverters and the tie keep it (99.2 s, 106.8 s and
12.8 s), and yolk_clkbuf_4 (145.0 s) and yolk_dlygate4 (182.6 s) exceed
it. ``make`` at 766f34f had taken 57.2 to 118.3 s for the same four
timed cells with 8 decks at a time, so this machine runs the same decks
more slowly than that one did, and the two larger cells exceed the
budget here. ``make`` runs the decks side by side, and the whole
characterisation of every cell at both corners took under two minutes
of wall time in ``make`` at 28ee9ea.

The two cells drawn since, and yolk_clkinv_2 in its two-finger drawing,
were characterised by ``make`` at 8609ba1 with 8 decks at a time. Its
``python -m yolk.characterise --commit`` printed these ngspice seconds,
and the deck counts are those of the same cells in ``make check`` at
e80420f:

.. list-table::
   :header-rows: 1

   * - cell
     - tt (s)
     - ss (s)
     - decks per corner
   * - yolk_clkinv_2
     - 79.2
     - 77.1
     - 3 timing, 1 leakage
   * - yolk_clkinv_8
     - 101.5
     - 112.2
     - 5 timing, 1 leakage
   * - yolk_clkbuf_16
     - 277.5
     - 261.4
     - 12 timing, 1 leakage

Both new cells exceed the budget, yolk_clkinv_8 with 213.7 s and
yolk_clkbuf_16 with 538.9 s for the two corners. One deck at a time
(``python -m yolk.characterise yolk_clkinv_8 yolk_clkbuf_16 --jobs 1`` on
a clone at 79d032e, 12 min 45 s in all) they took 103.8 and 126.4 s
(yolk_clkinv_8, tt and ss) and 267.5 and 266.9 s (yolk_clkbuf_16), 230.2
and 534.4 s for the two corners. yolk_clkbuf_16 holds 20 transistors and
its stage 2 drives the largest loads of the grid, so its decks run
longest.

The plan's budget for a sequential cell is 8 minutes of one core for
both corners. yolk_clkdiv2 takes 237.0 s at tt and 193.3 s at ss,
430.3 s in all, in ``python -m yolk.characterise yolk_clkdiv2 --jobs
1`` at a745658 (one deck at a time on the extraction, with other helpers'
runs on the machine). Each corner has one leakage deck, seven timing decks
(one per input transition) and three constraint decks, whose bisections
take about two thirds of the time. In the run of every cell with two
decks at a time that wrote the tables above, the divider's decks added up
to 229.0 s at tt and 194.8 s at ss. On the 23-site drawing, in the run
of every cell with six decks at a time at 085211b, they added up to
229.3 s at tt and 236.2 s at ss (465.5 s), on a machine that was running
other work as well. The same single-deck command at
cce9675, whose decks differ only in measuring the standing current, took
196.0 and 183.9 s, so the load of the machine moves the sum by about as
much as the 50 s left inside the budget.

Whole CI on two cores
~~~~~~~~~~~~~~~~~~~~~

One whole ``bash .ci/run`` on a fresh clone at cc4d944, pinned to two
cores with ``taskset -c 0,1``, with HOME an empty folder and CI=true,
passed in 604 s (10 min 4 s) against the plan's budget of 60 minutes on
a two-core machine. The other cores of the machine were idle but for
short reads. This is a benchmark, not a timed test.

.. list-table::
   :header-rows: 1

   * - step
     - time
   * - pytest (982 tests)
     - 88 s
   * - ORFS flow of the routed block
     - 24 s
   * - signoff's spec check, with the mismatch rows at tt and ss
     - 120 s
   * - signoff's other checks, summed as signoff printed them
     - 111 s

The characterisation in that run took 32.3 s (tt) and 32.2 s (ss) of
ngspice for yolk_clkinv_2 and 108.1 s and 94.9 s for yolk_clkbuf_16,
the cheapest and the dearest of the timed cells. The plan (Yolk
architecture, Budgets) gives 10 min 43 s on 8 cores for the same script
at 73d327c, with the balance and marks benches at 0.1 ps and no
mismatch rows at ss.

With yolk_clkdiv2 and the block's register bank added, ``taskset -c 6,7
make check`` at 6483aa0 took 771 s on two cores. One whole ``bash
.ci/run`` on a fresh clone of 1885de1 (the 23-site divider), pinned with
``taskset -c 0,1`` and run the same way as above, passed in 968 s
(16 min 8 s). In it pytest (1145 tests) took 129 s, the ORFS flow 30 s
and signoff's spec check 175 s, and the divider's decks added up to
222.0 s of ngspice at tt and 237.0 s at ss. The clones had no lock
beside them, so signoff's lock check was not applicable there.
