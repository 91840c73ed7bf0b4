Routed block
============

The routed block, ``yolk_clock_block``, is a small clock tree built only
from Yolk cells and placed and routed by OpenROAD through
OpenROAD-flow-scripts (ORFS) on the ``yolk12t`` site. It exists to show that
the cells, their LEF and the site work in a real flow, and signoff's routed
check runs DRC and LVS on its GDS.

The input clock enters through one ``yolk_clkbuf_4`` (``input_buffer``)
and one ``yolk_dlygate4`` (``delay``), which drives one ``yolk_clkinv_4``.
That drives two more ``yolk_clkinv_4``, and each of those drives two
``yolk_clkinv_2``, one per output. Outputs clk_0 to clk_3 therefore carry
the inverted clock, three inverting stages after the delay gate. The
input buffer also drives a trunk of one ``yolk_clkbuf_16`` (``trunk``)
and one ``yolk_clkinv_8`` (``trunk_leaf``), which carries the inverted
clock to clk_4 without the delay gate. ``yolk_tap_1`` enters through
``tapcell`` and ``yolk_fill_1`` through filler insertion, so every row
cell drawn so far is used. One ``yolk_conb_1`` drives the two constant
outputs.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - block clock, 4 ns period in the SDC
   * - clk_0, clk_1
     - output
     - inverted clock through ``branch_west``
   * - clk_2, clk_3
     - output
     - inverted clock through ``branch_east``
   * - clk_4
     - output
     - inverted clock through ``trunk`` and ``trunk_leaf``
   * - tie_hi, tie_lo
     - output
     - constant 1 and 0 from the tie cell's HI and LO

A one-stage inverter's rise / fall moves with temperature much more than
with process. On the extracted cells yolk_clkinv_4 reads 1.07 at tt
25 C, 0.93 at ss 100 C, 1.24 at ff -40 C 1.95 V and 1.35 at ss -40 C,
while the two-stage cells stay within 0.97 to 1.04 at all four points,
because each stage's rise drives the other's fall (design review W2).
The library states balance at tt and ss only. A clock output that must
hold its duty cycle from -40 to 100 C is therefore taken through a
buffer or through an even number of inverters of the same size, never
through one inverter alone. clk_0 to clk_3 pass three inverters after
the delay gate and clk_4 one after the trunk's buffer, an odd count in
both, so this block holds their duty cycle only at tt and ss.

The netlist (``block/yolk_clock_block.v``) is structural Verilog and goes in
as ``SYNTH_NETLIST_FILES``, so Yosys only copies it. The SDC
(``block/yolk_clock_block.sdc``) sets the 4 ns clock, a 50 ps input
transition, 5 fF on each output and an output delay of 0.4 ns. The outputs
rise from the falling clock edge and are captured at the next rising one, so
the paths have half a period, and the delay gate alone takes about 0.6 ns
of it. With a 2 ns clock the worst slack is -0.23 ns and the total negative
slack -0.93 ns, from ``make block`` on a copy taken at 9275200 whose SDC
sets a 2.0 ns period (``6_finish.rpt``). The SDC also propagates the clock
from the start, because the buffer and inverter tree is the clock tree and
CTS is left out. With an ideal clock, STA checked no pin's slew at all, its
slew-limit query returned an unset value, and ORFS's stage report failed in
some runs (2 of 6 runs of ``make block`` on 2 cores, with a "domain error"
in ``report_metrics``). With the clock propagated, the limit reads 1.5 ns in
every run (6 of 6).

Running the flow
----------------

``make block`` writes the merged LEF, then runs ORFS one stage at a time::

   make -C $FLOW_HOME DESIGN_CONFIG=$PWD/block/config.mk WORK_HOME=$PWD/build/block STAGE

