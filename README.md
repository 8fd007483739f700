# ODIRA

ODIRA is a polar-transmitter power mixer for IHP SG13G2. It is a double-balanced Gilbert upconverter that delivers at least 3 dBm into 200 ohm differential at 2.40 to 2.48 GHz, with no separate PA, for the Bluetooth radio of a sensor node that sleeps most of the time. The envelope voltage is converted to a differential current, scaled by two binary-weighted NMOS mirror arrays in 6 dB steps and commutated by a switching quad of sg13_hv NMOS, so that output power is set in the current domain. A SystemVerilog sequencer wakes the macro from power-down and raises a ready flag.

```
 env_p/env_n --> odira_vi --ia,ib--> odira_core --rf_p/rf_n--> chokes + balun --> 50 ohm port
   (200 ohm)    HV PMOS pair, rppd   arrays A and B             (bench, Q = 10)
                     ^               quad segments 32/16/8/8
                     |                    ^ gates of each segment (cap_cmim)
 iref 25 uA --> odira_bias ---------------+ vgq (0.606 of vdd through rppd)
                     |                    |
 lo_p/lo_n ----------+--------> odira_lobuf (two stages, one output pair a segment, vdd_lo)
                     |
 clk, rst_n, en, gain[2:0] --> odira_seq (RTL) --> kit buffers --> odira_lshift x 9 --> 3.3 V enables
```

## Blocks

| file | cell | content |
|---|---|---|
| netlist/odira_vi.sp | odira_vi | source-degenerated HV PMOS pair with rppd, two 0.625 mA HV PMOS sources, m = 0.85 at 1.0 V |
| netlist/odira_core.sp | odira_core | arrays A and B (input diode of 4 units, blocks of 1, 1, 2, 4, 8, 16 and 32 units of 156 uA) with block switches, and the quad in segments of 32, 16, 8 and 8 units |
| netlist/odira_lobuf.sp | odira_lobuf | LV NMOS pairs on vdd_lo: a 4 mA first stage, then one pair for each quad segment (16 mA in all), AC-coupled through 5 pF of cap_cmim a side; input clamp released by lo_en |
| netlist/odira_bias.sp | odira_bias | switched iref diode, PMOS reference for the V/I and the LO buffer, vgq from a steady rppd divider and a fast one for the wake-up slot, gate clamps |
| netlist/odira_lshift.sp | odira_lshift | vdd_lo to vdd level shifter that powers up off |
| netlist/odira.sp | odira | the macro with nine level shifters and estimated wire loads (cw_*) |
| rtl/odira_seq.sv | odira_seq | 2-flop synchroniser on en, bias_en, lo_en and core_en with fixed waits, then ready; gain decoded to the blocks |

## Results

Every figure below is from the schematic with estimated wire loads, simulated by `signoff run signoff/odira.toml` in CI. No layout is drawn yet, so none is from an extracted netlist. The LO feedthrough is the worst of ten fixed-seed mismatch samples at tt, and the power-down current is taken at 105 C at each corner's process and supplies.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| pout_max (dBm, lowest of three frequencies) | at least 3 | 7.46 | 7.71 | 5.64 | pout |
| function_tt, function (dBm after ready) | at least 3 | 7.29 | 7.68 | 5.44 | top |
| wakeup (ns) | at most 300 | 240.6 | 255.7 | 230.7 | top |
| coarse_step_1 (dB) | 5 to 7 | 5.55 | 5.56 | 5.49 | steps |
| coarse_step_2 (dB) | 5 to 7 | 5.84 | 5.84 | 5.83 | steps |
| coarse_step_3 (dB) | 5 to 7 | 5.94 | 5.94 | 5.94 | steps |
| lo_feedthrough (dBc) | at most -30 | -38.4 | | | loft |
| pdown (uA at 105 C) | at most 10 | 0.47 | 0.015 | 1.89 | pdown |
| pdc (mW, tt only) | at most 100 | 98.4 | | | pout |
| flatness (dB, stretch) | at most 0.5 | 0.09 | 0.08 | 0.15 | pout |
| noise (dBm/Hz, stretch, estimate from .noise) | at most -150 | -144.3 | -144.0 | -146.4 | noise |
| lshift_cross_rise, fall (ns, vdd 3.6 V, vdd_lo 1.08 V) | at most 5 | 1.63, 0.76 | 1.68, 0.84 | 1.70, 0.73 | lshift |

The LO buffer bench (``make lobuf``) gives the quad gates 0.57, 0.56 and 0.51 V peak differential at tt, ss_cold and ff_hot, with switching efficiencies of 0.86, 0.90 and 0.70 at code 7. The sequencer's Icarus testbench reports no failure and no unknown output after reset. The Python model and the sequencer's OpenROAD flow are not built, so im3, model_agree and the flow rows have no figure. Rows that are not met, and parts that are not built, are listed in signoff/pending, which CI prints.

## Use

The project needs the tools on the build machine: ngspice 45 with its Icarus shim (d_cosim with ivlng), Icarus Verilog 13, GNU make, Python 3 with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off.

Set-up and main job (builds the sequencer image for d_cosim, then signs off):

    make rtl
    make signoff

Tests (measurement code and the sequencer's self-checking testbench):

    make test

The chip must take en low and wait for the sequencer to drop bias_en before it removes vdd_lo, because a level shifter that is on keeps its state without vdd_lo.

Block benches outside the rows are make targets: `make network`, `make bias`, `make lobuf`, `make powerup` and `make lshift`.
