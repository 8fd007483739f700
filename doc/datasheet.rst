ODIRA power mixer
=================

ODIRA is a polar-transmitter power mixer for IHP SG13G2 that delivers at least 3 dBm into a 200 ohm differential load at 2.40 to 2.48 GHz with no separate power amplifier. The envelope voltage is converted to a differential current by a source-degenerated PMOS pair, scaled by two binary-weighted NMOS mirror arrays in 6 dB steps, and commutated by a switching quad of sg13_hv NMOS that the LO buffer drives. Output power is therefore set in the current domain, by the envelope and by the gain code. A SystemVerilog sequencer wakes the macro from power-down in a fixed order (bias, LO buffer, core) and raises ready once the output has settled.

Block diagram
-------------

::

   env_p/env_n --> odira_vi --ia,ib--> odira_core --rf_p/rf_n--> chokes + balun (off chip) --> 50 ohm
                   (drawn)             (drawn)
                   V/I pair, rppd      arrays A, B, quad segments 32/16/8a/4/2/1a/1b
                       ^                    ^ quad gates (ac-coupled, vgq bias)
   iref 25 uA --> odira_bias ---------------+
                       |                    |
   lo_p/lo_n ----------+---------------> odira_lobuf (drawn, vdd_lo)
                       |
   clk, rst_n, en, gain[2:0], fine[2:0] --> odira_seq --> 14 level shifters --> enables at vdd

Three blocks are drawn, each by its own layout script, and signed off on its own with DRC, LVS, capacitance extraction and one figure of the block alone: the switching core (arrays and quad), the V/I converter and the LO buffer. The bias generator and the level shifter are schematics, and the wires between blocks are estimated loads. The macro's figures are simulated with the three drawn blocks extracted (capacitance only, fingers merged back into devices).

.. figure:: odira_core_layout.png
   :width: 60%

   Drawn core, 163 x 236 um (layout script of the drawn core, rendered from its GDS).

.. figure:: odira_vi_layout.png
   :width: 80%

   Drawn V/I converter, 290 x 116 um: the sources and the pair in common-centroid rows at the top, the five fine-section switches with their charge dummies below, the rppd units of the degeneration in one row at the bottom, and the two degeneration capacitors beside the pair (layout script of the V/I, rendered from its GDS).

.. figure:: odira_lobuf_layout.png
   :width: 40%

   Drawn LO buffer, 183 x 408 um: the first stage at the bottom with its input couplers on the left, and the output pairs stacked above in the core's order of gate ports (32 at the bottom to 1b at the top), each with its two couplers at the right edge, where the gate outputs leave (layout script of the LO buffer, rendered from its GDS).

Pins
----

Analog macro (cell ``odira``):

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function and level
   * - env_p, env_n
     - input
     - Envelope, 0.8 V common mode, 0 to 1.0 V differential (1.0 V is full scale), from 200 ohm a side
   * - lo_p, lo_n
     - input
     - LO, 300 mV peak differential square wave at 2.40 to 2.48 GHz with about 35 ps edges, from 50 ohm a side at 0 V mean; the LO buffer biases its own inputs
   * - rf_p, rf_n
     - output
     - Open drains of the quad; each returns to vdd through an off-chip choke, and the balun presents 200 ohm differential
   * - iref
     - input
     - 25 uA reference current sourced into the pin from vdd
   * - bias_en_l, bias_en_ln
     - input
     - Bias enable and its complement at vdd_lo levels, from the sequencer
   * - lo_en_l, lo_en_ln
     - input
     - LO buffer enable and its complement at vdd_lo levels
   * - blk0_l ... blk6_l, blk0_ln ... blk6_ln
     - input
     - Array block enables and their complements at vdd_lo levels
   * - f1_l ... f5_l, f1_ln ... f5_ln
     - input
     - Fine enables and their complements at vdd_lo levels; f_k high switches the k-th section into the V/I's degeneration
   * - vdd
     - supply
     - 3.0 to 3.6 V, quad, arrays, V/I, bias and level shifters
   * - vdd_lo
     - supply
     - 1.08 to 1.32 V, LO buffer and the sequencer
   * - vss
     - supply
     - Ground

