ODIRA power mixer
=================

ODIRA is a polar-transmitter power mixer for IHP SG13G2 that delivers at least 3 dBm into a 200 ohm differential load at 2.40 to 2.48 GHz with no separate power amplifier. The envelope voltage is converted to a differential current by a source-degenerated PMOS pair, scaled by two binary-weighted NMOS mirror arrays in 6 dB steps, and commutated by a switching quad of sg13_hv NMOS that the LO buffer drives. Output power is therefore set in the current domain, by the envelope and by the gain code. A SystemVerilog sequencer wakes the macro from power-down in a fixed order (bias, LO buffer, core) and raises ready once the output has settled.

Block diagram
-------------

::

   env_p/env_n --> odira_vi --ia,ib--> odira_core --rf_p/rf_n--> chokes + balun (off chip) --> 50 ohm
                   V/I pair, rppd      arrays A, B, quad segments 32/16/8/8
                       ^                    ^ quad gates (ac-coupled, vgq bias)
   iref 25 uA --> odira_bias ---------------+
                       |                    |
   lo_p/lo_n ----------+---------------> odira_lobuf (vdd_lo)
                       |
   clk, rst_n, en, gain[2:0] --> odira_seq --> level shifters --> enables at vdd

The switching core (arrays and quad) is drawn as one common-centroid layout, shown below. The other blocks are schematics.

.. figure:: odira_core_layout.png
   :width: 60%

   Drawn core, 163 x 194 um (layout script of the drawn core, rendered from its GDS).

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
   * - bias_en, lo_en, blk[6:0]
     - output
     - Enables, through the level shifters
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

Code c enables blocks 0 to c-1 of both arrays. The input diode of each array is 4 units, so the mirror gain N is the enabled units over 4, and every step is nominally 6.02 dB. The quad is split into segments of 32, 16, 8 and 8 units, and each block feeds only its own segment.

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
     - 0.249
     - -24.5
     - -24.6
     - -25.0
     - 8b
   * - 2
     - blk0 to blk1
     - 2
     - 0.5
     - 0.497
     - -19.1
     - -19.1
     - -19.7
     - 8b
   * - 3
     - blk0 to blk2
     - 4
     - 1
     - 0.991
     - -14.0
     - -13.8
     - -14.9
     - 8b
   * - 4
     - blk0 to blk3
     - 8
     - 2
     - 1.968
     - -9.6
     - -9.2
     - -11.2
     - 8b
   * - 5
     - blk0 to blk4
     - 16
     - 4
     - 3.936
     - -3.7
     - -3.3
     - -5.2
     - 8b, 8a
   * - 6
     - blk0 to blk5
     - 32
     - 8
     - 7.868
     - 2.1
     - 2.4
     - 0.6
     - 8b, 8a, 16
   * - 7
     - blk0 to blk6
     - 64
     - 16
     - 15.73
     - 7.7
     - 8.0
     - 6.1
     - all

N is the arrays' output current difference over their input difference. The measured N and the output power at 2.44 GHz with a full-scale envelope come from the model (``model`` bench, each corner of the ninth sign-off run in the design notes). At codes 1 to 3 the small array currents leave the quad's gate-to-drain coupling a visible share of the tone, so those steps are not 6 dB. The top three steps on transistors are given under electrical characteristics.

Envelope path
-------------

The envelope path runs from env_p and env_n through the V/I pair and the array diodes to the quad's sources. Its response is shaped mainly by the array diodes' pole, which moves with their current and therefore with the envelope. A 1.63 pF cap_cmim across the V/I's degeneration resistor, between the pair's sources, places a zero near that pole.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - 3 dB bandwidth, zero envelope
     - 283
     - 380
     - 175
     - MHz
   * - Group delay at 10 MHz, zero envelope
     - 0.67
     - 0.30
     - 1.09
     - ns
   * - 3 dB bandwidth, half of full scale
     - 236
     - 322
     - 145
     - MHz
   * - Group delay at 10 MHz, half of full scale
     - 0.87
     - 0.51
     - 1.28
     - ns
   * - LO path delay, LO source to the quad gates
     - 0.079
     - 0.081
     - 0.075
     - ns
   * - Envelope path less LO path, zero envelope
     - 0.59
     - 0.22
     - 1.02
     - ns

The figures come from the model (``model`` bench, each corner of the ninth sign-off run in the design notes). The model fits one zero, two poles and a delay to an AC run of the path at gain code 7, driven from 200 ohm a side with the quad held in one state, at envelope levels of 0 to 0.6 of full scale in steps of 0.1. The LO path's delay is the phase delay at 2.44 GHz from the LO source to the gates of quad segment 32, taken from the held-level transient described below. The last row is the envelope path's group delay at zero envelope less the LO path's delay. At ss_cold and zero envelope the response rises by 0.7 dB near 100 MHz before it falls.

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
     - 0.50
     - 0.44
     - 0.41
     - dB
   * - AM-PM at half of full scale
     - -4.0
     - -4.2
     - -3.5
     - degrees

