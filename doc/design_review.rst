Design review
=============

Before any layout, the plan was worked through by three reviewers side
by side, one on normal operation, one on limits and errors and one on
the budgets. Their findings changed the plan. This table keeps each
finding with what covers it in the repository now, or the build step of
the plan that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - An NMOS finger filling the old band put its poly endcap 0.005 past VGND, so the flipped row's gates merged with it or broke poly.2.
     - Poly keeps 0.115 from the top and bottom edges. NMOS band 0.265 to 1.115, PMOS band 1.775 to 3.815.
     - signoff abutment, every pair and flip (clean at fa5b178). tests/test_cells.py test_edge_clearances.
   * - R2
     - high
     - Fingers of 0.36 to 0.41 um have no model bin, and Magic extracts such an nfet in areaid.standardc as special_nfet_01v8.
     - Smallest finger 0.44 um for both types (diff/tap.2 plus 0.02).
     - tests/test_pcells.py test_fet_refuses_narrow_finger, tests/test_cellspec.py (w = 0.435 and 0.4 refused), tests/test_rules.py (fet_width against the kit).
   * - R3
     - high
     - With layout junctions and a little wiring, no sizing of yolk_clkinv_4 keeps all its marks.
     - Drawn, extracted and benched in the first issue under a stated budget. Three attempts before the loop and the loop's end point are recorded in Cells, yolk_clkinv_4, and the loop's run in Sizing loop, Runs. No mark is eased.
     - signoff spec on the extraction, in the whole signoff run of make check at a77f704: balance, fall delay and charge met, rise delay 48.63 ps against 46, reported as out of reach with six attempt records (W7). A's wiring is 0.619 fF against the 0.3 fF budget (Cells, yolk_clkinv_4).
   * - R4
     - high
     - yolk_dlygate4 with L = 0.5 is under 500 ps and does not fit 8 sites.
     - Inner pair L 0.6 to 0.8 um, area row of 10 sites.
     - signoff spec on the extraction at 3929daf: inner pair at L 0.655, every nfet 0.65 (design review V2), delay_dlygate4 620.7 ps at tt, balance 1.0081 (tt) and 0.9913 (ss). The cell box is 10 sites (goal met). Attempts in doc/cells.rst. tests/test_cellspec.py refuses an inner L outside 0.6 to 0.8 or unequal.
   * - R5
     - medium
     - Benches written from the old cell table would measure clkinv_1 at the wrong loads.
     - yolk_clkinv_4 throughout. Loads live only in the locked rows and benches read {cload}.
     - benches/marks_clkinv_4.sp and benches/balance_clkinv_4.sp, run by signoff spec at the rows' loads (20 fF, stretch 10 and 40 fF).
   * - R6
     - medium
     - A balanced cell cannot show a swapped edge in a check of bench delays against Liberty.
     - Edge measurements are checked on the unbalanced 1 / 1 inverter (rise / fall 2.37).
     - tests/test_experiment.py (the 1 / 1 sizing, whose swap would read 0.42). The characteriser's edge measurement on the same 1 / 1 inverter, and bench delays against the Liberty, in tests/test_characterise.py.
   * - R7
     - medium
     - The rule-table test failed on Magic's contact forms, on rules Magic does not hold and on the SONOS line of licon.11.
     - Contact forms solved with the exact cut, deck rules read from the kit's KLayout deck, one line named where an identifier has several.
     - tests/test_rules.py (every entry of rules/relaxed.toml against the installed kit, and the cases on tests/cases/rules).
   * - R8
     - low
     - An undrawn cell given ``layout = ""`` makes signoff report an item that no pending row covers.
     - Undrawn cells keep the default paths, so their missing files are the open items.
     - signoff/yolk.toml sets only library defaults. The whole run lists each undrawn cell's missing files against its locked row.
   * - R9
     - high
     - Characterising the sequential cells one deck per bisection step takes hours.
     - 3 x 3 constraint tables, bisection inside one ngspice process, decks of at most about 300 transistors.
     - The characteriser splits every table into decks of at most 300 transistors and runs them in one pool. yolk_clkdiv2's recovery, removal and pulse widths are 3 x 3 (pulse widths 3 x 1) bisections of ten steps, up to eleven searches in one deck and one ngspice process (Characterisation, Sequential cells). Its two corners took 430.3 s of ngspice on one core, inside the 480 s budget. tests/test_flop.py covers a search that never passes or never fails within its count.
   * - R10
     - high
     - A tapless clkmux2_gf wider than about 64 sites leaves diffusion beyond Magic's latch-up reach.
     - A cell wider than 60 sites carries its own tap column at least every 28 um.
     - Build step 6 (clkmux2_gf not drawn yet).
   * - R11
     - high
     - A population method spends the sizing loop's evaluations on its first generation.
     - Schematic optimum first, then a bounded Nelder-Mead on extracted netlists, at most 20 evaluations per free width and 80 per cell.
     - ``python -m yolk.loop`` (doc/loop.rst). The runs of f2a729b took 37, 33, 35 and 60 schematic and 14, 23, 25 and 40 extracted evaluations for yolk_clkinv_2, yolk_clkinv_4, yolk_clkinv_8 and yolk_clkbuf_16, against a budget of 40 extracted evaluations for each inverter and 80 for the buffer. The runs of 386fdc0 and 3246942 took 80 of 80 for yolk_clkbuf_4 and 25, 22 and 18 of 40 for the three inverters. tests/test_loop.py test_the_budget_stops_the_search.

