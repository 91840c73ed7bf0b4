Inverter experiment
===================

Before any layout we rerun the experiment of the inverter sizing problem at
schematic level, so that the marks of ``yolk_clkinv_4`` rest on our own
ngspice rather than on the problem's. The circuit is one CMOS inverter
(``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``, L 0.15 um, no
junction areas) driven by an ideal source and loaded with 20 fF.

Bench
-----

``benches/inverter_experiment.sp`` holds one sizing, given by ``.param wn wp``
in um. It runs the kit's combined models at tt, 27 C and 1.8 V. The input
rises at 200 ps and falls at 1.7 ns, each edge taking 50 ps from 0 % to 100 %.

================== ===========================================================
figure             how it is measured
================== ===========================================================
``fall_ps``        input rising through 0.9 V to output falling through 0.9 V
``rise_ps``        input falling through 0.9 V to output rising through 0.9 V
``ratio``          ``rise_ps / fall_ps``
``charge_fc``      charge delivered by the input source, as a positive number,
                   from the start of the rising edge until the output is below
                   0.1 % of the supply (1.8 mV)
``ramp_charge_fc`` the same charge over the 50 ps ramp only
``settled_ps``     time from the start of the rising edge to that 0.1 % point
================== ===========================================================

The charge has to run past the ramp because the gate keeps drawing Miller
charge through the drain overlaps until the output has finished falling. The
ramp alone misses about 15 % of it. The 0.1 % point is late enough that what
still flows after it, up to the falling edge, is below 0.05 % of the charge
in every sizing below (for the 1 / 1 sizing, 4.803 fC at that point against
4.805 fC at the falling edge).

``python -m yolk.experiment`` (also ``make experiment``) runs the three sizings
of the problem, one ngspice process each, and writes the table below to
``build/experiment/inverter/inverter_experiment.txt``. It stops with an error
if ngspice is missing, reports an error or a failed measure, or prints a
figure that is missing, garbled, repeated or not above zero.

Results
-------

Our figures come from ngspice 45 and the problem's from ngspice 42, so the two
are compared only. Made by ``python -m yolk.experiment`` at commit
``fa5b178``.

=========  ============  =========  =======  =========  =======  ===========  =======  ===========  =======  ==============
sizing     Wn / Wp (um)  fall (ps)  problem  rise (ps)  problem  rise / fall  problem  charge (fC)  problem  ramp only (fC)
=========  ============  =========  =======  =========  =======  ===========  =======  ===========  =======  ==============
Example 1  1 / 1         55.83      55.82    132.16     132.2    2.3673       2.367    4.803        4.805    4.100
Example 2  1 / 2.7       58.79      58.79    58.40      58.4     0.9933       0.9934   8.219        8.22     7.313
Example 3  1.5 / 5.2     45.13      45.12    37.87      37.87    0.8391       0.8392   14.626       14.63    13.196
=========  ============  =========  =======  =========  =======  ===========  =======  ===========  =======  ==============

Every figure is within 0.05 % of the problem's, so the problem's definitions
and ours agree. The problem's charges
match ours only with the charge taken until the output settles, which is why
our marks use that definition.

Marks of yolk_clkinv_4
----------------------

Our run places the problem's balanced target where the problem does. The
1.5 / 5.2 inverter is just fast enough to fall within 46 ps (45.13 ps) and
already takes 14.63 fC, while the balanced 1 / 2.7 inverter takes 8.22 fC and
is 13 ps too slow. We therefore restate the marks unchanged from our own run:
both delays at most **46 ps** and the input charge at most **13.5 fC**, into
20 fF at tt, 27 C and 1.8 V with 50 ps edges. These are the locked rows
``marks_clkinv_4_fall``, ``marks_clkinv_4_rise`` and ``marks_clkinv_4_charge``,
measured on the extracted cell by ``benches/marks_clkinv_4.sp`` with the same
edges, thresholds and charge window as this bench.

Checks
------

``tests/test_experiment.py`` runs the 1 / 1 sizing once. Its rise / fall of
2.37 would turn into 0.42 with swapped edges, and its charge is held between
two bounds from a hand calculation with the model's oxide and overlap
capacitance (3.88 to 6.11 fC), which half or twice the measured charge would
leave. The parser is tested on our own sample outputs in
``tests/cases/experiment``.
