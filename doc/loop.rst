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
evaluation took 5.8 s in the median in yolk_clkinv_2's run at 3246942,
with a bounded Nelder-Mead simplex from the cell's own sizes for each
finger count (at most 60 evaluations in all). It then extracts the start
and the best schematic point and corrects the better of the two on
extracted layouts with the same simplex, at most 20 evaluations per free
width and 80 per cell. Evaluations are cached by their snapped widths and
finger counts, because the simplex shrinks below the grid, and the count
stops the search, never the time. A candidate that cannot be drawn costs
1e6.

Runs
----

The sizes of yolk_clkinv_2, yolk_clkinv_4, yolk_clkinv_8 and
yolk_clkbuf_4 come from ``python -m yolk.loop CELL --commit`` with the
mismatch term at both corners. yolk_clkbuf_4 ran at 386fdc0 by itself
(15 min 37 s on 8 cores). The three inverters ran at 3246942 side by
side, on their drawing with the output joint beside the input pad
(Cells, yolk_clkinv_4), in 5 min 32 s to 6 min 28 s. Each started from
its committed sizes. yolk_clkbuf_16 keeps the sizes of the run at
f2a729b, made with the earlier mismatch term at tt only. An extracted
evaluation took 6.7 to 7.3 s in the median. These times are a
benchmark, not a timed test.

.. list-table::
   :header-rows: 1

   * - cell
     - start
     - end
     - evaluations, extracted and schematic
     - tt / ss ratio at the end
     - sigma tt / ss at the end, predicted and measured
   * - yolk_clkinv_2
     - 2 x 0.65 / 2 x 1.555
     - 2 x 0.735 / 2 x 1.725
     - 25 of 40, 37
     - 1.0665 / 0.9316
     - 0.0268 / 0.0291, 0.0273 / 0.0300
   * - yolk_clkinv_4
     - 2 x 0.80 / 2 x 1.92
     - 2 x 0.80 / 2 x 1.92
     - 22 of 40, 33
     - 1.0702 / 0.9284
     - 0.0259 / 0.0287, 0.0259 / 0.0287
   * - yolk_clkinv_8
     - 4 x 0.795 / 4 x 1.98
     - 4 x 0.84 / 4 x 2.02
     - 18 of 40, 39
     - 1.0712 / 0.9313
     - 0.0205 / 0.0226, 0.0180 / 0.0196
   * - yolk_clkbuf_4
     - 0.70 / 1.85, 2 x 0.80 / 2 x 1.90
     - 0.85 / 2.04, 2 x 0.75 / 2 x 1.565
     - 80 of 80, 55
     - 1.0034 / 0.9960
     - 0.0317 / 0.0417, 0.0217 / 0.0286

The inverters now sit between the corners, with tt at 1.067 to 1.071
and ss at 0.928 to 0.931, where the earlier runs had left
yolk_clkinv_2 and yolk_clkinv_8 at the slow corner's edge (ss 0.903
and 0.9005). yolk_clkinv_4 was already there and the loop kept its
sizes. Its charge mark holds by 0.007 fC, and every sizing of more total
width that the simplex tried on the extraction passed 13.5 fC. The expected misses of
its end point, 8.6 over both corners, cost less than a missed charge
row. The rise mark stays out of reach (its attempt records, attempts 5
and 6).

yolk_clkbuf_4 moved for delay and energy. The loop made stage 1 larger
and stage 2's pfets narrower, which took the tt delay from 97.7 / 98.6
to 93.4 / 93.1 ps and the energy from 127.5 to 125.4 fJ. Its input
charge grows with stage 1, which the cost weighs only through the
energy of the input. The gate-area rule predicts a two-stage cell's
sigma poorly (0.0317 against 0.0217 at tt), because the small stage 1
sets most of the spread and grew while the total gate area fell.

The one-stage inverters cannot hold 30 of 30 samples at both corners
within their charge and area. The tt ratio sits about 0.14 above ss, and
both bands fit the window only when 2 (sigma tt + sigma ss) plus that
shift stays under 0.2. At the end points it reads 0.250 (yolk_clkinv_2),
0.251 (yolk_clkinv_4) and 0.215 (yolk_clkinv_8), from the measured
sigmas above. Larger devices narrow sigma only with the square root of
their area, and the loop found no wider sizing whose fewer expected
misses paid for its energy and area, or for yolk_clkinv_4 its charge.

Mismatch samples inside 0.9 to 1.1, out of 30, from signoff's own
mismatch rows (its seeds, not the loop's): before, ``signoff run
signoff/yolk.toml --only spec`` at 1df956d, which holds the sizes and
drawings of 73d327c with the benches at 1 ps; after, the whole
``signoff run signoff/yolk.toml`` of ``make check`` at a77f704.

.. list-table::
   :header-rows: 1

   * - cell
     - tt before
     - ss before
     - tt after
     - ss after
   * - yolk_clkinv_2
     - 26
     - 21
     - 26
     - 28
   * - yolk_clkinv_4
     - 26
     - 28
     - 26
     - 28
   * - yolk_clkinv_8
     - 29
     - 16
     - 27
     - 30
   * - yolk_clkbuf_4
     - 30
     - 30
     - 30
     - 30
   * - yolk_clkbuf_16
     - 30
     - 30
     - 30
     - 30

Over the three inverters, 65 of 90 samples held at ss before and 86
after, while tt went from 81 to 79. yolk_clkinv_4's samples did not move,
because its sizes did not, and the new joint moved its ratios by under
0.001.

Against signoff
~~~~~~~~~~~~~~~

The loop's figures of the end points, read from its history, against the
whole ``signoff run signoff/yolk.toml`` of ``make check`` at a77f704,
which holds the same sizes:

.. list-table::
   :header-rows: 1

   * - figure
     - loop
     - signoff
   * - balance_clkinv_2, tt / ss
     - 1.066472 / 0.9315827
     - 1.066472 / 0.9315827
   * - balance_clkinv_4, tt / ss
     - 1.070177 / 0.9283907
     - 1.070177 / 0.9283907
   * - marks_clkinv_4 fall / rise (ps)
     - 45.62542 / 48.63276
     - 45.62542 / 48.63276
   * - marks_clkinv_4 charge (fC)
     - 13.49256
     - 13.49256
   * - balance_clkinv_8, tt / ss
     - 1.071152 / 0.9312707
     - 1.071152 / 0.9312707
   * - balance_clkbuf_4, tt / ss
     - 1.003404 / 0.9959696
     - 1.003404 / 0.9959696

They agree to the digits shown, because the loop runs signoff's own
benches on the same extraction. The reports of the four runs follow,
and then yolk_clkbuf_16's report of f2a729b, made with the term at tt
only.

.. include:: loop_clkinv_2.rst

.. include:: loop_clkinv_4.rst

.. include:: loop_clkinv_8.rst

.. include:: loop_clkbuf_4.rst

.. include:: loop_clkbuf_16.rst