Sequencer (cell ``odira_seq``, kit standard cells at vdd_lo):

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 40 MHz clock
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - en
     - input
     - Wake request, asynchronous to clk (two-flop synchroniser)
   * - gain[2:0]
     - input
     - Gain code 0 to 7; must change synchronously with clk
   * - fine[2:0]
     - input
     - Fine count 0 to 5, each count 1 dB lower; 6 and 7 act as 5; must change synchronously with clk
   * - bias_en, lo_en, blk[6:0], f[5:1]
     - output
     - Enables, through the level shifters; f[5:1] is fine as a thermometer code, low in power-down
   * - core_en
     - output
     - High while the core's blocks are enabled
   * - ready
     - output
     - High once the output has settled after a wake-up

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - vdd_lo
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - LO frequency
     - 2.40
     - 2.44
     - 2.48
     - GHz
   * - Envelope, differential
     - 0
     -
     - 1.0
     - V
   * - iref
     -
     - 25
     -
     - uA
   * - clk
     -
     - 40
     -
     - MHz

The chip must take en low and wait for the sequencer to drop bias_en before it removes vdd_lo, because a level shifter that is on keeps its state without vdd_lo.

Gain code
---------

Code c enables blocks 0 to c-1 of both arrays. The input diode of each array is 4 units, so the mirror gain N is the enabled units over 4, and every step is nominally 6.02 dB. The quad is split into segments of 32, 16 and 8 units (8a) and sub-segments of 4, 2, 1 and 1 units (4, 2, 1a and 1b), and each block feeds only its own segment, which the LO buffer drives through a pair of its own.

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 10 10 12 12 12 8

   * - Code
     - Blocks enabled
     - Units
     - N
     - N at tt
     - Pout tt (dBm)
     - Pout ss_cold (dBm)
     - Pout ff_hot (dBm)
     - Quad segments
   * - 0
     - none
     - 0
     - 0
     -
     - off
     - off
     - off
     -
   * - 1
     - blk0
     - 1
     - 0.25
     - 0.246
     - -29.0
     - -28.4
     - -30.8
     - 1b
   * - 2
     - blk0 to blk1
     - 2
     - 0.5
     - 0.493
     - -23.1
     - -22.4
     - -24.9
     - 1b, 1a
   * - 3
     - blk0 to blk2
     - 4
     - 1
     - 0.985
     - -16.8
     - -16.2
     - -18.6
     - 1b, 1a, 2
   * - 4
     - blk0 to blk3
     - 8
     - 2
     - 1.971
     - -10.6
     - -10.0
     - -12.3
     - 1b, 1a, 2, 4
   * - 5
     - blk0 to blk4
     - 16
     - 4
     - 3.938
     - -4.4
     - -3.9
     - -6.1
     - 1b to 4, 8a
   * - 6
     - blk0 to blk5
     - 32
     - 8
     - 7.871
     - 1.6
     - 2.0
     - 0.0
     - 1b to 4, 8a, 16
   * - 7
     - blk0 to blk6
     - 64
     - 16
     - 15.74
     - 7.3
     - 7.6
     - 5.8
     - all

