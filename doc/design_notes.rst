Design notes
============

Each failure met while the circuit was designed is kept here with its cause and fix. Until odira_core was drawn, figures come from the schematic with estimated wire loads. Since then the macro's benches simulate the core's extracted netlist (capacitance only, fingers merged) and every other block as its schematic. The run that gave each figure is named.

LO drive
--------

**A single resistively loaded stage did not switch the quad.**
Four parallel LV NMOS pairs with 16 to 20 mA on 1.2 V gave 0.29 to 0.41 V peak differential at the quad gates at tt, against the 0.55 V that the plan asks for (block runs of the LO buffer with the quad and ideal array currents). The LO arrives at the pairs with about 0.25 V peak differential after the 50 ohm source and the input capacitance, which is too little to switch pairs of that width, and the output node is held down by about 1 pF of coupled gate and drain capacitance. The buffer was made two stages: a 4 mA pair of 32 um devices AC-coupled into the output pairs, which then switch fully. The gate swing rose to about 0.5 V at tt and 0.38 V at ff_hot, where the lower gm of the LV devices at 105 C and the 10% lower rppd both reduce the gain.

**One gate net for every quad segment cost 1.2 dB at code 7.**
With the four output pairs tied to one gate net, the first coarse step was 4.84 dB at tt (``steps`` run at tt). A segment with no current presents much less gate capacitance than one that conducts, so the drive at code 7, where every segment conducts, was 10% lower than at code 6 (0.49 V against 0.54 V), and eta fell with it. Each segment now has its own output pair, load resistors and coupling capacitors in proportion to its width, so its drive does not depend on the other segments. The steps became 5.49, 5.83 and 5.94 dB at tt (``steps`` at tt) and 5.50, 5.83 and 5.94 dB at ss_cold (``signoff sim ... steps --corner ss_cold``).

**The first stage was too narrow.**
With 32 um first-stage devices the ``lobuf`` bench gave the quad gates 0.49 V at tt, 0.50 V at ss_cold and 0.40 V at ff_hot, with eta of 0.75, 0.83 and 0.55 at code 7, and output power at ff_hot was 3.48 dBm on the schematic (``pout``). The first stage gained only about 1.0, and less at 105 C, where the LV devices' gm at a given current is lower. Widening the first-stage devices to 128 um at the same 4 mA raised its gm without adding load at its output, where the pole is, and the LO input sees only 0.2 pF more.

