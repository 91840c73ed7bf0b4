Routed block
============

The routed block, ``yolk_clock_block``, is a small clock block built only
from Yolk cells and placed and routed by OpenROAD through
OpenROAD-flow-scripts (ORFS) on the ``yolk12t`` site. It shows that the
cells, their LEF and the site work in a real flow, and signoff's routed
check runs DRC and LVS on its GDS. It holds two kinds of clock tree: one
written out by hand in the netlist, and one that the flow's CTS builds
from ``yolk_clkbuf_4`` for a bank of ``yolk_clkdiv2`` dividers.

The input clock enters through one ``yolk_clkbuf_4`` (``input_buffer``)
and one ``yolk_dlygate4`` (``delay``), which drives one ``yolk_clkinv_4``.
That drives two more ``yolk_clkinv_4``, and each of those drives two
``yolk_clkinv_2``. Each leaf drives its own clock output (clk_0 to clk_3)
and the clock pin of one divider (bank_0 to bank_3). The input buffer also
drives a trunk of one ``yolk_clkbuf_16`` (``trunk``) and one
``yolk_clkinv_8`` (``trunk_leaf``), whose net clk_4 goes to the clk_4
output and to the other 16 dividers (bank_4 to bank_19). The netlist
connects those 16 clock pins to clk_4 directly, and CTS puts its buffers
in between. Every divider is cleared by the block input rst_n (active
low) and drives one bit of the div output. One ``yolk_conb_1`` drives the
two constant outputs. ``yolk_tap_1`` enters through ``tapcell`` and
``yolk_fill_1`` through filler insertion, so every row cell drawn so far
is used.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - input
     - output
   * - input_buffer
     - yolk_clkbuf_4
     - clk
     - clk_in
   * - delay
     - yolk_dlygate4
     - clk_in
     - clk_late
   * - root
     - yolk_clkinv_4
     - clk_late
     - clk_root
   * - branch_west, branch_east
     - yolk_clkinv_4
     - clk_root
     - clk_west, clk_east
   * - leaf_0, leaf_1
     - yolk_clkinv_2
     - clk_west
     - clk_0, clk_1
   * - leaf_2, leaf_3
     - yolk_clkinv_2
     - clk_east
     - clk_2, clk_3
   * - trunk
     - yolk_clkbuf_16
     - clk_in
     - clk_trunk
   * - trunk_leaf
     - yolk_clkinv_8
     - clk_trunk
     - clk_4
   * - bank_0 to bank_3
     - yolk_clkdiv2
     - CLK on clk_0 to clk_3, RESET_B on rst_n
     - div[0] to div[3]
   * - bank_4 to bank_19
     - yolk_clkdiv2
     - CLK on clk_4 through CTS's buffers, RESET_B on rst_n
     - div[4] to div[19]
   * - tie
     - yolk_conb_1
     -
     - tie_hi, tie_lo

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - block clock, 4 ns period in the SDC
   * - rst_n
     - input
     - clears every divider while low
   * - clk_0, clk_1
     - output
     - inverted clock through ``branch_west``
   * - clk_2, clk_3
     - output
     - inverted clock through ``branch_east``
   * - clk_4
     - output
     - inverted clock through ``trunk`` and ``trunk_leaf``
   * - div[19:0]
     - output
     - one divider's Q each, half the clock frequency
   * - tie_hi, tie_lo
     - output
     - constant 1 and 0 from the tie cell's HI and LO

Every divider's clock is an odd number of inverters away from clk, so the
dividers toggle on the falling edge of clk. Q is low while rst_n is low.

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
both, so this block holds their duty cycle only at tt and ss. The
dividers use only the rising edge of their clock, so their outputs do not
depend on it.