N is the arrays' output current difference over their input difference. The measured N (``model`` bench) and the output power at 2.44 GHz with a full-scale envelope (``ladder`` bench) come from the model at each corner of the eleventh sign-off run in the design notes. The step from code 7 to 6 is 0.3 to 0.4 dB short of 6.02 dB, because eta falls as the current density in the quad rises. The steps from code 5 to 2 are 0.06 to 0.27 dB long at every corner, because the drawn LO buffer's smaller output pairs drive their drain wiring as well as their couplers and give their segments less gate swing (0.45 V for sub-segment 1b against 0.56 V for segment 32 at tt, in the LO buffer's block bench on its merged extraction). The six steps on transistors are given under electrical characteristics.

Fine step
---------

The fine count lowers the output in 1 dB steps by switching rppd sections into the V/I's degeneration. fine[2:0] is registered with gain and decoded by the sequencer to the thermometer enables f[5:1]. Count 0 is the gain code's full power, each count is 1 dB lower, 5 is the lowest, and 6 and 7 act as 5. The five sections lie between two halves of the fixed degeneration. Each is shorted by an HV PMOS switch while its enable is low, so at fine 0 every switch is on. Together with the gain code the fine count gives a power ladder of 42 levels, 1 dB apart from the maximum down to about 41 dB below it. A level's number is 6 (7 - gain) + fine, and the power falls at every step of that number.

The steps at gain code 7 on transistors and the ladder's smallest and largest steps are given under electrical characteristics. The model's fine steps match the transistors' within 0.012 dB and its coarse steps within 0.006 dB at every corner. The ladder's steps fall between 0.49 and 1.18 dB over the three corners. The smallest is from gain 7 fine 5 to gain 6 fine 0 at ss_cold, where the model's coarse step from code 7 to 6 is 5.65 dB and its five fine counts at code 7 span 5.16 dB.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Output settled within 0.1 dB after fine changes from 0 to 1 at gain code 7
     - 10.2
     - 7.8
     - 13.5
     - ns

The settling time is taken from the rising edge of f1 at the level shifter's input, with the whole macro awake at full-scale envelope (``make fine-settle``, extracted core with the V/I and the LO buffer as schematics, before they were drawn, outside CI).

Output power of each level at 2.44 GHz with a full-scale envelope, from the model (``ladder`` bench, each corner of the eleventh sign-off run in the design notes), in dBm:

.. list-table::
   :header-rows: 1
   :widths: 8 10 9 9 9 9 9 9

   * - Gain
     - Corner
     - Fine 0
     - Fine 1
     - Fine 2
     - Fine 3
     - Fine 4
     - Fine 5
   * - 7
     - tt
     - 7.30
     - 6.28
     - 5.28
     - 4.26
     - 3.25
     - 2.27
   * -
     - ss_cold
     - 7.64
     - 6.59
     - 5.56
     - 4.51
     - 3.48
     - 2.48
   * -
     - ff_hot
     - 5.76
     - 4.75
     - 3.75
     - 2.74
     - 1.74
     - 0.77
   * - 6
     - tt
     - 1.60
     - 0.55
     - -0.48
     - -1.52
     - -2.54
     - -3.53
   * -
     - ss_cold
     - 1.98
     - 0.89
     - -0.17
     - -1.23
     - -2.27
     - -3.29
   * -
     - ff_hot
     - 0.05
     - -0.98
     - -2.00
     - -3.01
     - -4.02
     - -5.01
   * - 5
     - tt
     - -4.41
     - -5.48
     - -6.52
     - -7.56
     - -8.58
     - -9.58
   * -
     - ss_cold
     - -3.92
     - -5.01
     - -6.08
     - -7.15
     - -8.19
     - -9.21
   * -
     - ff_hot
     - -6.06
     - -7.10
     - -8.12
     - -9.15
     - -10.17
     - -11.16
   * - 4
     - tt
     - -10.61
     - -11.69
     - -12.74
     - -13.79
     - -14.82
     - -15.82
   * -
     - ss_cold
     - -10.00
     - -11.10
     - -12.16
     - -13.23
     - -14.28
     - -15.29
   * -
     - ff_hot
     - -12.34
     - -13.40
     - -14.43
     - -15.47
     - -16.50
     - -17.50
   * - 3
     - tt
     - -16.84
     - -17.93
     - -18.98
     - -20.04
     - -21.07
     - -22.08
   * -
     - ss_cold
     - -16.18
     - -17.28
     - -18.35
     - -19.42
     - -20.47
     - -21.48
   * -
     - ff_hot
     - -18.63
     - -19.69
     - -20.73
     - -21.78
     - -22.80
     - -23.81
   * - 2
     - tt
     - -23.10
     - -24.20
     - -25.27
     - -26.33
     - -27.37
     - -28.38
   * -
     - ss_cold
     - -22.43
     - -23.53
     - -24.61
     - -25.68
     - -26.73
     - -27.75
   * -
     - ff_hot
     - -24.89
     - -25.95
     - -26.99
     - -28.04
     - -29.07
     - -30.07
   * - 1
     - tt
     - -29.05
     - -30.13
     - -31.19
     - -32.24
     - -33.28
     - -34.28
   * -
     - ss_cold
     - -28.37
     - -29.47
     - -30.53
     - -31.60
     - -32.64
     - -33.66
   * -
     - ff_hot
     - -30.83
     - -31.88
     - -32.91
     - -33.95
     - -34.97
     - -35.97

.. figure:: ladder.png
   :width: 70%

   The power ladder at 2.44 GHz: the model at each corner (lines, ``ladder`` bench) and, with the three drawn blocks extracted, the fine counts at gain code 7 (``fine`` bench) and the gain codes at fine 0 (``steps`` and ``steps_low`` benches) as points, from the eleventh sign-off run in the design notes.

Envelope path
-------------

The envelope path runs from env_p and env_n through the V/I pair and the array diodes to the quad's sources. Its response is shaped mainly by the array diodes' pole, which moves with their current and therefore with the envelope. A 3.4 pF cap_cmim across each half of the V/I's fixed degeneration, between the pair's sources, places a zero near that pole.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - 3 dB bandwidth, zero envelope
     - 272
     - 358
     - 171
     - MHz
   * - Group delay at 10 MHz, zero envelope
     - 0.67
     - 0.31
     - 1.09
     - ns
   * - 3 dB bandwidth, half of full scale
     - 245
     - 337
     - 148
     - MHz
   * - Group delay at 10 MHz, half of full scale
     - 0.83
     - 0.48
     - 1.24
     - ns
   * - LO path delay, LO source to the quad gates
     - 0.082
     - 0.084
     - 0.079
     - ns
   * - Envelope path less LO path, zero envelope
     - 0.59
     - 0.23
     - 1.01
     - ns

The figures come from the model (``model`` bench, each corner of the eleventh sign-off run in the design notes). The model fits one zero, two poles and a delay to an AC run of the path at gain code 7, driven from 200 ohm a side with the quad held in one state, at envelope levels of 0 to 0.6 of full scale in steps of 0.1. The LO path's delay is the phase delay at 2.44 GHz from the LO source to the gates of quad segment 32, taken from the held-level transient described below. The last row is the envelope path's group delay at zero envelope less the LO path's delay. At ss_cold and zero envelope the fitted zero (82 MHz) lies below the diodes' pole (117 MHz), so the response rises before it falls.

A polar baseband pre-aligns its envelope and phase paths, and it can take up the delay difference above in that alignment. The IM3 rows are judged without it, with the envelope and the LO's phase inversions applied at the pins at the same instant.

The core's static AM-AM and AM-PM at gain code 7 are taken from the carrier of the quad's drain current with the envelope held at 12 levels from 0 to full scale, through the V/I, the arrays, the LO buffer and the core. Both are relative to full scale. AM-AM is the gain at a level over the gain at full scale, and AM-PM is the carrier's phase at a level less its phase at full scale.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - AM-AM at half of full scale
     - 0.44
     - 0.41
     - 0.31
     - dB
   * - AM-PM at half of full scale
     - -4.1
     - -4.5
     - -3.2
     - degrees

These figures come from the model's static curve through the held levels (``model`` bench, eleventh sign-off run in the design notes).

.. figure:: am_pm.png
   :width: 80%

   AM-AM and AM-PM of the core at gain code 7 against the envelope, relative to full scale: the model's static curve (lines) and the held levels with the three drawn blocks extracted (points) at each corner, from the ``model`` bench of the eleventh sign-off run in the design notes.

IM3 is given for a polar two-tone envelope with its peak 6 dB below full scale at gain code 7. The envelope is A abs(cos(pi df t)) with A at half of full scale, and the LO is inverted wherever cos(pi df t) is negative, df being the tone spacing. The model passes the envelope through the envelope path, weighting at each instant the responses of the two characterised levels on either side of the envelope's level, then through the core's static curve, and inverts its LO after the LO path's delay. Each figure is the worse of the two products at 3 df/2 either side of the carrier, each against the tone beside it. Up to 20 MHz the lower product is the worse one at every corner in the whole macro, and in the model everywhere except at 20 MHz at ss_cold, where the upper one is 0.4 dB worse. Extracted figures come from the whole macro with the drawn core, V/I converter and LO buffer extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 9 24

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source, bench
   * - IM3, tones 2 MHz apart
     - -41.5
     - -40.9
     - -45.3
     - dBc
     - model, model
   * - IM3, tones 5 MHz apart
     - -41.1
     - -40.7
     - -44.3
     - dBc
     - model, model
   * - IM3 of the whole macro, tones 5 MHz apart
     - -41.3
     -
     -
     - dBc
     - extracted, two_tone_5mhz (make two-tone)
   * - IM3, tones 20 MHz apart
     - -38.9
     - -41.1
     - -37.5
     - dBc
     - model, model
   * - IM3 of the whole macro, tones 20 MHz apart
     - -37.5
     - -40.0
     - -36.5
     - dBc
     - extracted, two_tone_agree
   * - IM3, worst of 2, 5 and 20 MHz (row im3, at most -30)
     - -38.9
     - -40.7
     - -37.5
     - dBc
     - model, model
   * - Model less the whole macro, tones 20 MHz apart (row im3_agree, -2 to 2)
     - -1.34
     - -1.09
     - -1.04
     - dB
     - model and extracted, two_tone_agree
   * - IM3 with each mismatch sample's zero-envelope carrier, worst of 10 samples (row im3_mismatch, at most -30)
     - -33.9
     -
     -
     - dBc
     - model, model

The products grow with the tone spacing at tt and ff_hot, most at ff_hot, where the envelope path is slowest. The ninth sign-off run's model reached -29.8 dBc there at 40 MHz, and that spacing was not run again. The rows judge spacings up to 20 MHz. The whole macro's figure at 5 MHz comes from one run of ``make two-tone`` at tt, outside CI, before the fine step was added, and every other IM3 figure from the eleventh sign-off run in the design notes.

Any carrier left at zero envelope turns over with the LO's inversions and adds to the products. Row im3_mismatch takes ten fixed-seed mismatch samples at tt. For each sample the model takes the carrier that the macro leaves at zero envelope, turned to its worst phase, in place of its own, and keeps the worst of the 2, 5 and 20 MHz figures. The worst sample (sample 6) leaves a zero-envelope carrier of -38.6 dBc, which brings its figure to -33.9 dBc, while the other nine read -34.1 dBc or lower.

.. figure:: im3_spacing.png
   :width: 70%

   Worse IM3 product against tone spacing at gain code 7, peak 6 dB below full scale: the model at each corner (lines, ``model`` bench) and the whole macro with the three drawn blocks extracted (points), at 20 MHz at each corner (``two_tone_agree`` bench), both from the ninth sign-off run in the design notes, before the fine step, and at 5 MHz at tt (one run of ``make two-tone`` at tt, outside CI). This plot was not drawn again for the tenth and eleventh runs, whose model and macro figures at 20 MHz are in the table above.

Wake-up and power-down
----------------------

A rising en passes the two-flop synchroniser and sets the fine enables f[5:1] from the registered fine count. bias_en follows one clock cycle later, so the V/I starts on its final degeneration. lo_en follows 3 clock cycles after bias_en and core_en with the block enables 2 cycles after that, and ready rises 2 cycles after core_en. From bias_en until the first block is enabled, fast paths hold the quad gate bias, the LO buffer's common mode and the V/I sources' gate bias, so that every node has settled when the core starts. When en falls, core_en, the blocks and ready fall first, and lo_en and bias_en follow 2 cycles later, with the fine enables. A change of gain or fine while awake is registered at the next rising clk edge and reaches blk[6:0] and f[5:1] at the edge after that, one clock cycle later. In power-down every current is cut and the floating nodes are clamped.

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12 14

   * - Event, from the rising edge of en
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - bias_en rises
     - 99.2
     - 99.2
     - 99.3
     - ns
   * - lo_en rises
     - 174.2
     - 174.2
     - 174.3
     - ns
   * - core_en and the blocks rise
     - 224.2
     - 224.1
     - 224.3
     - ns
   * - output within 1 dB of its final value (row wakeup, at most 300 ns)
     - 228.7
     - 226.2
     - 231.1
     - ns
   * - ready rises
     - 274.2
     - 274.1
     - 274.3
     - ns
   * - ready after the output has settled (row ready_after_settle, at least 0)
     - 45.5
     - 48.0
     - 43.0
     - ns

The edges are taken from the ``top`` bench of the eleventh sign-off run in the design notes (whole macro with its sequencer in Icarus through d_cosim, three drawn blocks extracted, code 7, full-scale envelope, 2.44 GHz), with en rising 1 ns after a clock edge so that the synchroniser misses that edge and the wake-up takes its longest. The fine enables are set one clock cycle (25 ns) before bias_en. The bench holds fine at 0, so they stay low there. Power-down current is given under electrical characteristics. It is taken 250 and 300 ns after bias_en falls.

.. figure:: wakeup.png
   :width: 80%

   Output power over each LO period after en rises, with the sequencer's outputs, at tt, gain code 7, full-scale envelope, 2.44 GHz (three drawn blocks extracted, ``top`` bench of the eleventh sign-off run in the design notes).

Electrical characteristics
--------------------------

Gain code 7, full-scale envelope, 2.44 GHz, unless stated. Minimum and maximum are over the corners tt (27 C, 3.3 V, 1.2 V), ss_cold (-40 C, 3.0 V, 1.08 V, passives wcs) and ff_hot (105 C, 3.6 V, 1.32 V, passives bcs). Each figure names its source: the model, the schematic, or the extracted layout (the drawn core, V/I converter and LO buffer extracted, with the bias generator and level shifters as schematics and estimated wire loads between blocks).

.. list-table::
   :header-rows: 1
   :widths: 44 9 9 9 9 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source, bench
   * - Output power, lowest of 2.40, 2.44 and 2.48 GHz
     - 5.68
     - 7.23
     - 7.57
     - dBm
     - extracted, pout
   * - Output power at 105 C, vdd 3.0 V, vdd_lo 1.08 V, lowest of three frequencies
     - 3.58
     - 4.20
     - 4.65
     - dBm
     - extracted, pout
   * - Output power after ready, whole macro with its sequencer
     - 5.83
     - 7.33
     - 7.64
     - dBm
     - extracted, top
   * - Flatness across 2.40 to 2.48 GHz
     - 0.10
     - 0.11
     - 0.15
     - dB
     - extracted, pout
   * - Coarse step, code 7 to 6
     - 5.66
     - 5.70
     - 5.72
     - dB
     - extracted, steps
   * - Coarse step, code 6 to 5
     - 5.90
     - 6.01
     - 6.10
     - dB
     - extracted, steps
   * - Coarse step, code 5 to 4
     - 6.08
     - 6.20
     - 6.29
     - dB
     - extracted, steps
   * - Coarse step, code 4 to 3
     - 6.18
     - 6.23
     - 6.29
     - dB
     - extracted, steps_low
   * - Coarse step, code 3 to 2
     - 6.24
     - 6.27
     - 6.27
     - dB
     - extracted, steps_low
   * - Coarse step, code 2 to 1
     - 5.94
     - 5.94
     - 5.95
     - dB
     - extracted, steps_low
   * - Fine step, fine 0 to 1, code 7
     - 1.022
     - 1.024
     - 1.058
     - dB
     - extracted, fine
   * - Fine step, fine 1 to 2, code 7
     - 0.998
     - 1.010
     - 1.040
     - dB
     - extracted, fine
   * - Fine step, fine 2 to 3, code 7
     - 1.009
     - 1.017
     - 1.047
     - dB
     - extracted, fine
   * - Fine step, fine 3 to 4, code 7
     - 0.999
     - 1.010
     - 1.031
     - dB
     - extracted, fine
   * - Fine step, fine 4 to 5, code 7
     - 0.978
     - 0.987
     - 1.005
     - dB
     - extracted, fine
   * - Smallest step between adjacent levels of the power ladder
     - 0.49
     - 0.67
     - 0.72
     - dB
     - model, ladder
   * - Largest step between adjacent levels of the power ladder
     - 1.10
     - 1.10
     - 1.18
     - dB
     - model, ladder
   * - LO feedthrough at zero envelope, worst of 10 mismatch samples at tt
     -
     -
     - -38.1
     - dBc
     - extracted, loft
   * - LO feedthrough at zero envelope, worst of 10 mismatch samples at ss_cold and ff_hot (-39.2 dBc at ss_cold)
     -
     -
     - -37.3
     - dBc
     - extracted, loft
   * - Model maximum output power less the transistors'
     - 0.002
     - 0.005
     - 0.011
     - dB
     - model and extracted, model
   * - Supply power from vdd and vdd_lo
     - 82.3
     - 97.1
     - 111.4
     - mW
     - extracted, pout
   * - Power-down current from both rails at 105 C
     - 0.0575
     - 0.30
     - 1.93
     - uA
     - extracted, pdown
   * - Output noise 20 MHz from the carrier, an estimate from .noise
     - -152.4
     - -151.8
     - -151.8
     - dBm/Hz
     - extracted, noise
   * - Output noise 20 MHz from the carrier, the model's estimate
     - -155.7
     - -154.4
     - -154.4
     - dBm/Hz
     - model
   * - Core drain current fundamental, ideal drive at 0.55 V
     - 19.2
     - 20.9
     - 21.9
     - mA
     - extracted, core (drawn core's own sign-off)
   * - V/I output difference into two array input diodes, 1.0 V envelope, fine 0
     - 1.074
     - 1.093
     - 1.093
     - mA
     - extracted, vi_block (V/I's own sign-off)
   * - Gate swing of segment 32 at code 7, peak differential, LO buffer alone
     - 0.469
     - 0.517
     - 0.517
     - V
     - extracted, lobuf_block (LO buffer's own sign-off)
   * - Level shifter delay, rising, vdd 3.6 V, vdd_lo 1.08 V, 2 pF
     - 1.63
     - 1.63
     - 1.70
     - ns
     - schematic, lshift
   * - Level shifter delay, falling, vdd 3.6 V, vdd_lo 1.08 V, 2 pF
     - 0.73
     - 0.76
     - 0.84
     - ns
     - schematic, lshift
   * - Sequencer setup slack at 40 MHz, slow and fast corners, 5% derate
     -
     - 7.02
     -
     - ns
     - layout, flow
   * - Sequencer hold slack, slow and fast corners, 5% derate
     -
     - 0.18
     -
     - ns
     - layout, flow
   * - Sequencer detailed-route violations
     -
     - 0
     -
     -
     - layout, flow

Every figure comes from the eleventh sign-off run in the design notes. IM3 is given under envelope path. Typical is tt, and minimum and maximum are the lowest and highest of tt, ss_cold and ff_hot, except where the parameter names its conditions. The sequencer's figures come from its routed layout with parasitics (one run, no corners of its own). The noise figures are estimates from .noise with the quad held in one state, because ngspice has no periodic noise analysis.

.. figure:: pout_code.png
   :width: 70%

   Output power against gain code at 2.44 GHz: the model at each corner (lines, ``ladder`` bench) and the ``steps`` and ``steps_low`` benches with the three drawn blocks extracted at codes 7 to 1 (points), from the eleventh sign-off run in the design notes.

.. figure:: pout_band.png
   :width: 70%

   Output power across the band at code 7: the ``pout`` bench with the three drawn blocks extracted (points) and the model (dashed) at each corner, from the eleventh sign-off run in the design notes.

The plots are made by doc/plots.py from a sign-off run's records and, for the whole macro at 5 MHz, from the records of ``make two-tone`` (``make plots``). The plots shown were drawn from the records of the eleventh sign-off run in the design notes, except the IM3 against tone spacing, which was drawn from those of the ninth run and of one run of ``make two-tone``.
