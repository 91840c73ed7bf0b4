clkdiv2_area, attempt 1
=======================

Attempt 1 is the drawn floorplan (Cells, yolk_clkdiv2) at commit
f2a89d0: the clock inverter at the left edge, then the output stage and
the slave keeper, pass_m, the phase inverter, pass_s with the master
keeper, and the two NANDs. Ten pads of two licons share the one licon
row, and six N drains (Q, S1 twice, S2 at pass_m, MA twice) reach their
P drains in li1 through gaps that they keep open in that row.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - width the drawing needs (um)
     - 12.62
     - ``python -m yolk.build yolk_clkdiv2`` at f2a89d0 with sites = 23, which stops with "the drawing needs 12.620 um, 23 sites give 10.58"
   * - sites
     - 28 (12.88 um)
     - the cell file at f2a89d0
   * - li1 of the ten pads in the pad row (um)
     - 7.435 (nine of 0.73, the CK pad over pass_s 0.865)
     - the li1 shapes crossing y = 1.43 in build/gds/yolk_clkdiv2.gds, built at f2a89d0
   * - li1 of the six crossings (um)
     - 1.14 (six of 0.19)
     - the same
   * - gaps between them (um)
     - 3.715 in 15 gaps: ten of 0.19, two of 0.28, 0.41, 0.415 and 0.43
     - the same
   * - cell edges (um)
     - 0.165 left, 0.165 right
     - the same, with the S1 pad's npc 0.145 from the right edge
   * - clean
     - drc, lvs, abutment and lef for yolk_clkdiv2
     - ``signoff run signoff/yolk.toml --only drc,lvs,abutment,lef -v`` at f2a89d0

The pad row sets the width. Its li1 holds 8.575 um of shapes and 3.715
um of gaps, and 23 sites give 10.58 um in all. Of the gaps, 2.85 um are
the li1 spacing that every pair of neighbours needs. The other 0.865 um
come from the devices: the clock inverter's diffusion break ahead of Q's
crossing (0.22), the output stage and the slave keeper under the S2 pad,
whose shared VPWR terminal is 0.54 um long because the output pfet
(1.30) and the keeper pfet (1.00) differ (0.24), the gate of pass_m and
of pass_s between their two crossings (0.09 each), and the MB pad, which
must stay 0.23 from the master keeper's CK poly (0.225).
Every crossing costs its 0.19 of li1 and one more gap of 0.19, 2.28 um
for the six, so the row cannot reach 23 sites while the drains cross it
in li1.
