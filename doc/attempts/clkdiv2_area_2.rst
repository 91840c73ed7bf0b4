clkdiv2_area, attempt 2
=======================

Attempt 2 keeps attempt 1's order and pads but joins every N drain to
its P drain in met1, as the clock inverter's CKB drains are joined at the
left edge, so that no li1 crosses the pad row. The pads then pack with
only their own spacings, and the joints' met1 runs from the N drain's
two mcons to the P drain's two mcons at the drain's x.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - width the pad row needs (um)
     - 11.32, 25 sites
     - the generator's placement rules of f2a89d0 with the crossings' li1 clearances left out (pads, gates, diffusion breaks and the NAND block as drawn), computed by a script that imports yolk.cells.divider
   * - met1 of other nets at Q's drain, x 1.40 (y, um)
     - 0.47 to 0.63 (CKB)
     - the met1 of build/gds/yolk_clkdiv2.gds at f2a89d0 within 0.295 of each drain's x, from y 0.40 to 3.66
   * - at S1 beside the slave keeper, x 2.94
     - 0.47 to 0.63 (CKB), 1.95 to 2.11 (S2)
     - the same
   * - at S2 of pass_m, x 4.24
     - 0.47 to 0.63 (CKB), 2.62 to 2.78 (S1)
     - the same
   * - at MA of pass_m, x 4.71
     - 0.47 to 0.63 (CKB), 2.62 to 2.78 (S1), 3.50 to 3.66 (S2)
     - the same
   * - at S1 beside pass_s, x 7.985
     - 1.95 to 2.11 (MA), 3.50 to 3.66 (S2)
     - the same
   * - at MA between pass_s and the master keeper, x 8.455
     - 2.62 to 2.78 (S1), 3.50 to 3.66 (S2)
     - the same

Without the crossings the row still needs 11.32 um, two sites over the
goal, so this order cannot reach 23 sites however its drains are joined.
It also cannot be drawn at 25: the six joints would meet twelve met1
lines of other nets, one to three at each, because a joint's met1 fills
the band from y 0.40 to 3.66 at its x. Those lines carry CKB to both CKB
pads and S1, S2 and MA from the clocked columns to the pads of the NANDs
and the output stage, five nets across the middle of the cell. Only li1
can pass under a met1 joint, and between the pads' li1 and the 1.00 um
pfets' licon columns (y 1.725 to 2.76) it has room for three tracks,
which the pads' stubs to the C level would also cross.