These figures come from the model's static curve through the held levels (``model`` bench, ninth sign-off run in the design notes).

.. figure:: am_pm.png
   :width: 80%

   AM-AM and AM-PM of the core at gain code 7 against the envelope, relative to full scale: the model's static curve (lines) and the held levels on the extracted core (points) at each corner, from the ``model`` bench of the ninth sign-off run in the design notes.

IM3 is given for a polar two-tone envelope with its peak 6 dB below full scale at gain code 7. The envelope is A abs(cos(pi df t)) with A at half of full scale, and the LO is inverted wherever cos(pi df t) is negative, df being the tone spacing. The model passes the envelope through the envelope path, weighting at each instant the responses of the two characterised levels on either side of the envelope's level, then through the core's static curve, and inverts its LO after the LO path's delay. Each figure is the worse of the two products at 3 df/2 either side of the carrier, each against the tone beside it. Up to 20 MHz the lower product is the worse one at every corner, in the model and in the whole macro. Extracted figures come from the whole macro with the drawn core extracted and the other blocks as schematics.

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
     - -41.2
     - -41.4
     - -44.6
     - dBc
     - model, model
   * - IM3, tones 5 MHz apart
     - -40.7
     - -41.0
     - -43.5
     - dBc
     - model, model
   * - IM3 of the whole macro, tones 5 MHz apart
     - -41.3
     -
     -
     - dBc
     - extracted, two_tone_5mhz (make two-tone)
   * - IM3, tones 20 MHz apart
     - -38.2
     - -41.3
     - -36.8
     - dBc
     - model, model
   * - IM3 of the whole macro, tones 20 MHz apart
     - -37.8
     - -41.0
     - -36.3
     - dBc
     - extracted, two_tone_agree
   * - IM3, worst of 2, 5 and 20 MHz (row im3, at most -30)
     - -38.2
     - -41.0
     - -36.8
     - dBc
     - model, model
   * - Model less the whole macro, tones 20 MHz apart (row im3_agree, -2 to 2)
     - -0.44
     - -0.33
     - -0.47
     - dB
     - model and extracted, two_tone_agree
   * - IM3 with each mismatch sample's zero-envelope carrier, worst of 10 samples (row im3_mismatch, at most -30)
     - -34.9
     -
     -
     - dBc
     - model, model

The products grow with the tone spacing at tt and ff_hot, most at ff_hot, where the envelope path is slowest and the model reaches -29.8 dBc at 40 MHz. The rows judge spacings up to 20 MHz. The whole macro's figure at 5 MHz comes from one run of ``make two-tone`` at tt, outside CI, and every other IM3 figure from the ninth sign-off run in the design notes.

Any carrier left at zero envelope turns over with the LO's inversions and adds to the products. Row im3_mismatch takes ten fixed-seed mismatch samples at tt. For each sample the model takes the carrier that the macro leaves at zero envelope, turned to its worst phase, in place of its own, and keeps the worst of the 2, 5 and 20 MHz figures. The worst sample leaves a zero-envelope carrier of -42.1 dBc.

.. figure:: im3_spacing.png
   :width: 70%

   Worse IM3 product against tone spacing at gain code 7, peak 6 dB below full scale: the model at each corner (lines, ``model`` bench) and the whole macro on the extracted core (points), at 20 MHz at each corner (``two_tone_agree`` bench), both from the ninth sign-off run in the design notes, and at 5 MHz at tt (one run of ``make two-tone`` at tt, outside CI).

Wake-up and power-down
----------------------

A rising en passes the two-flop synchroniser and asserts bias_en. lo_en follows 3 clock cycles later and core_en with the block enables 2 cycles after that, and ready rises 2 cycles after core_en. From bias_en until the first block is enabled, fast paths hold the quad gate bias, the LO buffer's common mode and the V/I sources' gate bias, so that every node has settled when the core starts. When en falls, core_en, the blocks and ready fall first, and lo_en and bias_en follow 2 cycles later. In power-down every current is cut and the floating nodes are clamped.

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12 14

   * - Event, from the rising edge of en
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - bias_en rises
     - 74.2
     - 74.3
     - 74.2
     - ns
   * - lo_en rises
     - 149.2
     - 149.3
     - 149.2
     - ns
   * - core_en and the blocks rise
     - 199.2
     - 199.2
     - 199.2
     - ns
   * - output within 1 dB of its final value (row wakeup, at most 300 ns)
     - 200.8
     - 201.2
     - 205.7
     - ns
   * - ready rises
     - 249.2
     - 249.2
     - 249.2
     - ns
   * - ready after the output has settled (row ready_after_settle, at least 0)
     - 48.4
     - 48.0
     - 43.4
     - ns

