Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second reading of the plan against the specification added two cases (S1 and S2). Each finding is listed with the case that fails, its severity, the fix that the design carries and the test or run that covers it. Where the cover is not built yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One switching quad fed by the whole array: eta rises from 0.60 to 0.92 as the code falls, so the first coarse step shrinks to 3.5 dB at ss_cold.
     - Serious
     - The quad is four segments of 32, 16, 8 and 8 units, each fed only by its own blocks. Each segment also has its own output pair in the LO buffer and its own coupling capacitors, because a shared gate net loses drive at code 7 when every segment conducts (see the design notes).
     - ``steps`` at every corner (rows coarse_step_1 to 3). The hot crossings come later.
   * - R2
     - vgq charges 13 pF through a high-impedance divider, so it is at 1.33 V at core_en and the wake-up takes 310 to 340 ns.
     - Serious
     - A switched divider of 0.44 k Thevenin charges vgq from bias_en until lo_en, and a steady divider of 2.5 k then holds it. The LO buffer tails start with bias_en while the inputs are clamped.
     - ``top`` (row wakeup, and the gate common mode at core_en) and the ``bias`` bench (make bias).
   * - R3
     - A reference current kept flowing in power-down is 2.5 times the power-down limit.
     - Serious
     - An HV switch cuts the iref diode in power-down and a second one clamps its gate. Every bench feeds iref from a PMOS mirror on vdd.
     - ``pdown`` at 105 C at every corner (row pdown), ``top`` wakes from that state.
   * - R4
     - A 14 mA single-stage LO buffer on 1.08 V gives the quad gates 0.47 V peak differential, short of 0.55 V.
     - Serious
     - The buffer is two stages of resistively loaded pairs, 4 mA then 16 mA, with 5 pF of cap_cmim a side. The gate swing is 0.57 V at tt, 0.56 V at ss_cold and 0.51 V at ff_hot, with eta of 0.86, 0.90 and 0.70 at code 7 (see the design notes).
     - ``lobuf`` (make lobuf) prints gate swing and eta at codes 7 and 6. Row pdc covers the power.
   * - R5
     - The chokes and balun lose more than 1.0 dB.
     - Serious
     - The bench network is defined with Q = 10 inductors, and the lattice is designed for 200 ohm with its losses included (0.96 dB at 2.44 GHz).
     - ``network`` (make network) and ``pout`` at every corner.
   * - R6
     - A capacitance-only extraction cannot see a resistive skew inside one LO net.
     - Serious
     - The layout script checks equal branch length and via count. The core is not drawn yet.
     - Not built yet (listed as drawn_core in signoff/pending).
   * - R7
     - The crossing list left out fast and hot at low supply.
     - Serious
     - The crossings are those of the architecture's corner table.
     - The level shifter crossings are run (make lshift). The other blocks' crossings are not run yet (listed as crossings).
   * - R8
     - The CI estimate left out the planted faults and the drawn core.
     - Minor
     - The CPU time of every whole sign-off run is recorded in the design notes.
     - The CI log prints it.
   * - R9
     - Turning every enable off at once clamps the quad gates while the outputs still ring.
     - Minor
     - The sequencer drops ready, core_en and blk first, and lo_en and bias_en two cycles later.
     - ``seq`` (the Icarus testbench) checks the order. The largest drain-to-gate voltage at an en fall is not printed yet.
   * - R10
     - A level shifter can power up on when vdd rises before vdd_lo.
     - Minor
     - A PMOS on the latch's n1 node, gated by y, doubles its pull-up while y is low, so the latch powers up off whatever the order of the rails, and a small NMOS holds n2 low while vdd_lo is off.
     - ``powerup`` (make powerup) prints the macro's vdd current and the shifter outputs for both orders of the rails, and ``make lshift`` runs the shifter's own power-up bench at every corner and crossing.
   * - S1
     - The rails move together in every corner, but the supply ranges allow vdd = 3.6 V with vdd_lo = 1.08 V, where the HV NMOS of a level shifter has 0.2 V of overdrive against PMOS with 2.8 V.
     - Serious
     - The latch PMOS are 0.4/1 um against 30 um and 20 um pull-downs, so the shifter flipped with vdd_lo down to 0.80 V at ss, -40 C, 3.6 V and 0.76 V at sf, -40 C, 3.6 V. That margin was measured before the small n2 hold device was added, and has not been measured again since. With it, the shifter switches at vdd_lo of 1.08 V at every corner and crossing.
     - Rows lshift_cross_rise and lshift_cross_fall (vdd 3.6 V with vdd_lo 1.08 V at every corner), and ``make lshift`` for the sf and fs crossings, which the corners cannot give.
   * - S2
     - A power-down bench that starts from an operating point with every enable low never sees a gate clamp that is missing, because leakage has already settled the node.
     - Serious
     - The clamps are in place on every switched-off gate.
     - ``pdown`` starts awake at code 7 with the LO running, drops the enables in the sequencer's order (from sources, not from the sequencer itself, to keep the run to one transient), takes the current 300 and 500 ns after bias_en falls in two windows that must agree, and requires every clamped gate at its rail.
