Design notes
============

Each failure met while the circuit was designed is kept here with its cause and fix. Figures come from the schematic with estimated wire loads, and the run that gave each is named.

LO drive
--------

**A single resistively loaded stage did not switch the quad.**
Four parallel LV NMOS pairs with 16 to 20 mA on 1.2 V gave 0.29 to 0.41 V peak differential at the quad gates at tt, against the 0.55 V that the plan asks for (block runs of the LO buffer with the quad and ideal array currents). The LO arrives at the pairs with about 0.25 V peak differential after the 50 ohm source and the input capacitance, which is too little to switch pairs of that width, and the output node is held down by about 1 pF of coupled gate and drain capacitance. The buffer was made two stages: a 4 mA pair of 32 um devices AC-coupled into the output pairs, which then switch fully. The gate swing rose to about 0.5 V at tt and 0.38 V at ff_hot, where the lower gm of the LV devices at 105 C and the 10% lower rppd both reduce the gain.

**One gate net for every quad segment cost 1.2 dB at code 7.**
With the four output pairs tied to one gate net, the first coarse step was 4.84 dB at tt (``steps`` run at tt). A segment with no current presents much less gate capacitance than one that conducts, so the drive at code 7, where every segment conducts, was 10% lower than at code 6 (0.49 V against 0.54 V), and eta fell with it. Each segment now has its own output pair, load resistors and coupling capacitors in proportion to its width, so its drive does not depend on the other segments. The steps became 5.49, 5.83 and 5.94 dB at tt (``steps`` at tt) and 5.50, 5.83 and 5.94 dB at ss_cold (``signoff sim ... steps --corner ss_cold``).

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

Benches
-------

**The top bench's operating point failed at ss_cold.**
Before the first event, the sequencer's outputs are unknown, and the DAC bridges drove them at half of vdd_lo, which left every level shifter between states, and ngspice found no operating point. The bridges now drive an unknown output low, which is the state that reset gives.

**The sequencer runs once in an ngspice process.**
Icarus cannot be restarted inside ngspice, so a second transient or a reset leaves every sequencer output at 0. A deck with the sequencer runs exactly one transient, and it depends on ``make rtl``, because d_cosim waits forever for a missing image.
