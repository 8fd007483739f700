# ODIRA

ODIRA is a polar-transmitter power mixer for IHP SG13G2. It is a double-balanced Gilbert upconverter that delivers at least 3 dBm into 200 ohm differential at 2.40 to 2.48 GHz, with no separate PA, for the Bluetooth radio of a sensor node that sleeps most of the time. The envelope voltage is converted to a differential current, scaled by two binary-weighted NMOS mirror arrays in 6 dB steps and commutated by a switching quad of sg13_hv NMOS, so that output power is set in the current domain. A SystemVerilog sequencer wakes the macro from power-down and raises a ready flag.

```
 env_p/env_n --> odira_vi --ia,ib--> odira_core (drawn) --rf_p/rf_n--> chokes + balun --> 50 ohm port
   (200 ohm)    HV PMOS pair, rppd   arrays A and B                    (bench, Q = 10)
                     ^               quad segments 32/16/8a/4/2/1a/1b
                     |                    ^ gates of each segment (cap_cmim)
 iref 25 uA --> odira_bias ---------------+ vgq (0.606 of vdd through rppd)
                     |                    |
 lo_p/lo_n ----------+----- icm ----> odira_lobuf (6.3 mA first stage, 12.9 mA of output pairs, vdd_lo)
                     |
 clk, rst_n, en, gain[2:0], fine[2:0] --> odira_seq (RTL) --> kit buffers --> odira_lshift x 14 --> 3.3 V enables
```

## Blocks

