Design review
=============

Before any layout, the plan was worked through by three reviewers side
by side, one on normal operation, one on limits and errors and one on
the budgets. Their findings changed the plan. This table keeps each
finding with what covers it in the repository now, or the build step of
the plan that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - An NMOS finger filling the old band put its poly endcap 0.005 past VGND, so the flipped row's gates merged with it or broke poly.2.
     - Poly keeps 0.115 from the top and bottom edges. NMOS band 0.265 to 1.115, PMOS band 1.775 to 3.815.
     - signoff abutment, every pair and flip (clean at fa5b178). tests/test_cells.py test_edge_clearances.
   * - R2
     - high
     - Fingers of 0.36 to 0.41 um have no model bin, and Magic extracts such an nfet in areaid.standardc as special_nfet_01v8.
     - Smallest finger 0.44 um for both types (diff/tap.2 plus 0.02).
     - tests/test_pcells.py test_fet_refuses_narrow_finger, tests/test_cellspec.py (w = 0.435 and 0.4 refused), tests/test_rules.py (fet_width against the kit).
   * - R3
     - high
     - With layout junctions and a little wiring, no sizing of yolk_clkinv_4 keeps all its marks.
     - Drawn, extracted and benched in the first issue under a stated budget. Three attempts are recorded in doc/cells.rst. No mark is eased.
     - signoff spec on the extraction: balance, fall delay and charge met, rise delay 49.09 ps against 46 (open in signoff/pending). The A wiring is 0.54 fF against the 0.3 fF budget (doc/cells.rst).
   * - R4
     - high
     - yolk_dlygate4 with L = 0.5 is under 500 ps and does not fit 8 sites.
     - Inner pair L 0.6 to 0.8 um, area row of 10 sites.
     - Build step 4 (yolk_dlygate4 not drawn yet). The 10-site row is in the locked specification.
   * - R5
     - medium
     - Benches written from the old cell table would measure clkinv_1 at the wrong loads.
     - yolk_clkinv_4 throughout. Loads live only in the locked rows and benches read {cload}.
     - benches/marks_clkinv_4.sp and benches/balance_clkinv_4.sp, run by signoff spec at the rows' loads (20 fF, stretch 10 and 40 fF).
   * - R6
     - medium
     - A balanced cell cannot show a swapped edge in a check of bench delays against Liberty.
     - Edge measurements are checked on the unbalanced 1 / 1 inverter (rise / fall 2.37).
     - tests/test_experiment.py (the 1 / 1 sizing, whose swap would read 0.42). The bench-against-Liberty check comes with the characteriser (build step 2).
   * - R7
     - medium
     - The rule-table test failed on Magic's contact forms, on rules Magic does not hold and on the SONOS line of licon.11.
     - Contact forms solved with the exact cut, deck rules read from the kit's KLayout deck, one line named where an identifier has several.
     - tests/test_rules.py (every entry of rules/relaxed.toml against the installed kit, and the cases on tests/cases/rules).
   * - R8
     - low
     - An undrawn cell given ``layout = ""`` makes signoff report an item that no pending row covers.
     - Undrawn cells keep the default paths, so their missing files are the open items.
     - signoff/yolk.toml sets only library defaults. The whole run lists each undrawn cell's missing files against its locked row.
   * - R9
     - high
     - Characterising the sequential cells one deck per bisection step takes hours.
     - 3 x 3 constraint tables, bisection inside one ngspice process, decks of at most about 300 transistors.
     - Build steps 2 and 6 (no characteriser yet).
   * - R10
     - high
     - A tapless clkmux2_gf wider than about 64 sites leaves diffusion beyond Magic's latch-up reach.
     - A cell wider than 60 sites carries its own tap column at least every 28 um.
     - Build step 6 (clkmux2_gf not drawn yet).
   * - R11
     - high
     - A population method spends the sizing loop's evaluations on its first generation.
     - Schematic optimum first, then a bounded Nelder-Mead on extracted netlists, at most 20 evaluations per free width and 80 per cell.
     - Build step 5 (no loop yet).

Found while drawing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failing case
     - fix
     - covered by
   * - Implants reaching 0.19 past the rails covered part of the flipped row's opposite tap, so Magic read an N-tap as part P-tap (psd.10b, diff/tap.11, licon.7).
     - Implants stop at the cell box.
     - signoff abutment.
   * - A tap whose implants changed type at the well edge met its neighbours' implants only at a corner, and KLayout's nsdm and psdm width and spacing checks failed there.
     - Four implant bands in the tap cell, the logic cells' type along both rails (doc/template.rst).
     - signoff drc (cells between taps) and abutment. tests/test_cells.py test_tap_taps_and_implants.
   * - The plan's 0.17 li1 strip under the rails is below our relaxed li1 width.
     - The strip is 0.19 wide.
     - tests/test_cells.py test_edge_clearances, signoff drc.
   * - The two shared fingers alone carry about 0.2 fF of field poly on A, so the 0.3 fF budget on A cannot hold with poly contacts in the gate band.
     - Recorded, not waived. The input pad sits over the fingers to keep A as small as the fingers allow.
     - doc/cells.rst, attempts 1 to 3.
   * - signoff's area rows measure the bounding box of every layer, so a one-site cell reads 3.83 um2 against its 1.8773 um2 row although its own lvs figure is 1.8768 um2.
     - None in the layout. A 'tool:' row in signoff/pending.
     - tests/test_cells.py test_outline holds the cell box to sites x 0.46 x 4.08.
