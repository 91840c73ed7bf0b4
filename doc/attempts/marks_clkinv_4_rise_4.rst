marks_clkinv_4_rise, attempt 4
==============================

Attempt 4 is the sizing loop's end point, drawn at commit 3f24adb on
attempt 3's layout with the A pad stretched to a track where a router's
via clears Y's met1 (73e8530) and the poly contacts moved 0.02 um down
for licon.9 (25849db). ``python -m yolk.loop yolk_clkinv_4 --commit``
at 137a655 chose its sizes, 61248f9 committed them, and the loop's later
run at f2a729b kept them (Sizing loop, yolk_clkinv_4).

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - nfet / pfet, fingers x width per finger (um)
     - 2 x 0.80 / 2 x 1.92
     - the cell's description at 3f24adb
   * - wiring of A to VNB (fF)
     - 0.20207
     - ``signoff extract signoff/yolk.toml yolk_clkinv_4`` at 3f24adb
   * - wiring of A to Y (fF)
     - 0.12498
     - the same
   * - wiring of A to VPWR (fF)
     - 0.08596
     - the same
   * - wiring of A to VGND (fF)
     - 0.07509
     - the same
   * - wiring of A to VPB (fF)
     - 0.08333
     - the same
   * - wiring of A, total (fF)
     - 0.57143
     - the same
   * - wiring of Y, total (fF)
     - 0.71180
     - the same
   * - fall delay, 20 fF, tt 27 C (ps)
     - 45.75
     - ``signoff run signoff/yolk.toml`` (the last step of ``make check``) at 3f24adb
   * - rise delay, 20 fF, tt 27 C (ps)
     - 48.76
     - the same
   * - input charge (fC)
     - 13.48
     - the same
   * - rise / fall, 20 fF, tt
     - 1.070
     - the same
   * - rise / fall, 20 fF, ss
     - 0.928
     - the same

The delays, the charge and the two ratios are those of Cells,
yolk_clkinv_4, Results, where the whole sign-off at e80420f reads the
same to the digits shown. The wiring by net comes from drawing the cell
again at 3f24adb with the commit's ``make layout``
(``.venv/bin/python -m yolk.build --verilog``), extracting it with
``signoff extract signoff/yolk.toml yolk_clkinv_4`` (signoff 1.6c,
Magic 8.3.629) and summing Magic's coupling capacitors by net pair. Its
totals agree with the Results section, which read the netlist of that
sign-off's pex check, to three digits. On that extraction,
``signoff sim signoff/yolk.toml marks_clkinv_4 --corner tt`` and
``signoff sim signoff/yolk.toml balance_clkinv_4`` with ``--corner tt``
and ``--corner ss`` (ngspice-45, one thread) give the table's delays,
charge and ratios again within 0.05 ps, 0.01 fC and 0.001. The same
steps at e80420f give an identical netlist and the same figures.

The loop widened each pfet finger of attempt 3 a little, which speeds
the rise and spends nearly all of the charge mark's room. Of the points
that the loop evaluated on the extraction, none that holds the charge
mark rises faster. A rise of 46 ps with the ss ratio at 0.9 needs a fall
of about 44.2 ps, which takes about Wn 0.85 and Wp 2.10, past the PMOS
band, and about 14.5 fC of input charge (Design review of the plan, W7).
The coupling between A and Y, where Y's met1 joint crosses A's pad, is
charged twice over an edge. Removing it gives charge margin but not the
rise mark (Design review of the plan, W3).