| file | cell | content |
|---|---|---|
| netlist/odira_vi.sp | odira_vi | source-degenerated HV PMOS pair, two 0.625 mA HV PMOS sources, m = 0.85 at 1.0 V at tt; the degeneration is two rppd halves of 0.46 k, each with 3.4 pF of cap_cmim across it, whose zero widens the envelope path to the array diodes, and between them five rppd sections of 4.25 to 6 units of 56 ohm, each shorted by a 1000 um HV PMOS switch unless its fine enable is high, with half-size dummies on the complementary enable (the fine step); the array diodes and the pair's sources are clamped in power-down |
| netlist/odira_core.sp | odira_core | arrays A and B (input diode of 4 units, blocks of 1, 1, 2, 4, 8, 16 and 32 units of 156 uA) with block switches, and the quad in segments of 32, 16 and 8 units (8a, fed by block 4) and sub-segments of 4, 2, 1 and 1 units (fed by blocks 3, 2, 1 and 0 alone) |
| layout/odira_core.py | odira_core | the drawn core: common-centroid arrays with dummies, cross-coupled quad segments, LO gate branches and rf nets of equal length and via count (checked), drains on TopMetal1, cut arrays sized for their currents (checked) |
| netlist/odira_lobuf.sp | odira_lobuf | LV NMOS pairs on vdd_lo: a 6.3 mA first stage, then one pair for each quad segment and sub-segment (12.9 mA in all, at tt; the bottom segment's 1.6 mA shared 4 to 2 to 1 to 1 by its sub-segments), AC-coupled through cap_cmim; input clamp released by lo_en |
| netlist/odira_bias.sp | odira_bias | switched iref diode, PMOS reference for the V/I and the LO buffer, a 1.2 MHz rppd and cap_cmim filter on the V/I sources' gate bias, vgq from a steady rppd divider, gate clamps, and fast paths for vgq, the LO buffer's common mode and the filtered bias that hold from bias_en until the core's first block is enabled |
| netlist/odira_lshift.sp | odira_lshift | vdd_lo to vdd level shifter that powers up off |
| netlist/odira.sp | odira | the macro with fourteen level shifters (bias, LO, seven blocks, five fine enables) and estimated wire loads (cw_*) on the nets between blocks that the drawn core does not carry |
| rtl/odira_seq.sv | odira_seq | 2-flop synchroniser on en, bias_en, lo_en and core_en with fixed waits, then ready; gain decoded to the blocks and fine[2:0] to five thermometer enables f1 to f5, set one clock cycle before bias_en |
| flow/run.sh | odira_seq | the sequencer through the kit's stock OpenROAD flow at 40 MHz, timed at the slow and fast corners with 5% derates |
| odira/model.py | | the Python model, P = L(f) ((4/pi) eta(c, fine) N(c) G(r, fine))^2 R / 2, with the coarse and fine steps, the 42-level power ladder (ladder bench) and a noise estimate, and IM3 for a polar two-tone envelope through the envelope path's response (measured at seven envelope levels), the LO path's delay and the core's static AM-AM and AM-PM, with each mismatch sample's leak from the macro; all from block runs at each corner (bench/model/) |

## Results

odira_core is drawn (layout/odira_core.py, doc/odira_core_layout.png) and signed off on its own by signoff/odira_core.toml: DRC with no error, LVS matched, capacitance extraction, and its drain current fundamental at code 7 of 20.8, 21.8 and 19.2 mA at tt, ss_cold and ff_hot against at least 10 mA (SIGNOFF PASS). Every row of signoff/odira.toml whose bench holds the core simulates its extracted netlist (capacitance only, fingers merged into devices), with the other blocks as schematics and estimated wire loads between them.

The figures below are from the tenth sign-off run recorded in doc/design_notes.rst, the whole `.ci/run` on a clean clone with an empty HOME: SIGNOFF PASS on signoff/odira.toml (34 of 34 rows, 6 of 6 planted faults caught) and on signoff/odira_core.toml (its layout fault caught), with signoff/pending empty. `signoff run signoff/odira.toml --release` was not run on this version. The LO feedthrough rows take the worst of ten fixed-seed mismatch samples, and the power-down current is taken at 105 C at each corner's process and supplies. IM3, its mismatch figure, the agreements and the ladder come from the Python model (benches model and ladder, and two_tone_agree for the macro's own two-tone), the sequencer's figures from its routed layout, and every other figure from transistors with the drawn core extracted.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| pout_max (dBm, lowest of three frequencies) | at least 3 | 7.65 | 7.98 | 6.08 | pout |
| pout_hot_low (dBm, 105 C, vdd 3.0 V, vdd_lo 1.08 V, fine 0) | at least 3 | 4.61 | 4.04 | 4.99 | pout |
| function_tt, function (dBm after ready) | at least 3 | 7.72 | 8.04 | 6.20 | top |
| wakeup (ns) | at most 300 | 225.8 | 226.2 | 230.7 | top |
| ready_after_settle (ns) | at least 0 | 48.4 | 48.0 | 43.4 | top |
| coarse_step_1 to coarse_step_3 (dB, codes 7 to 4) | 5 to 7 | 5.54, 5.79, 5.86 | 5.52, 5.72, 5.80 | 5.52, 5.83, 5.88 | steps |
| coarse_step_4 to coarse_step_6 (dB, codes 4 to 1) | 5 to 7 | 5.90, 5.97, 5.97 | 5.90, 5.97, 5.96 | 5.91, 5.92, 5.98 | steps_low |
| fine_step_1 to fine_step_5 (dB, code 7) | 0.8 to 1.2 | 1.005, 0.993, 1.006, 0.998, 0.978 | 1.046, 1.031, 1.040, 1.028, 1.003 | 0.998, 0.980, 0.991, 0.985, 0.967 | fine |
| ladder_min, ladder_max (dB, model) | 0.2 to 1.8 | 0.57, 1.03 | 0.39, 1.07 | 0.60, 1.09 | ladder |
| lo_feedthrough (dBc, ten samples) | at most -30 | -35.1 | | | loft |
| lo_feedthrough_corners (dBc, ten samples) | at most -30 | | -35.4 | -35.1 | loft |
| im3 (dBc, model, worst of 2, 5 and 20 MHz) | at most -30 | -38.8 | -41.4 | -37.0 | model |
| im3_mismatch (dBc, model, ten samples, leak in its worst phase) | at most -30 | -32.0 | | | model |
| im3_agree (dB, model less the macro's two-tone at 20 MHz) | -2 to 2 | -1.51 | -1.73 | -1.18 | two_tone_agree |
| model_agree (dB, model less transistors) | -0.5 to 0.5 | 0.001 | 0.008 | -0.001 | model |
| pdown (uA at 105 C) | at most 10 | 0.46 | 0.025 | 1.98 | pdown |
| pdc (mW, tt only) | at most 100 | 97.0 | | | pout |
| seq_bench, seq_reset (failures, unknown outputs) | 0 | 0, 0 | | | seq |
| seq_route (violations) | 0 | 0 | | | flow |
| seq_setup, seq_hold (ns, slow and fast corners, 5% derate) | at least 0 | 7.02, 0.18 | | | flow |
| flatness (dB, stretch) | at most 0.5 | 0.09 | 0.08 | 0.13 | pout |
| noise (dBm/Hz, stretch, estimate from .noise) | at most -150 | -151.9 | -152.4 | -152.0 | noise |
| lshift_cross_rise, fall (ns, vdd 3.6 V, vdd_lo 1.08 V) | at most 5 | 1.63, 0.76 | 1.68, 0.84 | 1.70, 0.73 | lshift |

Two rows keep thin margins. im3_agree reads -1.73 dB at ss_cold against its -2 dB, because the split capacitor across the V/I's degeneration shifted the fitted zeros and poles to which the model's product is sensitive. im3_mismatch reads -32.0 dBc against -30 dBc, set by one mismatch sample (sample 4) whose zero-envelope carrier is -35.1 dBc. Both are described in the design notes.

The whole macro's worse two-tone product at 20 MHz is -37.3, -40.3 and -35.8 dBc at tt, ss_cold and ff_hot (bench two_tone_agree, extracted core), against -33.3, -34.1 and -32.9 dBc before the capacitor across the V/I's degeneration. The envelope path's delay against the LO path, which a polar baseband pre-aligns, is in the datasheet.

Output power at code 7 on the schematic and on the extracted core, side by side (dBm, lowest of three frequencies). The schematic figures come from `signoff sim signoff/odira.toml pout --schematic --corner tt,ss_cold,ff_hot`, run before the V/I sources' bias filter, the capacitor across the V/I's degeneration and the fine step were added, and carry no wiring on the core's nets. The extracted ones come from the tenth run above, on the design with the fine step.

| case | schematic tt | extracted tt | schematic ss_cold | extracted ss_cold | schematic ff_hot | extracted ff_hot |
|---|---|---|---|---|---|---|
| pout_max | 7.60 | 7.65 | 7.86 | 7.98 | 6.13 | 6.08 |
| pout_hot_low | 4.69 | 4.61 | 4.14 | 4.04 | 5.06 | 4.99 |

The chokes are tuned to the drawn core's drain capacitance, so the schematic, which lacks the core's 138 fF of output wiring, is slightly detuned. The seven planted faults are caught in the run above: a dropped via in the layout script (LVS of signoff/odira_core.toml), the LO buffer's segment 32 couplers at a tenth (coarse_step_1, 2.3 to 3.2 dB), a V/I source drawn a fifth short (the model's im3, -24.6 to -23.8 dBc), the model keeping only the magnitude of the core's carrier, which drops its AM-PM (im3_agree, -5.5 to -15.0 dB), the enables of fine sections 1 and 5 swapped in the macro's netlist (fine_step_1, 1.39 to 1.46 dB), lo_en falling with core_en at shutdown (the sequencer's testbench, 16 failures), and fine counts 6 and 7 left undecoded in the sequencer (the sequencer's testbench, 196 failures). The reference manual with the electrical characteristics is doc/datasheet.rst.