The netlist (``block/yolk_clock_block.v``) is structural Verilog and goes in
as ``SYNTH_NETLIST_FILES``, so Yosys only copies it. The SDC
(``block/yolk_clock_block.sdc``) sets the 4 ns clock, a 50 ps input
transition on clk and rst_n, 5 fF on each output and an output delay of
0.4 ns. rst_n has an input delay of 0.4 ns, so the dividers' recovery and
removal are timed against it. The clock outputs rise from the falling clock
edge and are captured at the next rising one, so the paths have half a
period, and the delay gate alone takes about 0.6 ns of it. The SDC also
propagates the clock from the start, because the hand-written tree is in
place before CTS. With an ideal clock, STA checked no pin's slew at all,
its slew-limit query returned an unset value, and ORFS's stage report
failed in some runs (2 of 6 runs of ``make block`` on 2 cores, with a
"domain error" in ``report_metrics``, at 9275200). With the clock
propagated, the limit read 1.5 ns in every run (6 of 6).

Running the flow
----------------

``make block`` writes the merged LEF and checks the clock network (below),
then runs ORFS one stage at a time::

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
check below and with the latency summary of CTS's tree. ``make check`` runs
it before the sign-off.

The clock network check
-----------------------

CTS follows the clock through buffers and inverters, and on this OpenROAD
(26Q2) it stops with signal 11 (in ``TritonCTS::separateMacroRegSinks``)
at an inverter whose output net holds no cell input, such as a leaf that
drives only a port. Every net that an inverter drives in the clock network
must therefore end on at least one cell input. ``python -m yolk.block
clocks NETLIST SDC`` checks this before the flow runs. It reads the clock
ports from the SDC's ``create_clock`` commands and the block's structural
Verilog, and it finds each cell's inputs, outputs and function from its
family (``cells/CELL.toml`` and ``yolk/families.py``). From the clock
ports it walks through every cell that is not a flop, so a net behind the
first inverter is checked too, and it stops at the dividers' clock pins.
Each inverter whose output net reaches no cell input is named with its
net, for example::

   clocks: net clk_4 of inverter trunk_leaf (yolk_clkinv_8) reaches no cell input

and the target stops. A missing file, a statement it cannot read, an
undeclared net, a cell without a cell file, a pin the cell does not have
or an SDC with no clock port fails the check as well. The first block, whose
five leaf inverters drove only ports, fails on all five nets. The
netlists of ``tests/cases/block`` cover one net that breaks the rule, one
that just meets it (one divider on the leaf), an inverter chain whose
second net breaks it, an inverter behind a divider's Q (outside the clock
network, so it passes) and a garbled netlist.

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

The dividers set the core's size. ``tapcell -distance 14`` places tap
columns 13.8 um apart, every other one in each inner row and all of them in
the bottom and top rows. A segment between two taps of an inner row holds
59 sites, room for two dividers, and most of the shorter segments, at
the row ends and in the bottom and top rows, hold one. The core of 110
sites by 11 rows was sized for the 28-site divider, at 55.4 %
utilisation, and holds the 23-site divider at 47.1 %. The first clean divider
(the divsafe branch at 5777188, 34 sites) fitted once in a segment, so the
bottom and top rows held none, a core of 112 sites by 12 rows left five
dividers without a place (DPL-0036 in detailed placement), and 150 sites by
12 rows placed all 20 at 44.5 %.

The core starts 10 sites and one row in from the die corner. The li1 and
met1 tracks count from the die origin, so this keeps them on the cells' own
pin grid. The straps on met4 and met5 follow the kit's pitch (27.14 and
27.2 um per pair), which gives this core two VSS straps and one VDD strap
on each layer. A core under about 29 um would lose the VSS strap.

What the flow may not change
----------------------------

The block exists to exercise our cells, so no step may resize, buffer or
remove the hand-written ones. A hook after synthesis
(``block/dont_touch.tcl``) connects the supplies and then marks every
instance and every signal net ``dont_touch``, except the dividers and the
nets on their clock pins, which CTS must rebuild. The supplies come first
because ``global_connect`` skips an instance once it is ``dont_touch``.
VDD and VSS stay free, because ``pdngen`` must add pins to them. The
dividers need no protection of their own. Each drives an output, so the
flow keeps it, and the library has no other divider to size it to.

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
gate dont-use and took ``yolk_clkbuf_4``. These probes ran on the first
block, before the bank.

