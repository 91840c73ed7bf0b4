marks_clkinv_4_rise, attempt 5
==============================

Attempt 5 keeps the sizes of attempt 4 and redraws the output joint
(commit 8642153, ``joint = "beside"`` in the cell file). A 0.17 um poly
strip joins the two fingers in the gate band, and the pad with A's two
licons sits past the right finger, so Y's met1 joint crosses only the
strip and never A's li1. The cell also gains landings on both pins and
stays 4 sites wide. The sizing loop's run on this layout with the
mismatch term at both corners (``python -m yolk.loop yolk_clkinv_4
--commit`` at 3246942, Sizing loop, yolk_clkinv_4) ended where it
started, so attempt 5 is also the loop's end point on the new joint.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - nfet / pfet, fingers x width per finger (um)
     - 2 x 0.80 / 2 x 1.92
     - the cell's description at 8642153
   * - wiring of A to VNB (fF)
     - 0.255
     - ``signoff extract signoff/yolk.toml yolk_clkinv_4`` at 8642153
   * - wiring of A to Y (fF)
     - 0.084
     - the same
   * - wiring of A to VPWR (fF)
     - 0.088
     - the same
   * - wiring of A to VGND (fF)
     - 0.080
     - the same
   * - wiring of A to VPB (fF)
     - 0.112
     - the same
   * - wiring of A, total (fF)
     - 0.619
     - the same
   * - wiring of Y, total (fF)
     - 0.678
     - the same
   * - fall delay, 20 fF, tt 27 C (ps)
     - 45.63
     - ``signoff sim signoff/yolk.toml marks_clkinv_4 --corner tt`` at 8642153
   * - rise delay, 20 fF, tt 27 C (ps)
     - 48.63
     - the same
   * - input charge (fC)
     - 13.49
     - the same
   * - rise / fall, 20 fF, tt
     - 1.070
     - ``signoff sim signoff/yolk.toml balance_clkinv_4 --corner tt`` at 8642153
   * - rise / fall, 20 fF, ss
     - 0.928
     - the same with ``--corner ss``

Against attempt 4 the coupling between A and Y falls from 0.125 to
0.084 fF, but A's total grows from 0.571 to 0.619 fF, because the strip
and the pad past the finger add field poly, and the landing column adds
li1, over the wells and beside the rails. The input charge moves from
13.48 to 13.49 fC and the rise delay from 48.76 to 48.63 ps.

Magic on edited copies of attempt 4's layout (not committed) shows where
the old 0.125 fF lay. Removing the joint's met1 between its stacks left
0.105 fF, and cutting A's li1 away under the joint left 0.090 fF, so
only about 0.02 to 0.035 fF lay where the joint crossed the pad. The
rest lies along the fingers beside the drain columns, where no joint
reaches it. Taking the met1 around the pad instead crosses the right
finger twice and reads 0.133 fF. The 0.45 fC that design review W3
expected from the joint is therefore not there. What the new joint buys
is room for the landings. A copy of 8642153 with ``joint = "over"`` and
landings in 4 sites reads 13.54 fC on the same marks bench, over the
mark. The rise mark stays missed by 2.6 ps.
