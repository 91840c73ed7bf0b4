# Yolk

Yolk is a small SKY130 standard-cell library for clock paths, built for yield.
Every cell is drawn by our own Python layout code (KLayout's `klayout.db`) on a
12-track template (`yolk12t`, 0.46 x 4.08 um sites), to a relaxed copy of the
kit's rules with redundant contacts. Cells are extracted by Magic and measured
with our own ngspice benches against the specification in
`signoff/yolk.limits.toml`.

| cell | function | status |
|---|---|---|
| yolk_clkinv_2 | Y = !A | sized by the loop (`python -m yolk.loop` at 3246942), drawn in four sites with two fingers, pin landings and Y's joint beside the A pad, and characterised; DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and arcs clean; balance met at tt and ss, area goal met; in the routed block |
| yolk_clkinv_4 | Y = !A | sized by the loop (`python -m yolk.loop` at 3246942, sizes kept), drawn in four sites with pin landings and Y's joint beside the A pad, and characterised; DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and arcs clean; balance, fall delay and charge marks met, rise delay mark open, 48.63 ps against 46 (`make check` at a77f704), recorded as out of reach; in the routed block |
| yolk_clkinv_8 | Y = !A | sized by the loop (`python -m yolk.loop` at 3246942), drawn in seven sites with four folded fingers, pin landings and Y's joints beside the A pad, and characterised; DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and arcs clean; balance met at tt and ss, area goal met; in the routed block |
| yolk_clkbuf_4 | X = A | sized by the loop (`python -m yolk.loop` at 386fdc0), drawn in six sites, and characterised; DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and arcs clean; balance met at tt and ss, area goal met; in the routed block |
| yolk_clkbuf_16 | X = A | sized by the loop, drawn in 14 sites with a folded eight-finger output stage and pin landings, and characterised; DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and arcs clean; balance met at tt and ss, area goal met; in the routed block |
| yolk_dlygate4 | X = A | drawn and characterised; DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and arcs clean; delay (620.7 ps at tt, `make check` at 3929daf) and balance at tt and ss met; in the routed block |
| yolk_conb_1 | HI = 1, LO = 0 | drawn in four sites with a pull-up that leaves the second state, and characterised; DRC, abutment, LVS, extraction, LEF, originality, logic and Liberty clean; power-up and recovery met at tt and ss; area goal (three sites) open; in the routed block |
| yolk_clkdiv2 | Q toggles on CLK rising, RESET_B low clears Q | drawn in 23 sites (26 single-finger devices, a second row of poly contacts in local nsdm notches, pin landings) and characterised with CLK to Q, clear, recovery, removal and pulse widths; DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and arcs clean; balance (1.015 at its worse corner) and toggle (1250 MHz at ss, against 800) met (`make check` at 897b949); area goal met; 20 in the routed block, 16 of them on a tree that CTS builds |
| yolk_tap_1 | well and substrate taps | drawn; the drawn checks and its rail bench clean; area and pg_pins in Liberty; in the routed block |
| yolk_fill_1 | rails and wells | drawn; the drawn checks and its rail bench clean; area and pg_pins in Liberty; in the routed block |

The last cell of the plan, clkmux2_gf, is not drawn yet and stands in
`signoff/pending`.

## Commands

| command | does |
|---|---|
| `make` | creates the virtual environment `.venv`, draws the layouts into `build/gds/`, extracts them, characterises them and refreshes the committed views (`schematics/`, `lef/`, `lib/`, then `verilog/` from the tt Liberty) |
| `make check` | runs the tests (`pytest`), our two checks on the drawn layers, licon.9 (`python -m yolk.checks.licon9 build/gds`) and the cut count of every connection (`python -m yolk.checks.cuts build/gds`), the routed block (`make block`) and the whole sign-off, `signoff run signoff/yolk.toml`, on layouts, Liberty and views built into `build/` |
| `make block` | checks that every inverter net of the block's clock network ends on a cell input (`python -m yolk.block clocks`), places and routes the clock block of `block/` with OpenROAD-flow-scripts on our `yolk12t` platform into `build/block/`, with the register bank's clock tree built by CTS, then reads its antenna report (doc/block.rst) |
| `make experiment` | the inverter experiment at schematic level (doc/inverter_experiment.rst) |
| `make extract` | `signoff extract` of the drawn cells, the extracted netlists in `build/extracted/` |
| `make compare` | extracts every cell of `yolk/compare.py` (ours, the kit's cell of the same name and, for our inverters and buffers, the kit's nearest clock inverters and buffers) and runs `python -m yolk.compare`, the tables in `build/compare/kit.rst` (doc/cells.rst) |
| `make loop CELL=yolk_clkinv_4` | the sizing loop of one cell (`python -m yolk.loop`), outside `make check`: history and report in `build/loop/CELL/`, and with `LOOP_FLAGS=--commit` the chosen sizes in `cells/CELL.toml` and the report in `doc/` (doc/loop.rst) |
| `make lib` | `python -m yolk.characterise`, the Liberty of every drawn cell at tt and ss in `build/lib/` (doc/characterisation.rst) |

`bash .ci/run` is what CI runs: `make check`, then it prints `signoff/pending`.

## Tools

The project needs these on `PATH`: Python 3.11 or newer (the venv takes numpy,
scipy, klayout and pytest from PyPI), ngspice 45, Magic, Netgen, KLayout,
Icarus Verilog, Yosys, OpenROAD, OpenROAD-flow-scripts (read from `$FLOW_HOME`,
default `/opt/orfs/flow`), and `signoff`, the project's sign-off command. The
kit is read from `$PDK_ROOT/sky130A` (default `/opt/pdk`).

## Sign-off

`signoff run signoff/yolk.toml` runs every check (DRC, abutment, LVS,
extraction, LEF, originality, routed block, logic, Liberty, arcs, the
specification rows, rebuilt views and planted faults). Its last line decides:
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is an
open item listed in `signoff/pending`, one row each with its reason.
`signoff/yolk.limits.toml` is the locked specification and is never edited
here.

## Layout

| path | holds |
|---|---|
| yolk/ | rules, template, PCells, cell generators, views, the characteriser, our licon.9 and cut checks, the block's merged LEF and antenna check, the inverter experiment, the comparison with the kit's cells |
| block/ | the routed clock block: netlist, SDC, ORFS design configuration and hooks, and the `yolk12t` platform in block/platform/yolk12t |
| cells/ | one CELL.toml per cell (family, sites, widths, lengths, fingers) |
| rules/relaxed.toml | the relaxed rule table |
| schematics/, lef/, lib/, verilog/ | committed views, each generated, with its generator named in its first line |
| benches/ | ngspice decks of the specification rows and of the experiment |
| doc/ | template, cells, characterisation, sizing loop (with the reports that the loop writes), routed block, experiment and design review |
| tests/ | pytest, with inputs in tests/cases |