**Measured LO drive.**
The ``lobuf`` bench gives the quad gate swing (peak differential fundamental at 2.44 GHz) and the switching efficiency at codes 7 and 6. Eta is the fundamental of the differential drain current over (4/pi)(I_A - I_B), with I_A - I_B taken from an operating point with every gate forced fully to one side. The figures are from the schematic (``signoff sim signoff/odira.toml lobuf --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate swing, code 7, segment 32 (V)
     - Eta, code 7
     - Eta, code 6
   * - tt
     - 0.573
     - 0.855
     - 0.901
   * - ss_cold
     - 0.556
     - 0.902
     - 0.950
   * - ff_hot
     - 0.510
     - 0.700
     - 0.743

The swing meets the plan's 0.55 V at tt and ss_cold and is 0.51 V at ff_hot, where eta is still 0.70. Output power at ff_hot rose to 5.64 dBm (``pout``) and total power at tt to 98.4 mW against 100 mW. Eta is about 5% lower at code 7 than at code 6 at every corner, because the drains swing from about 2.4 to 3.9 V at code 7, and this keeps the first coarse step near 5.5 dB. With the drains held at vdd the two are within 1%.

With the first stage raised to 6 mA and the output pairs lowered, as described below, and the core drawn, the same bench gives 0.569, 0.556 and 0.527 V at tt, ss_cold and ff_hot, with eta of 0.93, 0.99 and 0.79 at code 7 and 0.98, 1.04 and 0.83 at code 6 (``make lobuf``, extracted core). Eta here counts the whole fundamental of the drain current, which includes the current into the drains' capacitance, so it can exceed 1. The part in phase with the output (eta_real in the bench) is 0.77, 0.82 and 0.65 at code 7.

**The output fell to 3.1 dBm at 105 C with both supplies low.**
A pout run at slow NMOS, 105 C, vdd 3.0 V and vdd_lo 1.08 V with wcs passives gave 3.1 to 3.2 dBm on the schematic, with the 4 mA first stage and 16 mA of output pairs. The ``lobuf`` bench there (``signoff sim ... lobuf --corner ss_cold --at temp=105``) gave 0.47 V at the quad gates and eta of 0.62 at code 7, against 0.57 V and 0.86 at tt. The V/I gave m = 0.73 there against 0.84 at tt, because the degeneration is 11% high at wcs and 2/gm of the PMOS pair is higher hot. Block runs of the buffer at that crossing, one change at a time, gave these gate swings (schematic, eta in brackets):

.. list-table::
   :header-rows: 1

   * - Change
     - Gate swing at 105 C, 3.0 V, 1.08 V (V)
   * - none
     - 0.470 (0.62)
   * - output pairs 20% more current
     - 0.453
   * - output pairs' loads 100 ohm instead of 120 ohm
     - 0.482
   * - output pairs' tails twice as wide, icm 0.1 V lower
     - 0.469
   * - the same with 20% more current in both stages
     - 0.538 (0.71)
   * - first stage DC-coupled into the output pairs
     - 0.508, but 0.474 at ff_hot against 0.510
   * - first stage 6 mA, output pairs 16 mA
     - 0.524 (0.70)
   * - first stage 6 mA, output pairs 14 mA
     - 0.521 (0.69)
   * - first stage 7 mA, output pairs 13 mA
     - 0.517
   * - first stage 8 mA, output pairs 12 mA
     - 0.499
   * - first stage 6 mA, output pairs 14 mA, first-stage loads 80, 96, 140 or 160 ohm
     - 0.478, 0.504, 0.520, 0.507

At vdd_lo 1.08 V the output pairs already run out of headroom at 105 C, so more current there lowers the swing. What was short was the first stage's gain at 105 C. The first stage now takes 6 mA and the output pairs 14 mA, so the buffer still draws 20 mA. Since the output pairs' tails were drawn with 2.5 um fingers, like the small segments', an operating point at tt gives 6.3 mA and 12.9 mA. Widening the V/I pair at equal m did not help there (0.727 against 0.732), because the resistor's corner dominates, so the degeneration was only trimmed to 0.96 k for m = 0.85 at tt. On the extracted core, output power at that crossing is 4.03 dBm (the row pout_hot_low, clean-clone CI run). The first coarse step did not narrow: it is 5.53 dB at ff_hot, where it was 5.49 dB.

**Segment 8b's share scaled 4 to 2 to 1 to 1 left the smallest parts short of swing.**
Segment 8b is split into sub-segments of 4, 2, 1 and 1 units, each fed only by its own array block (3, 2, 1 and 0), so that the quad's current density stays the same down to code 1. Each has its own output pair, loads, couplers and gate feed. Scaled exactly from 8b's share of 1.6 mA, the 1-unit parts' gates swung 0.469 V at tt against 0.583 V on segment 8a (``lobuf`` on the schematic), because about 6 fF of their gate load does not shrink with them, nearly all of it the 64 k feed resistor's own capacitance, against about 14.5 fF of quad gate. Their pairs and couplers are now sized above the exact ratio, and every part's current times load stays at 8a's 0.79 V, so the output pairs keep their headroom at vdd_lo 1.08 V and 105 C.

.. list-table:: Sub-segment drive (sizes at tt)
   :header-rows: 1

   * - Sub-segment
     - Pair
     - Tail current
     - Load
     - Coupler
     - Gate feed
   * - 4
     - 12 um
     - 0.74 mA
     - 1.07 k
     - 0.50 pF
     - 10.4 k
   * - 2
     - 6 um
     - 0.41 mA
     - 1.94 k
     - 0.23 pF
     - 21.9 k
   * - 1a, 1b
     - 4 um each
     - 0.23 mA each
     - 3.38 k
     - 0.17 pF
     - 31.3 k

The four tails draw 1.61 mA together, as 8a's does, and the output pairs 12.9 mA at tt, as before the split. The gate swing of the part that each code's top block feeds is within 2% of segment 8a's at every corner on the extracted core:

.. list-table:: Gate swing of each code's top part (V, ``signoff sim signoff/odira.toml lobuf``, extracted core)
   :header-rows: 1

   * - Corner
     - 32, code 7
     - 16, code 6
     - 8a, code 5
     - 4, code 4
     - 2, code 3
     - 1a, code 2
     - 1b, code 1
   * - tt
     - 0.568
     - 0.571
     - 0.560
     - 0.551
     - 0.558
     - 0.557
     - 0.557
   * - ss_cold
     - 0.556
     - 0.558
     - 0.549
     - 0.540
     - 0.549
     - 0.545
     - 0.545
   * - ff_hot
     - 0.526
     - 0.528
     - 0.518
     - 0.514
     - 0.516
     - 0.522
     - 0.522

Eta still rises by 2.6 to 3% from code 5 to code 1 with equal swing. With the drains held at vdd that rise shrinks to 1%, so most of it is the drain swing that also lowers eta at code 7, and the rest comes from the quad's narrower fingers in the small parts (scratch runs of the core at tt). Before the tuning, the step from code 3 to 2 was 6.60 dB at ff_hot (``steps``, schematic), and the lower steps now lie between 5.89 and 5.98 dB at every corner (see the sign-off runs below).

LO buffer common mode
---------------------

**The output was still rising 100 ns after core_en.**
In the top bench the power rose from 7.40 to 7.50 dBm between 320 and 349 ns at tt. A 600 ns record of the top bench with the inner nodes saved (tt, schematic) showed the cause: icm, the common mode of the LO buffer's inputs, was 0.65 V of its final 0.91 V when core_en rose, and reached 0.90 V only at 450 ns. Its replica carries 62 uA and has about 5 k of output resistance, and it must charge 7.5 pF of couplers (two 1.35 pF inputs and two 2.4 pF interstage couplers, each through 5.3 k), a time constant near 45 ns. While icm was low, the output pairs' tails had almost no drain voltage and the quad's drive grew with icm. In the pout, steps and loft benches the same node moved after the LO started, by less. A fast replica, eight copies of the steady one fed 0.5 mA, now holds icm from bias_en. Ending it at lo_en still left icm 41 mV and the interstage common mode 63 mV low at core_en (``bias`` at tt), because the LO's start disturbs them and vp, which feeds the fast source, takes about 40 ns to settle after bias_en. The fast replica and vgq's fast divider now stay on until the core's first block is enabled, and icm is at 0.908 V against 0.905 V final at core_en, and the gate common mode at 1.977 V against 1.975 V. The output is within 1 dB of its final value about 2 ns after core_en, and over the last 36 ns of the top bench it rises by 0.011, 0.001 and 0.034 dB at tt, ss_cold and ff_hot (``signoff sim ... top``, extracted core).

**The first fast replica held icm 175 mV low.**
Its 0.5 mA source was switched on its supply side, and the two PMOS switches dropped 130 mV, which starved the source (it gave 0.38 mA). With the replica copies of another finger width, icm sat at 0.73 V in the bias slot against 0.91 V from the steady replica (operating points with lo_en low and high, tt), and the gap then relaxed with the slow time constant after lo_en. The source's gate is now switched between vp and vdd, so no switch carries its current, the replica is eight exact copies of the steady one, and its ground switches are wide. The two levels now agree within 2 mV at tt, 1 mV at ss_cold, 4 mV at ff_hot and 6 mV at ss, 105 C, 3.0 V.

**A switched LO start left the couplers unbalanced.**
The benches' LO source used to start at one of its levels, so the operating point had the LO buffer's outputs fully to one side and the couplers charged to that offset. When the LO began toggling, the offset decayed with the gate feed's time constant, and with zero envelope it made a decaying tone at the output that was 15 dB above the true LO feedthrough at 20 ns and still falling at 36 ns (``loft``, tt). With the two-window rule the loft bench then gave no figure. The LO source now starts at zero and rises to its first level in half an edge, so the operating point leaves the buffer balanced.

Quad gate bias
--------------

**vgq sagged by 0.3 V after the LO started.**
With only a high-impedance divider (20 k Thevenin) holding vgq after lo_en, the gate common mode fell from 1.95 V to 1.64 V within 100 ns of lo_en and recovered over several hundred ns (``bias`` bench at tt). The charge on each AC-coupled gate node is conserved, and the quad's gate capacitance is larger when it conducts, so a large LO swing moves the mean gate voltage down. The top bench then measured its final power before vgq had recovered. The steady divider was lowered to 2.5 k Thevenin (0.3 mA, 1 mW at 3.3 V), which restores vgq with a time constant of about 40 ns. The dip at core_en is now 80 mV and the common mode is back within 1% 150 ns after lo_en.

**The switched fast divider settled 3% low.**
The series switches of the fast path add more resistance than estimated, so vgq sat at 1.90 V during the bias slot against 1.98 V from the steady divider. The fast path's upper resistor was shortened to 0.52 k, which matched the two within 0.1% at tt, 2% at ss_cold and 1.4% at ff_hot (operating points with lo_en low and high). Since the fast divider stays on until core_en, its switches are four times wider and its resistors longer by their difference, so the switches' spread moves its ratio little. The fast and steady vgq now agree within 0.34% at tt, 0.02% at ss_cold, 0.63% at ff_hot and 0.39% at ss, 105 C, 3.0 V (operating points at gain code 0 and 7).

V/I converter
-------------

**The first degeneration gave m = 0.74.**
A 1.3 k degeneration resistor gave m = 0.74 at 1.0 V of envelope, because 2/gm of the HV PMOS pair at 0.625 mA is about 0.9 k rather than the 0.5 k first estimated (DC sweep of the V/I into the array diodes at tt). The resistor is now 1.0 k, which gives m = 0.85. The transfer is then 10% compressed at full scale, because the low-current device's gm falls as its current approaches 0.1 mA.

Output network
--------------

**The textbook lattice lost 1.43 dB.**
A lattice balun designed for Z0 = sqrt(200 x 50) with Q = 10 inductors presents 176 ohm at -5.9 degrees, so a current-driven core loses 0.57 dB on top of the 0.86 dB dissipated (``network`` bench). The lattice is designed for Z0 = 108 ohm with the chokes 11% shorter, which presents 201 ohm at -0.5 degrees and loses 0.96 dB at 2.44 GHz.

Drawn core
----------

odira_core is drawn by layout/odira_core.py and signed off on its own by signoff/odira_core.toml (DRC, LVS, capacitance extraction, and the drain current of the core alone at every corner). The macro's benches simulate its extracted netlist.

**The first drawing put 293 fF of wiring on each output.**
The rf buses ran through the source bands and out to Metal4 trunks beside the quad, 1284 um of wire a side. With that capacitance on the drains, output power at tt fell by about 0.25 dB even with the chokes retuned, and at the hot, low-supply crossing by about 0.6 dB (schematic with 300 fF in place of the 80 fF estimate). The drains now leave each finger upward through a via stack to TopMetal1 lines and trunks, which carry 10 mA in 0.67 um by the SG13G2 Process Specification, section 2.15 Maximum Current Densities (15 mA/um). rf_p and rf_n extract at 124 fF each, within 0.1 fF of each other, and sa32 and sb32 within 1.2 fF.

**Magic extracts every finger as a device of its own.**
The extracted core held 616 MOS instances against 47 in the schematic, and the pout bench took 7.5 minutes a corner instead of 2.3. layout/merge_parallel.py joins fingers of one model, length, finger width and nets into one device with ng fingers and summed junction areas and perimeters, and keeps every capacitor. ``make extracted`` writes the merged netlist, which signoff/odira.toml names as the core's extracted netlist, and the sign-off checks it against the schematic and against Magic's capacitance. Note that the kit's PSP model gives a multi-finger device about twice the drain capacitance of the same fingers as separate devices (130 fF against 67 fF for 200 um in 20 fingers, on, at tt, in AC runs of one device), so the unmerged netlist read 0.46 dB higher at tt (8.05 against 7.59 dBm). The merged netlist models the fingers as the schematic does.

With segment 8b split into sub-segments of 4, 2, 1 and 1 units for the fine step, the core is 163 by 236 um, its 640 extracted fingers merge into 59 devices, and rf_p and rf_n extract at 137.8 and 138.3 fF (signoff/odira_core.toml).

**The chokes are tuned to the drawn core's drain.**
The bench's chokes were tuned for 0.4 pF of drain with the schematic's 80 fF estimate. The drawn core has about 0.32 pF of devices and 0.12 pF of wiring a side. With the chokes tuned for 0.44, 0.48, 0.52 and 0.56 pF, output power at tt on the extracted core was 7.59, 7.54, 7.44 and 7.28 dBm (lowest of three frequencies, ``pout``), because a smaller choke with Q = 10 loses more. Every bench with the load, the network bench included, uses 0.44 pF. Capacitance-only extraction cannot see a resistive skew inside one net, so the layout script measures every LO gate branch and both rf nets and fails when a pair differs in length or via count.

**Two lanes and their source bands held too few Via3 cuts.**
The Via3 between a lane or a source band and its riser filled only their crossing, so lanes 4 and 8a passed 0.625 and 1.25 mA through one cut, and so did each source band of segments 4 and 8a, against 0.4 mA a cut by the SG13G2 Process Specification, section 2.15. Block 4's drain tracks in the top and bottom array rows likewise passed 0.625 mA through one Via2. Where a crossing is too small, a pad on the riser's metal now reaches along the wire (0.9 um of Metal4 for segment 8a's four cuts). The script records every cut array that carries a unit's, a block's or a segment's current with that current, and fails when the cuts' rating is short of it. The rf and LO nets extract within 0.01 fF of their values before the pads.

Drawn V/I converter
-------------------

odira_vi is drawn by layout/odira_vi.py and signed off on its own by signoff/odira_vi.toml (DRC, LVS, capacitance extraction, and row vi_current, the differential output current into two array input diodes at 1.0 V of envelope and fine 0, at least 0.98 mA at every corner). The sources sit in one row as dummy, A, B, B, A, dummy in one well at vdd, and the pair below them in the same order, with A's wells at sn and B's at sp. Both groups' centroids coincide, and ia against ib (120.25 um, 14 Via1 and 6 Via2 each) and env_p against env_n are equal in length and cuts, which the script checks. The five switches and their charge dummies form an array of five columns, each in a well at its own node, with a comb of well ties that keeps every P+ within the 20 um of LU.a. The 32 fine-section units are one rppd of 4 by 0.6 um on one pitch in a row under the array, each section contiguous, with dummy units in the spare slots and at the row's ends. The degeneration halves keep their own shape (2 by 3.28 um) at the two ends of that row, each beside a dummy, because their mismatch only moves the point of zero differential along the chain. The block is 290 by 116 um.

The extraction (signoff/odira_vi.toml, ``make extracted``) puts 20.3 and 20.7 fF on ia and ib, 23.3 and 23.7 fF on env_p and env_n, 89 and 92 fF on sp and sn, 232 and 203 fF on m0 and m5 and about 347 fF on each of n1 to n4, mostly the wells of the switch columns. Its 1103 fingers merge into 72 devices. The bench is a DC sweep, so schematic and extraction give the same 1.093, 1.081 and 1.074 mA at tt, ss_cold and ff_hot. The sp and sn buses and risers add about 5 ohm a side in series with the 0.96 k degeneration, which a capacitance-only extraction does not carry, so they are drawn wide.

**Charge dummies broke the finger merge.**
Magic gives every strip of a device whose drain and source are one net to one terminal, so a merged charge dummy had no source junction, and the kit would have added its own in place of the zero. layout/merge_parallel.py now splits such a device's junction sums evenly between its two sides, which changes nothing electrically because both sides are one net.

**Resistor dummies need their heads tied.**
LVS drops only a device whose first three nets are equal, and an rppd's third net is the substrate, so every dummy unit has both heads strapped to a local ptap.

Drawn LO buffer
---------------

odira_lobuf is drawn by layout/odira_lobuf.py and signed off on its own by signoff/odira_lobuf.toml (DRC, LVS, capacitance extraction, and row gate_swing_32, segment 32's differential gate swing at code 7 into the quad and the bias generator's feeds, at least 0.45 V at every corner). The first stage and each of the seven output pairs are common-centroid pairs with dummies, each with its tail beside it, and the loads come from one rppd width a pair with dummies at the ends. The output slices are stacked in the core's order of gate ports (32, 16, 8a, 4, 2, 1a, 1b), each with its two couplers on its own axis at the block's edge, so lo_gp and lo_gn of each segment leave from one edge. The script fails when p and n of any lo_g, s2, s1 or in2 pair differ in wire length or cuts, when a pair's centroids differ, or when a cut array is short of its current. The block is 183 by 408 um.

Every cap_cmim lists its top plate first, as LVS reads a MIM, and its Metal5 bottom plate sits on the lower-impedance side: the 50 ohm LO at the input, the 120 ohm first-stage drains at the interstage and the output pairs' drains at the couplers. A 41 um coupler's bottom plate has 17.4 fF to substrate and its top plate 5.8 fF (a 10.5 um one 2.3 and 1.4 fF, each extracted alone), so the quad gate, whose swing is Cc/(Cc+Cg+Cpar), sees only the top plate. The extraction puts 10.5 fF on lo_gp32 down to 2.7 fF on lo_gp1b, 54 fF on s2p32 down to 10 fF on s2p1b, 53 fF on s1p and 68 fF on in2p, each within 1.4 fF of its complement. Its 434 fingers merge into 90 devices.

Segment 32's swing, schematic against extraction (``signoff sim`` of lobuf_block, scratch runs), in V peak:

.. list-table::
   :header-rows: 1

   * - corner
     - schematic
     - Magic's netlist, finger by finger (sign-off of the block)
     - merged fingers (the macro's benches)
   * - tt
     - 0.572
     - 0.517
     - 0.555
   * - ss_cold
     - 0.557
     - 0.511
     - 0.536
   * - ff_hot
     - 0.533
     - 0.469
     - 0.523

The smallest part, 1b, loses about a quarter of its swing (0.585 to 0.449 V at tt, merged), because its 3.38 k load has only about 26 fF to drive, so 10 fF of drain wiring and plate moves its pole to near 1.8 GHz. The kit's model gives separate fingers more gate capacitance than one device of ng fingers, so Magic's netlist reads 7 to 10% lower than the merged one; the macro's benches, like the core's, simulate the merged netlist, which models the fingers as the schematic does.

**Drain wiring next to the tails cost swing.**
Metal1 columns widened to 0.3 um over the active coupled 21 fF from s2p32 to its tail and 28 fF from s1 to t1. Keeping the PCell's 0.16 um strips except where the gathered current needs more cut that by 8 to 10 fF and gained 0.07 dB of output power. A strip widens to 0.3 um where its gathered current passes 0.16 mA and to its full width only where it passes 0.3 mA, so in the first stage's tail, whose inner strips carry 0.43 mA at a 0.64 um pitch, the 0.44 um parts of two neighbours lie at opposite ends of the finger, and each faces only the PCell's 0.16 um strip of its neighbour, 0.34 um away (measured on the drawn layout). Two 0.44 um strips side by side over the whole finger would stand 0.20 um apart, against the 0.22 um that the SG13G2 rule M1.e asks beside a Metal1 line wider than 0.3 um over a run of more than 1.0 um. The script fails when two neighbouring strips of a device break M1.b or M1.e. The in2 buses, first run 0.8 um apart, coupled 30 fF between the two sides; 6 um apart on Metal5 near the rows, in2 fell from 115 to 68 fF.

Wires between blocks
--------------------

With the core, the V/I and the LO buffer drawn, each drawn block's own wiring, up to its ports, comes from its extraction. Every estimated load left in netlist/odira.sp lies on a net that leaves a level shifter or the bias generator, neither of which is drawn yet, so none of them left with the drawing, and each still stands for the wire from that instance to the blocks it feeds. Those nets' parts inside a drawn block are extracted as well, which counts that part twice, on the safe side.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Joins
   * - vp
     - 30 fF
     - bias generator to the V/I's sources
   * - itail, icm
     - 30 fF each
     - bias generator to the LO buffer
   * - bias_en
     - 60 fF
     - level shifter to the bias generator
   * - bias_en_n
     - 60 fF
     - level shifter to the bias generator, the V/I and the LO buffer
   * - lo_en_n
     - 40 fF
     - level shifter to the LO buffer
   * - lo_en
     - 40 fF
     - level shifter's true output, which no block takes
   * - blk0_n
     - 40 fF
     - level shifter to the bias generator
   * - f1 to f5, f1_n to f5_n
     - 40 fF each
     - level shifters to the V/I's switches and dummies

The quad gate nets lo_gp* and lo_gn* carry no estimate. The LO buffer's couplers sit at its output edge with 2.7 to 10.5 fF of its own wiring on each gate net, and the macro's assembly must abut them to the core's gate ports, because a wire on the gate side costs swing in proportion to its coupler (a 1-unit part's coupler is 0.17 pF).

The macro with three blocks extracted
------------------------------------

The tenth sign-off run simulated the V/I and the LO buffer as schematics with the core extracted, and the eleventh simulated all three extracted. The held-enable decks gained a 10 G shunt on every node between the two runs, which moves pout at tt by under 0.001 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt, tenth / eleventh
     - ss_cold, tenth / eleventh
     - ff_hot, tenth / eleventh
   * - pout_max (dBm)
     -
     - 7.65 / 7.23
     - 7.98 / 7.57
     - 6.08 / 5.68
   * - pout_hot_low (dBm)
     - at most 0.5 dB lost, at least 3 dBm
     - 4.61 / 4.20
     - 4.04 / 3.58
     - 4.99 / 4.65
   * - fine steps 1 to 5, largest change (dB)
     - at most 0.05 dB
     - 0.019
     - 0.012
     - 0.025
   * - coarse steps 1 to 6 (dB)
     -
     - 5.54 to 5.97 / 5.70 to 6.27
     - 5.52 to 5.97 / 5.66 to 6.24
     - 5.52 to 5.98 / 5.72 to 6.29
   * - LO feedthrough, worst of ten samples (dBc)
     - -38.8 or better at tt
     - -35.1 / -38.1
     - -35.4 / -39.2
     - -35.1 / -37.3
   * - im3_agree (dB)
     -
     - -1.51 / -1.34
     - -1.73 / -1.09
     - -1.18 / -1.04

The output power budget holds: the two blocks' extraction costs 0.34 to 0.46 dB, and a scratch pout run at ss_cold, 105 C and the low supplies with the LO buffer alone extracted gave the same 0.46 dB (4.04 to 3.58 dBm). A fine bench at tt with the V/I alone extracted moved every fine step by under 0.001 dB, so the fine steps' larger changes come from the LO buffer's lower swing, which lowers eta, and the fine budget on the V/I's extraction holds. The coarse steps from code 5 to 2 became 0.06 to 0.27 dB longer than 6.02 dB, because the small output pairs lose more swing to their drain wiring than segment 32 does (1b 0.45 V against 32 at 0.56 V, tt, merged extraction). The two-tone agreement improved at every corner, and a two_tone_agree run at ss_cold with the V/I alone extracted already gave -1.24 dB (scratch run, 7.7 CPU minutes). The LO feedthrough budget is missed by 0.7 dB with its cause under the envelope path's notes.

Power-down
----------

**Clamping the LO buffer's tail nodes doubled the power-down current.**
With the tails pulled to vss by small HV NMOS in power-down, pdown at ff_hot rose from 2.0 to 4.1 uA. The short first-stage and output-pair devices (L = 0.13 um) then leak with their full drain voltage and no source degeneration, while a floating tail settles near 16 mV, where its own leakage balances theirs. Pulling the tails to vdd_lo instead gave 11.1 uA, through the longer tail mirrors at full drain voltage. The tails float, as before.

**ia and ib fell on leakage for several hundred ns.**
The array diodes were left free in power-down, and pdown had to wait 300 and 500 ns after bias_en fell for a steady reading, in a 596 ns record. Small HV NMOS in odira_vi now clamp them to vss while bias_en is low. The LO buffer's floating tails still settle slowest at ss, where windows 150 and 200 ns after bias_en read 0.43 and 0.08 uA. The windows are 250 and 300 ns after bias_en falls, in a 396 ns record.

**The quad's drain-to-gate voltage in power-down equals vdd.**
Once the gates are clamped, the drains sit at vdd through the chokes, so every quad device holds vdd from drain to gate (pdown prints quad_vdg_fall_v, 3.0 V at ss_cold with vdd at 3.0 V). The sequencer's order keeps the drains from ringing above vdd while the gates are clamped. At vdd 3.6 V this is 3.6 V, above the 3.3 V VGS maximum of the SG13G2 Process Specification, section 2.4, as every HV gate switched between the rails of a 3.6 V supply is.

Device voltages
---------------

The ``stress`` bench (``make stress``, extracted core) holds code 7 at full envelope with the LO running and prints the largest magnitude of each terminal voltage over whole LO periods, at vdd 3.6 V.

.. list-table::
   :header-rows: 1

   * - Devices
     - ss_cold, 3.6 V: Vds, Vgs, Vgd (V)
     - ff_hot, 3.6 V: Vds, Vgs, Vgd (V)
   * - quad (all 16)
     - 3.42, 1.44, 2.52
     - 3.13, 1.33, 2.32
   * - block switches
     - 0.09, 2.73, 2.65
     - 0.14, 2.67, 2.54
   * - mirror outputs
     - 1.36, 1.25, 0.50
     - 1.45, 1.18, 0.72
   * - V/I pair
     - 1.31, 1.29, 0.95
     - 1.23, 1.17, 0.88
   * - V/I sources
     - 2.01, 1.35, 0.65
     - 2.13, 1.25, 0.88

The SG13G2 Process Specification, sections 2.4 (HV-NMOS) and 2.5 (HV-PMOS), gives VGS at most 3.3 V at 27 C, stated for gate lengths of at least 0.6 um (HV-NMOS) and 0.5 um (HV-PMOS), and a drain-source breakdown of at least 5.3 V for a 10 x 0.45 um HV-NMOS. Every figure above is under these. Note that the quad and the block switches are drawn at 0.45 um, shorter than the length for which the VGS maximum is stated. The bench does not print the drains' voltage against the substrate, which the junction breakdown of section 2.4 bounds.

Crossings
---------

``make crossings`` runs each block's shortest bench once, outside CI, at the crossings of the supply and temperature ranges, and pout, steps, steps_low, top and fine at the four hot, low-supply ones, writing the kit's model header itself because the sign-off corners cannot give sf or mixed passives. The macro's benches simulate the extracted core (fingers merged). The figures below are from one run on the netlists with the fine step: ``make -j8 crossings`` stopped with its session before its last top run (ss, bcs), which ``make crossing-runs`` then made into the same folder. After the steps bench was split in two, its runs were removed and ``make crossing-runs`` made the steps and steps_low runs again; the collect step of the target then joined every run. Every run gave its figures and none failed. The runs took 184 CPU minutes (sum of each run's CPU time).

.. list-table:: Block benches
   :header-rows: 1

   * - Crossing (process, temperature, vdd, vdd_lo, passives)
     - Gate swing, code 7; least of sub-segments 4, 2, 1a, 1b at codes 4 to 1 (V)
     - Eta, codes 7, 6 and 1
     - m at full scale
     - icm at core_en, final (V)
     - Power-up current peak, vdd first (mA)
   * - ss, 105 C, 3.0 V, 1.08 V, wcs
     - 0.509; 0.497
     - 0.735, 0.774, 0.821
     - 0.751
     - 0.956, 0.960
     - 0.022
   * - sf, 105 C, 3.0 V, 1.08 V, wcs
     - 0.504; 0.494
     - 0.737, 0.777, 0.828
     - 0.740
     - 0.932, 0.935
     - 0.023
   * - ff, 105 C, 3.0 V, 1.08 V, wcs
     - 0.494; 0.488
     - 0.754, 0.799, 0.861
     - 0.759
     - 0.851, 0.854
     - 0.024
   * - ss, 105 C, 3.0 V, 1.08 V, bcs
     - 0.465; 0.456
     - 0.677, 0.714, 0.761
     - 0.810
     - 0.911, 0.909
     - 0.022
   * - ss, -40 C, 3.0 V, 1.08 V, bcs
     - 0.504; 0.494
     - 0.929, 0.992, 1.084
     - 0.940
     - 0.947, 0.947
     - 0.023
   * - ff, 105 C, 3.6 V, 1.32 V, wcs
     - 0.611; 0.585
     - 0.888, 0.931, 0.986
     - 0.742
     - 0.862, 0.863
     - 0.029

.. list-table:: Macro benches at the hot, low-supply crossings (105 C, vdd 3.0 V, vdd_lo 1.08 V)
   :header-rows: 1

   * - Process, passives
     - pout (dBm)
     - Coarse steps 1 to 6 (dB)
     - Fine steps 1 to 5 (dB)
     - Wake-up (ns)
     - ready margin (ns)
     - pout after ready (dBm)
   * - ss, wcs
     - 4.04
     - 5.56, 5.86, 5.89, 5.91, 5.92, 5.97
     - 1.02, 0.99, 0.99, 0.98, 0.95
     - 227.0
     - 47.2
     - 4.04
   * - sf, wcs
     - 4.09
     - 5.55, 5.84, 5.88, 5.91, 5.91, 5.97
     - 1.06, 1.02, 1.01, 1.00, 0.97
     - 228.7
     - 45.5
     - 4.09
   * - ff, wcs
     - 4.74
     - 5.50, 5.81, 5.85, 5.90, 5.90, 5.97
     - 1.07, 1.03, 1.03, 1.01, 0.99
     - 228.7
     - 45.5
     - 4.74
   * - ss, bcs
     - 3.97
     - 5.53, 5.84, 5.88, 5.92, 5.91, 5.98
     - 0.98, 0.96, 0.98, 0.97, 0.95
     - 227.0
     - 47.2
     - 4.11

The weakest drive is ss at 105 C with bcs passives (0.47 V, eta 0.68), where the lower rppd loads of the LO buffer give less swing. Its output power, 3.97 dBm, is the lowest of the four, 0.07 dB under the wcs case, because the V/I's m is higher there (0.81 against 0.75) and nearly makes up the drive. Each sub-segment of the split bottom segment swings within 0.03 V of segment 32 at every crossing. The fine steps stay 0.95 to 1.07 dB and the coarse steps 5.50 to 5.98 dB at these crossings. The level shifter's own crossings (``make lshift``, run into the same folder) switch in 2.64 ns at worst (ss, 105 C, 3.0 V) and stay off at power-up in every order of the rails. The case that was short, slow NMOS at 105 C with the low supplies, is kept as the row pout_hot_low of signoff/odira.toml at every corner's process and passives.

The peak current from vdd in the power-up window with vdd first, 5.6 uA at every crossing before the fine step, is now 22 to 29 uA. Every shifter's y stays under 0.45 V and every y_n at vdd in that window, so the shifters stay off. The cause of the rise was not analysed in this run.

The crossings were run again on the netlists of the eleventh sign-off run, with the core, the V/I and the LO buffer extracted (``make -j8 crossings``, 218 CPU minutes, 33 minutes of wall time). Every macro run gave its figures. One block run failed: the LO buffer bench at sf, 105 C, 3.0 V, wcs stopped on "argument out of range for divide" in its own measurement, so that crossing has no gate swing or eta, and the target exits non-zero on it. Its cause was not analysed. The macro benches at the same crossing gave their figures.

.. list-table:: Macro benches at the hot, low-supply crossings, three blocks extracted
   :header-rows: 1

   * - Process, passives
     - pout (dBm)
     - Coarse steps 1 to 6 (dB)
     - Fine steps 1 to 5 (dB)
     - Wake-up (ns)
     - ready margin (ns)
     - pout after ready (dBm)
   * - ss, wcs
     - 3.58
     - 5.78, 6.16, 6.35, 6.33, 6.29, 5.94
     - 1.05, 1.01, 1.01, 0.99, 0.96
     - 227.0
     - 47.2
     - 3.61
   * - sf, wcs
     - 3.65
     - 5.76, 6.14, 6.33, 6.32, 6.28, 5.94
     - 1.08, 1.03, 1.03, 1.01, 0.98
     - 229.1
     - 45.1
     - 3.68
   * - ff, wcs
     - 4.38
     - 5.71, 6.09, 6.27, 6.29, 6.25, 5.94
     - 1.09, 1.04, 1.04, 1.02, 0.99
     - 229.5
     - 44.7
     - 4.40
   * - ss, bcs
     - 3.54
     - 5.75, 6.13, 6.31, 6.31, 6.25, 5.95
     - 1.00, 0.98, 0.99, 0.98, 0.96
     - 227.0
     - 47.2
     - 3.71

Output power at these crossings fell by 0.36 to 0.46 dB against the tables above, and the lowest, 3.54 dBm at ss with bcs passives, keeps 0.54 dB over 3 dBm. The coarse steps are 5.71 to 6.35 dB and the fine steps 0.96 to 1.09 dB, inside their limits. The LO buffer bench gave segment 32 a swing of 0.455 to 0.498 V at the hot, low-supply crossings (0.594 V at ff, 105 C, 3.6 V) and eta at code 7 of 0.65 to 0.72 there.

Mismatch
--------

``make mismatch`` runs the steps, steps_low, pout and fine benches with 30 fixed-seed mismatch samples at tt (seeds 1 to 30, the kit's mismatch sections, the drawn core, V/I and LO buffer extracted with fingers merged). The run below is on the netlists of the eleventh sign-off run, with the 10 G shunt in every held-enable deck. Its 120 runs took 526 CPU minutes and 70 minutes of wall time on 8 cores (``make -j8 mismatch``).

Three of the 120 runs failed: the fine decks of seeds 18, 20 and 27, each at the operating point of one or two of its six transients (fine 3 and 4 in seed 18, fine 4 in seed 20, fine 5 in seed 27, "timestep too small"), while the deck's other counts ran. They are left out of the table, which holds 27 samples for the fine steps and 30 for the rest, and the target exits non-zero on them, as written. The shunt cured every run that had failed on the tenth run's netlists (14 runs), but these three are new, and their cause was not analysed. The fine bench of the sign-off runs converged at every corner.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Samples
     - Mean
     - Standard deviation
     - Minimum
     - Maximum
   * - steps, step1_db (code 7 to 6)
     - 30
     - 5.704
     - 0.019
     - 5.661
     - 5.744
   * - steps, step2_db (code 6 to 5)
     - 30
     - 6.010
     - 0.022
     - 5.981
     - 6.064
   * - steps, step3_db (code 5 to 4)
     - 30
     - 6.209
     - 0.042
     - 6.118
     - 6.292
   * - steps_low, step4_db (code 4 to 3)
     - 30
     - 6.229
     - 0.043
     - 6.088
     - 6.291
   * - steps_low, step5_db (code 3 to 2)
     - 30
     - 6.285
     - 0.094
     - 6.085
     - 6.471
   * - steps_low, step6_db (code 2 to 1)
     - 30
     - 5.922
     - 0.118
     - 5.680
     - 6.123
   * - pout, pout_dbm (dBm)
     - 30
     - 7.197
     - 0.202
     - 6.710
     - 7.580
   * - fine, step1_db (fine 0 to 1)
     - 27
     - 1.034
     - 0.018
     - 1.000
     - 1.072
   * - fine, step2_db (fine 1 to 2)
     - 27
     - 1.016
     - 0.013
     - 0.988
     - 1.041
   * - fine, step3_db (fine 2 to 3)
     - 27
     - 1.024
     - 0.012
     - 1.000
     - 1.049
   * - fine, step4_db (fine 3 to 4)
     - 27
     - 1.013
     - 0.011
     - 0.989
     - 1.037
   * - fine, step5_db (fine 4 to 5)
     - 27
     - 0.990
     - 0.011
     - 0.972
     - 1.019

Every step stays inside its limits in every sample: the coarse steps 5.66 to 6.47 dB against 5 to 7 dB, and the fine steps 0.97 to 1.07 dB against 0.8 to 1.2 dB. The fine steps spread by about 0.01 to 0.02 dB (one standard deviation), because the sections are counts of one rppd unit. The lower coarse steps spread most, up to 0.12 dB at the step into code 1, where the blocks and sub-segments are smallest. Output power spreads by 0.20 dB. The run does not separate the causes of that spread. On the tenth run's netlists (V/I and LO buffer as schematics, 106 converged runs, 368 CPU minutes) the coarse steps were 5.48 to 6.19 dB, the fine steps 0.96 to 1.06 dB and pout spread by 0.23 dB.

Level shifter
-------------

**y glitched at power-up.**
With a symmetric latch, y reached 1.2 V on a 10 us vdd ramp and 2.0 V on a 100 ns ramp at tt while vdd_lo was off, because the latch sat at vdd/2 until vdd reached 1.2 V and the input pull-downs cannot act without vdd_lo. A PMOS on n1 gated by y (xp3) doubles the pull-up of n1 while y is low, so the latch powers up off. With it, y stays under 10 mV in every order of the rails, at every corner and crossing, and in 40 mismatch samples (``make lshift`` and mismatch runs of the power-up bench).

**An output-gated boost oscillated at low vdd_lo.**
A boost PMOS gated by the output cut the rise delay but oscillated at vdd_lo of 0.70 to 0.74 V at sf, -40 C. It switched off before the weak latch had resolved. It was dropped in favour of a lighter latch (1 um first inverters), which gives 2.6 ns at worst (ss, 105 C, 3.0 V) and fails cleanly below its margin.

**Each shifter drew 25 uA while vdd was up and vdd_lo was off.**
With a_n at 0, nothing held n2, which floated near 0.9 V, so the first inverter of the y buffer conducted (``powerup`` at tt, 0.24 mA for nine shifters). A small NMOS gated by n1 (xn3) now holds n2 low while the latch is off. The current fell to 5 uA for all nine, and the delays did not change.

**A shifter that is on keeps its state when vdd_lo is lost.**
If vdd_lo falls to 0 while a shifter is on, y stays at vdd for tens of microseconds, so the enables stay asserted and the core keeps its current. No device is overstressed. The chip must take en low and wait for bias_en to fall before it removes vdd_lo.

Noise
-----

**The output noise estimate was -144 dBm/Hz at tt, against -150 dBm/Hz.**
The ``noise`` bench (an estimate from .noise with the quad held in one state) gave -143.5, -143.1 and -145.6 dBm/Hz at tt, ss_cold and ff_hot. About 85% came from the reference chain and vp, which the 12.5x V/I sources multiply up (the reference diode, the bench's reference mirror, the 2x mirror and the PMOS reference diode). vp now reaches the V/I sources through 49 k of rppd with 2 pF of cap_cmim to vdd, a pole between 0.98 and 1.41 MHz over the corners, 23 to 26 dB down at 20 MHz. The estimate now also counts the bands near 2, 4 and 6 times the carrier that the quad's odd harmonics fold onto the output (about -165 dBm/Hz in all), and gives -151.8, -152.3 and -151.9 dBm/Hz at tt, ss_cold and ff_hot in the eighth sign-off run below. The model's own noise estimate leaves the folded bands out.

**The filter's time constant needs a bypass and a fast replica during the wake-up.**
Built with only a bypass, vp would have been 84 to 189 mV off at blk0, because the 50 uA reference slews vp and vpd for most of the 125 ns between bias_en and blk0, and the filter's 150 ns time constant then holds the error. A bypass of two 10u/0.4u switches and a replica at 4x the diode's current hold vp within 1 mV of its final level at blk0 (-0.63, -0.42 and -0.83 mV at tt, ss_cold and ff_hot, ``bias`` bench). The replica's switches sit in its PMOS drain and in its NMOS leg's gate, because a switch in either source moved vpd by 16 to 38 mV and kicked nref by 80 mV. The bypass switch and the replica switch beside vpd that open at blk0 each have a shorted dummy of half their size, driven by the late blk0_n, that takes back most of their channel charge, which the filter would otherwise hold for hundreds of ns. After blk0 vp moves by at most +4.4, +2.1 and +7.7 mV and is within 0.8 mV at 300 ns. Because the filter's tail is slower than the top record, the top bench's output power after ready at ss, 105 C, 3.0 V, wcs moved from 4.17 to 3.99 dBm in a scratch run while the ``pout`` bench's steady figure stayed at 4.03 dBm.

**The level shifter's blk0_n falls about 1 ns before its blk0 rises.**
A switch that turned on in that gap kicked vpd, now a small node, while the bypass was still closed, and the LO buffer's tail current then dipped the output by 2.4 dB after blk0 at tt (1.2 dB with the icm fast path alone, before the filter). A local inverter makes a late blk0_n from blk0 for everything that turns on at blk0, including the pull-up of the icm fast path.

Model
-----

**The model is built from the same blocks as the macro, so it agrees closely on maximum power.**
The ``model`` bench characterises the V/I converter into the arrays (a DC sweep), the arrays at every gain code (operating points with the quad held in one state), the LO buffer driving the core at every code (a 30 ns transient each, eta taken as the drain current fundamental in phase with the output over the last two windows of 20 periods, which must agree within 0.05 dB) and the output network, and then runs the macro's own output-power transient at code 7 and 2.44 GHz. In scratch runs of the bench on the netlists of the first model commit (extracted core), the model's maximum output power was 7.663, 7.965 and 6.137 dBm at tt, ss_cold and ff_hot against 7.663, 7.957 and 6.143 dBm from the transistors, so agree_db was 0.000, 0.008 and -0.006 dB. The agreement is this close because eta is measured with the real LO buffer, the real core and the real load; what the model leaves out is the level shifters and the sequencer, which do not bear on the tone once the enables are settled. The model's coarse steps (5.55/5.81/5.91 dB at tt) match the ``steps`` bench within 0.01 dB. eta is above 1 at codes 1 to 3 (1.20 at code 1), because the quad's gate-to-drain coupling and the drain capacitance add a fundamental that is independent of the tiny array current; it does not touch the rows. Across the band the model moves with the network alone (it takes eta at 2.44 GHz), so it rises by 0.06 dB from 2.40 to 2.48 GHz where the transistors fall by 0.07 dB.

**The transistors' two-tone IM3 is worse than the model's at 20 MHz tone spacing.**
The model gives -45.6, -47.2 and -43.1 dBc at tt, ss_cold and ff_hot for the polar two-tone envelope at half of full scale. The whole macro was run once at tt with the same envelope (``make two-tone``, bench ``two_tone``: the envelope A abs(cos(pi df t)) and the LO inverted wherever cos(pi df t) is negative, two envelope periods after 30 ns of settling, on the extracted core and the netlists of the first model commit). With df = 20 MHz it gave -33.3 dBc at the lower product and -42.4 dBc at the upper one. Repeated with the V/I sources' bias filter in place, ``make two-tone`` gave -33.3 and -42.3 dBc. A scratch run of the same deck with df = 5 MHz and one envelope period of 400 ns gave -40.9 and -44.6 dBc. The products fall as the spacing narrows and are unequal on the two sides, which a static transfer cannot give, so the difference is the memory of the envelope path (the 200 ohm source into the V/I pair and the arrays' gate capacitance) against the LO's phase flips, which the model leaves out by design. It still meets -30 dBc at 20 MHz, four times the spacing at which it came within 5 dB of the model. The envelope path's memory is now in the model and the circuit has more margin (see Envelope path below). The 20 MHz transistor run took 234 s and the 5 MHz one 412 s of CPU time. The model's two-tone evaluation takes 1.4 ms and its whole evaluation from the characterisation files 0.15 s, so it is over 10^5 times faster than the transistor run once the blocks are characterised; the whole ``model`` bench, characterisation and the macro's comparison transient included, takes about 2.5 minutes a corner.

**Halving the V/I's degeneration does not break the IM3 row.**
A degeneration resistor drawn at half its value moves the model's IM3 at tt from -45.6 to -38.1 dBc (transfer sweep alone), still inside -30 dBc, and the transistors move with the model, so it cannot serve as the planted fault of the model. A V/I source drawn with 8 fingers instead of 10 leaves a current difference at zero envelope that the LO's phase flips turn into a square wave, and gives -24.6 dBc at tt. That is the planted fault aimed at the model.

Envelope path
-------------

**The two-tone products came from the envelope path's own response.**
The whole macro under the polar two-tone at tt gave -33.3 dBc at the lower product and -42.3 dBc at the upper with tones 20 MHz apart, while the static model gave -45.6 dBc on both sides (see Model above). An AC run from the envelope inputs to the arrays' differential output current, through the quad's sources with the quad held in one state (code 7, zero envelope, extracted core), fits one pole and a delay within 1% up to 200 MHz: 111 MHz and 0.14 ns at tt, 122 MHz and 0.13 ns at ss_cold, 98 MHz and 0.15 ns at ff_hot, which is 1.59, 1.45 and 1.80 ns of group delay at 10 MHz. The LO path's delay from the LO source to the quad gates is 79, 81 and 75 ps (held-level run of the LO buffer driving the core, segment 32). The pole sits at the array diodes. The V/I's own output current is flat with 88 ps of delay, the mirror outputs and the quad's sources follow the diode voltage without loss up to 200 MHz, and each diode node has 330 ohm of 1/gm (4 units at 0.64 mA) against 4.4 pF, most of it the gates of the 127 mirror units of 16/1 um. The pole moves with the envelope level, to 101 MHz at half of full scale at tt, because the diodes' currents move apart.

**Advancing the envelope and widening the diodes' bandwidth each lowered the products.**
Two scratch runs of the 20 MHz two-tone at tt confirmed the cause. With the envelope advanced by 1.45 ns against the LO's phase flips, the products fell from -33.3 and -42.3 dBc to -37.0 and -49.0 dBc. With 3 pF of cap_cmim from each envelope input to the opposite array diode, which supplies the current that charges the mirror gates and widens the path to about 400 MHz at tt, they fell to -38.4 and -47.2 dBc (and to -42.9 and -36.6 dBc, worse side, at ss_cold and ff_hot).

**The feed-forward capacitors would not have survived the fine step.**
The review of that change (Z1 in the review table) showed that their zero scales with the V/I's transconductance, which the fine step lowers by 5 dB, while the diodes' pole does not, so the path would peak by up to 1.8 at fine 5. They were not built. A capacitor across the degeneration resistor gives a zero at the resistor's own RC instead, which loads neither the envelope inputs nor the diode nodes. With the fine step it is split across the two halves of the fixed resistor (see Fine step below).

.. list-table:: Worse two-tone product of the whole macro at 20 MHz (dBc, extracted core, scratch runs)
   :header-rows: 1

   * - Change
     - tt
     - ss_cold
     - ff_hot
   * - none
     - -33.3
     - -34.1
     - -32.9
   * - 3 pF from each envelope input to the opposite diode (not built)
     - -38.4
     - -42.9
     - -36.6
   * - 1.94 pF across the degeneration
     - -39.5
     - -41.9
     - -37.4
   * - 1.63 pF across the degeneration (built)
     - -37.8
     - -41.0
     - -36.3

With 1.94 pF the path peaked by 17% near 110 MHz at ss_cold, where rppd and cap_cmim are both high and the diodes are fast, and the model, whose characterisation holds the quad in one state, overstated that peaking's products by 2.3 dB. 1.63 pF keeps the peaking to 9% and still meets -36 dBc at every corner, so it was built. The envelope path then has a 3 dB bandwidth of 283, 380 and 175 MHz and a group delay at 10 MHz of 0.67, 0.30 and 1.09 ns at tt, ss_cold and ff_hot at zero envelope (model bench, ninth sign-off run), against the LO path's 79, 81 and 75 ps. The delay that remains is stated in the datasheet for the baseband to pre-align.

**A filter measured at zero envelope alone missed the transistors by up to 4.8 dB.**
With the linear memory cancelled, what is left depends on the envelope's level (Z3 in the review table). The first model, one response at zero envelope ahead of the core's static curve, read -40.3, -37.1 and -40.2 dBc against the macro's -39.5, -41.9 and -37.4 dBc with 1.94 pF. The model now fits the path at envelope levels 0 to 0.6 and weights, at each instant, the responses of the two levels beside the envelope's level. With 1.63 pF it agrees with the macro within 0.5 dB at every corner (-0.44, -0.33 and -0.47 dB at tt, ss_cold and ff_hot in the ninth sign-off run, row im3_agree). A response taken under switching (a transient with eight small envelope tones around zero envelope, read from the carrier's sidebands) matched the AC run within 0.02 in magnitude and about 80 ps in delay, which moved the model's product by under 0.4 dB, so the model keeps the AC run.

**The two-tone of the whole macro stays within the model at 5 MHz and under mismatch.**
``make two-tone`` ran the whole macro at tt with tones 5 MHz apart (one envelope period of 400 ns after 30 ns, extracted core): -41.3 dBc at the lower product and -44.0 dBc at the upper, against the model's -40.7 and -42.3 dBc in the ninth sign-off run, so the model reads 0.6 dB worse there. The 20 MHz two-tone was then run under the ten fixed-seed mismatch samples of the loft rows at tt (``make two-tone-mismatch``, one envelope period). In its first run, before the two-tone decks had their shunt, samples 2 and 3 found no operating point. The table gives the run with the shunt beside the model's figures for the same samples from the ninth sign-off run. The model's leak is the macro's zero-envelope carrier from its own deck, and it equals the loft bench's figure for each sample within 0.2 dB, because both decks instantiate the macro in the same order.

.. list-table:: 20 MHz two-tone at tt under mismatch (dBc)
   :header-rows: 1

   * - Sample
     - Zero-envelope carrier (model bench)
     - im3_mismatch_dbc (model, leak in its worst phase)
     - Whole macro, worse product
   * - 1
     - -42.1
     - -34.9
     - -35.6
   * - 2
     - -63.5
     - -37.6
     - -37.5
   * - 3
     - -44.2
     - -36.0
     - -35.4
   * - 4
     - -52.9
     - -37.3
     - -39.3
   * - 5
     - -45.2
     - -36.4
     - -38.8
   * - 6
     - -48.6
     - -36.0
     - -38.9
   * - 7
     - -42.6
     - -35.1
     - -35.0
   * - 8
     - -51.7
     - -37.3
     - -38.3
   * - 9
     - -49.8
     - -36.6
     - -36.3
   * - 10
     - -51.3
     - -37.5
     - -37.7

The worst sample of the macro is -35.0 dBc, 5 dB inside -30 dBc. The model's figure takes the leak in its worst phase and so lies above the macro's in most samples, but in samples 2, 3, 7 and 9 the macro is 0.1 to 0.6 dB worse, which is within the model's agreement at 20 MHz. In a mismatch sample the model also prints im3_dbc with the carrier that its own held-level deck leaves at zero envelope. That deck draws its mismatch in another device order, so it is another circuit, and the row judges only im3_mismatch_dbc (sample 6 prints -34.2 dBc for im3_dbc, from a held-level leak of -37.8 dBc that the macro does not have).

**The loft bench gave no figure for some samples at the slow and fast corners.**
Run with the ten fixed seeds at ss_cold and ff_hot, the loft bench printed nothing for three and four samples, because the 0.05 dB rule for two adjacent windows was applied to a zero-envelope tone 50 to 60 dB under the carrier, which drifted by 0.06 to 0.3 dB. The zero-envelope tone is now settled when its two windows agree within 0.05 dB or when the change between them is 70 dB or more under the same sample's full output; the full output keeps the 0.05 dB rule. One sample at ss_cold then had no operating point at zero envelope, and with a 1 T shunt on every node another one still had none (the first try of the ninth sign-off run failed on it). With 10 G every sample of the three loft rows converges, and a sample's figure moves by under 0.001 dB. The ninth sign-off run gives -42.0 dBc at tt, -43.3 dBc at ss_cold and -41.1 dBc at ff_hot as the worst of ten samples (rows lo_feedthrough and lo_feedthrough_corners). The sign-off notes that some loft runs reached their operating point only through ngspice's transient fallback. Note that the capacitor across the V/I's degeneration is a device of its own, so it moved every later device's mismatch draw and the samples are not those of the eighth run, where the worst at tt was -38.8 dBc.

Fine step
---------

The fine step lowers the V/I's transconductance in 1 dB counts by switching rppd sections into its degeneration. Five sections lie in series between two halves of the fixed resistor, each shorted by an HV PMOS switch while its enable is low, with a shorted dummy of half a switch on each of its ends on the complementary enable. Each section is a count of one rppd unit (4 um by 0.6 um, 56.4 ohm at tt): 4.25, 4.5, 5, 5.5 and 6 units, a quarter or a half being four or two units in parallel, so that their ratios hold at every corner. The sequencer sets the enables one clock cycle before bias_en at wake-up, so the V/I starts on its final degeneration.

**Sections sized from 1/R would not have given 1 dB at every corner.**
About half of the V/I's effective resistance at full scale is the pair's large-signal 2/gm, which does not track rppd (Y1 in the review table). A DC sweep of the V/I into the arrays with a resistance added to its degeneration (scratch runs at tt) gave 246, 503, 780, 1085 and 1421 ohm for 0.96 dB a count, so each section is larger than the one before. Sections of 4.5, 4.5, 5, 5.5 and 6 units of 57.6 ohm then gave 4.85 dB over the five counts at tt, 5.03 dB at ss_cold and 4.57 dB at ff_hot in the same sweep.

**The first counts lowered eta at code 7.**
On that first cut the fine bench gave 1.062, 1.043, 0.996, 0.990 and 0.969 dB at tt (schematic core), up to 0.07 dB more than the DC sweep, because eta falls as fewer units of current flow through the quad: at code 7 from 0.776 at fine 0 to 0.753 at fine 5, at tt (model bench). Sections 1 and 2 were shortened by a quarter unit each. On the extracted core the steps were then 1.03, 1.01, 1.03, 1.01 and 0.99 dB at tt and up to 1.064 dB at ss_cold, which put the smallest step of the ladder at 0.30 dB at ss_cold, so the unit was shortened from 0.62 to 0.6 um (2.3% less).

**Eta falls with fine at every code, more than at code 7.**
The model first took eta at fine 0 alone below code 7, and its ladder's largest step was 1.45 dB at ff_hot. Switching runs of the LO buffer and core at tt (scratch) gave eta falling by 0.34, 0.33 and 0.26 dB from fine 0 to fine 5 at codes 6, 4 and 1, against 0.26 dB at code 7, so the model missed about 0.3 dB of each lower code's fine range. The model now takes eta at each fine count at code 7 and at fine 5 at every other code, and below code 7 it follows code 7's shape between the two ends. Its largest step fell to 1.09 dB at ff_hot.

**Sections beside one end of the degeneration changed the envelope path.**
The first cut placed the sections between sp and the fixed resistor, on the side that sits higher with a positive envelope, for the switches' gate drive. Their gate and junction capacitance, about 6 pF, then hung on one side of the degeneration, and the model's fit of the envelope path at level 0.2 missed the AC run by 0.061 against its limit of 0.03 (model bench at tt, schematic). The sections now sit between two halves of the fixed resistor, where the differential signal is zero at fine 0, and the capacitor across the degeneration is split into 3.4 pF across each half, which keeps the zero of 0.96 k with 1.63 pF and never spans a section. The envelope path's bandwidth at zero envelope came back to 283 MHz at tt (model bench, schematic).

**The split capacitor moved the model's two-tone by 1 dB.**
Row im3_agree went from -0.44, -0.33 and -0.47 dB in the ninth sign-off run to -1.52, -1.71 and -1.17 dB at tt, ss_cold and ff_hot (scratch two_tone_agree runs before the decks' trtol changed). Scratch runs at tt placed the change in the V/I. With the former V/I and every other block as now, the row read -0.48 dB. Without the dummies it read -1.43 dB, and with one 1.71 pF capacitor across the whole degeneration in place of the two halves' capacitors it read -0.62 dB, while the macro's worse product moved only from -37.30 to -37.19 dBc. The fitted zeros and poles differ by a few MHz between these cases, and the model's product is that sensitive to them. One capacitor across the whole degeneration would also span the sections and put its zero at 41 MHz at fine 5, about a threefold rise ahead of the diodes' pole, so the split capacitor stays and the row keeps a margin of about 0.3 dB at ss_cold. The macro's own worse product at 20 MHz is now -37.3, -40.3 and -35.8 dBc at tt, ss_cold and ff_hot, against -37.8, -41.0 and -36.3 dBc before the fine step.

**The switches' on-resistance costs no output power.**
At fine 0 every switch is on (Y2 in the review table). The switches are 1000 um wide, 7.9 ohm at tt and 11.0 ohm at ss, 105 C, vdd 3.0 V with bcs passives, which is 4.9% of section 1 there. 840 um gave 13.1 ohm, 5.5%. These figures come from operating points of the V/I into the arrays at full-scale envelope (scratch runs). Each half of the fixed resistor is 0.46 k, the former 0.96 k less the switches' 39 ohm at tt. The V/I's full-scale output current at fine 0 is then 0.036, 0.052 and 0.015 dB above the former V/I's at tt, ss_cold and ff_hot, and 0.04 dB above it at ss, 105 C, 3.0 V, wcs (same runs), so the switches cost no output power. Row pout_hot_low, taken at fine 0, reads 4.61, 4.04 and 4.99 dBm on the extracted core in the tenth sign-off run, against 4.60, 4.03 and 4.99 dBm in the ninth.

**Power-down drew the sections' drift through the dummies' gates.**
The first pdown run with the fine step at ss_cold, 105 C gave 3.37 and 2.60 uA in its two windows, so it reported no current. The pair's sources and the sections float in power-down, and with about 14 pF on them they drifted down on leakage (sp from 0.99 V at 150 ns to 0.81 V at 395 ns). The dummies' gates, at vdd on the complementary enables, drew that drift from vdd through their own capacitance. Small HV NMOS now clamp sp and sn to vss while bias_en is low, and pdown reads 0.025, 0.46 and 1.98 uA at ss_cold, tt and ff_hot (``pdown``, extracted core), against 0.031, 0.46 and 1.95 uA in the ninth sign-off run. The wake-up from the clamped state is 225.8, 226.2 and 230.7 ns (``top``), one clock cycle later than before because of the fine enables' lead.

**A fine change settles in about 10 ns.**
The switches' channel charge would be multiplied sixteen times by the arrays (Y7 in the review table). With the dummies and the sections between the fixed halves, where most of that charge is common mode, the output settles within 0.1 dB of its final value 10.2, 7.8 and 13.5 ns after f1 rises at code 7 at tt, ss_cold and ff_hot (one run of ``make fine-settle`` on the netlists of the tenth sign-off run, extracted core). Without the dummies it took 22.5 ns at tt (scratch run).

**The five new level shifters made every macro transient 70% slower.**
The macro's circuit grew from 2582 to 3952 equations, and a 37 ns transient of the pout bench at tt from 40 to 60 s (scratch runs of one transient). Each HV MOS adds 8 equations in the kit's model and each rppd 6, and the fourteen level shifters hold 2240 of the 3952, about two thirds of the run time. trtol of 20, which the top bench already used, now serves the pout, steps, fine and loft benches, the model's comparison transient and its switching deck. It moves the output tone by under 0.01 dB, a step by under 0.003 dB, eta by about 0.1% and a zero-envelope tone near -49 dBc by about 0.1 dB (scratch runs at tt and ss_cold), and shortens those runs by a fifth to a third. The two-tone decks keep the default, because trtol of 20 moved the macro's 20 MHz product by 0.15 dB.

**The model's fine steps match the fine bench within 0.02 dB.**
The ladder bench takes G at each fine count from the DC sweep of the V/I into the arrays and eta at each count from the switching runs. In the tenth sign-off run its fine steps differ from the fine bench's by at most 0.014 dB (step 1 at ss_cold: 1.032 against 1.046 dB), and its coarse steps from the steps and steps_low benches' by at most 0.01 dB, so the ladder's smallest and largest steps, 0.39 and 1.09 dB over the three corners, rest on figures that the transistor benches confirm at code 7 and at fine 0.

**One mismatch sample's record repeated a time point.**
The first CI run with the fine step failed on im3_mismatch: at tt, sample 8, the model's held-level record held two lines with the same time, 1.32974303e-07 s, and the reader refuses a time that does not increase. ngspice had taken two steps 0.1 fs apart, and wrdata writes 9 significant digits. Every deck that writes a record now sets numdgt to 12, 13 significant digits, and the same deck of sample 8 then gives a record that the reader takes (33798 points, scratch run). The reader still refuses a repeated time.

**The fine step's first sign-off run took as long as CI allows.**
That CI run took 59 minutes in all, 56 of them in ``signoff run signoff/odira.toml``. The same commit under ``signoff run`` on the project's machine, with other runs beside it, took 384 CPU minutes and 73 minutes of wall time: 42.5 minutes for the rows and 31 for the planted faults. A fault's run reruns its row's bench at every corner on about two cores, so the faults took two rounds of their longest bench, and the longest was the model at ff_hot with the V/I source drawn short (about 21 minutes, most of it the eighteen switching transients that only the ladder needs). The fourteen level shifters hold 308 of the macro's 470 devices: a pout run at tt took 163 s of CPU with them and 59 s with each replaced by an ideal switch (scratch runs side by side, to measure the cost only). Three changes followed, none of which changes a figure:

- the ladder's switching runs (codes 1 to 7 at fine 0, code 7 at each fine count and codes 1 to 6 at fine 5) moved from the model bench to a ladder bench of their own, and the model bench runs code 7 at fine 0 alone, which is all its rows need; at tt the model bench went from 13.3 to 5.5 minutes and the ladder bench takes 6 (scratch runs, four at once);
- codes 4 to 1 moved from the steps bench to a steps_low bench, so that the coupler fault, which the top three steps catch, reruns four codes rather than seven;
- the project's own rows come in the order of their benches' length, so that the longest start first and the short mismatch samples fill the end.

A level shifter with fewer devices (one output buffer, its complement from one inverter) would cut every macro bench further, but it changes a block that every power-up and power-down figure rests on, and it was not built here.

**The worst LO feedthrough sample moved to -35.1 dBc.**
In the tenth sign-off run the worst of the ten samples is sample 4 at every corner, -35.1, -35.4 and -35.1 dBc at tt, ss_cold and ff_hot, and every other sample lies at -43.2 dBc or lower; the ninth run's worst was -42.0 dBc at tt. The fine step added devices to the V/I, the LO buffer and the core, so every later device's mismatch draw moved and the samples are not those of the ninth run. The rows lo_feedthrough and lo_feedthrough_corners keep 5 dB of margin to their -30 dBc. In the eleventh run, with the V/I and the LO buffer extracted, the blocks' devices come in another order and number, so every draw moved again: the worst of ten samples is sample 9 at every corner, -38.1, -39.2 and -37.3 dBc at tt, ss_cold and ff_hot, and im3_mismatch reads -33.9 dBc (sample 6). The budget of -38.8 dBc at tt for the worst sample with both blocks extracted is missed by 0.7 dB. It was set from the eighth run's worst sample, and the analysis below shows that such a sample is a tail of the core's input diodes and the V/I's pair, which drawing did not change, so it is recorded with that cause and not mended in the layout.

Sample 4's leak was then taken apart in scratch runs on its tenth-run deck at tt. A copy of the kit's models scaled each chosen device's draw to zero after drawing it, so that every other device kept its draw (checked on a five-device deck), and an operating point of the fourteen array outputs at zero and full envelope stood in for the loft bench (-34.7 dBc against the bench's -35.1). With the draws of the core's two input diodes alone set to zero the probe read -42.4 dBc, with the V/I's pair alone -38.6 dBc, with its sources alone -36.2 dBc, and with the LO buffer, the bias, the level shifters and the fine sections, switches and dummies all at zero it did not move (-34.73 dBc). Array A's input diode (xad, sg13_hv_nmos, 64 by 1 um in 8 fingers, X9 of the merged extraction) drew a threshold 2.8 sigma low, and the pair's two devices (120 by 0.5 um) drew lengths 2.8 sigma apart, with the kit's 3 nm length sigma dominating at 0.5 um. Those devices are sized as before the fine step, so sample 4 is a far tail (about 3.4 sigma of an estimated -45 dBc sigma, from the probes' sensitivities) of the mismatch that the eighth and ninth runs drew too, not a weakness of the new devices. Four times the gate area of both pairs at the same W/L (diodes 128 by 2 um, pair 240 by 1 um) gave -41.2 dBc in the full loft bench, but it changes the mirror ratio and m by about 4% and puts four times the gate capacitance on the envelope path, so it was not taken. The 18 runs took about 20 minutes of one core.

Sequencer layout
----------------

**The first hold repair left 88 ps.**
The sequencer goes through the kit's stock OpenROAD flow at 40 MHz (30% utilisation, tracks on the cells' grid, clock tree clusters of 8) and is timed on its final layout with parasitics at the slow and fast corners with 5% derates, one corner at a time. With a hold margin of 0.1 ns in the flow, the worst hold slack was 0.088 ns at the fast corner (gain_q[2] to blk[2]); with 0.2 ns it is 0.180 ns. The run has no detailed-route violation, and its worst setup slack is 7.0 ns at the slow corner, on the bound of rst_n into a reset pin. en and rst_n are asynchronous to clk, so the constraints bound them to 10 ns and drop their hold checks. The flow takes under a minute.

Benches
-------

**The top bench's operating point failed at ss_cold.**
Before the first event, the sequencer's outputs are unknown, and the DAC bridges drove them at half of vdd_lo, which left every level shifter between states, and ngspice found no operating point. The bridges now drive an unknown output low, which is the state that reset gives.

**The two power-down windows disagreed at tt, 105 C.**
The first whole sign-off run took the power-down current 200 and 280 ns after bias_en fell and read 0.30 and 0.46 uA, so the bench reported no figure. Almost all of it comes from vdd_lo. After power-down, the LO buffer's tail nodes fall on leakage alone, from 0.46 V at 100 ns to 16 mV at 375 ns, and as they fall the off pairs above them leak more (about 1.6 times for the last 24 mV at 105 C). The current settles near 0.5 uA, a twentieth of the limit. The windows were moved to 300 and 500 ns after bias_en falls, where the tail nodes have settled, and the rule that they agree within 10% and 0.1 uA was kept.

**The longest runs came close to their time-out.**
On a slower host the whole sign-off run took 37 minutes, with pdown at 27.4 and top at 25 minutes against the 30-minute time-out, and the drawn core's 616 extracted fingers made every macro bench three times slower. The time step is now capped at 10 ps, which a 60 ns pout record showed moves the tone by under 0.003 dB and saves a fifth. KLU solves the matrix, which gives identical figures and saves another fifth. The top bench raises en 1 ns after the first clock edge, starts its LO one clock cycle before lo_en, caps its step at 20 ps (still a twentieth of the LO period, which the measurement requires), relaxes trtol to 20 (0.006 dB on the tone) and ends 15 ns after ready at 270 ns. pdown ends at 396 ns instead of 596 ns, because ia and ib are clamped in power-down. The extracted fingers are merged back into devices. In the clean-clone CI run recorded below, the longest runs were top at 7.3 minutes (ss_cold), pdown at 5.2 minutes and steps at 2.8 minutes, so a host twice as slow keeps each under half of its time-out.

**The sequencer runs once in an ngspice process.**
Icarus cannot be restarted inside ngspice, so a second transient or a reset leaves every sequencer output at 0. A deck with the sequencer runs exactly one transient, and it depends on ``make rtl``, because d_cosim waits forever for a missing image.

Sign-off runs
-------------

The CPU time of every whole ``signoff run signoff/odira.toml`` is recorded here. The top bench at ss_cold is the longest single run, so it sets the wall time on 8 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
     - Wall time on 8 cores
     - Verdict
   * - first, before the power-down windows moved
     - 94 min (5617 s user, 22 s system)
     - 16 min
     - FAIL on pdown at tt, 105 C (no figure, windows disagreed)
   * - second, with the power-down windows at 300 and 500 ns
     - 115 min (6892 s user, 24 s system)
     - 17 min
     - OPEN (every failing item is in signoff/pending)
   * - third, the extracted core with the fingers merged, not yet in CI
     - 86 min (5151 s user, 22 s system)
     - 17 min
     - FAIL: loft gave no figure (the zero-envelope tone was still moving, see the LO start above) and pdown at ss_cold gave none (windows 150 and 200 ns after bias_en disagreed)
   * - fourth, ``.ci/run`` on a clean clone with an empty HOME
     - 80 min (4791 s user, 18 s system), and 4.8 min for signoff/odira_core.toml
     - 13 min, and 1 min for signoff/odira_core.toml; 15.6 min for the whole .ci/run (85 CPU minutes)
     - OPEN (every failing item is in signoff/pending); SIGNOFF PASS on signoff/odira_core.toml
   * - fifth, ``.ci/run`` on a clean clone again, after two comments changed
     - 81 min (4818 s user, 18 s system), and 4.3 min for signoff/odira_core.toml
     - 13 min, and 1 min for signoff/odira_core.toml; 15.4 min for the whole .ci/run (85 CPU minutes)
     - OPEN and PASS as the fourth, with every figure the same
   * - sixth, ``.ci/run`` on a clean clone after the LO buffer's comments were corrected
     - 76 min (4514 s user, 17 s system), and 4.6 min for signoff/odira_core.toml
     - 13 min, and 1 min for signoff/odira_core.toml; 14.7 min for the whole .ci/run (80 CPU minutes)
     - OPEN and PASS as the fourth, with every figure the same
   * - seventh, ``.ci/run`` on a clean clone with the model, the sequencer's flow and the V/I bias filter
     - 96 min (5741 s user, 35 s system), and 4.3 min for signoff/odira_core.toml
     - 17 min, and 1 min for signoff/odira_core.toml
     - FAIL on faults: the V/I source drawn short was caught by im3 at tt (-24.6 dBc) and ff_hot (-25.4 dBc), but at ss_cold the faulted macro's comparison transient had no operating point, so that run gave no value; every row passed
   * - eighth, ``.ci/run`` on a clean clone after the comparison transient's nodes were shunted
     - 100 min (5981 s user, 37 s system), and 3.7 min for signoff/odira_core.toml
     - 18 min, and 1 min for signoff/odira_core.toml; 20.3 min for the whole .ci/run (104 CPU minutes)
     - SIGNOFF PASS on both configurations, every fault caught, signoff/pending empty; every figure the same as the seventh except model_agree, which moved by under 0.00001 dB
   * - ninth, first try, ``.ci/run`` on a clean clone with the envelope path in the model and the capacitor across the V/I's degeneration
     - 273 min (16313 s user, 73 s system)
     - 46 min, and 1 min for signoff/odira_core.toml; 48.6 min for the whole .ci/run
     - FAIL on lo_feedthrough_corners: ss_cold sample 2 had no operating point at zero envelope with the 1 T shunt; every other row passed and every fault was caught
   * - ninth, ``.ci/run`` on a clean clone after the loft bench's shunt went to 10 G, the transistor two-tone to one envelope period and the model's held-level and switching decks to 10 ps steps
     - 232 min (13848 s user, 62 s system), and 5.0 min for signoff/odira_core.toml
     - 36 min (spec 26 min, faults 11 min), and 1 min for signoff/odira_core.toml; 39.2 min for the whole .ci/run (238 CPU minutes)
     - SIGNOFF PASS on both configurations, 24 of 24 rows, every fault caught (5 of 5), signoff/pending empty

   * - tenth, first try, ``.ci/run`` of the project's CI on a clean clone with the fine step
     - not printed in the part of CI's output that was kept
     - 56 min, and 1 min for signoff/odira_core.toml; 59 min for the whole .ci/run
     - FAIL on im3_mismatch: the model's held-level record of tt sample 8 repeated a time point (see the fine step's notes); the same commit under ``signoff run`` on the project's machine, with other runs beside it, took 384 CPU minutes (23026 s user, 81 s system) and 73 min (spec 42.5 min, faults 31 min), with the same error, every other row met and every fault caught (6 of 6)
   * - tenth, ``.ci/run`` on a clean clone with an empty HOME after the records' digits went to 13, the model's ladder runs and the lower steps moved to benches of their own and the rows were ordered by their benches' length
     - 339 min (20358 s user, 76 s system), and 4.3 min for signoff/odira_core.toml
     - 57 min (spec 38.5 min, faults 19 min), and 1 min for signoff/odira_core.toml; 59.7 min for the whole .ci/run (346 CPU minutes)
     - SIGNOFF PASS on both configurations, 34 of 34 rows, every fault caught (6 of 6 and the layout's), signoff/pending empty
   * - eleventh, ``.ci/run`` on a clean clone with an empty HOME, with the V/I and the LO buffer drawn and extracted, every configuration run with ``--release`` and the three block configurations beside the macro's
     - 367 min (21924 s user, 84 s system), and 5.9, 2.9 and 1.1 min for signoff/odira_core.toml, signoff/odira_lobuf.toml and signoff/odira_vi.toml
     - 63 min (spec 41.0 min, faults 22.9 min), and 3, 1 and 0 min for the three block configurations, which ran beside it; 64.8 min for the whole .ci/run (378 CPU minutes)
     - SIGNOFF PASS on all four configurations at their release bars, 34 of 34 rows, every fault caught (6 of 6, and one layout fault in each block configuration), signoff/pending empty

The ninth run is over the 30 minutes that CI aims at. The rows added with the envelope path cost about 130 CPU minutes: ten mismatch samples of the model bench (about 4 minutes each), twenty loft samples at ss_cold and ff_hot (about 2 minutes each), the model's and the macro's two-tone at every corner (about 5.5 minutes each) and the planted AM-PM fault, which reruns that bench at every corner. The longest single run is the top bench at ss_cold (8.3 minutes), so a host twice as slow keeps each run under half of its 30-minute time-out, and the whole run would take about 80 minutes there.

The tenth run took 59.7 minutes on the project's machine, at the hour that CI allows, where the ninth took 39. Its CPU time rose by 107 minutes: the fine bench and its planted fault at every corner, the lower coarse steps, the ladder's eighteen switching runs at every corner and, most of all, the five new level shifters, which hold 2240 of the macro's 3952 equations and slowed every macro transient by about 70%. The longest single run is the top bench at ss_cold, 13.1 minutes with every core busy, under half of its 30-minute time-out, and pdown takes 9.7 minutes at most. CI's own host ran signoff/odira.toml of the first try's commit in 56 minutes, 17 minutes less than the same commit took on the project's machine with other runs beside it. A level shifter with fewer devices is the change that would bring every macro bench back (see the fine step's notes).

The eleventh run took 64.8 minutes on the project's machine with nothing else running, 5 minutes more than the tenth. The extracted V/I and LO buffer cost the macro's benches about 7% (spec 41.0 against 38.5 minutes), and the faults phase grew from 19 to 22.9 minutes, because the planted coupler and V/I source faults now rebuild the layouts and extractions and the AM-PM fault's transistor two-tone ends last, alone. The block configurations run beside the macro's and add no wall time. CI's host ran the tenth run in 48.4 minutes against 59.7 here, so the eleventh should take about 53 minutes there. The longest single run is again the top bench at ss_cold, 13.6 minutes with every core busy, under half of its 30-minute time-out.

Total power at tt (pdc, ``pout``) was 98.4 mW before the LO buffer's change, 98.0 mW after it (schematic with estimated wire loads), and 97.0 mW in the fourth run above, where the output pairs' tails are drawn with 2.5 um fingers like the small segments' and draw 0.85 mA less from vdd_lo.
