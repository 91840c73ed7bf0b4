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
73d327c).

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
