# ODIRA

ODIRA is a polar-transmitter power mixer for IHP SG13G2. It is a double-balanced Gilbert upconverter that delivers at least 3 dBm into 200 ohm differential at 2.40 to 2.48 GHz, with no separate PA, for the Bluetooth radio of a sensor node that sleeps most of the time. The envelope voltage is converted to a differential current, scaled by two binary-weighted NMOS mirror arrays in 6 dB steps and commutated by a switching quad of sg13_hv NMOS, so that output power is set in the current domain. A SystemVerilog sequencer wakes the macro from power-down and raises a ready flag.

```
 env_p/env_n --> odira_vi (drawn) --ia,ib--> odira_core (drawn) --rf_p/rf_n--> chokes + balun --> 50 ohm port
   (200 ohm)    HV PMOS pair, rppd   arrays A and B                    (bench, Q = 10)
                     ^               quad segments 32/16/8a/4/2/1a/1b
                     |                    ^ gates of each segment (cap_cmim)
 iref 25 uA --> odira_bias ---------------+ vgq (0.606 of vdd through rppd)
                     |                    |
 lo_p/lo_n ----------+----- icm ----> odira_lobuf (drawn; 6.3 mA first stage, 12.9 mA of output pairs, vdd_lo)
                     |
 clk, rst_n, en, gain[2:0], fine[2:0] --> odira_seq (RTL) --> kit buffers --> odira_lshift x 14 --> 3.3 V enables
```

## Blocks