## Use

The project needs the tools on the build machine: ngspice 45 with its Icarus shim (d_cosim with ivlng), Icarus Verilog 13, KLayout with the kit's SG13_dev PCells, Magic and netgen (for the drawn core's LVS and extraction), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (for the sequencer's layout), GNU make, Python 3 with numpy, scipy and pytest (matplotlib for the datasheet's plots), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off.

Both commands first install the Python packages that the project imports (numpy, scipy, pytest and matplotlib) with pip.

Main job (builds the sequencer image for d_cosim, draws the core and merges its extracted fingers, then signs off signoff/odira.toml and signoff/odira_core.toml and prints the CPU and wall time of each run):

    make signoff

Tests (measurement code, the model, the extraction merge and the sequencer's self-checking testbench):

    make test

The chip must take en low and wait for the sequencer to drop bias_en before it removes vdd_lo, because a level shifter that is on keeps its state without vdd_lo. gain and fine must change synchronously with clk, because the sequencer registers them without a synchroniser. At gain code 0 the bias's fast paths stay on while the bias is, which adds about 7.5 mW.

Block benches and sweeps outside the rows are make targets, whose results are recorded in doc/design_notes.rst: `make network`, `make bias`, `make lobuf`, `make powerup`, `make lshift`, `make stress` (device voltages at vdd 3.6 V), `make crossings` (every block at the crossings of the supply and temperature ranges), `make mismatch` (coarse and fine steps and pout over 30 fixed-seed samples at tt), `make model` and `make ladder` (the model and ladder benches at each corner), `make fine-settle` (the output's settling after fine steps from 0 to 1 while awake), `make flow` (the sequencer's layout), `make two-tone` (the whole macro under the polar two-tone at tt with tones 20 and 5 MHz apart, beside the model), `make two-tone-mismatch` (the 20 MHz two-tone under the ten fixed-seed mismatch samples of the loft row at tt, beside the model's im3_mismatch_dbc) and `make plots` (the datasheet's plots, from the records of `make signoff` and `make two-tone`). The reference manual is doc/datasheet.rst.