Second review
-------------

A second reading of the plan and the specification (filed as an issue,
cases 1 to 4 below as S1 to S4) and the first landing's own figures
(S5, S6) brought six more cases. One more reviewer then read the changed
plan and ran small cases on copies of the built cells (T1 to T5).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1 (case 1)
     - high
     - A poly licon of the gate band stood 0.06 under drawn psdm (licon top 1.515, psdm from 1.575) against licon.9's 0.11. Magic only checks 0.235 to the P-diffusion and the KLayout deck has no licon.9, so every cell passed sign-off with it.
     - The implant edge is its own template constant, 1.63, apart from the N-well edge (1.575). The poly licons sit at 1.325 to 1.495, so the gap is 0.135 against our 0.13, and psdm still encloses the PMOS diffusion by 0.145. licon.9 and psdm.5a are in the rule table from the periphery rules.
     - ``python -m yolk.checks.licon9 build/gds`` in ``make check`` (least gap 0.135 on yolk_clkinv_4). tests/test_licon9.py (a gap 1 nm under 0.13 fails, 0.13 passes, missing or garbled GDS fails). tests/test_template.py test_implant_edge_between_poly_contacts_and_pmos.
   * - S2 (case 2)
     - high
     - The LEF had no ANTENNAGATEAREA or ANTENNADIFFAREA, so OpenROAD's antenna checker skipped every pin, and a gate on 100 um of met1 would have read clean.
     - The LEF writer traces each signal pin's net down to poly and diffusion, writes both areas, and stops on a signal pin that has none.
     - tests/test_views.py test_clkinv_4_antenna_by_hand (A 0.816 um2, Y 0.8704 um2, as hand calculations, at the sizing loop's 2 x 1.92 um pfets since 3f24adb), test_folded_antenna_by_hand (yolk_clkinv_8 and yolk_clkbuf_16), test_antenna_neighbour_gate, test_antenna_error. The routed block's check_antennas report is read by python -m yolk.block antennas at the end of make block (tests/test_block.py), and it found no violation at a6f5d48 and again in make check at e80420f (doc/block.rst), so plan:block:antennas has left signoff/pending.
   * - S3 (case 3)
     - high
     - A handover mux without reset can power up with the stopped clock's enable set, and then X never carries the running clock.
     - RESET_B, active low and asynchronous, clears all four handover flops. Power-up row from each handover state with the other clock stopped low and high.
     - Not built yet. powerup_clkmux2_gf is a locked row, open in signoff/pending until yolk_clkmux2_gf is drawn.
   * - S4 (case 4)
     - medium
     - One balance ratio on CLK0 alone says nothing of the CLK1 path, which enters the output stack at another input.
     - The mux's balance bench runs both paths (S = 0 and S = 1) and prints ratio for each, and signoff judges every value printed.
     - Not built yet. balance_clkmux2_gf is open in signoff/pending.
   * - S5
     - medium
     - signoff's spec area rows measure the bounding box of every layer (3.8304 um2 for yolk_tap_1) while its lvs figure is the cell box (1.8768 um2).
     - A [[goal]] on each lvs area figure with the area row's bound. The spec rows that still miss are 'tool:' rows.
     - signoff goals (yolk_clkinv_4, yolk_tap_1 and yolk_fill_1 pass). area_tap_1 and area_fill_1 are 'tool:' rows in signoff/pending.
   * - S6
     - medium
     - yolk_clkinv_4 holds its nominal balance but only 20 of 30 mismatch samples at tt (ratio 1.01 to 1.17).
     - Stretch rows of 30 mismatch samples at tt for the six combinational clock cells, printed every run.
     - mismatch_clkinv_4 (stretch) in every signoff run: 1.0068 to 1.1570, 4 of 30 outside in the whole signoff run of make check at e80420f, after the sizing loop (10 of 30 before).
   * - T1
     - medium
     - With the implant edge at 1.63, a tap cell whose N-tap band still began at 1.975 left nsdm 0.345 apart and a psdm neck of 0.345 beside a logic cell.
     - The tap's bands follow the implant edge. Its N-tap nsdm starts 0.40 above it, at 2.03.
     - signoff abutment (clean, every pair and flip). tests/test_cells.py test_tap_bands_follow_the_implant_edge and test_tap_implants_beside_a_cell.
   * - T2
     - high
     - Four resettable flops at the kit's density with gating and a tap column need about 97 sites, over the mux's 88.
     - The 88-site bound stays. The mux is drawn as densely as we can, and if it misses, its row stays open with three recorded attempts.
     - Not built yet (area_clkmux2_gf open in signoff/pending).
   * - T3
     - medium
     - A power-up or antenna row in the project's configuration needed a pending row that the locked list lacked.
     - powerup_clkmux2_gf and plan:block:antennas are locked pending rows.
     - signoff lock (passed with both rows in signoff/pending). plan:block:antennas has since left it with a clean antenna report, and the block script fails unless that row names the violation count (tests/test_block.py).
   * - T4
     - low
     - A test that only checks licon.9 + psdm.5a at least 0.235 passes a mistyped 0.03 + 0.225.
     - Each entry states its kit value. The test checks value = kit value + margin and that the kit values sum to exactly Magic's 0.235.
     - tests/test_rules.py with tests/cases/rules/periphery_wrong_pair.toml, which fails.
   * - T5
     - low
     - With sigma 0.029 at tt, even a tt ratio of 1.04 passes all 30 samples only about half the time, and the loop's cost never sees mismatch.
     - The loop's cost penalised a tt ratio whose two-sigma band left the window, and since W4 counts the samples expected outside at tt and ss.
     - The runs of f2a729b moved yolk_clkinv_2 to two fingers, with a sigma of 0.0282 against 0.0355 in one finger, and signoff's mismatch rows at e80420f read 4 of 30 outside for yolk_clkinv_2 and yolk_clkinv_4 against 10 of 30 before. The two-sigma band was replaced by the expected count of W4, with its tests.

Third review
------------

The central cells of the first release were measured after they landed
(U1 to U5), and one more reviewer read the changed plan and ran small
cases (V1 to V5).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - U1
     - high
     - The cross-coupled tie left its second state (HI low, LO high) only by leakage, in 20 us at tt and up to 1 ms at ss -40 C, and its bench's may_fail let a tie that never left it drop both figures.
     - A diode-connected pfet on HI lifts it out of the second state. The recovery bench stops at 100 ns with no may_fail, and the locked rows recover_conb_1_hi and _lo hold it to 10 ns at tt and ss, each at -40, 25 and 100 C.
     - signoff spec, recover_conb_1_hi and _lo at all six points (worst 4.22 ns, ss -40 C, Cells, yolk_conb_1). The first tie's drawing put back on a copy reads "not measured" on both rows (Cells, yolk_conb_1, Power-up). tests/test_cells.py test_tie_has_no_gate_on_a_rail and test_tie_cross_connections.
   * - U2
     - high
     - Counted on the built GDS, 9 of yolk_dlygate4's 29 connections and 2 of yolk_conb_1's 8 rested on one licon.
     - Every contacted terminal and every poly contact holds two cuts. The Fet PCell refuses a terminal of one licon. Only the rail mcons of one-site cells stay single.
     - ``python -m yolk.checks.cuts build/gds`` in ``make check``, which passes on every built cell at 3929daf (two cuts or more on every connection but the rail mcons of yolk_tap_1 and yolk_fill_1). tests/test_cuts.py (one cut fails, two pass, a one-site rail mcon passes, a missing or garbled GDS fails, yolk_clkinv_2's count against a count made by reading its layout). tests/test_pcells.py test_fet_refuses_a_terminal_on_one_licon.
   * - U3
     - medium
     - The block's notes said the clock buffer could serve neither the resizer nor CTS. On this OpenROAD, CTS takes yolk_clkbuf_4 by its name, the block's CTS crashes on leaf inverters that drive only ports, and the resizer takes yolk_dlygate4 as its buffer.
     - The notes state the probed facts, and yolk_dlygate4 is a dont-use cell of the platform.
     - Routed block, What the flow may not change (the probes and the commits they ran at). block/platform/yolk12t/config.mk lists yolk_dlygate4 in DONT_USE_CELLS, and ``make block`` passes with it (``make check`` at 3929daf, 0 antenna violations, routed DRC and LVS clean with 29 devices).
   * - U4
     - low
     - The locked routed rows were keyed uses/CELL, but signoff reports a cell with no layout under its own name.
     - The lock holds a routed row under each cell's own name.
     - signoff lock (passes). The two undrawn cells stand in signoff/pending under their locked routed rows, and no 'tool:' routed row is left.
   * - U5
     - low
     - No track crossing inside the inverters' and buffers' A and Y pins holds a whole mcon, so the router adds li1 of its own to land a via.
     - No change to the cells drawn then, because a dense block of 393 cells routed clean at 40 to 85 % utilisation. Cells drawn from now on put an mcon-sized landing on a track crossing inside each signal pin.
     - yolk_conb_1, redrawn in this release: tests/test_cells.py test_tie_pins_have_via_sites (the label sits on a crossing that holds a whole mcon with its met1 clear). yolk_clkinv_8 and yolk_clkbuf_16, drawn with ``landings = true``, in tests/test_cells.py test_landings_on_track_crossings. The earlier inverters and buffers kept their pins, in test_cells_drawn_before_u5_keep_their_pins (yolk_clkinv_4 with landings held an mcon on its A pad and needed a fifth site). yolk_clkinv_2 and yolk_clkinv_4 took landings in their four sites at 8642153, with an output tab and Y's joint beside the A pad, and the test now holds yolk_clkbuf_4.
   * - V1
     - high
     - Two poly pads of two cuts need 1.80 um in the tie's licon row against the 1.38 um of three sites.
     - A second pad position, or a fourth site with the area goal left open and the attempts recorded.
     - yolk_conb_1 holds LO's two licons stacked in the NMOS band beside its nfet and is four sites wide. Three sites need 1.775 um (tests/test_cells.py test_tie_refuses_three_sites). The attempts are in Cells, yolk_conb_1, Attempts, and goals:yolk_conb_1.area_um2 stays in signoff/pending.
   * - V2
     - medium
     - A 0.44 finger whose diffusion widens under two licons breaks poly.4 and diff/tap.3 at the 0.47 pitch, and keeping it clear widens the delay gate to 11 sites.
     - Every contacted finger is at least 0.65 wide, with no widened diffusion.
     - yolk_dlygate4 redrawn with 0.65 nfets in ten sites. In ``signoff run signoff/yolk.toml`` at 3929daf delay_dlygate4 reads 620.7 ps at tt and balance_dlygate4 1.0081 (tt) and 0.9913 (ss), and Cells, yolk_dlygate4 records the attempts. tests/test_cells.py test_dlygate4_refuses_what_it_cannot_draw (0.64 refused) and test_dlygate4_fingers_just_inside_draw (0.65 drawn).
   * - V3
     - medium
     - A divider bench that releases RESET_B at a fixed time lets an edge just after the release count, and past its limit a flop can divide by three, which a single toggle passes.
     - CLK held low while RESET_B rises, a fixed time before the first edge; the exact alternating pattern over 8 cycles; frequencies stepped upward.
     - benches/toggle_clkdiv2.sp releases RESET_B 1.45 ns before the first edge with CLK low and reads Q at every edge over ten cycles of each step. tests/test_compare_divider.py test_toggle_just_past_the_limit (a divide by three at 2500 MHz, 2 % past a stand-in's limit, with the slow side on the rise and on the fall) and test_toggle_of_a_divider_that_never_divides_prints_no_figure. ``signoff sim signoff/yolk.toml toggle_clkdiv2 --schematic`` at 886089a reads 3150 MHz at tt and 2500 MHz at ss, and the extraction of the 28-site drawing of 94733eb 1600 and 1250 MHz (Cells, yolk_clkdiv2 beside dfrbp_1). In ``make check`` at 1f16c82 toggle_clkdiv2 reads 1250 MHz at its worse corner and passes.
   * - V4
     - high
     - CTS on a block with a register bank beside hand-written leaf inverters that drive only ports exits with signal 11.
     - Every inverter output net of the clock network ends on a cell input, checked by the block script before CTS.
     - ``python -m yolk.block clocks`` in ``make block`` before the flow, and tests/test_block.py (a leaf on a port only fails with its net named, a leaf on one divider passes, an inverter chain fails on its second net, the first block fails on its five leaves, a missing or garbled netlist fails). The block's leaves each clock one divider and trunk_leaf clocks the 16 that CTS buffers. Routed block, The clock network check, and What the flow may not change, where the crash is reproduced at 3a52691 with stand-in views of the divider.
   * - V5
     - medium
     - A mismatch term with sigma measured only at the start and the end never buys smaller sigma.
     - Sigma scales with the square root of the gate area at each evaluation, and evaluations are cached by snapped widths.
     - tests/test_loop.py test_sigma_scales_with_the_gate_area and test_each_snapped_candidate_is_evaluated_once. Each report gives the predicted and the measured sigma at the end. In the runs of f2a729b they read 0.0281 and 0.0282 for yolk_clkinv_2, and 0.0224 and 0.0167 for yolk_clkbuf_16, whose two stages do not scale together (Sizing loop, Runs).

Fourth review
-------------

After the sizing loop's first runs, the cells were measured with
mismatch seeds other than signoff's, at five corners and beside the kit
on one bench (W1 to W3), and one more reviewer worked cases on the
built checkout (W4 to W7).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - W1
     - high
     - The loop's mismatch term looked at tt only, so the one-stage inverters stopped at the slow corner's edge (ss 0.903, 0.928, 0.9005), and only 16, 23 and 18 of 30 samples held at ss.
     - The term covers both corners, each with its own sigma measured at the start and scaled by gate area. Stretch rows mismatch_ss_CELL print the ss samples in every run.
     - tests/test_loop.py test_mismatch_term_with_unequal_sigmas (both orders), test_mismatch_deck_at_ss, test_cost_refuses_a_missing_or_garbled_figure (a missing, nan, text, zero or negative ss sigma). The loop runs of 386fdc0 and 3246942 (Sizing loop, Runs). In signoff's mismatch_ss rows, 65 of 90 inverter samples held before (``--only spec`` at 1df956d) and 86 of 90 after (make check at a77f704).
   * - W2
     - high
     - A one-stage inverter's rise / fall moves with temperature (clkinv_4 1.24 at ff -40 C, 1.35 at ss -40 C), while the two-stage cells stay within 0.97 to 1.04.
     - Balance is stated at tt and ss, and a tree that holds its duty cycle over temperature is built from buffers or inverter pairs.
     - The locked balance rows' corners (W5). Routed block, which says how a duty cycle over temperature is kept and that this block holds it only at tt and ss.
   * - W3
     - medium
     - yolk_clkinv_4's A carries 0.125 fF to Y, about 0.45 fC of charge if it lay where Y's met1 joint crosses A's pad.
     - The joint is a layout choice of the cell (``joint = "beside"``).
     - The inverters are drawn with the joint beside the pad. A to Y falls to 0.084 fF, but only about 0.02 fF lay at the crossing and the pad past the finger adds field poly, so the charge moved from 13.48 to 13.49 fC (the rise mark's attempt records, attempt 5). The new joint is what fits landings in four sites under the charge mark. tests/test_cells.py test_joint_beside_the_pad, tests/test_cellspec.py test_garbled_joint.
   * - W4
     - high
     - A linear excess of the two-sigma bands at both corners is flat where the tt band leaves the window at the top and the ss band at the bottom (54 ps for clkinv_2 over tt 1.044 to 1.098), so the loop would not move.
     - The term is the expected number of failing samples, 30 [Phi((r - 1.1) / sigma) + Phi((0.9 - r) / sigma)] at tt plus the same at ss, at 10 ps each, below a missed row's 50 ps.
     - tests/test_loop.py test_mismatch_term_by_hand, test_a_step_towards_the_centre_lowers_the_term (tt 1.09, ss 0.95, where the linear excess is equal), test_mismatch_just_past_each_limit, test_larger_devices_buy_fewer_misses. The runs at 3246942 put the three inverters at tt 1.067 to 1.071 and ss 0.928 to 0.931. 2 (sigma tt + sigma ss) plus the corner shift reads 0.250, 0.251 and 0.215 at their end points, so none holds 30 of 30 at both corners (Sizing loop, Runs).
   * - W5
     - high
     - An ff / -40 C corner judges every balance row without a corners list (clkinv_4 1.234) and fails CI on the corner set's first landing.
     - The locked ``balance_`` and ``range_`` rows name corners tt and ss with their reason.
     - The lock copied at 215a2d6, signoff lock (passes). signoff prints the reason as a note on each balance row. The corner set itself is later work (plan:later:ff_n40C in signoff/pending).
   * - W6
     - medium
     - The mismatch rows took 810 s of ngspice for 180 samples at tt with the benches at 0.1 ps, and the ss rows double it.
     - The balance and marks benches step at 1 ps.
     - benches/ at 1df956d. tests/test_second_checks.py test_bench_step_against_a_tenth_of_it (clkinv_4's balance and marks figures at 1 and 0.1 ps within 0.1 %, 0.006 % at most). One whole CI on two cores passed in 604 s at cc4d944 (Characterisation, Whole CI on two cores).
   * - W7
     - medium
     - At clkinv_4's widest pfets (2 x 2.04) the rise is 46.85 ps, the ss balance 0.884 and the charge 13.92 fC, so the pending reason "while balance at both corners holds" was false.
     - The rise mark is recorded as out of reach with its attempts, and the pending reason gives these figures.
     - Six attempt records (the rise mark's attempt records 1 to 6; attempt 6 repeats the widest pfets on the new joint, 46.74 ps, 0.885, 13.99 fC). signoff reports marks_clkinv_4_rise as unmet and recorded as out of reach (make check at a77f704), and its pending row states the figures.

Found while drawing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failing case
     - fix
     - covered by
   * - Implants reaching 0.19 past the rails covered part of the flipped row's opposite tap, so Magic read an N-tap as part P-tap (psd.10b, diff/tap.11, licon.7).
     - Implants stop at the cell box.
     - signoff abutment.
   * - A tap whose implants changed type at the well edge met its neighbours' implants only at a corner, and KLayout's nsdm and psdm width and spacing checks failed there.
     - Four implant bands in the tap cell, the logic cells' type along both rails (doc/template.rst).
     - signoff drc (cells between taps) and abutment. tests/test_cells.py test_tap_taps_and_implants.
   * - The plan's 0.17 li1 strip under the rails is below our relaxed li1 width.
     - The strip is 0.19 wide.
     - tests/test_cells.py test_edge_clearances, signoff drc.
   * - The two shared fingers alone carry about 0.2 fF of field poly on A, so the 0.3 fF budget on A cannot hold with poly contacts in the gate band.
     - Recorded, not waived. The input pad sits over the fingers to keep A as small as the fingers allow.
     - doc/cells.rst, attempts 1 to 3.
   * - signoff's area rows measure the bounding box of every layer, so a one-site cell reads 3.83 um2 against its 1.8773 um2 row although its own lvs figure is 1.8768 um2.
     - None in the layout. A 'tool:' row in signoff/pending.
     - tests/test_cells.py test_outline holds the cell box to sites x 0.46 x 4.08.
   * - The divider's slave first took the master's NAND output. A reset holds that node high, so with CLK high the slave passed it on and Q rose as soon as RESET_B was released, before any clock edge (found by working through the states of the schematic before it was committed, and shown since by the test in the next column).
     - The slave takes the master's storage node MA, which the clocked keeper holds low through a reset while CLK is high.
     - tests/test_divider_reset.py: on the extraction at tt and ss, a release with CLK high and one with CLK low leave Q low until the next rising edge, and the first topology (tests/cases/divider/slave_from_nand.spice) sets Q on the release with CLK high. signoff logic passes on yolk_clkdiv2 at tt and ss (``make check`` at 1f16c82).
   * - The drawn divider is slower than its schematic. At tt into 10 fF its CLK to Q is 400.9 / 397.9 ps on the 28-site drawing (22.5 fF of wiring, most of it on the clock phases and the latch nodes that run the width of the cell) and 390.4 / 387.5 ps on the 23-site one (19.5 fF), against 220.7 / 228.9 ps on the schematic.
     - Recorded. The toggle row holds with margin (2000 MHz at tt, 1250 MHz at ss, against 800), and the divider is still faster than the kit's dfrbp_1 on the same benches.
     - Cells, yolk_clkdiv2 beside dfrbp_1 (``python -m yolk.compare_divider`` at f6ff522 and, for the 28-site drawing, at 886089a).
   * - The kit's dfrbp_1 wired as a divider fails at 1250 MHz at ss on our toggle bench (it divides by four there), so the plan's figure, divides at 1.25 GHz and fails at 1.43 GHz, does not hold on this bench, whose steps are 1000, 1250 and 1600 MHz.
     - Recorded beside our cell's figures.
     - Cells, yolk_clkdiv2 beside dfrbp_1.
   * - A flop of 26 devices does not fit 23 sites with every poly contact in the one licon row between the bands: ten two-cut pads and six li1 crossings of that row take 12.62 um against 10.58, so the first clean drawing took 28 sites.
     - A second row of poly contacts above the first, each pad in a local nsdm notch of the PMOS band that keeps licon.9 and psdm.5a, and pads reached only through li drawn with their two cuts one above the other.
     - yolk_clkdiv2 in 23 sites (Cells, yolk_clkdiv2, and the attempt records clkdiv2_area_1 to _4). tests/test_cells.py checks the notches' implants. The area goal passes in ``signoff run signoff/yolk.toml --only lvs,goals`` (43.166 um2).
