The yolk12t template
====================

Every Yolk cell is drawn on one template: a row of 12 tracks of 0.34 um,
4.08 um high, on our own site ``yolk12t`` (0.46 x 4.08 um, CLASS CORE,
SYMMETRY Y). Rows flip about the rails, so a cell shares VGND with the
row below and VPWR with the row above. Any two cells must abut in any
flip, which is why every shape keeps half its relaxed spacing from the
cell edges. All numbers are in um with the origin at the cell's
lower-left corner, and all of them live in ``yolk/template.py`` or come
from the relaxed rule table through ``yolk/rules.py``.

Rows and tracks
---------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - height
     - 4.08 (12 tracks of 0.34)
   * - width
     - a whole number of 0.46 sites
   * - horizontal tracks (li1, met1)
     - offset 0.17, pitch 0.34
   * - vertical tracks (li1, met2)
     - offset 0.23, pitch 0.46
   * - usable pin tracks
     - y 0.51 to 3.57 (tracks 0.17 and 3.91 lie under the rails)
   * - VGND rail
     - met1, y -0.24 to 0.24, full width
   * - VPWR rail
     - met1, y 3.84 to 4.32, full width
   * - rail li1
     - 0.19 wide under each rail, one mcon per site at x = 0.23 + 0.46 k
   * - areaid.standardc (81/4), prBoundary (235/4)
     - exactly the cell box

The plan had a 0.17 li1 strip under the rails. That is the kit's li1
width, below our relaxed 0.19, so the strip is 0.19 wide. The drain
columns then end 0.285 from the rail line.

Wells, implants and diffusion bands
-----------------------------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - NMOS diffusion
     - y 0.265 to 1.115 (fingers up to 0.85)
   * - gate contact band
     - y 1.115 to 1.775 (0.66)
   * - PMOS diffusion
     - y 1.775 to 3.815 (fingers up to 2.04)
   * - N-well
     - y 1.575 to 4.27, x -0.19 to width + 0.19
   * - nsdm, psdm
     - y 0 to 1.63 and 1.63 to 4.08, x 0 to width
   * - poly licons
     - y 1.325 to 1.495
   * - poly endcap to the top and bottom edges
     - 0.115 (design review R1)
   * - diffusion, tap, npc to any edge
     - at least 0.145
   * - poly to any edge
     - at least 0.115
   * - li1 to any edge, rails aside
     - at least 0.095
   * - smallest finger
     - 0.65 wherever a terminal is contacted, which every finger drawn so far is (design review V2); 0.44 for the models (design review R2)

The N-well edge sits 0.20 below the PMOS band, which is our relaxed
diffusion enclosure, and 0.46 above the NMOS band. The nsdm and psdm
implants meet at an edge of their own (``IMPLANT_EDGE``), 0.145 below
the PMOS band, and stop at the cell box. That is the psdm enclosure of
P-diffusion, 0.125 (SkyWater SKY130 PDK documentation, Periphery rules,
psdm.5a), plus our 0.02. The plan let the implants reach 0.19 past the
top and bottom edges, but the tap cell's implants differ from the logic
cells', and across a rail they would cover the flipped row's opposite
tap (Magic then reads part of an N-tap as a P-tap).

The implant edge is kept apart from the well edge because of licon.9,
which asks for 0.11 between a poly licon and psdm (Periphery rules,
licon.9), 0.13 with our margin. The first cells had their implant edge
on the well edge at 1.575 and their poly licons up to 1.515, a gap of
0.06 (design review S1). Neither of the kit's decks reports this. Magic
holds only its combined 0.235 from a poly contact to P-diffusion
(licon.9 + psdm.5a), and the KLayout deck holds no licon.9. ``make
check`` therefore runs our own drawn-layer check, ``python -m
yolk.checks.licon9 build/gds``, which measures every poly licon (licon
over poly and off diffusion) to psdm in every built cell and fails below
0.13. It also fails on a missing or empty folder and on a GDS that it
cannot read.