for the stages ``synth`` and ``do-floorplan`` through ``do-finish`` and
``do-gds``. The ``do-`` targets run a stage without remaking the earlier
ones. This matters because ORFS copies the netlist with its own time stamp,
which leaves the synthesis result older than its inputs, so a plain
``make cts`` would run the whole flow again. Each stage's output goes to
``build/block/STAGE.log``, and a failing stage stops the target with its
name and the log's last lines. The final database and GDS are copied to
``build/block/6_final.odb`` and ``build/block/6_final.gds``, where
signoff's ``[routed]`` entry reads them. The target ends with the antenna
check below. ``make check`` runs it before the sign-off.

The platform
------------

``block/platform/yolk12t`` is selected by ``PLATFORM_DIR``. It reads the
kit's technology LEF, RC, KLayout and fill files in place, under
``$FLOW_HOME/platforms/sky130hd``. Nothing of the kit is copied.

.. list-table::
   :header-rows: 1

   * - file
     - holds
   * - config.mk
     - the kit's ``sky130_fd_sc_hd.tlef`` as ``TECH_LEF``,
       ``build/block/yolk12t_merged.lef`` as ``SC_LEF``,
       ``lib/yolk_tt_025C_1v80.lib`` and ``build/gds/*.gds``,
       ``PLACE_SITE = yolk12t``, ``yolk_tap_1`` and ``yolk_fill_1``, and
       ``DONT_USE_CELLS`` (the tap, fill and delay gate cells)
   * - make_tracks.tcl
     - li1 and met1 at x 0.23 / 0.46 and y 0.17 / 0.34, met2 to met5 as
       the kit
   * - global_connect.tcl
     - VPWR and VPB to VDD, VGND and VNB to VSS
   * - pdn.tcl
     - met1 followpins 0.48 wide on the rails, met4 and met5 straps as the
       kit (1.6 wide, pitch 27.14 and 27.2), met5 as the supply pins
   * - tapcell.tcl
     - ``tapcell -distance 14`` with ``yolk_tap_1``
   * - setRC.tcl
     - sources the kit's ``setRC.tcl``, because several steps read this file
       from ``PLATFORM_DIR`` directly

``SC_LEF`` must define the site before any cell, so ``python -m yolk.block
lef`` writes one file with ``SITE yolk12t`` from ``lef/yolk12t.lef`` first
and then every cell LEF in ``lef/``. The tie variables name
``yolk_conb_1`` (HI and LO), but ``repair_tie_fanout`` is skipped, because
it would replace the block's one dont_touch tie by one tie per load, and
each tie pin drives a single output anyway. There is no antenna diode, so
both antenna repairs are off.

The core starts 10 sites and one row in from the die corner. The li1 and
met1 tracks count from the die origin, so this keeps them on the cells' own
pin grid. The core holds one VDD and one VSS strap on met4 and on met5 at
the kit's pitch (27.14 and 27.2 um per pair). A core under about 29 um
would lose the VSS strap.

What the flow may not change
----------------------------

The block exists to exercise our cells, so no step may resize, buffer or
remove them. A hook after synthesis (``block/dont_touch.tcl``) connects the
supplies and then marks every instance and every signal net ``dont_touch``.
The supplies come first because ``global_connect`` skips an instance once it
is ``dont_touch``. VDD and VSS stay free, because ``pdngen`` must add pins to
them.

The facts below come from short OpenROAD scripts (OpenROAD 26Q2) run on
copies of the block's databases after ``make block``, at 53e2eb5 and, where
they concern the dont-use list, at 9275200. They predate yolk_clkbuf_16
and were not run again with it in the library.

OpenROAD's resizer keeps ``yolk_clkbuf_4`` out of its buffer list, because
by default a name that holds CLKBUF marks a clock buffer. It does not insert
the cell as a new buffer, but it may still size an existing buffer to it.
Its only buffer is then ``yolk_dlygate4``, which ``report_buffers`` lists as
its buffer and as the buffer chosen for hold fixing. On the placed block
with ``dont_touch`` lifted, ``buffer_ports`` put a ``yolk_dlygate4`` on each
of the four clock outputs, and ``repair_design`` against a 0.1 ns slew limit
inserted a ``yolk_dlygate4`` and resized the delay gate to
``yolk_clkbuf_4``. The platform therefore lists ``yolk_dlygate4`` in
``DONT_USE_CELLS``. ORFS passes that list to ``set_dont_use`` in global
placement, resizing, CTS and global routing. The floorplan step does not,
and its ``repair_timing`` stays off. With the delay gate dont-use the
resizer has no buffer left, and ``report_buffers``, ``repair_design``,
``buffer_ports`` and ``clock_tree_synthesis`` stop with RSZ-0022. The routed
block is unchanged by the dont-use list (its DEF at 9275200 equals the one
at 53e2eb5).

CTS takes ``yolk_clkbuf_4`` by its name. Of the library's two buffers, its
inferred list holds ``yolk_clkbuf_4`` alone. On a copy of the block with
eight of the kit's flip-flops (``sky130_fd_sc_hd__dfxtp_1``) on each clock
output net and every kit cell dont-use, CTS inserted ``yolk_clkbuf_4`` on
each of the seven clock nets from ``clk_root`` down. ``set_cts_config
-clock_buffer_string`` sets the name pattern of a clock buffer for CTS and
the resizer alike. With the string ``dlygate``, CTS built its trees from
``yolk_dlygate4``. With a string that matches no cell, the resizer
counted ``yolk_clkbuf_4`` as a data buffer, and CTS still ran with the delay
gate dont-use and took ``yolk_clkbuf_4``.

The block's own tree stays out of CTS. It is written out in the netlist, every instance
in it is ``dont_touch``, and CTS crashes on it. CTS follows the clock through
buffers and inverters, and it stops with signal 11 (in
``TritonCTS::separateMacroRegSinks``) at a leaf inverter whose output net
ends on a port and holds no cell input. On the placed block it crashed with
every buffer list tried (the inferred one, ``yolk_clkbuf_4``,
``yolk_dlygate4`` and both), and with the delay gate dont-use once a clock
buffer string that matches no cell gave the resizer a buffer. On the copy with flip-flops it crashed with
flip-flops on two of the four leaf nets, and it finished with flip-flops on
all four.

.. list-table::
   :header-rows: 1

   * - setting
     - effect
   * - ``DONT_USE_CELLS`` (platform)
     - ``yolk_tap_1``, ``yolk_fill_1`` and ``yolk_dlygate4`` are not
       chosen by any repair step or by CTS
   * - ``block/no_buffer.tcl`` before resize and CTS
     - ``repair_design`` and ``clock_tree_synthesis`` are reported in the
       stage log and left out. Without it, both steps stop with RSZ-0022
   * - ``REMOVE_ABC_BUFFERS = 1``
     - the floorplan runs ``remove_buffers``, which keeps the
       ``dont_touch`` buffers, instead of ``repair_timing``
   * - ``GPL_TIMING_DRIVEN = 0``
     - global placement without timing-driven resizing
   * - ``DONT_BUFFER_PORTS = 1``
     - no port buffers
   * - ``SKIP_CTS_REPAIR_TIMING``, ``SKIP_INCREMENTAL_REPAIR``,
       ``SKIP_LAST_GASP``
     - no timing repair after CTS or global routing

``OR_SEED`` is 42, and two runs of ``make block`` at 212c1b6 placed every instance at the same
position.

Results
-------

All figures below come from the ``make block`` step of ``make check`` at
commit e80420f, with the trunk on clk_4 and every cell at the sizing
loop's sizes, read from the flow's ``6_report.json``, ``6_finish.rpt``,
``5_2_route.log`` and ``6_final.def`` under ``build/block``. The flow
time is read from the time stamps of the merged LEF and of the last
stage's log, because the target prints its own count to the console
only.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - die
     - 40.94 x 40.80 um (1670.35 um\ :sup:`2`)
   * - core
     - 31.74 x 32.64 um, 8 rows of 69 sites (1035.99 um\ :sup:`2`)
   * - utilisation
     - 14.3 % (148.27 um\ :sup:`2` of logic and tap cells over the core)
   * - signal wiring
     - 140 um (met1 39 um, met2 75 um, met3 25 um), 37 vias
   * - flow time
     - 50 s from ``synth`` to ``gds``, ``NUM_CORES = 2``

.. list-table::
   :header-rows: 1

   * - cell
     - instances
   * - yolk_clkbuf_4
     - 1 (input_buffer)
   * - yolk_dlygate4
     - 1 (delay)
   * - yolk_clkinv_4
     - 3 (root, branch_west, branch_east)
   * - yolk_clkinv_2
     - 4 (leaf_0 to leaf_3)
   * - yolk_clkbuf_16
     - 1 (trunk)
   * - yolk_clkinv_8
     - 1 (trunk_leaf)
   * - yolk_conb_1
     - 1 (tie)
   * - yolk_tap_1
     - 10
   * - yolk_fill_1
     - 473

Taps. ``tapcell -distance 14`` places tap columns at x = 18.40 um and
x = 32.20 um, 13.80 um and 27.60 um into the core. The bottom and top rows
hold both columns, and the six rows between them hold one each, in
turn (18.40 in rows 2, 4 and 6, counting the bottom row as 0, and 32.20 in
rows 1, 3 and 5), like the kit's checkerboard. The clock cells sit
between x = 5.98 and 32.20 um. The input buffer, the delay gate and the
trunk lie in row 3, with trunk_leaf ending against the tap at 32.20. The
yolk_clkinv_4 tree takes rows 1, 2 and 4, and the leaves sit two in row 0
and two in row 7. The four-site tie sits in row 2 at x = 10.12 um, left
of root.

Detailed routing. The router reported no violation after its first
iteration. The final DRC report (``5_route_drc.rpt``) is empty.

Antennas. The flow's ``check_antennas`` after detailed routing found 0 net
and 0 pin violations, and its report file (``drt_antennas.log``) is empty.
No violation is listed, so ``plan:block:antennas`` has left
``signoff/pending``.

Timing at tt. The flow times with our tt Liberty,
``lib/yolk_tt_025C_1v80.lib``, and the parasitics that OpenRCX extracts
from the routed block with the kit's rules (``rcx_patterns.rules``). The
tree's paths are reported as clock-to-output paths against the output
delay.

.. list-table::
   :header-rows: 1

   * - check
     - path
     - arrival after the clock edge
     - slack
   * - max
     - clk falling to clk_0 rising (input_buffer, delay, root, branch_west, leaf_0)
     - 0.84 ns
     - 0.76 ns
   * - min
     - clk rising to clk_4 falling (input_buffer, trunk, trunk_leaf)
     - 0.19 ns
     - 0.59 ns

The input buffer takes 0.09 ns of each path and the delay gate 0.61 ns.
On the trunk, yolk_clkbuf_16 takes 0.08 ns and yolk_clkinv_8 0.02 ns.
The worst negative slack and the total negative slack are 0, and no
slew, capacitance or fanout limit is broken. The flow's report rounds to
10 ps.
A picture of the routed block, rendered by the flow, is at
``build/block/reports/yolk12t/yolk_clock_block/base/final_all.webp.png``.

Sign-off. The whole ``signoff run signoff/yolk.toml`` of that ``make
check`` reads 495 routed instances and finds ``uses/`` passed for all
nine drawn cells, LVS matched (35 devices), and no violation in Magic's
or KLayout's DRC. The two cells that are not drawn yet are open items.

The antenna check
-----------------

signoff does not judge antennas, so ``python -m yolk.block antennas REPORT
LOG`` reads the flow's report and the route log. The report file lists
each violated net, pin and layer, and it is empty when nothing is
violated. The counts therefore come from the same check's summary in the
log (ANT-0002 for nets, ANT-0001 for pins) and must agree with the nets and
pins that the file lists. A missing file, a line the script cannot read or
counts that disagree fail the check. With violations, the check passes as
open only while ``signoff/pending`` holds the row ``plan:block:antennas``
naming exactly the count of violated nets, for example::

   plan:block:antennas    3 antenna violations on the clock nets (no diode cell yet)

A clean report with that row still in place fails, so the row is dropped
as soon as the block is clean. ``tests/test_block.py`` covers each case.
