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
   * - each mismatch sample expected outside 0.9 to 1.1, at tt and at ss
     - 10 ps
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

Mismatch
~~~~~~~~

The mismatch term is the number of samples expected outside the window
at both corners, for a ratio r with a normal spread sigma at each:

.. math::

   30 \left[ \Phi\left(\frac{r_{tt} - 1.1}{\sigma_{tt}}\right)
   + \Phi\left(\frac{0.9 - r_{tt}}{\sigma_{tt}}\right) \right]
   + 30 \left[ \Phi\left(\frac{r_{ss} - 1.1}{\sigma_{ss}}\right)
   + \Phi\left(\frac{0.9 - r_{ss}}{\sigma_{ss}}\right) \right]

An expected sample costs 10 ps, less than a missed locked row, because
the mismatch rows are stretch rows. A one-stage inverter's ratio falls
about 0.14 from tt to ss, so its tt band tends to leave the window at the
top while its ss band leaves at the bottom. There a linear excess of the
two-sigma bands adds up to a constant as the ratio moves (design review
W4), and the loop would not move. The expected count has one minimum,
where the two corners lose about as many samples each.

Sigma is measured at the start at each corner, on the start's extraction,
over 30 mismatch samples (one instance per sample in one deck on the
kit's ``tt_mm`` and ``ss_mm`` models, ``.option seed=1``). Each
evaluation scales both by the square root of the start's gate area over
the candidate's, so larger devices buy fewer misses, and the end point is
measured again at both corners.

Search
------

Each device's width per finger is a free variable, snapped to the 0.005
grid and held between 0.65 (two licons per terminal) and the band's
height. A one-stage cell tries its own finger count and one finger fewer
and more, within one to eight, and a cell of two stages keeps its own
counts. The loop first looks for the optimum on the schematic, where an
evaluation takes about ten seconds, with a bounded Nelder-Mead simplex
from the cell's own sizes for each finger count (60 evaluations in all). It then extracts the start
and the best schematic point and corrects the better of the two on
extracted layouts with the same simplex, at most 20 evaluations per free
width and 80 per cell. Evaluations are cached by their snapped widths and
finger counts, because the simplex shrinks below the grid, and the count
stops the search, never the time. A candidate that cannot be drawn costs
1e6.

Runs
----

The four runs behind the committed sizes were made with ``python -m
yolk.loop CELL --commit`` at f2a729b, all four side by side on 8 cores,
and their sizes were committed in 8609ba1. yolk_clkinv_2 and yolk_clkinv_4
started from the sizes of an earlier run of the loop (at 137a655, with
the energy weight fixed at 1 ps per fJ), the large drives from their
first drawing. Each run's own report follows below, with every
evaluation. An extracted evaluation (layout, extraction and the benches
at two corners) took 14 to 17 s in the median with the other runs
beside it. This is a benchmark, not a timed test.

.. list-table::
   :header-rows: 1

   * - cell
     - start
     - end
     - extracted evaluations
     - tt / ss ratio at the end
     - sigma at the start, predicted, measured at the end
   * - yolk_clkinv_2
     - 1 x 0.795 / 1 x 1.975
     - 2 x 0.65 / 2 x 1.555
     - 14 of 40
     - 1.0418 / 0.9030
     - 0.0355, 0.0281, 0.0282
   * - yolk_clkinv_4
     - 2 x 0.80 / 2 x 1.92
     - 2 x 0.80 / 2 x 1.92
     - 23 of 40
     - 1.0700 / 0.9283
     - 0.0258, 0.0258, 0.0258
   * - yolk_clkinv_8
     - 4 x 0.80 / 4 x 1.92
     - 4 x 0.795 / 4 x 1.98
     - 25 of 40
     - 1.0398 / 0.9005
     - 0.0189, 0.0187, 0.0208
   * - yolk_clkbuf_16
     - 2 x 0.80 / 2 x 1.90, 8 x 0.80 / 8 x 1.90
     - 2 x 0.85 / 2 x 1.87, 8 x 0.65 / 8 x 1.20
     - 40 of 80
     - 1.0000 / 0.9932
     - 0.0194, 0.0224, 0.0167

yolk_clkinv_4 keeps the balance at both corners, the fall mark and the
charge mark, and takes the rise delay from 49.10 ps (its drawing before
the loop) to 48.76 ps. The rise mark stays out of reach, and
marks_clkinv_4_rise stays open. What stops it is the input charge. On the
schematic every mark holds together (2 x 0.80 / 2 x 1.99: rise 45.44 ps,
fall 43.79 ps, 12.51 fC, ss 0.903), but the extraction adds about 1.3 fC
of wiring charge at the same sizes. Extracted, the rise mark needs pfets
of 2 x 2.04 (46.85 ps) and those take 13.97 fC. Of the points evaluated,
those that hold 13.5 fC have a rise delay of 48.76 ps or more, and the
next step up (2 x 1.925) takes 13.501 fC. The end point holds the charge
mark by 0.02 fC. The loop does not change A's wiring, which the template
fixes (the fingers' field poly through the band and the pad).

yolk_clkinv_2 moved in two steps. The first run centred its tt ratio at
1.041 in one finger, which brought its mismatch samples in, but left a
sigma of 0.0355 whose two-sigma band reached 1.112. With the energy
weighed against its 10 fF load, the second run found two fingers of
0.65 / 1.555 in four sites (as many as the kit's clkinv_2) cheaper: a
sigma of 0.028 and 38 ps against 50 ps of delay for 9 fJ more energy.
The ss ratio (0.903) and yolk_clkinv_8's (0.9005) sit at the edge of
their rows. The cost holds no margin inside a window, so a cell at the
edge of its row is where the loop leaves it.

yolk_clkbuf_16 started with its stage 2 too strong for its stage 1, with
the fall 10 % slower than the rise. The loop made stage 1 a little
stronger and stage 2 weaker, to rise and fall of 115 ps each, and saved
40 fJ. Stage 2's nfets stand at the 0.65 floor. The gate-area scaling
predicts this cell's sigma poorly (0.0224 against 0.0167 measured),
because its two stages do not scale together.

Against signoff
~~~~~~~~~~~~~~~

The loop's figures of the end points, read from its history, against
``signoff run signoff/yolk.toml`` (the last step of ``make check``) at
e80420f, which holds the same sizes:

.. list-table::
   :header-rows: 1

   * - figure
     - loop
     - signoff
   * - balance_clkinv_2, tt / ss
     - 1.04177 / 0.90296
     - 1.04177 / 0.90296
   * - balance_clkinv_4, tt / ss
     - 1.06996 / 0.92829
     - 1.06996 / 0.92829
   * - marks_clkinv_4 fall / rise (ps)
     - 45.7546 / 48.7612
     - 45.7546 / 48.7612
   * - marks_clkinv_4 charge (fC)
     - 13.4805
     - 13.4805
   * - balance_clkinv_8, tt / ss
     - 1.03983 / 0.90049
     - 1.03983 / 0.90049
   * - balance_clkbuf_16, tt / ss
     - 1.00003 / 0.99315
     - 1.00003 / 0.99315

They agree to the digits shown, inside the 1 % that the loop's figures
must hold. signoff draws its own mismatch samples, and its stretch rows
read 4 of 30 outside 0.9 to 1.1 for yolk_clkinv_2 (0.9777 to 1.1793)
and for yolk_clkinv_4 (1.0068 to 1.1570), 1 of 30 for yolk_clkinv_8
(1.0020 to 1.1091) and none for yolk_clkbuf_16 (0.9658 to 1.0273).
yolk_clkinv_2 and yolk_clkinv_4 had 10 of 30 outside before the loop.

.. include:: loop_clkinv_2.rst

.. include:: loop_clkinv_4.rst

.. include:: loop_clkinv_8.rst

.. include:: loop_clkbuf_16.rst