The band sits 0.08 higher than the plan's first numbers (1.035 to
1.695), inside the freedom that the plan leaves until yolk_clkinv_4 is
benched. Two things set it:

* The tap cell. Its P-tap must lie in psdm that begins 0.40 above VGND
  (see below), so it needs 0.40 + 0.145 + 0.81 under the well less
  0.15, which puts the well edge at 1.505 or higher.
* The poly contacts. They need 0.21 above the NMOS band (licon.14),
  then the 0.17 cut, 0.13 to psdm (licon.9) and 0.145 from psdm to the
  PMOS band (psdm.5a), 0.655 in all. The li1 pad over them must also
  cross the track at y = 1.53.

The price is the PMOS to NMOS finger ratio, 2.04 / 0.85 = 2.4 where the
plan had 2.75. The balanced inverter wants about 2.4 anyway once the ss
corner is held (doc/cells.rst).

Gate band
---------

Fingers run straight from the NMOS endcap to the PMOS endcap at the
contacted gate pitch of 0.47 (0.15 gate, two 0.075 spacings and a 0.17
licon). In the band, one poly pad over the fingers carries the two poly
licons of the input, side by side at 0.36 pitch, with npc 0.12 around
them. A cell of several stages (yolk_clkbuf_4, yolk_clkbuf_16,
yolk_dlygate4) has one such pad per stage, all in the same row, and each
stage's input reaches its pad through two mcons, in that row or in a
column over a long gate (doc/cells.rst). Two pads that come closer than
the npc spacing of 0.29 share one npc shape, which covers the gap
between them.

A stage of up to eight fingers is folded on one diffusion per device.
Its drains alternate with its sources, so each drain between two fingers
serves both, and every source runs to a rail. The pad covers all the
fingers, and each drain joins its N and P columns in met1 over it, as a
stage of two fingers does. The joints are then tied in met1 along both
rows of via stacks, the one below the band and the one above it, so the
output is one met1 shape. yolk_clkinv_8 folds four fingers and
yolk_clkbuf_16's second stage eight.

An inverter may instead have its joints beside the pad (``joint =
"beside"`` in its cell file; yolk_clkinv_2, yolk_clkinv_4 and
yolk_clkinv_8). A strip of poly 0.17 high, level with the contacts,
joins the fingers, and the pad sits on the strip where its li1 is clear
of every joint: between two joints over the middle fingers where it fits
there, which adds no poly, and otherwise past the fingers, as far from
the joint as the cell's edges allow. Each joint is then a met1 line 0.16
wide between its two stacks, which crosses the strip and no li1 of the
input, and folded joints are tied by met1 0.16 high along the outer ends
of the stacks, which leaves the track at 1.53 free for a router's via on
the pad. What it changes on each inverter is in doc/cells.rst.

The 0.66 band holds the 0.655 that a poly contact needs, so the
contacts have a window of one 0.005 grid step:

.. list-table::
   :header-rows: 1

   * - limit
     - rule
     - licon bottom
   * - lowest
     - 0.21 above the NMOS band at 1.115 (licon.14)
     - 1.325
   * - highest
     - 0.13 below the implant edge at 1.63 (licon.9)
     - 1.33

The contacts sit at the lowest row, 1.325 to 1.495, which leaves 0.135
to psdm. The pad's li1 covers the cuts and stretches up to the
horizontal track at 1.53, so it spans 1.325 to 1.535. Each step that
the PMOS band moves up would widen the window by one grid step and
narrow the widest PMOS finger by as much.

An NMOS finger of 0.65 holds its two licons 0.06 from its ends, so the
li1 over them reaches 0.04 past the diffusion. Such a finger is drawn
0.02 below the top of the NMOS band, at y 0.445 to 1.095, to keep that
li1 0.19 from the pad's. A poly contact can also sit outside the band,
beside an NMOS finger and 0.21 from its diffusion (licon.14), in nsdm
and away from psdm. yolk_conb_1 stacks the two licons of LO there,
because the licon row has room for one pad of two cuts only in its
four sites (Cells, yolk_conb_1).

Taps and fill
-------------

