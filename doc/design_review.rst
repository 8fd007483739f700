Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second reading of the plan against the specification added two cases (S1 and S2). The first whole circuit was then reviewed from its netlists, benches and a clean sign-off run (V1 to V6), and the changes made for that review were reviewed as a changed plan before they were built (W1 to W7, and W8 to W11 for a second change). A filter on the V/I sources' gate bias, added to lower the output noise, was reviewed as a changed plan before it was built (X1 and X2). The plan for the work after the specification was reviewed from the landed design (Y1 to Y7, of which Y1 to Y3 and Y7 belong to the fine step), and the change to the envelope path was reviewed as a changed plan before it was built (Z1 to Z3). The plan for the macro's assembly and for power that follows the output was reviewed against the specification and the circuit as built (M1 to M6), and none of its fixes is built yet. Each finding is listed with the case that fails, its severity, the fix that the design carries and the test or run that covers it. Where the cover is not built yet, the table says so.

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
     - The layout script measures the length and via count of every LO gate branch and of rf_p and rf_n, and fails when a pair differs. Extraction stays capacitance only, and the blind spot is written in the design notes.
     - ``make layout`` (the script's own check), LVS of the planted layout fault in signoff/odira_core.toml, and ``loft`` on the extracted core.
   * - R7
     - The crossing list left out fast and hot at low supply.
     - Serious
     - The crossings are those of the architecture's corner table.
     - ``make crossings`` runs every block's shortest bench at the crossings, and pout, steps and top at the hot, low-supply ones. The results are in the design notes.
   * - R8
     - The CI estimate left out the planted faults and the drawn core.
     - Minor
     - The CPU time of every whole sign-off run is recorded in the design notes.
     - The CI log prints it.
   * - R9
     - Turning every enable off at once clamps the quad gates while the outputs still ring.
     - Minor
     - The sequencer drops ready, core_en and blk first, and lo_en and bias_en two cycles later.
     - ``seq`` (the Icarus testbench) checks the order, and ``pdown``, which drops the enables in the sequencer's order at full power, prints the largest drain-to-gate voltage of the quad during the fall.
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
   * - V1
     - The output was still rising when every bench took its figure (top at tt: 7.40, 7.48 and 7.50 dBm at 320, 340 and 349 ns). The slow node was icm, the LO buffer's input common mode. Its 62 uA replica has about 5 kohm of output resistance and carries 7.5 pF of couplers through 5.3 kohm, so it was at 0.65 V of its 0.91 V when core_en rose and went on rising for 200 ns, starving the output pairs' tails.
     - Serious
     - A fast replica, eight copies of the steady one fed 0.5 mA, holds icm from bias_en until the core's first block is enabled, and vgq's fast divider stays on as long. Its source is switched at the gate, so no switch drop lowers its level. Every output power figure is taken over two adjacent windows of 20 LO periods that must agree within 0.05 dB, and the top bench's final power must agree with the 20 periods before it within 0.05 dB, or no figure is printed.
     - ``top``, ``pout``, ``steps`` and ``loft`` at every corner; ``bias`` prints icm at lo_en and at core_en; the measurement tests (a settling tone in both directions, a tone still moving, a final value still moving).
   * - V2
     - ready rose at 275.7 ns while the output at ss_cold reached 1 dB of its final value only at 282 ns.
     - Serious
     - With icm and vgq held until core_en, the output is within 1 dB about 2 ns after core_en, and ready follows 50 ns later (margin 43 to 48 ns at the corners and 44 to 45 ns at the hot, low-supply crossings). The top bench prints ready's margin over that point.
     - Row ready_after_settle (top.ready_margin_ns at least 0) at every corner, and ``make crossings`` at the hot, low-supply crossings.
   * - V3
     - pdown took 27.4 minutes and top 25 minutes on a slow host, close to the 30-minute time-out. The drawn core made it worse, because magic extracts every finger as a device (616 against 47).
     - Serious
     - The time step is capped at 10 ps (figures move by under 0.003 dB), KLU solves the matrix (22% faster, identical figures), top raises en 1 ns after the first clock edge, starts its LO a clock cycle before lo_en and ends at 270 ns, ia and ib are clamped in power-down so that pdown's windows sit 150 and 200 ns after bias_en falls (record 296 ns instead of 596 ns), and the extracted fingers are merged back into devices before simulation.
     - The CPU and wall time of every whole sign-off run, recorded in the design notes (clean-clone CI: 15.6 min wall, longest run top at 7.3 min).
   * - V4
     - At 105 C with vdd 3.0 V and vdd_lo 1.08 V, slow NMOS with wcs passives gave 3.1 to 3.2 dBm on the schematic. The LO buffer's first stage lost gain at 105 C, so the quad gates got 0.47 V and eta at code 7 was 0.62.
     - Serious
     - 2 mA moved from the output pairs to the first stage (6 mA and 14 mA, still 20 mA; 6.3 and 12.9 mA at an operating point at tt once the tails were drawn with 2.5 um fingers). The gate swing there rose to 0.52 V and eta to 0.69 on the schematic, and output power on the extracted core is 4.03 dBm. The first coarse step did not narrow (5.53 dB at ff_hot against 5.49 dB before).
     - Row pout_hot_low (pout at 105 C, 3.0 V, 1.08 V at every corner's process and passives) on the extracted core, and ``make crossings``.
   * - V5
     - No bench showed the largest voltages across the HV devices.
     - Serious
     - The ``stress`` bench prints the largest magnitudes of Vds, Vgs and Vgd at code 7 over whole LO periods at vdd 3.6 V. Every figure is under the kit's ratings, which the design notes give with their source. The rating of VGS is stated for gate lengths of 0.6 um or more, and the quad and block switches are 0.45 um, which the notes say plainly.
     - ``make stress`` (ss_cold and ff_hot at vdd 3.6 V), recorded in the design notes.
   * - V6
     - Total power at tt was 98.4 mW against 100 mW.
     - Minor
     - The LO buffer's change keeps 20 mA. pdc is recorded after each change in the design notes.
     - Row pdc.
   * - W1
     - Moving 2 mA out of the output pairs could cost drive wherever they already switch fully (ss_cold), and the hot, low-supply case with bcs passives is never run.
     - Serious
     - Simulation does not show the loss: the gate swing rose at every corner (ss_cold 0.556 to 0.593 V, ff_hot 0.510 to 0.548 V, tt 0.573 to 0.602 V, ``lobuf``). The crossing ss, 105 C, 3.0 V, 1.08 V with bcs passives was added to ``make crossings``.
     - ``lobuf`` at every corner and crossing.
   * - W2
     - Clamping the LO buffer's tail nodes to vss in power-down lets the running LO, coupled onto the first-stage gates, draw rectified subthreshold current.
     - Serious
     - Confirmed: pdown at ff_hot rose from 2.0 to 4.1 uA, and pulling the tails to vdd_lo instead gave 11.1 uA through the tail mirror. The tail clamps were left out. Only ia and ib are clamped, and pdown's windows sit where the tails have settled.
     - ``pdown`` at every corner at 105 C.
   * - W3
     - The coupling nodes still charge through their own 5.3 kohm (about 13 ns), so the fast replica alone cannot settle them to 1% in the bias slot.
     - Minor
     - No change. The bench prints the interstage common mode at lo_en, and the output is within 1 dB about 2 ns after core_en at every corner.
     - ``bias`` and ``top``.
   * - W4
     - The fast replica's switches offset icm by their drop and can dump charge onto icm when they close.
     - Minor
     - Confirmed in the first cut, whose supply-side switches left the fast replica 175 mV below the steady one. The source's gate is now switched between vp and vdd, the replica is eight exact copies, and its ground switches are wide, which puts the two within 6 mV at every corner. No node floats onto icm.
     - ``bias`` prints icm's peak after bias_en and its level at lo_en and at core_en.
   * - W5
     - Two windows 8.2 ns apart that agree within 0.05 dB still pass a residual of 0.2 to 0.3 dB with a 30 to 45 ns time constant.
     - Minor
     - The slow tails themselves were removed (V1). The top bench's last 20 periods rise by under 0.01 dB, and its power after ready agrees with the pout bench. The window rule stays as the benches' check.
     - ``top`` and ``pout`` at every corner.
   * - W6
     - The plan's bias generator row (0.3 mA, 1.0 mW) leaves out the tail reference and the icm feed.
     - Minor
     - The measured total is given in place of the plan's sum (pdc at tt).
     - Row pdc.
   * - W7
     - The network bench might have no drain capacitance for its chokes to resonate.
     - Minor
     - No fault: the network bench places its own drain capacitors, now 0.44 pF as the macro's benches tune for.
     - ``network``.
   * - W8
     - The fast paths now hand over to the steady ones at core_en, just as the quad starts to conduct. Skew between blk0 and blk0_n, or the fast and steady levels' difference, leaves a step that decays with 30 to 45 ns.
     - Minor
     - Measured rather than mended: at core_en + 50 ns vgq is within 3 mV of its final value at tt and 9 mV at ff_hot, and over the last 36 ns of the top bench the output rises by 0.011, 0.001 and 0.034 dB at tt, ss_cold and ff_hot. A registered hand-over one cycle after lo_en would need a tenth level shifter.
     - ``top`` and ``bias``.
   * - W9
     - The fast paths follow blk0, so they come back on at gain code 0, for the two cycles of every shutdown, and for any cycle in which the registered gain reads 0 during a change.
     - Minor
     - Accepted and written down: at code 0 with the bias on they add 7.5 mW. gain must change synchronously with clk, because the sequencer registers it without a synchroniser.
     - ``seq`` checks the block enables; the design notes give the power at code 0.
   * - W10
     - pout, steps and loft hold blk0 high, so a fast path left on or miswired in operation reads well there.
     - Minor
     - The top bench switches the fast paths as the sequencer does, and the bias bench prints vgq and icm before and after the hand-over.
     - ``top`` at every corner and ``bias``.
   * - W11
     - A merge of extracted fingers that writes no junction values lets the kit compute a contiguous strip's, smaller than the drawn one.
     - Minor
     - The merge sums the junction areas and perimeters of every finger, swapped by orientation, joins only fingers of equal width and length, and fails on a missing value or a zero sum outside shorted dummies. Note that the merged and unmerged netlists differ by 0.46 dB at tt, because the kit's PSP model gives multi-finger devices about twice the drain capacitance of separate fingers; the merged one matches the schematic's description.
     - tests/test_merge.py, and the sign-off's comparison of the merged netlist with the schematic.
   * - X1
     - With only a bypass of two 2u/0.4u switches (7 to 12 k), vp is slewed by the 50 uA reference for 95 of the 125 ns between bias_en and blk0, and the filter's 150 ns time constant then holds the error: 84 mV at tt and 132 mV at ss_cold at blk0, output 1.8 dB low at ready at ss_cold, wake-up 312 ns, ready 66 ns before the output settles (worked on a reconstruction of the bias chain and V/I).
     - Serious
     - A bypass of two 10u/0.4u switches and a replica at 4x the diode's current, on from bias_en until blk0, switched in the PMOS drain and the NMOS leg's gate so that no switch drop moves vpd; shorted half-size dummies on the late blk0_n take back the charge of the switches that open at blk0. vp is within 1 mV of final at blk0 at every corner.
     - ``bias`` (vp_core_mv, vp_high_mv, vp_low_mv), ``top`` at every corner (rows wakeup and ready_after_settle), and top at the ss, 105 C, 3.0 V, wcs and ss, -40 C, bcs crossings in scratch runs (wake 202.1 and 201.2 ns, ready margin 47.2 and 48.0 ns).
   * - X2
     - The estimate scaled the baseband noise by (2/pi)^2 and left out the bands that the quad's odd harmonics fold from near even multiples of the carrier; white sources at the quad's sources fold at up to pi^2/4 (3.9 dB), which the 2 dB margin after the filter might not cover.
     - Minor
     - The noise bench adds the bands 20 MHz either side of 2, 4 and 6 times the carrier with the weight of the harmonic that moves each; they add about -165 dBm/Hz.
     - ``noise`` at every corner (stretch row noise).
   * - Y1
     - About half of the V/I's effective resistance at full scale is the pair's large-signal 2/gm, which does not track rppd, so sections sized for 5.0 dB at tt give 5.4 dB at ss_cold and 4.6 dB at ff_hot, and the step from code 7 fine 5 to code 6 fine 0 spans 0.13 to 1.34 dB over the corners.
     - Serious
     - The sections are counts of one rppd unit, sized on a DC sweep of the V/I into the arrays and then on the fine bench, which showed that eta at code 7 falls as the first counts lower the output. In the tenth sign-off run the transistors' fine steps are 0.97 to 1.05 dB over the three corners, and the ladder's steps stay within 0.39 to 1.09 dB (see the design notes). The ladder rows are 0.2 to 1.8 dB.
     - Rows fine_step_1 to fine_step_5 (``fine`` on the extracted core at every corner), ladder_min and ladder_max (model at every corner); ``make crossings`` runs the fine bench at the four hot, low-supply crossings and ``make mismatch`` under 30 samples.
   * - Y2
     - At fine 0 every switch is on, about 78 ohm in series with the degeneration at ss, 105 C, wcs, which lowers output power by 0.31 dB there, pout_hot_low from 4.03 to about 3.7 dBm.
     - Serious
     - The switches are 1000 um HV PMOS, 7.9 ohm at tt and 11 ohm at ss, 105 C, vdd 3.0 V with bcs passives (under 5% of the smallest section there), and the fixed degeneration is the former 0.96 k less their 39 ohm at tt, in two halves. At fine 0 the V/I's full-scale output is 0.02 to 0.05 dB above the former V/I's at every corner and at ss, 105 C, 3.0 V, wcs, so no output power is lost to the switches.
     - Row pout_hot_low at fine 0 with the switches in place, on the extracted core.
   * - Y3
     - Sub-segments of 4, 2, 1 and 1 units on one gate net would bring the one-net drive fault back: an idle sub-segment loads the net less, so swing and eta rise as the code falls, and the step from code 4 to 3 would be about 5.4 dB at tt and 5.1 dB at ff_hot.
     - Serious
     - Each sub-segment has its own output pair, loads, couplers and gate feed, sized so that its gate swing matches segment 8a's within 1% at every corner and at the hot, low-supply point. Scaled exactly 4 to 2 to 1 to 1, the 1-unit parts had 19% less swing, because parasitics that do not shrink with them load their gates (see the design notes).
     - ``lobuf`` (make lobuf) prints gate swing and eta at codes 7 to 1 at every corner; rows coarse_step_4 to coarse_step_6 at every corner.
   * - Y4
     - A model of delays and static curves cannot give the transistors' two-tone products. The macro under the polar two-tone at tt gave -33.3 dBc at the lower product and -42.3 dBc at the upper with tones 20 MHz apart, where the static model gave -45.6 dBc on both sides. A probe of that run placed the memory in the envelope path itself, not in the bias nodes.
     - Serious
     - The envelope path's response was measured (a single pole at the array diodes, 98 to 122 MHz over the corners, 1.45 to 1.8 ns of group delay against 80 ps for the LO path) and the model now carries it at several envelope levels ahead of the core's static AM-AM and AM-PM, each part from a block run at the same corner. A capacitor across the V/I's degeneration puts a zero near the diodes' pole, and the transistors' worse product at 20 MHz fell to -37.8, -41.0 and -36.3 dBc at tt, ss_cold and ff_hot (see the design notes).
     - Row im3 (worst of 2, 5 and 20 MHz on the model) and row im3_agree (model less the macro's own two-tone at 20 MHz, within 2 dB at every corner, bench two_tone_agree). The planted fault that drops the model's AM-PM is caught by im3_agree.
   * - Y5
     - Mismatch: a carrier left at zero envelope turns over at every phase flip and adds about 0.85 L to each product for a leak L relative to full scale, so the worst loft sample (-38.8 dBc) on -33.3 dBc in the worst phase reaches -30.1 dBc, and a looser loft budget would pass it.
     - Serious
     - The model takes each sample's leak from the macro at zero envelope and full envelope in one deck, and prints im3_mismatch_dbc with that leak in its worst phase. With the fine step's devices the draws moved, and in the tenth sign-off run the worst sample (sample 4) leaks -35.1 dBc at tt and reads -32.0 dBc on im3_mismatch, 2 dB inside the row (see the design notes).
     - Row im3_mismatch (ten fixed-seed samples at tt, at most -30 dBc), rows lo_feedthrough and lo_feedthrough_corners, and ``make two-tone-mismatch``, which runs the macro's two-tone under the same ten samples beside the model.
   * - Y6
     - The transistor two-tone at every corner adds run time, and a planted IM3 fault that reruns the model bench would rerun it too.
     - Minor
     - The transistor two-tone runs in its own bench, two_tone_agree, which the planted V/I fault (row im3) does not rerun. A mismatch sample of the model bench characterises only the envelope path and the macro's leak. For the same reason the eighteen switching runs of the power ladder sit in a ladder bench of their own, and the model bench runs gain code 7 at fine 0 alone.
     - The CPU and wall time of every whole sign-off run in the design notes.
   * - Y7
     - A fine change while awake disturbs the output: the first section's switch has about 2 pF of gate and pushes about 3 pC into the degeneration, which the arrays multiply sixteen times.
     - Minor
     - Shorted dummies of half a switch on each end of every switch, on the complementary enable, take back the channel charge, and the sections sit between the halves of the fixed degeneration, where most of what is left is common mode. After fine changes from 0 to 1 at code 7, the output is within 0.1 dB of its final value in 10.2, 7.8 and 13.5 ns at tt, ss_cold and ff_hot (22.5 ns at tt without the dummies).
     - ``make fine-settle`` (bench fine_settle at every corner), recorded in the design notes and the datasheet.
   * - Z1
     - The first proposal fed the envelope forward through 3 pF of cap_cmim from each envelope input to the opposite array diode. Its zero scales with the V/I's transconductance and not with the diodes' pole, so the fine step, which lowers the transconductance by 5 dB, would over-compensate it: at fine 5 and ss_cold the path peaks by 1.8 and the worse product reaches about -29 dBc (worked on a half-circuit model of the plan).
     - Serious
     - Not built. A capacitor across the degeneration resistor puts the zero at the resistor's own RC, and it loads neither the envelope inputs nor the diode nodes. It was sized at 1.63 pF after runs at 1.94 pF peaked by 17% at ss_cold. With the fine step it is split into 3.4 pF across each half of the fixed resistor, so the sections are never bridged and at fine 5 the degeneration keeps their resistance at high frequency.
     - ``make two-tone`` and the design notes' runs of the envelope path at every corner; rows im3 and im3_agree with the fine sections in place.
   * - Z2
     - The plan's sizing rule for a feed-forward capacitor left out the capacitor's own load on the diode node and the half swing that each capacitor sees, so it undersized the capacitor by 1.7 to 3.3 times.
     - Minor
     - No rule of that kind stands, because the feed-forward capacitors were not built. The degeneration capacitor was sized from runs of the envelope path at every corner.
     - The envelope path's response at every corner in the design notes.
   * - Z3
     - With the linear memory cancelled, what is left depends on the envelope's level, because each diode's pole moves with its current (0.33 to 0.93 mA at half of full scale), and a filter measured at zero envelope alone reads 2.4 to 3.5 dB kinder than the circuit.
     - Minor
     - Confirmed: with the response at zero envelope alone the model missed the macro by up to 4.8 dB (scratch runs with 1.94 pF across the degeneration). The model now measures the path at envelope levels 0 to 0.6 and weights the responses of the two levels beside the envelope's level at each instant, which agrees with the macro within 0.5 dB at every corner.
     - Row im3_agree at every corner.
   * - M1
     - Clamping an idle segment's gates pulls vgq down through the isolation resistors: vgq is a 2.5 k Thevenin source at 2.0 V, and with segment 32's gates clamped behind their 1 k of feeds it falls to about 0.57 V at code 6, the arrays leave saturation and the first coarse step fails at every corner. An idle device with its gate at 0 V also holds about 4.0 V from drain to gate at vdd 3.6 V.
     - Serious
     - No clamp. An idle segment's gates stay at vgq, its source floats about a threshold below, and both devices of each side sit at zero current.
     - Not built yet (power that follows the output). Planned: rows pdc_code_6 and pdc_code_5 with the coarse steps judged with the gating in place, and ``make stress`` printing the idle segment's drain-to-gate voltage.
   * - M2
     - A pair that starts with its block kicks the quad gates: a tail that starts drops its coupler's plate by about 0.39 V, about 0.33 V on the gates, which recovers in about 31 ns against the 15 ns rule, at wake-up and at every code increase.
     - Serious
     - Three pair enables of their own (17 level shifters), set with lo_en at wake-up, two cycles before the blocks on a code increase and after them on a decrease.
     - Not built yet (power that follows the output). Planned: rows code_up and code_down at every corner and the order checks of the sequencer's testbench.
   * - M3
     - A 50 fF budget on the gate nets is far too loose for the small segments: 50 fF costs 1.7% of swing on segment 32 (2.5 pF coupler) but about 35% on a 1-unit part of 8b (about 80 fF of coupler), which moves coarse steps 4 to 3 and 3 to 2 by about 1 dB.
     - Serious
     - No wire between blocks on the gate side. The drawn LO buffer keeps its couplers at its output edge, with 2.7 to 10.5 fF of its own wiring on the gate nets (signoff/odira_lobuf.toml); the macro's assembly must abut them to the core's gate ports or move them into the core, with at most 1% of each coupler outside the blocks' extraction.
     - The LO buffer's extraction in every row of the macro. Not built yet for the assembly: its script's check of each gate net's outside capacitance, and coarse and fine steps within 0.1 dB with the macro extracted.
   * - M4
     - Switching off pairs unloads the first stage: with segment 32's pair off at code 6 its node's pole moves, the code-6 gate swing rises 5 to 10% at ff_hot and step 7 to 6 falls to 4.6 to 5.0 dB against its 5.0 dB.
     - Serious
     - The first stage sees the same load at every code, by a matched dummy switched by the complementary enables or a first-stage tail scaled with them.
     - Not built yet (power that follows the output). Planned: the LO buffer bench printing swing and eta at codes 7 and 6 with the gating at ff_hot and the hot crossings, and coarse_step_1 at every corner.
   * - M5
     - A code-change bench that wakes the macro first runs about 15 minutes at ss_cold, over half of its 30-minute time-out before the whole macro's extraction slows it.
     - Serious
     - Each code change is its own deck that starts awake, with the enables driven through the level shifters in the sequencer's order.
     - Not built yet (power that follows the output). Planned: rows code_up and code_down, each run's CPU time recorded.
   * - M6
     - The first sketch put the LO and RF pins on one edge; vss carries about 41 mA at code 7, the LO buffer's 20 mA as well as the arrays'; the run-time section gave a stale base.
     - Minor
     - LO and RF pins on opposite edges, the rails sized for 41 mA with the IR drop printed, and the run time taken from the ninth run's 238 CPU minutes.
     - Not built yet (the macro's assembly). The CPU and wall time of every whole sign-off run are in the design notes.
   * - Q1
     - The datasheet gave the latency of a fine change while awake as one clock edge; f[5:1] moves at the second.
     - Minor
     - The datasheet states the two-edge latency of gain and fine once.
     - The sequencer testbench's step_gain and step_fine.
