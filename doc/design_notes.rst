Design notes
============

Each failure met while the circuit was designed is kept here with its cause and fix. Figures come from the schematic with estimated wire loads, and the run that gave each is named.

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

Quad gate bias
--------------

**vgq sagged by 0.3 V after the LO started.**
With only a high-impedance divider (20 k Thevenin) holding vgq after lo_en, the gate common mode fell from 1.95 V to 1.64 V within 100 ns of lo_en and recovered over several hundred ns (``bias`` bench at tt). The charge on each AC-coupled gate node is conserved, and the quad's gate capacitance is larger when it conducts, so a large LO swing moves the mean gate voltage down. The top bench then measured its final power before vgq had recovered. The steady divider was lowered to 2.5 k Thevenin (0.3 mA, 1 mW at 3.3 V), which restores vgq with a time constant of about 40 ns. The dip at core_en is now 80 mV and the common mode is back within 1% 150 ns after lo_en.

**The switched fast divider settled 3% low.**
The series switches of the fast path add more resistance than estimated, so vgq sat at 1.90 V during the bias slot against 1.98 V from the steady divider. The fast path's upper resistor was shortened to 0.52 k, which matches the two within 0.1% at tt, 2% at ss_cold and 1.4% at ff_hot (operating points with lo_en low and high).

V/I converter
-------------

**The first degeneration gave m = 0.74.**
A 1.3 k degeneration resistor gave m = 0.74 at 1.0 V of envelope, because 2/gm of the HV PMOS pair at 0.625 mA is about 0.9 k rather than the 0.5 k first estimated (DC sweep of the V/I into the array diodes at tt). The resistor is now 1.0 k, which gives m = 0.85. The transfer is then 10% compressed at full scale, because the low-current device's gm falls as its current approaches 0.1 mA.

Output network
--------------

**The textbook lattice lost 1.43 dB.**
A lattice balun designed for Z0 = sqrt(200 x 50) with Q = 10 inductors presents 176 ohm at -5.9 degrees, so a current-driven core loses 0.57 dB on top of the 0.86 dB dissipated (``network`` bench). The lattice is designed for Z0 = 108 ohm with the chokes 11% shorter, which presents 201 ohm at -0.5 degrees and loses 0.96 dB at 2.44 GHz.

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

**The output noise estimate is -144 dBm/Hz at tt, against -150 dBm/Hz.**
The ``noise`` bench (an estimate from .noise with the quad held in one state) gives -144.3, -144.0 and -146.4 dBm/Hz at tt, ss_cold and ff_hot. About 85% comes from the reference chain and vp, which the 12.5x V/I sources multiply up (the reference diode, the bench's reference mirror, the 2x mirror and the PMOS reference diode). A low-pass filter on vp of rppd and cap_cmim near 1.6 MHz gave -152.1 dBm/Hz at tt in a trial, but its 100 ns time constant must be bypassed during the wake-up, as vgq's fast path is. This row is a stretch row and stays open.

Benches
-------

**The top bench's operating point failed at ss_cold.**
Before the first event, the sequencer's outputs are unknown, and the DAC bridges drove them at half of vdd_lo, which left every level shifter between states, and ngspice found no operating point. The bridges now drive an unknown output low, which is the state that reset gives.

**The two power-down windows disagreed at tt, 105 C.**
The first whole sign-off run took the power-down current 200 and 280 ns after bias_en fell and read 0.30 and 0.46 uA, so the bench reported no figure. Almost all of it comes from vdd_lo. After power-down, the LO buffer's tail nodes fall on leakage alone, from 0.46 V at 100 ns to 16 mV at 375 ns, and as they fall the off pairs above them leak more (about 1.6 times for the last 24 mV at 105 C). The current settles near 0.5 uA, a twentieth of the limit. The windows were moved to 300 and 500 ns after bias_en falls, where the tail nodes have settled, and the rule that they agree within 10% and 0.1 uA was kept.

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