The edges are taken from the ``top`` bench of the ninth sign-off run in the design notes (whole macro with its sequencer in Icarus through d_cosim, extracted core, code 7, full-scale envelope, 2.44 GHz), with en rising 1 ns after a clock edge so that the synchroniser misses that edge and the wake-up takes its longest. Power-down current is given under electrical characteristics. It is taken 250 and 300 ns after bias_en falls.

.. figure:: wakeup.png
   :width: 80%

   Output power over each LO period after en rises, with the sequencer's outputs, at tt, gain code 7, full-scale envelope, 2.44 GHz (extracted core, ``top`` bench of the ninth sign-off run in the design notes).

Electrical characteristics
--------------------------

Gain code 7, full-scale envelope, 2.44 GHz, unless stated. Minimum and maximum are over the corners tt (27 C, 3.3 V, 1.2 V), ss_cold (-40 C, 3.0 V, 1.08 V, passives wcs) and ff_hot (105 C, 3.6 V, 1.32 V, passives bcs). Each figure names its source: the model, the schematic, or the extracted layout (the drawn core extracted, with the other blocks as schematics and estimated wire loads).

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
     - 6.08
     - 7.62
     - 7.92
     - dBm
     - extracted, pout
   * - Output power at 105 C, vdd 3.0 V, vdd_lo 1.08 V, lowest of three frequencies
     - 4.03
     - 4.60
     - 4.99
     - dBm
     - extracted, pout
   * - Output power after ready, whole macro with its sequencer
     - 6.19
     - 7.67
     - 7.95
     - dBm
     - extracted, top
   * - Flatness across 2.40 to 2.48 GHz
     - 0.06
     - 0.07
     - 0.11
     - dB
     - extracted, pout
   * - Coarse step, code 7 to 6
     - 5.53
     - 5.55
     - 5.55
     - dB
     - extracted, steps
   * - Coarse step, code 6 to 5
     - 5.77
     - 5.81
     - 5.85
     - dB
     - extracted, steps
   * - Coarse step, code 5 to 4
     - 5.89
     - 5.91
     - 5.91
     - dB
     - extracted, steps
   * - LO feedthrough at zero envelope, worst of 10 mismatch samples at tt
     -
     -
     - -42.0
     - dBc
     - extracted, loft
   * - LO feedthrough at zero envelope, worst of 10 mismatch samples at ss_cold and ff_hot (-43.3 dBc at ss_cold)
     -
     -
     - -41.1
     - dBc
     - extracted, loft
   * - Model maximum output power less the transistors'
     - -0.003
     - 0.001
     - 0.007
     - dB
     - model and extracted, model
   * - Supply power from vdd and vdd_lo
     - 82.2
     - 97.0
     - 111.3
     - mW
     - extracted, pout
   * - Power-down current from both rails at 105 C
     - 0.031
     - 0.46
     - 1.95
     - uA
     - extracted, pdown
   * - Output noise 20 MHz from the carrier, an estimate from .noise
     - -152.3
     - -151.7
     - -151.7
     - dBm/Hz
     - extracted, noise
   * - Output noise 20 MHz from the carrier, the model's estimate
     - -155.3
     - -153.9
     - -153.9
     - dBm/Hz
     - model
   * - Core drain current fundamental, ideal drive at 0.55 V
     - 19.2
     - 20.8
     - 21.8
     - mA
     - extracted, core (drawn core's own sign-off)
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
     - 7.01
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

Every figure comes from the ninth sign-off run in the design notes. IM3 is given under envelope path. Typical is tt, and minimum and maximum are the lowest and highest of tt, ss_cold and ff_hot, except where the parameter names its conditions. The sequencer's figures come from its routed layout with parasitics (one run, no corners of its own). The noise figures are estimates from .noise with the quad held in one state, because ngspice has no periodic noise analysis.

.. figure:: pout_code.png
   :width: 70%

   Output power against gain code at 2.44 GHz: the model at each corner (lines) and the ``steps`` bench on the extracted core at codes 7 to 4 (points), from the ninth sign-off run in the design notes.

.. figure:: pout_band.png
   :width: 70%

   Output power across the band at code 7: the ``pout`` bench on the extracted core (points) and the model (dashed) at each corner, from the ninth sign-off run in the design notes.

The plots are made by doc/plots.py from a sign-off run's records and, for the whole macro at 5 MHz, from the records of ``make two-tone`` (``make plots``). The plots shown were drawn from the records of the ninth sign-off run in the design notes and of one run of ``make two-tone``.
