clkdiv2_area, attempt 3
=======================

Attempt 3 moves the clock inverter from the left edge to the middle,
between the CK pad of the slave keeper and pass_m and the phase
inverter, with its CKB drain rising into the phase inverter's CKB pad.
The output stage then starts at the left edge, where Q's drains can join
in met1 with no other net passing, and the diffusion break ahead of Q's
crossing goes away.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - width with li1 crossings as drawn (um)
     - 12.62, 28 sites
     - the generator's placement rules of f2a89d0 in this order, computed by a script that imports yolk.cells.divider
   * - width with every drain joined in met1 (um)
     - 11.32, 25 sites
     - the same
   * - CLK pad
     - li1 at x 4.825 to 5.555, between the CK pad and the clock inverter
     - the same, with crossings
   * - nets that run past the CLK pad
     - S2, S1 and MA to the NANDs, CKB from the slave keeper's pad to the clock inverter, CK from its pad to the phase inverter
     - the order's pads and drains, as placed above

The move saves the 1.09 um of the clock inverter at the left edge, but
the CLK pad and the clock inverter's drain, which must rise into the
next pad, take it back between pass_m and the phase inverter. Both
widths equal attempt 1's and attempt 2's to the 0.005 um grid. The CLK
pin then lies under five nets' met1 instead of at the edge, and its
landing needs met1 room on one of the five levels that the cell uses,
so the move also makes routing harder. Neither order reaches 23 sites
with ten pads in one licon row.
