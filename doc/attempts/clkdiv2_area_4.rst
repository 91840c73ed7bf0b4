clkdiv2_area, attempt 4
=======================

Attempt 4 keeps attempt 1's order of columns and adds a second licon
row for poly contacts above the first. A poly licon must keep 0.13 um
from psdm (licon.9), and psdm starts at y 1.63 across the cell, so the
second row only fits where nsdm reaches up into the PMOS band. Two such
notches are drawn, each 0.13 past its pad's cuts and far from the cell
edges, which keep the template's implant edge. The upper row then holds
the pads that cost attempt 1 its width:

* The CK pad of pass_m and the slave keeper, whose P gates already
  joined at that height, stands in a notch right of pass_m's MA
  crossing. Its two cuts sit one above the other (y 1.925 and 2.285)
  with li 0.37 wide, and a strip of li runs from it over the phase
  inverter's gate to the P side of that inverter's CK drain, so the
  li track and the pad of attempt 1 are gone.
* MB's pad sits in the upper row beside the master keeper's data gate.
  Its li reaches the NAND's MB P drain over the MA gate, and its met1
  drops to the N level for the N drain. The MA pad is then joined to
  pass_s's MA crossing along the lower row in li, so it needs no met1.
* The CKB pad of the slave keeper and pass_m is narrow (li flush with
  the cuts along x and 0.10 past them along y) and takes CKB from the N
  level through a column of li that hangs into the diffusion break
  below it. The phase inverter's gate takes CKB from pass_m's N gate
  along the lower row, under the CK pad, so its own pad is gone.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - width the drawing needs (um)
     - 11.015
     - ``python -m yolk.build yolk_clkdiv2`` at 0ab5e7c with sites = 23, which stops with "the drawing needs 11.015 um, 23 sites give 10.58"
   * - sites
     - 24 (11.04 um)
     - the cell file at 0ab5e7c
   * - the same with the CK and MB pads side by side in the upper row and the CKB pads as before
     - 11.475 um, 25 sites
     - 92b39a6, clean in the same checks as below
   * - pads
     - nine of two cuts: seven in the lower row, MB's in the upper row, CK's standing on the upper row
     - ``yolk.cells.divider.Plan`` at 0ab5e7c
   * - notches (x, top of nsdm, um)
     - 4.765 to 5.195 up to 2.585 (CK), 7.68 to 8.47 up to 2.225 (MB)
     - the same
   * - li1 crossing the lower row, y = 1.43 (um)
     - 6.98 in 12 shapes, against 8.575 in attempt 1
     - the li1 of build/gds/yolk_clkdiv2.gds built at 0ab5e7c
   * - wiring on the extraction (fF)
     - 19.96, against 22.49 for the 28-site drawing
     - the pex item of ``signoff run signoff/yolk.toml --only drc,lvs,abutment,lef,pex,original -v`` at 0ab5e7c, and ``--only pex`` on a worktree of d638eff
   * - balance, tt and ss
     - 1.014 and 1.021, against 1.008 and 1.015 for the 28-site drawing
     - ``signoff extract signoff/yolk.toml yolk_clkdiv2``, then ``signoff sim signoff/yolk.toml balance_clkdiv2 --corner tt`` and ``--corner ss``, at 0ab5e7c and on the worktree of d638eff
   * - toggle at ss (MHz)
     - 1250, as the 28-site drawing
     - ``signoff sim signoff/yolk.toml toggle_clkdiv2 --corner ss`` on the same extractions
   * - widest pass and phase PMOS (um)
     - 1.04, against 1.725 in attempt 1 and 1.365 at 92b39a6
     - ``yolk.cells.divider.Devices.widest`` at 0ab5e7c
   * - clean
     - drc, lvs, abutment, lef, pex and original for yolk_clkdiv2, licon.9 (least gap 0.13 um) and cuts (58 connections on 161 cuts)
     - ``python -m yolk.build yolk_clkdiv2 --commit``, then ``signoff run signoff/yolk.toml --only drc,lvs,abutment,lef,pex,original -v``, ``python -m yolk.checks.licon9 build/gds`` and ``python -m yolk.checks.cuts build/gds`` at 0ab5e7c

The tall CK pad is what costs the sizing. Its notch must reach 0.13
above the upper cut, and psdm must enclose every P finger above it by
0.145, so pass_m's and the phase inverter's PMOS stop at 1.04 um (a
three-cut finger between 1.04 and 1.085 sits lower in the band, because
its li must keep clear of the VPWR rail). The 25-site drawing at 92b39a6
puts the CK pad's cuts side by side in the upper row and keeps 1.365.

The gaps between gate columns show where the 11.015 um go. Each gap is
measured from one gate's left edge to the next, and the least gap is
what the devices alone need (a diffusion break, a shared terminal or an
uncontacted one), from ``yolk.cells.divider.Plan`` at 0ab5e7c:

.. list-table::
   :header-rows: 1

   * - between
     - gap (um)
     - devices alone (um)
     - what holds the rest
   * - slave keeper and pass_m
     - 1.57
     - 1.09
     - S1's crossing, the narrow CKB pad and S2's crossing, each 0.19 of li1 from the next
   * - pass_m and the phase inverter
     - 1.165
     - 1.09
     - MA's crossing and the CK pad's poly, 0.23 from the inverter's gate
   * - the phase inverter and pass_s
     - 1.525
     - 1.09
     - the CK pad of pass_s and the master keeper, 0.23 of poly from the inverter's gate, and S1's crossing
   * - the last gate and the right edge
     - 0.775
     - 0.62
     - the S1 pad's npc, 0.145 from the edge, with the pad 0.23 of poly from the RESET_B gate beside it

Every other pair of columns stands at its least gap. Together that is 1.145 um over the 9.87 um that the devices need in
this order, and 23 sites would need 0.435 of it. The upper row cannot
take these pads. The crossings run through both rows, and the field
poly that joins the P gates of the four clocked columns lies at the
upper row's height between the slave keeper and pass_m and between the
phase inverter and the master keeper, so a pad of another net cannot
stand there. A pad that carries a met1 landing needs two mcons side by
side on li 0.73 um wide, so only pads reached in li (CK, and CKB through
its hanging column) can be narrow or tall. The one such pad left is the
CK pad of pass_s and the master keeper. The generator of 0ab5e7c with
that pad made narrow computes 10.915 um (not drawn), 0.335 short of 23
sites, so this order does not reach the goal with two licon rows.
