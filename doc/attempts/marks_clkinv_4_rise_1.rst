marks_clkinv_4_rise, attempt 1
==============================

The first drawing of yolk_clkinv_4, at commit e7af19f, put A's two poly
contacts left of the devices with a poly strap across the gate band, ran
Y's drain columns through the band in li1, and took 5 sites. Both
devices have two fingers, and at this commit each fills its diffusion
band (NMOS y 0.265 to 1.055, PMOS y 1.715 to 3.815).

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - nfet / pfet, fingers x width per finger (um)
     - 2 x 0.79 / 2 x 2.10
     - the cell's description at e7af19f
   * - wiring of A to VNB (fF)
     - 0.26757
     - ``signoff extract signoff/yolk.toml yolk_clkinv_4`` at e7af19f
   * - wiring of A to Y (fF)
     - 0.10177
     - the same
   * - wiring of A to VPWR (fF)
     - 0.09488
     - the same
   * - wiring of A to VGND (fF)
     - 0.08588
     - the same
   * - wiring of A to VPB (fF)
     - 0.12428
     - the same
   * - wiring of A, total (fF)
     - 0.67438
     - the same
   * - wiring of Y, total (fF)
     - 0.54314
     - the same
   * - fall delay, 20 fF, tt 27 C (ps)
     - 46.33
     - ``signoff run signoff/yolk.toml --only spec`` at e7af19f
   * - rise delay, 20 fF, tt 27 C (ps)
     - 45.68
     - the same
   * - input charge (fC)
     - 14.29
     - the same
   * - rise / fall, 20 fF, tt
     - 0.990
     - the same
   * - rise / fall, 20 fF, ss
     - 0.855
     - the same

The delays, the charge and the two ratios are those of Cells,
yolk_clkinv_4, Attempts. That table gives A's and Y's wiring as totals
only, so the cell was drawn again at e7af19f with the commit's
``make layout`` (``.venv/bin/python -m yolk.build``) and extracted with
``signoff extract signoff/yolk.toml yolk_clkinv_4`` (signoff 1.6c,
Magic 8.3.629). The wiring above is the sum of Magic's coupling
capacitors in that netlist by net pair, and its totals agree with the
Attempts table to the three digits it gives. On the same extraction,
``signoff sim signoff/yolk.toml marks_clkinv_4 --corner tt`` and
``signoff sim signoff/yolk.toml balance_clkinv_4`` with ``--corner tt``
and ``--corner ss`` (ngspice-45, one thread) give the delays, the charge
and the ratios again within 0.05 ps, 0.01 fC and 0.001.

This attempt meets the rise mark but misses three other rows. The fall
delay and the input charge are over their marks, and with rise and fall
this close together at tt the ss ratio falls well below the balance
row's 0.9. The devices already fill their bands, so five sites hold no
more drive, and the strap with the contacts beside the devices puts
more wiring on A than any later attempt, the largest part of it to the substrate.
