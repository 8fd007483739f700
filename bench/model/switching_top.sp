ODIRA model characterisation: the LO buffer driving the quad at gain code 7 and fine 0, the maximum output power's setting
.include bench/load.sp
.param flo=2.44g envd=1.0 code=7 fine=0 force=0 gcm=2.0
* trtol of 20 moves eta by about 0.1% and shortens the run by a third
.option method=gear reltol=1e-4 klu trtol=20

* envelope, 0.8 V common mode
vep env_ps 0 {0.8+envd/2}
ven env_ns 0 {0.8-envd/2}
.include bench/drive.sp

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits in wrdata, so that time points a step cut apart stay apart in the record
set numdgt=12

* vgq with the lo off, the arrays' output currents with every quad gate forced to one side, then the lo
* buffer driving the quad; the same steps as the ladder's switching deck at this code
alterparam code = 7
alterparam fine = 0
alterparam force = 0
reset
save v(xbias.vgq)
op
let vgq_idle = v(xbias.vgq)
set gcm = "$&vgq_idle"
destroy all

alterparam gcm = $gcm
alterparam force = 1
reset
save i(vamp_p) i(vamp_n)
op
let current_p = i(vamp_p)
let current_n = i(vamp_n)
set ip_7 = "$&current_p"
set in_7 = "$&current_n"
destroy all

alterparam force = 0
reset
save i(vamp_p) i(vamp_n) v(rf_p) v(rf_n)
tran 2p 30n 0 10p
wrdata switching_7.txt i(vamp_p) i(vamp_n) v(rf_p) v(rf_n)
destroy all

setplot new
let code = vector(1) + 7
compose idrain_p values ($ip_7)
compose idrain_n values ($in_7)
compose vgq values ($gcm)
setscale code
wrdata switching_top_dc.txt idrain_p idrain_n vgq
.endc
.end
