ODIRA model characterisation: differential drain current noise with the quad held in one state
.include bench/load.sp
.param envd=1.0

* ngspice has no periodic noise analysis and its devices are silent in transient, so the model's
* noise is an estimate from .noise with the quad held in one state (p gates high)

.include bench/held_gates.sp

* the readout is i(rf_p) - i(rf_n) across a noiseless 1 ohm
rread read 0 1 noisy=0

* klu stays off because it breaks .noise
.control
set wr_singlescale
set wr_vecnames
* 13 significant digits in wrdata, so that time points a step cut apart stay apart in the record
set numdgt=12

op
let vgq = v(xbias.vgq)
let vg_on = vgq + 0.3
let vg_off = vgq - 0.3
alter vgp32 dc = vg_on
alter vgp16 dc = vg_on
alter vgp8a dc = vg_on
alter vgp4 dc = vg_on
alter vgp2 dc = vg_on
alter vgp1a dc = vg_on
alter vgp1b dc = vg_on
alter vgn32 dc = vg_off
alter vgn16 dc = vg_off
alter vgn8a dc = vg_off
alter vgn4 dc = vg_off
alter vgn2 dc = vg_off
alter vgn1a dc = vg_off
alter vgn1b dc = vg_off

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
