# ODIRA

ODIRA is a polar-transmitter power mixer for IHP SG13G2. It is a double-balanced Gilbert upconverter that delivers at least 3 dBm into 200 ohm differential at 2.40 to 2.48 GHz, with no separate PA, for the Bluetooth radio of a sensor node that sleeps most of the time. The envelope voltage is converted to a differential current, scaled by two binary-weighted NMOS mirror arrays in 6 dB steps and commutated by a switching quad of sg13_hv NMOS, so that output power is set in the current domain. A SystemVerilog sequencer wakes the macro from power-down and raises a ready flag.

```
 env_p/env_n --> odira_vi --ia,ib--> odira_core (drawn) --rf_p/rf_n--> chokes + balun --> 50 ohm port
   (200 ohm)    HV PMOS pair, rppd   arrays A and B                    (bench, Q = 10)
                     ^               quad segments 32/16/8/8
                     |                    ^ gates of each segment (cap_cmim)
 iref 25 uA --> odira_bias ---------------+ vgq (0.606 of vdd through rppd)
                     |                    |
 lo_p/lo_n ----------+----- icm ----> odira_lobuf (6.3 mA first stage, 12.9 mA of output pairs, vdd_lo)
                     |
 clk, rst_n, en, gain[2:0] --> odira_seq (RTL) --> kit buffers --> odira_lshift x 9 --> 3.3 V enables
```

## Blocks

| file | cell | content |
|---|---|---|
| netlist/odira_vi.sp | odira_vi | source-degenerated HV PMOS pair with rppd (0.96 k) and 1.63 pF of cap_cmim across it, whose zero widens the envelope path to the array diodes, two 0.625 mA HV PMOS sources, m = 0.85 at 1.0 V at tt; the array diodes are clamped in power-down |
| netlist/odira_core.sp | odira_core | arrays A and B (input diode of 4 units, blocks of 1, 1, 2, 4, 8, 16 and 32 units of 156 uA) with block switches, and the quad in segments of 32, 16, 8 and 8 units |
| layout/odira_core.py | odira_core | the drawn core: common-centroid arrays with dummies, cross-coupled quad segments, LO gate branches and rf nets of equal length and via count (checked), drains on TopMetal1, cut arrays sized for their currents (checked) |
| netlist/odira_lobuf.sp | odira_lobuf | LV NMOS pairs on vdd_lo: a 6.3 mA first stage, then one pair for each quad segment (12.9 mA in all, at tt), AC-coupled through 5 pF of cap_cmim a side; input clamp released by lo_en |
| netlist/odira_bias.sp | odira_bias | switched iref diode, PMOS reference for the V/I and the LO buffer, a 1.2 MHz rppd and cap_cmim filter on the V/I sources' gate bias, vgq from a steady rppd divider, gate clamps, and fast paths for vgq, the LO buffer's common mode and the filtered bias that hold from bias_en until the core's first block is enabled |
| netlist/odira_lshift.sp | odira_lshift | vdd_lo to vdd level shifter that powers up off |
| netlist/odira.sp | odira | the macro with nine level shifters and estimated wire loads (cw_*) on the nets between blocks that the drawn core does not carry |
| rtl/odira_seq.sv | odira_seq | 2-flop synchroniser on en, bias_en, lo_en and core_en with fixed waits, then ready; gain decoded to the blocks |
| flow/run.sh | odira_seq | the sequencer through the kit's stock OpenROAD flow at 40 MHz, timed at the slow and fast corners with 5% derates |
| odira/model.py | | the Python model, P = L(f) ((4/pi) eta(c) N(c) G(r))^2 R / 2, with the coarse steps and a noise estimate, and IM3 for a polar two-tone envelope through the envelope path's response (measured at seven envelope levels), the LO path's delay and the core's static AM-AM and AM-PM, with each mismatch sample's leak from the macro; all from block runs at each corner (bench/model/) |

## Results

