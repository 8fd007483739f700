* envelope path at code 7 with the quad held in one state (p gates high) for .noise; the deck sets envd

* supply
vvdd vdd 0 {vdd}

* envelope at full scale, 200 ohm a side
vep env_ps 0 dc {0.8+envd/2} ac 1
ven env_ns 0 {0.8-envd/2}
rep env_ps env_p 200
ren env_ns env_n 200

* 25 uA reference, pmos mirror from vdd
* the mirror stands in for the chip's reference, and its noise is part of the figure
vvdd_ref vdd_ref 0 {vdd}
iref_in iref_d 0 25u
xrefd iref_d iref_d vdd_ref vdd_ref sg13_hv_pmos w=4u l=1u ng=1
xrefo iref iref_d vdd vdd sg13_hv_pmos w=4u l=1u ng=1

* blocks at code 7 and fine 0, every enable at vdd
xvi env_p env_n ia ib vp 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 odira_vi
xcore ia ib gp32 gn32 gp16 gn16 gp8a gn8a gp4 gn4 gp2 gn2 gp1a gn1a gp1b gn1b rf_p rf_n
+ vdd vdd vdd vdd vdd vdd vdd 0 odira_core
xbias iref vp itail icm feed_p32 feed_n32 feed_p16 feed_n16 feed_p8a feed_n8a feed_p4 feed_n4
+ feed_p2 feed_n2 feed_p1a feed_n1a feed_p1b feed_n1b vdd 0 vdd 0 vdd 0 odira_bias

* estimated wire loads
cw_vp vp 0 30f

* lo buffer bias outputs, terminated near the buffer's diode voltages
rtail itail 0 3k
rcm icm 0 10k

* quad gates at vgq +- 0.3 V in place of the lo buffer
* the bias block's gate feeds stay open, so vgq sits where the ac-coupled buffer leaves it;
* the control block moves these sources to vgq once the operating point is known
vgp32 gp32 0 2.3
vgn32 gn32 0 1.7
vgp16 gp16 0 2.3
vgn16 gn16 0 1.7
vgp8a gp8a 0 2.3
vgn8a gn8a 0 1.7
vgp4 gp4 0 2.3
vgn4 gn4 0 1.7
vgp2 gp2 0 2.3
vgn2 gn2 0 1.7
vgp1a gp1a 0 2.3
vgn1a gn1a 0 1.7
vgp1b gp1b 0 2.3
vgn1b gn1b 0 1.7

* drains held at vdd, as by the chokes
* the short reads the norton current that the resonated load receives, so the drain
* capacitance does not divert any of it
vsense_p vdd rf_p 0
vsense_n vdd rf_n 0

* readout of i(rf_p) - i(rf_n) into node read, where the deck places a noiseless resistor
fread_p 0 read vsense_p 1
fread_n read 0 vsense_n 1
