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
states. A deck fails, and writes nothing, when ngspice reports an error,
a figure is missing or unreadable, an output has not settled to within 2 %
of its rail when the next edge starts, or a slew comes out at zero or less.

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

.. This section is filled in from the runs named in it.