odira_core is drawn (layout/odira_core.py, doc/odira_core_layout.png) and signed off on its own by signoff/odira_core.toml: DRC with no error, LVS matched, capacitance extraction, and its drain current fundamental at code 7 of 20.8, 21.8 and 19.2 mA at tt, ss_cold and ff_hot against at least 10 mA (SIGNOFF PASS). Every row of signoff/odira.toml whose bench holds the core simulates its extracted netlist (capacitance only, fingers merged into devices), with the other blocks as schematics and estimated wire loads between them.

The figures below are from the ninth sign-off run recorded in doc/design_notes.rst, the whole `.ci/run` on a clean clone with an empty HOME: SIGNOFF PASS on signoff/odira.toml (24 of 24 rows, 4 of 4 planted faults caught) and on signoff/odira_core.toml (its layout fault caught), with signoff/pending empty. `signoff run signoff/odira.toml --release` was not run on this version; the eighth run's release run ended in SIGNOFF PASS. The LO feedthrough rows take the worst of ten fixed-seed mismatch samples, and the power-down current is taken at 105 C at each corner's process and supplies. IM3, its mismatch figure and the agreements come from the Python model (bench model, and bench two_tone_agree for the macro's own two-tone), the sequencer's figures from its routed layout, and every other figure from transistors with the drawn core extracted.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| pout_max (dBm, lowest of three frequencies) | at least 3 | 7.62 | 7.92 | 6.08 | pout |
| pout_hot_low (dBm, 105 C, vdd 3.0 V, vdd_lo 1.08 V) | at least 3 | 4.60 | 4.03 | 4.99 | pout |
| function_tt, function (dBm after ready) | at least 3 | 7.67 | 7.95 | 6.19 | top |
| wakeup (ns) | at most 300 | 200.8 | 201.2 | 205.7 | top |
| ready_after_settle (ns) | at least 0 | 48.4 | 48.0 | 43.4 | top |
| coarse_step_1 (dB) | 5 to 7 | 5.55 | 5.55 | 5.53 | steps |
| coarse_step_2 (dB) | 5 to 7 | 5.81 | 5.77 | 5.85 | steps |
| coarse_step_3 (dB) | 5 to 7 | 5.91 | 5.89 | 5.91 | steps |
| lo_feedthrough (dBc, ten samples) | at most -30 | -42.0 | | | loft |
| lo_feedthrough_corners (dBc, ten samples) | at most -30 | | -43.3 | -41.1 | loft |
| im3 (dBc, model, worst of 2, 5 and 20 MHz) | at most -30 | -38.2 | -41.0 | -36.8 | model |
| im3_mismatch (dBc, model, ten samples, leak in its worst phase) | at most -30 | -34.9 | | | model |
| im3_agree (dB, model less the macro's two-tone at 20 MHz) | -2 to 2 | -0.44 | -0.33 | -0.47 | two_tone_agree |
| model_agree (dB, model less transistors) | -0.5 to 0.5 | 0.001 | 0.007 | -0.003 | model |
| pdown (uA at 105 C) | at most 10 | 0.46 | 0.031 | 1.95 | pdown |
| pdc (mW, tt only) | at most 100 | 97.0 | | | pout |
| seq_bench, seq_reset (failures, unknown outputs) | 0 | 0, 0 | | | seq |
| seq_route (violations) | 0 | 0 | | | flow |
| seq_setup, seq_hold (ns, slow and fast corners, 5% derate) | at least 0 | 7.01, 0.18 | | | flow |
| flatness (dB, stretch) | at most 0.5 | 0.07 | 0.06 | 0.11 | pout |
| noise (dBm/Hz, stretch, estimate from .noise) | at most -150 | -151.7 | -152.3 | -151.9 | noise |
| lshift_cross_rise, fall (ns, vdd 3.6 V, vdd_lo 1.08 V) | at most 5 | 1.63, 0.76 | 1.68, 0.84 | 1.70, 0.73 | lshift |

The whole macro's worse two-tone product at 20 MHz is -37.8, -41.0 and -36.3 dBc at tt, ss_cold and ff_hot (bench two_tone_agree, extracted core), against -33.3, -34.1 and -32.9 dBc before the capacitor across the V/I's degeneration. The envelope path's delay against the LO path, which a polar baseband pre-aligns, is in the datasheet.

Output power at code 7 on the schematic and on the extracted core, side by side (dBm, lowest of three frequencies). The schematic figures come from `signoff sim signoff/odira.toml pout --schematic --corner tt,ss_cold,ff_hot`, run before the V/I sources' bias filter was added (which leaves the steady output unchanged), and carry no wiring on the core's nets. The extracted ones come from the CI run above, in which the capacitor across the V/I's degeneration leaves the steady output unchanged.

| case | schematic tt | extracted tt | schematic ss_cold | extracted ss_cold | schematic ff_hot | extracted ff_hot |
|---|---|---|---|---|---|---|
| pout_max | 7.60 | 7.62 | 7.86 | 7.92 | 6.13 | 6.08 |
| pout_hot_low | 4.69 | 4.60 | 4.14 | 4.03 | 5.06 | 4.99 |

The chokes are tuned to the drawn core's drain capacitance, so the schematic, which lacks the core's 124 fF of output wiring, is slightly detuned. The five planted faults are caught in the run above: a dropped via in the layout script (LVS of signoff/odira_core.toml), the LO buffer's segment 32 couplers at a tenth (coarse_step_1, 2.3 to 3.2 dB), a V/I source drawn a fifth short (the model's im3, -24.5 to -23.6 dBc), the model keeping only the magnitude of the core's carrier, which drops its AM-PM (im3_agree, -4.6 to -14.7 dB), and lo_en falling with core_en at shutdown (the sequencer's testbench, 16 failures). The reference manual with the electrical characteristics is doc/datasheet.rst.

