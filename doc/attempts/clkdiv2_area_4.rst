clkdiv2_area, attempt 4
=======================

Attempt 4 keeps attempt 1's order of columns and gives the poly
contacts a second licon row. A poly licon must keep 0.13 um from psdm
(licon.9), and psdm starts at y 1.63 across the cell, so a cut above
the first row only fits where nsdm reaches up into the PMOS band. Each
such pad gets a notch of nsdm that runs 0.13 past its cuts on either
side and above, well inside the cell, whose edges keep the template's
implant edge for abutment. With the notches, the pads that cost attempt
1 its width move out of the first row or shrink along it:

* The CK pad of pass_m and the slave keeper stands right of pass_m's MA
  crossing with its two cuts one above the other (y 1.725 and 2.085),
  so its li is only 0.37 wide. A strip of li runs from it over the phase
  inverter's gate to the P side of that inverter's CK drain, which
  replaces attempt 1's li track.
* MB's pad sits in the upper row beside the master keeper's data gate.
  Its li reaches the NAND's MB P drain over the MA gate, and its met1
  drops to the N level for the N drain. The MA pad is then joined to
  pass_s's MA crossing along the lower row in li.
* The CKB pad of the slave keeper and pass_m and the CK pad of pass_s
  and the master keeper stand on the lower row (cuts at y 1.325 and
  1.685). The CKB pad takes CKB from the N level through a column of li
  that hangs into the diffusion break below it, and the phase inverter's
  CK drain rises into the CK pad.
* The phase inverter's gate takes CKB from pass_m's N gate through a
  strip of poly under the CK pad (y 1.225 to 1.395, level with the
  bottom of the lower pads' poly), so its own pad is gone.
* The field poly that joins the P gates of the four clocked columns
  moves up to y 2.185 to 2.355, one poly spacing above the pads that
  stand on the lower row.

The attempt was drawn in steps, each clean in the checks of the last
row below.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - width the drawing needs (um)
     - 10.495, 23 sites (10.58 um)
     - ``yolk.cells.divider.Plan`` at 3cc1262, and the cell file there
   * - first step: CK and MB pads in the upper row with their cuts side by side
     - 11.475 um, 25 sites
     - 92b39a6
   * - second step: the CK pad tall in the upper row, the CKB pad narrow, the phase inverter's pad gone
     - 11.015 um, 24 sites
     - 0ab5e7c
   * - third step: the CKB pad and the CK pad of pass_s tall on the lower row, the P gate joins above them
     - 10.495 um, 23 sites, pass and phase PMOS up to 1.04 um
     - 158eab7
   * - pads
     - nine of two cuts: five in the lower row, two standing on it, MB's in the upper row and pass_m's CK pad standing from y 1.725
     - ``yolk.cells.divider.Plan`` at 3cc1262
   * - notches (x, top of nsdm, um)
     - 3.195 to 3.625 up to 1.985 (CKB), 4.605 to 5.035 up to 2.385 (CK of pass_m), 5.525 to 5.955 up to 1.985 (CK of pass_s), 7.16 to 7.95 up to 2.225 (MB)
     - the same
   * - li1 crossing the lower row, y = 1.43 (um)
     - 6.46 in 12 shapes, against 8.575 in attempt 1
     - the li1 of build/gds/yolk_clkdiv2.gds built at 3cc1262
   * - wiring on the extraction (fF)
     - 19.51, against 22.49 for the 28-site drawing
     - the pex item of the sign-off run below, and ``signoff run signoff/yolk.toml --only pex`` on a worktree of d638eff
   * - balance, tt and ss
     - 1.008 and 1.015, as the 28-site drawing (1.008 and 1.015)
     - ``signoff extract signoff/yolk.toml yolk_clkdiv2``, then ``signoff sim signoff/yolk.toml balance_clkdiv2 --corner tt`` and ``--corner ss``, at 3cc1262 and on the worktree of d638eff
   * - toggle at ss (MHz)
     - 1250, as the 28-site drawing
     - ``signoff sim signoff/yolk.toml toggle_clkdiv2 --corner ss`` on the same extractions
   * - widest pass and phase PMOS (um)
     - 1.285, against 1.725 in attempt 1
     - ``yolk.cells.divider.Devices.widest`` at 3cc1262
   * - clean
     - drc, lvs, abutment, lef, pex and original for yolk_clkdiv2, the area goal, licon.9 (least gap 0.13 um) and cuts (58 connections on 159 cuts)
     - ``python -m yolk.build yolk_clkdiv2 --commit``, then ``signoff run signoff/yolk.toml --only drc,lvs,abutment,lef,pex,original -v``, ``signoff run signoff/yolk.toml --only lvs,goals -v``, ``python -m yolk.checks.licon9 build/gds`` and ``python -m yolk.checks.cuts build/gds`` at 3cc1262

The gaps between gate columns show where the 10.495 um go. Each gap runs
from one gate's left edge to the next, and the least gap is what the
devices alone need (a diffusion break, a shared terminal or an
uncontacted one), from ``yolk.cells.divider.Plan`` at 3cc1262:

.. list-table::
   :header-rows: 1

   * - between
     - gap (um)
     - devices alone (um)
     - what holds the rest
   * - slave keeper and pass_m
     - 1.41
     - 1.09
     - S1's crossing, the tall CKB pad and S2's crossing, each 0.19 of li1 from the next
   * - pass_m and the phase inverter
     - 1.165
     - 1.09
     - MA's crossing and the tall CK pad's poly, 0.23 from the inverter's gate
   * - the phase inverter and pass_s
     - 1.165
     - 1.09
     - the tall CK pad of pass_s, 0.23 of poly from the inverter's gate, and S1's crossing
   * - the last gate and the right edge
     - 0.775
     - 0.62
     - the S1 pad's npc, 0.145 from the edge, with the pad 0.23 of poly from the RESET_B gate beside it

Every other pair of columns stands at its least gap, so the drawing holds
0.625 um over the 9.87 um that the devices need in this order, and 0.085
um of the 23 sites is left over.

The tall CK pad of pass_m is what costs the sizing. Its notch reaches
0.13 above the upper cut, to y 2.385, and psdm must enclose every P
finger above it by 0.145, so the PMOS of pass_m and the phase inverter
stop at 1.285 um. At 158eab7 the pad's cuts stood at 1.925 and 2.285,
above a CKB strip at the lower row's height, and the limit was 1.04 um.
The same limit holds for pass_s, which has the same role. The pads that
stand on the lower row lift psdm only to y 1.985, which the keep, pass
and phase fingers beside them clear at their limits. At every
PMOS role's limit and every NMOS at 0.85 um the cell needs 10.715 um (24
sites), because pass and keep then differ and their shared MA terminal
grows to 0.54 um.