| file | cell | content |
|---|---|---|
| netlist/odira_vi.sp | odira_vi | source-degenerated HV PMOS pair, two 0.625 mA HV PMOS sources, m = 0.85 at 1.0 V at tt; the degeneration is two rppd halves of 0.46 k, each with 3.4 pF of cap_cmim across it, whose zero widens the envelope path to the array diodes, and between them five rppd sections of 4.25 to 6 units of 56 ohm, each shorted by a 1000 um HV PMOS switch unless its fine enable is high, with half-size dummies on the complementary enable (the fine step); the array diodes and the pair's sources are clamped in power-down |
| layout/odira_vi.py | odira_vi | the drawn V/I: sources and pair each in a common-centroid row with dummies (ia and ib, env_p and env_n of equal length and cuts, checked), the five switches and their charge dummies in an array of wells at their nodes, the fine sections from one rppd unit in one row with dummies, cut arrays and wires sized for their currents (checked) |
| netlist/odira_core.sp | odira_core | arrays A and B (input diode of 4 units, blocks of 1, 1, 2, 4, 8, 16 and 32 units of 156 uA) with block switches, and the quad in segments of 32, 16 and 8 units (8a, fed by block 4) and sub-segments of 4, 2, 1 and 1 units (fed by blocks 3, 2, 1 and 0 alone) |
| layout/odira_core.py | odira_core | the drawn core: common-centroid arrays with dummies, cross-coupled quad segments, LO gate branches and rf nets of equal length and via count (checked), drains on TopMetal1, cut arrays sized for their currents (checked) |
| netlist/odira_lobuf.sp | odira_lobuf | LV NMOS pairs on vdd_lo: a 6.3 mA first stage, then one pair for each quad segment and sub-segment (12.9 mA in all, at tt; the bottom segment's 1.6 mA shared 4 to 2 to 1 to 1 by its sub-segments), AC-coupled through cap_cmim; input clamp released by lo_en |
| layout/odira_lobuf.py | odira_lobuf | the drawn LO buffer: each pair common-centroid with dummies, loads from one rppd width a pair, couplers with their bottom plates on the drains, gate outputs along one edge in the core's order with p and n of each segment of equal length and cuts (checked), cut arrays sized for their currents (checked), Metal1 strips widened in steps with their current and spaced by the rules M1.b and M1.e (checked) |
| netlist/odira_bias.sp | odira_bias | switched iref diode, PMOS reference for the V/I and the LO buffer, a 1.2 MHz rppd and cap_cmim filter on the V/I sources' gate bias, vgq from a steady rppd divider, gate clamps, and fast paths for vgq, the LO buffer's common mode and the filtered bias that hold from bias_en until the core's first block is enabled |
| netlist/odira_lshift.sp | odira_lshift | vdd_lo to vdd level shifter that powers up off |
| netlist/odira.sp | odira | the macro with fourteen level shifters (bias, LO, seven blocks, five fine enables) and estimated wire loads (cw_*) on the nets between blocks |
| rtl/odira_seq.sv | odira_seq | 2-flop synchroniser on en, bias_en, lo_en and core_en with fixed waits, then ready; gain decoded to the blocks and fine[2:0] to five thermometer enables f1 to f5, set one clock cycle before bias_en |
| flow/run.sh | odira_seq | the sequencer through the kit's stock OpenROAD flow at 40 MHz, timed at the slow and fast corners with 5% derates |
| odira/model.py | | the Python model, P = L(f) ((4/pi) eta(c, fine) N(c) G(r, fine))^2 R / 2, with the coarse and fine steps, the 42-level power ladder (ladder bench) and a noise estimate, and IM3 for a polar two-tone envelope through the envelope path's response (measured at seven envelope levels), the LO path's delay and the core's static AM-AM and AM-PM, with each mismatch sample's leak from the macro; all from block runs at each corner (bench/model/) |

## Results

Three blocks are drawn, each by its own KLayout script, and signed off on its own (DRC with no error, LVS matched, capacitance extraction and one figure of the block alone at tt, ss_cold and ff_hot, each ending in SIGNOFF PASS with its planted layout fault caught):

| configuration | block | row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| signoff/odira_core.toml | odira_core, 163 x 236 um | drain current fundamental at code 7 (mA) | 20.9 | 21.9 | 19.2 | at least 10 |
| signoff/odira_vi.toml | odira_vi, 290 x 116 um | ia - ib into two array diodes at full envelope, fine 0 (mA) | 1.093 | 1.081 | 1.074 | at least 0.98 |
| signoff/odira_lobuf.toml | odira_lobuf, 183 x 408 um | segment 32's gate swing at code 7 (V peak) | 0.517 | 0.511 | 0.469 | at least 0.45 |

Every row of signoff/odira.toml whose bench holds those blocks simulates their extracted netlists (capacitance only, fingers merged into devices), with the bias generator and the level shifters as schematics and estimated wire loads between blocks.

The figures below are from the eleventh sign-off run recorded in doc/design_notes.rst, the whole `.ci/run` on a clean clone with an empty HOME, in which `make signoff` runs every configuration with `--release`: SIGNOFF PASS on signoff/odira.toml (34 of 34 rows, 6 of 6 planted faults caught) and on the three block configurations, with signoff/pending empty. `signoff run signoff/odira.toml --release` therefore ends in SIGNOFF PASS on this version. The LO feedthrough rows take the worst of ten fixed-seed mismatch samples, and the power-down current is taken at 105 C at each corner's process and supplies. IM3, its mismatch figure, the agreements and the ladder come from the Python model (benches model and ladder, and two_tone_agree for the macro's own two-tone), the sequencer's figures from its routed layout, and every other figure from transistors with the three drawn blocks extracted.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| pout_max (dBm, lowest of three frequencies) | at least 3 | 7.23 | 7.57 | 5.68 | pout |
| pout_hot_low (dBm, 105 C, vdd 3.0 V, vdd_lo 1.08 V, fine 0) | at least 3 | 4.20 | 3.58 | 4.65 | pout |
| function_tt, function (dBm after ready) | at least 3 | 7.33 | 7.64 | 5.83 | top |
| wakeup (ns) | at most 300 | 228.7 | 226.2 | 231.1 | top |
| ready_after_settle (ns) | at least 0 | 45.5 | 48.0 | 43.0 | top |
| coarse_step_1 to coarse_step_3 (dB, codes 7 to 4) | 5 to 7 | 5.70, 6.01, 6.20 | 5.66, 5.90, 6.08 | 5.72, 6.10, 6.29 | steps |
| coarse_step_4 to coarse_step_6 (dB, codes 4 to 1) | 5 to 7 | 6.23, 6.27, 5.94 | 6.18, 6.24, 5.94 | 6.29, 6.26, 5.95 | steps_low |
| fine_step_1 to fine_step_5 (dB, code 7) | 0.8 to 1.2 | 1.024, 1.010, 1.017, 1.010, 0.987 | 1.058, 1.040, 1.047, 1.031, 1.005 | 1.022, 0.998, 1.009, 0.999, 0.978 | fine |
| ladder_min, ladder_max (dB, model) | 0.2 to 1.8 | 0.67, 1.10 | 0.49, 1.11 | 0.72, 1.18 | ladder |
| lo_feedthrough (dBc, ten samples) | at most -30 | -38.1 | | | loft |
| lo_feedthrough_corners (dBc, ten samples) | at most -30 | | -39.2 | -37.3 | loft |
| im3 (dBc, model, worst of 2, 5 and 20 MHz) | at most -30 | -38.9 | -40.7 | -37.5 | model |
| im3_mismatch (dBc, model, ten samples, leak in its worst phase) | at most -30 | -33.9 | | | model |
| im3_agree (dB, model less the macro's two-tone at 20 MHz) | -2 to 2 | -1.34 | -1.09 | -1.04 | two_tone_agree |
| model_agree (dB, model less transistors) | -0.5 to 0.5 | 0.005 | 0.011 | 0.002 | model |
| pdown (uA at 105 C) | at most 10 | 0.296 | 0.0575 | 1.93 | pdown |
| pdc (mW, tt only) | at most 100 | 97.1 | | | pout |
| seq_bench, seq_reset (failures, unknown outputs) | 0 | 0, 0 | | | seq |
| seq_route (violations) | 0 | 0 | | | flow |
| seq_setup, seq_hold (ns, slow and fast corners, 5% derate) | at least 0 | 7.02, 0.18 | | | flow |
| flatness (dB, stretch) | at most 0.5 | 0.11 | 0.10 | 0.15 | pout |
| noise (dBm/Hz, stretch, estimate from .noise) | at most -150 | -151.8 | -152.4 | -152.0 | noise |
| lshift_cross_rise, fall (ns, vdd 3.6 V, vdd_lo 1.08 V) | at most 5 | 1.63, 0.76 | 1.68, 0.84 | 1.70, 0.73 | lshift |

The whole macro's worse two-tone product at 20 MHz is -37.5, -40.0 and -36.5 dBc at tt, ss_cold and ff_hot (bench two_tone_agree, three blocks extracted). The envelope path's delay against the LO path, which a polar baseband pre-aligns, is in the datasheet.

Figures with the V/I and the LO buffer as schematics (tenth sign-off run, drawn core extracted) against the same figures with both drawn and extracted (eleventh run), side by side. The held-enable decks gained a 10 G shunt on every node between the two runs, which moves pout at tt by under 0.001 dB.

| figure | budget | tt, schematic | tt, extracted | ss_cold, schematic | ss_cold, extracted | ff_hot, schematic | ff_hot, extracted |
|---|---|---|---|---|---|---|---|
| pout_max (dBm) | | 7.65 | 7.23 | 7.98 | 7.57 | 6.08 | 5.68 |
| pout_hot_low (dBm) | at most 0.5 dB lost, at least 3 dBm | 4.61 | 4.20 | 4.04 | 3.58 | 4.99 | 4.65 |
| fine steps 1 to 5 (dB), largest change | at most 0.05 dB | | 0.019 | | 0.012 | | 0.025 |
| coarse steps 1 to 6 (dB), range | | 5.54 to 5.97 | 5.70 to 6.27 | 5.52 to 5.97 | 5.66 to 6.24 | 5.52 to 5.98 | 5.72 to 6.29 |
| LO feedthrough, worst of ten samples (dBc) | -38.8 or better at tt | -35.1 | -38.1 | -35.4 | -39.2 | -35.1 | -37.3 |
| im3_mismatch (dBc) | | -32.0 | -33.9 | | | | |

Output power lost 0.34 to 0.46 dB with the two blocks extracted, inside the 0.5 dB budget, and pout_hot_low stays 0.58 dB over its 3 dBm at ss_cold. The LO buffer's extraction alone gave the same loss there (4.04 to 3.58 dBm at ss_cold, 105 C and the low supplies, a scratch pout run with the V/I as schematic). The V/I's extraction alone moved the fine steps at tt by under 0.001 dB (one run of the fine bench with only the V/I extracted), and the larger changes in the table come from the LO buffer's. The LO feedthrough budget of -38.8 dBc at tt is missed by 0.7 dB. The extracted netlists hold the blocks' devices in another order and number, so every mismatch draw moved again, and the worst sample at tt is now sample 9 at -38.1 dBc where it was sample 4 at -35.1 dBc. Sample 4 of the tenth run was a far tail of the core's input diodes and the V/I's pair, which were not changed (see the design notes), so the budget is recorded as missed with that cause and not mended in the layout.

The six planted faults of signoff/odira.toml are caught in the run above: the LO buffer's segment 32 couplers drawn at a tenth in its layout and netlist (coarse_step_1, 2.44 to 3.28 dB), a V/I source drawn a fifth short in its layout and netlist (the model's im3, -24.5 to -23.8 dBc), the model keeping only the magnitude of the core's carrier, which drops its AM-PM (im3_agree, -16.1 to -5.1 dB), the enables of fine sections 1 and 5 swapped in the macro's netlist (fine_step_1, 1.42 to 1.47 dB), lo_en falling with core_en at shutdown (the sequencer's testbench, 16 failures) and fine counts 6 and 7 left undecoded in the sequencer (the sequencer's testbench, 196 failures). The block configurations catch a dropped lane via in the core, a section switch's drain landed on its own column in the V/I, and the LO buffer's couplers left without the via stack to their bottom plates, each by LVS. The reference manual with the electrical characteristics is doc/datasheet.rst.

