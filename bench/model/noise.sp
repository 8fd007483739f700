ODIRA model characterisation: differential drain current noise with the quad held in one state
.include bench/load.sp
.param envd=1.0

* ngspice has no periodic noise analysis and its devices are silent in transient, so the model's
* noise is an estimate from .noise with the quad held in one state (p gates high)

* supply
vvdd vdd 0 {vdd}

* envelope at full scale, 200 ohm a side
vep env_ps 0 dc {0.8+envd/2} ac 1
ven env_ns 0 {0.8-envd/2}
rep env_ps env_p 200
ren env_ns env_n 200

* 25 uA reference, pmos mirror from vdd; its noise is part of the figure
vvdd_ref vdd_ref 0 {vdd}
iref_in iref_d 0 25u
xrefd iref_d iref_d vdd_ref vdd_ref sg13_hv_pmos w=4u l=1u ng=1
xrefo iref iref_d vdd vdd sg13_hv_pmos w=4u l=1u ng=1

* blocks at code 7, bias on and its fast paths off
xvi env_p env_n ia ib vp 0 vdd 0 odira_vi
xcore ia ib gp32 gn32 gp16 gn16 gp8a gn8a gp8b gn8b rf_p rf_n
+ vdd vdd vdd vdd vdd vdd vdd 0 odira_core
xbias iref vp itail icm feed_p32 feed_n32 feed_p16 feed_n16 feed_p8a feed_n8a feed_p8b feed_n8b
+ vdd 0 vdd 0 vdd 0 odira_bias
cw_vp vp 0 30f

* lo buffer bias outputs, terminated near the buffer's diode voltages
rtail itail 0 3k
rcm icm 0 10k

* quad gates 0.3 V either side of vgq, placed once the operating point is known
vgp32 gp32 0 2.3
vgn32 gn32 0 1.7
vgp16 gp16 0 2.3
vgn16 gn16 0 1.7
vgp8a gp8a 0 2.3
vgn8a gn8a 0 1.7
vgp8b gp8b 0 2.3
vgn8b gn8b 0 1.7

* drains held at vdd; the readout is i(rf_p) - i(rf_n) across a noiseless 1 ohm
vsense_p vdd rf_p 0
vsense_n vdd rf_n 0
fread_p 0 read vsense_p 1
fread_n read 0 vsense_n 1
rread read 0 1 noisy=0

* klu stays off because it breaks .noise
.control
set wr_singlescale
set wr_vecnames

op
let vgq = v(xbias.vgq)
let vg_on = vgq + 0.3
let vg_off = vgq - 0.3
alter vgp32 dc = vg_on
alter vgp16 dc = vg_on
alter vgp8a dc = vg_on
alter vgp8b dc = vg_on
alter vgn32 dc = vg_off
alter vgn16 dc = vg_off
alter vgn8a dc = vg_off
alter vgn8b dc = vg_off

noise v(read) vep lin 1 20meg 20meg
let density = onoise_spectrum
set baseband = "$&density"
destroy all
noise v(read) vep lin 1 2.46g 2.46g
let density = onoise_spectrum
set carrier = "$&density"
destroy all

setplot new
compose frequency values 20e6 2.46e9
compose density values ($baseband) ($carrier)
setscale frequency
wrdata noise.txt density
.endc
.end