## Use

The project needs the tools on the build machine: ngspice 45 with its Icarus shim (d_cosim with ivlng), Icarus Verilog 13, KLayout with the kit's SG13_dev PCells, Magic and netgen (for the drawn core's LVS and extraction), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (for the sequencer's layout), GNU make, Python 3 with numpy, scipy and pytest (matplotlib for the datasheet's plots), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off.

Both commands first install the Python packages that the project imports (numpy, scipy, pytest and matplotlib) with pip.

Main job (builds the sequencer image for d_cosim, draws the core and merges its extracted fingers, then signs off signoff/odira.toml and signoff/odira_core.toml and prints the CPU and wall time of each run):

    make signoff

Tests (measurement code, the model, the extraction merge and the sequencer's self-checking testbench):

    make test

The chip must take en low and wait for the sequencer to drop bias_en before it removes vdd_lo, because a level shifter that is on keeps its state without vdd_lo. gain must change synchronously with clk, because the sequencer registers it without a synchroniser. At gain code 0 the bias's fast paths stay on while the bias is, which adds about 7.5 mW.

Block benches and sweeps outside the rows are make targets, whose results are recorded in doc/design_notes.rst: `make network`, `make bias`, `make lobuf`, `make powerup`, `make lshift`, `make stress` (device voltages at vdd 3.6 V), `make crossings` (every block at the crossings of the supply and temperature ranges), `make mismatch` (steps and pout over 30 fixed-seed samples at tt), `make model` (the model bench at each corner), `make flow` (the sequencer's layout), `make two-tone` (the whole macro under the polar two-tone at tt with tones 20 and 5 MHz apart, beside the model), `make two-tone-mismatch` (the 20 MHz two-tone under the ten fixed-seed mismatch samples of the loft row at tt, beside the model's im3_mismatch_dbc) and `make plots` (the datasheet's plots, from the records of `make signoff` and `make two-tone`). The reference manual is doc/datasheet.rst.
