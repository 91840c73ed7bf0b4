marks_clkinv_4_rise, attempt 2
==============================

Commit 0d6fe35 moved A's two poly contacts into one pad over both
fingers in the gate band, joined Y's drain columns in met1 over the pad,
raised the band by 0.06 um and shrank the cell to 4 sites. The PMOS
diffusion band then holds fingers up to 2.04 um, and the pfets of this
attempt fill it.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - nfet / pfet, fingers x width per finger (um)
     - 2 x 0.80 / 2 x 2.04
     - the cell's description at 0d6fe35
   * - wiring of A to VNB (fF)
     - 0.19917
     - ``signoff extract signoff/yolk.toml yolk_clkinv_4`` at 0d6fe35
   * - wiring of A to Y (fF)
     - 0.12166
     - the same
   * - wiring of A to VPWR (fF)
     - 0.08330
     - the same
   * - wiring of A to VGND (fF)
     - 0.06439
     - the same
   * - wiring of A to VPB (fF)
     - 0.08054
     - the same
   * - wiring of A, total (fF)
     - 0.54906
     - the same
   * - wiring of Y, total (fF)
     - 0.71801
     - the same
   * - fall delay, 20 fF, tt 27 C (ps)
     - 46.02
     - ``signoff run signoff/yolk.toml --only spec`` at 0d6fe35
   * - rise delay, 20 fF, tt 27 C (ps)
     - 46.85
     - the same
   * - input charge (fC)
     - 13.92
     - the same
   * - rise / fall, 20 fF, tt
     - 1.022
     - the same
   * - rise / fall, 20 fF, ss
     - 0.884
     - the same

The delays, the charge and the two ratios are those of Cells,
yolk_clkinv_4, Attempts. The wiring by net comes from drawing the cell
again at 0d6fe35 with the commit's ``make layout``
(``.venv/bin/python -m yolk.build``), extracting it with
``signoff extract signoff/yolk.toml yolk_clkinv_4`` (signoff 1.6c,
Magic 8.3.629) and summing Magic's coupling capacitors by net pair. Its
totals agree with the Attempts table to three digits. On that extraction,
``signoff sim signoff/yolk.toml marks_clkinv_4 --corner tt`` and
``signoff sim signoff/yolk.toml balance_clkinv_4`` with ``--corner tt``
and ``--corner ss`` (ngspice-45, one thread) give the table's delays,
charge and ratios again within 0.05 ps, 0.01 fC and 0.001.

The pad takes wiring off A, but Y's met1 joint now crosses it, and the
coupling between A and Y grows. With the widest pfets that the band
allows, the rise still misses its mark by under 1 ps and the fall misses
narrowly. The drive costs input charge over the mark, and a tt ratio
this low leaves the ss ratio under 0.9.