CTS now runs, with two hooks. ``block/cts.tcl``, before CTS, sets
``set_cts_config -clock_buffer_string yolk_clkbuf_4``, and CTS reports
``yolk_clkbuf_4`` as its root, sink and only clock buffer. The same string
leaves ``yolk_clkbuf_16`` outside the clock buffers, so the resizer lists
it as its buffer and its hold buffer within the CTS step
(``report_buffers`` on the placed block). Without the string, CTS stops
with RSZ-0022, because the resizer has no buffer at all. The step's timing
repair is off and ``-repair_clock_nets`` added nothing, so the routed block
holds no ``yolk_clkbuf_16`` but the trunk.

``block/cts.tcl`` also passes every ``dont_touch`` net to ``-skip_nets``,
except the clock port's own net. Without the skip list, CTS tries to rebuild every net of the
hand-written tree that has two sinks or more and stops with ODB-0370
("Attempt to disconnect term A of dont_touch instance trunk"). A skipped
net is still walked through, but a skipped root is not: with clk in the
list, CTS found no clock net at all. ``block/cts_report.tcl``, after CTS,
writes CTS's own summary (``report_cts``) to ``4_cts_tree.rpt`` and the
latency of each divider's clock pin to ``4_cts_clocks.rpt``, with the
tree that clocks it (``cts`` where CTS's buffer drives the pin, ``hand``
where a ``dont_touch`` cell does). ``python -m yolk.block latency`` reads
that file at the end of ``make block`` and writes the least and greatest
latency and the skew of each tree and of the whole clock to
``4_cts_latency.rpt``. A missing report, a line it cannot read or a report
without registers fails it, and so does the Tcl step when STA sees no
register on a clock.

Three runs on copies of the block at 3a52691, before the divider's layout
was merged, show what the netlist must keep. They read stand-in views of
the divider that were never committed (a LEF abstract of 23 sites with
CLK, RESET_B and Q on li1, and a Liberty cell with an ``ff`` group and a
clock-to-Q arc of about 0.2 ns), on a core of 92 sites by 10 rows.


.. list-table::
   :header-rows: 1

   * - change to the block
     - CTS
   * - bank_3 moved to clk_2, so leaf_3 drives only its port, and the skip list left out
     - signal 11 in ``TritonCTS::separateMacroRegSinks``
   * - the same with the skip list
     - clk_3 skipped, trees built on clk_4 and clk_2, then ODB-0370 on
       ``branch_west`` while balancing the latency of the two trees
   * - trunk_leaf made a ``yolk_clkbuf_4`` and bank_4 to bank_19 moved to
       clk_trunk, beside trunk_leaf's input
     - ODB-0370 on trunk_leaf, whose input CTS tried to move

So the dividers that CTS clocks sit on one net below the clock, and that
net feeds no hand-written cell. A second CTS tree under the same clock, for
example behind the glitch-free mux, needs the hand-written nets above it
left free for CTS's latency buffers.

.. list-table::
   :header-rows: 1

   * - setting
     - effect
   * - ``DONT_USE_CELLS`` (platform)
     - ``yolk_tap_1``, ``yolk_fill_1`` and ``yolk_dlygate4`` are not
       chosen by any repair step or by CTS
   * - ``block/no_buffer.tcl`` before resizing
     - ``repair_design`` is reported in the stage log and left out.
       Without it, the step stops with RSZ-0022
   * - ``block/cts.tcl`` before CTS
     - ``yolk_clkbuf_4`` as the clock buffer, the hand-written nets skipped
   * - ``block/cts_report.tcl`` after CTS
     - ``4_cts_tree.rpt`` and ``4_cts_clocks.rpt`` in the reports folder,
       summarised in ``4_cts_latency.rpt`` by ``make block``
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

``OR_SEED`` is 42. Two runs of ``make block`` at 212c1b6 placed every
instance at the same position, and two runs of the flow at 2c51d61 with the
stand-in views placed and routed the block identically.

Results
-------