## Use

The project needs the tools on the build machine: ngspice 45 with its Icarus shim (d_cosim with ivlng), Icarus Verilog 13, KLayout with the kit's SG13_dev PCells, Magic and netgen (for the drawn blocks' LVS and extraction), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (for the sequencer's layout), GNU make, Python 3 with numpy, scipy and pytest (matplotlib for the datasheet's plots), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off.

Both commands first install the Python packages that the project imports (numpy, scipy, pytest and matplotlib) with pip.

Main job (builds the sequencer image for d_cosim, draws the core, the V/I and the LO buffer and merges their extracted fingers, then signs off every configuration in signoff/ to its release bars, the drawn blocks' own beside the macro's, and prints the CPU and wall time of each run):

    make signoff

Tests (measurement code, the model, the extraction merge and the sequencer's self-checking testbench):

    make test

The chip must take en low and wait for the sequencer to drop bias_en before it removes vdd_lo, because a level shifter that is on keeps its state without vdd_lo. gain and fine must change synchronously with clk, because the sequencer registers them without a synchroniser. At gain code 0 the bias's fast paths stay on while the bias is, which adds about 7.5 mW.

Block benches and sweeps outside the rows are make targets, whose results are recorded in doc/design_notes.rst: `make network`, `make bias`, `make lobuf`, `make powerup`, `make lshift`, `make stress` (device voltages at vdd 3.6 V), `make crossings` (every block at the crossings of the supply and temperature ranges), `make mismatch` (coarse and fine steps and pout over 30 fixed-seed samples at tt), `make model` and `make ladder` (the model and ladder benches at each corner), `make fine-settle` (the output's settling after fine steps from 0 to 1 while awake), `make flow` (the sequencer's layout), `make two-tone` (the whole macro under the polar two-tone at tt with tones 20 and 5 MHz apart, beside the model), `make two-tone-mismatch` (the 20 MHz two-tone under the ten fixed-seed mismatch samples of the loft row at tt, beside the model's im3_mismatch_dbc) and `make plots` (the datasheet's plots, from the records of `make signoff` and `make two-tone`). The reference manual is doc/datasheet.rst.
