Sizing loop
===========

``python -m yolk.loop CELL`` (``make loop CELL=...``) sizes the devices
of a one-input clock cell against its locked rows. Each evaluation writes
a candidate cell file into its own folder under ``build/loop/CELL/``,
draws the cell in the fewest sites that hold it, runs ``signoff extract``
on it there, and simulates the cell's own balance bench at tt and ss, and
its marks bench where the cell has marks, with our ngspice runs on the
kit's combined models. The benches are the files that signoff runs
(``benches/balance_CELL.sp``, ``benches/marks_CELL.sp``), with the
models, the netlist, the corner's supply and temperature and the row's
load put in front. The loop never calls or reads signoff's checks, and
signoff judges the chosen sizes in CI like any other.

The loads, windows and marks come from the locked rows
(``balance_CELL``, ``marks_CELL_*``, ``area_CELL``), so no bound is typed
twice.

Cost
----

The cost of a candidate, in ps, is the slower of its rise and fall delay
at tt plus weighted penalties:

.. list-table::
   :header-rows: 1

   * - term
     - weight
   * - each locked row missed: balance at tt, balance at ss, each mark
     - 50 ps
   * - rise / fall outside 0.9 to 1.1, at tt and at ss
     - 1000 ps per unit (10 ps per 0.01)
   * - a mark's relative excess (a delay or the charge past its mark)
     - 1000 ps per unit (10 ps per 1 %)
   * - the tt ratio's two-sigma band outside 0.9 to 1.1
     - 1000 ps per unit
   * - switching energy of one rise and one fall at tt (supply and input)
     - 20 ps per fJ over the stated load in fF (1 ps per fJ at 20 fF)
   * - cell box
     - 1 ps per um2

Sign-off judges each row by itself, so a missed row costs a step of its
own besides its distance. Without the step the loop would trade a met
charge mark for a smaller miss of the rise mark. A ratio 0.01 outside
its window costs as much as a mark missed by 1 %. A cell's delay falls
with its drive over its load, while the energy of its own devices grows
with its drive, so the best drive grows with the square root of the load
over the energy weight. The weight falls with the stated load, which
makes the best drive grow in proportion to the load, as the stated loads
grow with the drive of each cell's name (10 fF for clkinv_2 up to 80 fF
for clkbuf_16). The loop then buys no more drive than the name asks.

Sigma is measured at the start, on the start's extraction, over 30
mismatch samples at tt (one instance per sample in one deck on the
kit's ``tt_mm`` models, ``.option seed=1``). Each evaluation scales it by
the square root of the start's gate area over the candidate's, and the
end point is measured again.

Search
------

Each device's width per finger is a free variable, snapped to the 0.005
grid and held between 0.65 (two licons per terminal) and the band's
height. A one-stage cell tries one and two fingers. The loop first looks
for the optimum on the schematic, where an evaluation takes about ten
seconds, with a bounded Nelder-Mead simplex from the cell's own sizes for
each finger count (60 evaluations in all). It then extracts the start
and the best schematic point and corrects the better of the two on
extracted layouts with the same simplex, at most 20 evaluations per free
width and 80 per cell. Evaluations are cached by their snapped widths and
finger counts, because the simplex shrinks below the grid, and the count
stops the search, never the time. A candidate that cannot be drawn costs
1e6.

Runs
----

Both runs were made with ``python -m yolk.loop CELL --commit`` at
137a655, side by side on 8 cores, and their sizes were committed in
61248f9. Each run's own report follows below, with every evaluation. An
extracted evaluation (layout, extraction and the benches at two corners)
took 9 to 10 s in the median on this machine with the other run beside
it. This is a benchmark, not a timed test.

.. list-table::
   :header-rows: 1

   * - cell
     - start
     - end
     - extracted evaluations
     - tt / ss ratio at the end
     - sigma at the start, predicted, measured at the end
   * - yolk_clkinv_4
     - 2 x 0.80 / 2 x 1.90
     - 2 x 0.80 / 2 x 1.92
     - 21 of 40
     - 1.0700 / 0.9283
     - 0.0261, 0.0260, 0.0258
   * - yolk_clkinv_2
     - 1 x 0.80 / 1 x 1.92
     - 1 x 0.795 / 1 x 1.975
     - 28 of 40
     - 1.0409 / 0.9004
     - 0.0378, 0.0374, 0.0355

yolk_clkinv_4 keeps the balance at both corners, the fall mark and the
charge mark, and takes the rise delay from 49.10 to 48.76 ps. The rise
mark stays out of reach, and marks_clkinv_4_rise stays open. What stops
it is the input charge. On the schematic every mark holds together (2 x
0.80 / 2 x 1.99: rise 45.44 ps, fall 43.79 ps, 12.51 fC, ss 0.903), but
the extraction adds about 1.3 fC of wiring charge at the same sizes.
Extracted, the rise mark needs pfets of 2 x 2.04 (46.85 ps) and those
take 13.97 fC. Of the points evaluated, those that hold 13.5 fC have a
rise delay of 48.76 ps or more, and the next step up (2 x 1.925) takes
13.501 fC. The end point holds the charge mark by 0.02 fC. The loop does not change A's wiring, which the template
fixes (the fingers' field poly through the band and the pad).

yolk_clkinv_2 moves its tt ratio from 1.0695 to 1.0409, the middle of
what the ss corner allows. That is what brings its mismatch samples in.
The ss ratio now sits at 0.9004, 0.0004 inside its row. The cost holds
no margin inside a window, so a cell at the edge of its row is where
the loop leaves it. Two fingers (2 x 0.65 / 2 x 1.565 in four sites)
were tried. Their smaller sigma (0.0296) did not pay for the ss ratio,
which came to 0.8987 on the extraction, nor for 9 fJ more energy.

Against signoff
~~~~~~~~~~~~~~~

The loop's figures of the end points, read from its history, against
``signoff run signoff/yolk.toml`` (the last step of ``make check``) at
3f24adb, which holds the same sizes:

.. list-table::
   :header-rows: 1

   * - figure
     - loop
     - signoff
   * - balance_clkinv_4, tt / ss
     - 1.06996 / 0.92829
     - 1.06996 / 0.92829
   * - marks_clkinv_4 fall / rise (ps)
     - 45.7546 / 48.7612
     - 45.7546 / 48.7612
   * - marks_clkinv_4 charge (fC)
     - 13.4805
     - 13.4805
   * - balance_clkinv_2, tt / ss
     - 1.04090 / 0.90044
     - 1.04090 / 0.90044

They agree to the digits shown, inside the 1 % that the loop's figures
must hold. signoff draws its own mismatch samples, and its stretch rows
read 4 of 30 outside 0.9 to 1.1 for yolk_clkinv_4 (1.0068 to 1.1570)
and 3 of 30 for yolk_clkinv_2 (0.9659 to 1.1571), where both had 10 of
30 before the loop. The half-load stretch row of yolk_clkinv_2 now
misses at ss (0.8988 at 5 fF), because the loop judged the stated load
only.

.. include:: loop_clkinv_4.rst

.. include:: loop_clkinv_2.rst