All figures below come from ``make block`` within ``make check`` at
897b949, with the 23-site ``yolk_clkdiv2`` and its Liberty of f6ff522.
The first run with the divider, ``make block`` at 3825e2e on the 28-site
drawing, gave the same tree, 55.4 % utilisation and latencies within
0.01 ns of these. They are read from
``4_cts_tree.rpt``, ``4_cts_latency.rpt``, ``6_report.json``,
``6_finish.rpt``, ``5_2_route.log`` and ``6_final.def`` under
``build/block``.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - die
     - 59.80 x 53.04 um (3171.79 um\ :sup:`2`)
   * - core
     - 50.60 x 44.88 um, 11 rows of 110 sites (2270.93 um\ :sup:`2`)
   * - utilisation
     - 47.1 % (1069.78 um\ :sup:`2` of logic and tap cells over the core)
   * - instances
     - 36 logic cells (4 of them CTS's), 19 ``yolk_tap_1``,
       640 ``yolk_fill_1``
   * - signal wiring
     - 816 um (met1 82 um, met2 434 um, met3 245 um, met4 55 um), 229 vias
   * - flow time
     - 34 s from ``synth`` to ``gds``, ``NUM_CORES = 2``, as the target
       prints it (28 s within ``make check`` at 6483aa0 on two cores)

CTS builds one tree, on clk_4, for the 16 dividers bank_4 to bank_19. It
reports one root, 3 buffers inserted (all ``yolk_clkbuf_4``: one at the
root and one for each half of the bank), 3 clock subnets, 16 sinks and 2
buffers on the path to every sink. The halves clock 9 and 7 dividers, and
CTS adds one dummy load (``clkload0``, a ``yolk_clkinv_2`` whose output
drives nothing) to the half of 7. That inverter is CTS's own and comes
after the clock network check, so the rule above does not apply to it. The
four leaf nets hold one sink each, which CTS leaves alone, and it skips the
hand-written nets.

The latency of a divider's clock pin is the time from the clock edge at
clk to the rising edge at CLK, read by STA after CTS with wires estimated
from placement.

.. list-table::
   :header-rows: 1

   * - dividers
     - clocked by
     - latency
     - skew
   * - bank_4 to bank_19
     - CTS's tree below trunk_leaf
     - 0.418 to 0.419 ns
     - 0.001 ns
   * - bank_0 to bank_3
     - the hand-written leaves
     - 0.846 to 0.848 ns
     - 0.002 ns
   * - all 20
     -
     - 0.418 to 0.848 ns
     - 0.430 ns

The insertion delay of CTS's tree is therefore about 0.42 ns, of which the
input buffer, the trunk and trunk_leaf take about 0.20 ns and CTS's two
levels of ``yolk_clkbuf_4`` the rest. The hand-written path holds the
delay gate (0.61 ns), so its dividers are clocked 0.43 ns later. That is
the design, not a fault of the tree. The flow's own skew report finds no
launch and capture pair, because no divider feeds another.

Timing at tt. The flow times with our tt Liberty and the parasitics that
OpenRCX extracts from the routed block with the kit's rules.

.. list-table::
   :header-rows: 1

   * - check
     - worst endpoint
     - slack
   * - setup
     - div[0] (bank_0, clocked by a leaf)
     - 0.38 ns
   * - hold
     - clk_4
     - 0.59 ns
   * - recovery
     - bank_14/RESET_B
     - 2.04 ns
   * - removal
     - bank_1/RESET_B
     - 1.49 ns

The worst negative slack and the total negative slack are 0, and no slew,
capacitance or fanout limit is broken.

Detailed routing. The router reported 6, 15 and 6 violations after its
first three iterations and none after the fourth, and the final DRC report
(``5_route_drc.rpt``) is empty.

Antennas. The flow's ``check_antennas`` after detailed routing found 0 net
and 0 pin violations, and its report file (``drt_antennas.log``) is empty.

Sign-off. ``signoff run signoff/yolk.toml --only routed -v`` on that run
reads 595 routed instances and passes ``uses/`` for all ten drawn cells,
``yolk_clkdiv2`` among them. LVS matches 569 devices, and neither Magic's
nor KLayout's DRC finds a violation. The check is open only for
``yolk_clkmux2_gf``, which is not drawn yet and stands in
``signoff/pending``.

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
