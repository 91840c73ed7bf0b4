marks_clkinv_4_rise, attempt 6
==============================

Attempt 6 is attempt 5's layout with the widest pfets that the PMOS
band holds, 2 x 2.04 um, drawn on a copy of commit 3246942 with only the
pfet width per finger changed in the cell file and the schematic
rewritten by ``python -m yolk.build --commit``. It repeats attempt 2's
sizing on the new joint.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - nfet / pfet, fingers x width per finger (um)
     - 2 x 0.80 / 2 x 2.04
     - 3246942 with the pfet width changed
   * - wiring of A to VNB (fF)
     - 0.256
     - ``signoff extract signoff/yolk.toml yolk_clkinv_4`` there
   * - wiring of A to Y (fF)
     - 0.084
     - the same
   * - wiring of A to VPWR (fF)
     - 0.093
     - the same
   * - wiring of A to VGND (fF)
     - 0.080
     - the same
   * - wiring of A to VPB (fF)
     - 0.110
     - the same
   * - wiring of A, total (fF)
     - 0.624
     - the same
   * - wiring of Y, total (fF)
     - 0.687
     - the same
   * - fall delay, 20 fF, tt 27 C (ps)
     - 45.90
     - ``signoff sim signoff/yolk.toml marks_clkinv_4 --corner tt`` there
   * - rise delay, 20 fF, tt 27 C (ps)
     - 46.74
     - the same
   * - input charge (fC)
     - 13.99
     - the same
   * - rise / fall, 20 fF, tt
     - 1.022
     - ``signoff sim signoff/yolk.toml balance_clkinv_4 --corner tt`` there
   * - rise / fall, 20 fF, ss
     - 0.885
     - the same with ``--corner ss``

With every pfet finger as wide as the band allows, the rise is still
0.74 ps over its mark, the charge is 0.49 fC over 13.5 fC, and the ss
ratio falls to 0.885, under the balance row. Attempt 2 read 46.85 ps,
13.92 fC and 0.884 at the same sizes on the old joint. A rise of 46 ps
with the ss ratio at 0.9 needs a fall of about 44.2 ps, which takes
about Wn 0.85 with Wp 2.10, past the band, and about 14.5 fC (design
review W7), so no sizing in this template with two cuts on every
terminal meets the rise mark and the rows that the library needs more.