yolk_tap_1 is one site wide. It holds a P-tap (y 0.545 to 1.355) tied to
VGND and an N-tap (y 2.725 to 3.535) tied to VPWR, each 0.17 x 0.81 with
two licons and an li1 strap to its rail. Its implants run in four bands
so that every corner of the cell carries the same implant as the logic
cells' corners:

.. list-table::
   :header-rows: 1

   * - band
     - implant
     - why
   * - 0 to 0.40
     - nsdm
     - the logic cells' implant along VGND
   * - 0.40 to 2.03
     - psdm
     - around the P-tap, and 0.40 past the implant edge so that it shares an edge with the neighbours' psdm
   * - 2.03 to 3.68
     - nsdm
     - around the N-tap, 0.40 from the neighbours' nsdm
   * - 3.68 to 4.08
     - psdm
     - the logic cells' implant along VPWR

The band boundary at 2.03 is computed from the implant edge, not from
the well edge. With the P-tap's psdm ending on the implant edge, a tap
and a logic cell met only at a corner of the implants, and KLayout's
nsdm and psdm width and spacing checks failed there (a signoff abutment
run on the first drawing). Left at 1.975 beside a cell whose implant
edge is 1.63, the tap leaves nsdm 0.345 apart and a psdm neck of 0.345,
under the kit's 0.38 (design review T1). yolk_fill_1 holds only rails,
well, implants and the body labels.

Logic cells up to 60 sites hold no taps. A block places a column of
yolk_tap_1 with ``tapcell -distance 14``.

Pins and labels
---------------

Signal pins are li1 shapes with a 67/5 text in the top cell, each over at
least one crossing of a vertical and a horizontal track in the usable
band. Rails are labelled on met1 (68/5), VPB on the N-well (64/5) and
VNB on the P-well label layer (64/59). The tap cell has VPWR and VGND
only.

Cells drawn since design review U5 carry landings. An inverter or
buffer asks for them with ``landings = true`` in its cell file, and the
tie draws its own. Each signal pin then holds a whole mcon on a track
crossing, with its label on that crossing, so a router lands its via
inside the pin without li1 of its own. The output's landing needs a
drain column that lies on a vertical track, and the generator moves the
last stage right until one does, which cost yolk_clkinv_8 and
yolk_clkbuf_16 a site each. Where that move would take the cell past its
sites, the output lands instead on a tab of li1, 0.19 high, from the
drain column to the nearest track, with the router's mcon clear of the
stacks' mcons and its met1 clear of the rails (yolk_clkinv_2 and
yolk_clkinv_4, whose tab overlaps a finger by 0.015). The input's pad is
stretched up over the track at y 1.53 where an mcon fits clear of the
other nets' li1 and met1; beside the joints the landing is a column of
li1 of its own that reaches up from the pad. The PMOS columns then start
at least 0.17 above the landing wherever it lies, because the columns
leave no gap beside them wide enough for it. Of the cells drawn before
U5, yolk_clkinv_2 and yolk_clkinv_4 took landings with their joints
beside the pad (8642153), and the others keep their pins.

Single-cut places
-----------------

Every poly contact, mcon and via stack has at least two cuts, and every
source or drain terminal holds as many licons as fit along the finger,
never fewer than two. The only places that hold one cut are:

.. list-table::
   :header-rows: 1

   * - place
     - cells
     - why
   * - rail mcon of a one-site cell
     - yolk_tap_1, yolk_fill_1
     - one mcon per site, so the rail of a single site holds one. The row's rail is redundant once the cell abuts another.

``make check`` runs a second drawn-layer check beside the licon.9 check,
``python -m yolk.checks.cuts build/gds``. It pairs every licon, mcon
and via of each built cell with the two shapes that it joins, taking a
gate as the split between a source and a drain, and fails on any
connection that rests on one cut elsewhere and on any cut that joins
nothing on one side.

A drain or source column may hold fewer licons than fit when its li1
would come within 0.19 of a rail or of the input pad. The PMOS fingers
of yolk_clkinv_4 hold five rather than six licons for that reason.
