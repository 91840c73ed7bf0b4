marks_clkinv_4_rise, attempt 3
==============================

Commit fa5b178 keeps attempt 2's layout, with A's contacts in one pad
over both fingers, Y joined in met1 over it and 4 sites, and narrows the
pfet fingers to hold balance at tt and ss. It was the drawn cell until
the sizing loop.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - nfet / pfet, fingers x width per finger (um)
     - 2 x 0.80 / 2 x 1.90
     - the cell's description at fa5b178
   * - wiring of A to VNB (fF)
     - 0.19725
     - ``signoff extract signoff/yolk.toml yolk_clkinv_4`` at fa5b178
   * - wiring of A to Y (fF)
     - 0.12197
     - the same
   * - wiring of A to VPWR (fF)
     - 0.07615
     - the same
   * - wiring of A to VGND (fF)
     - 0.06438
     - the same
   * - wiring of A to VPB (fF)
     - 0.08284
     - the same
   * - wiring of A, total (fF)
     - 0.54259
     - the same
   * - wiring of Y, total (fF)
     - 0.70787
     - the same
   * - fall delay, 20 fF, tt 27 C (ps)
     - 45.70
     - ``signoff run signoff/yolk.toml --only spec`` at fa5b178
   * - rise delay, 20 fF, tt 27 C (ps)
     - 49.09
     - the same
   * - input charge (fC)
     - 13.34
     - the same
   * - rise / fall, 20 fF, tt
     - 1.079
     - the same
   * - rise / fall, 20 fF, ss
     - 0.936
     - the same

The delays, the charge and the two ratios are those of Cells,
yolk_clkinv_4, Attempts. The wiring by net comes from drawing the cell
again at fa5b178 with the commit's ``make layout``
(``.venv/bin/python -m yolk.build``), extracting it with
``signoff extract signoff/yolk.toml yolk_clkinv_4`` (signoff 1.6c,
Magic 8.3.629) and summing Magic's coupling capacitors by net pair. Its
totals agree with the Attempts table to three digits. On that extraction,
``signoff sim signoff/yolk.toml marks_clkinv_4 --corner tt`` and
``signoff sim signoff/yolk.toml balance_clkinv_4`` with ``--corner tt``
and ``--corner ss`` (ngspice-45, one thread) give the table's delays,
charge and ratios again within 0.05 ps, 0.01 fC and 0.001.

Narrower pfets raise the tt ratio until the ss ratio holds the balance
row, and they bring the fall delay and the input charge under their
marks. The rise delay pays for it and misses its mark by about 3 ps,
the only row of the cell that this attempt misses.
