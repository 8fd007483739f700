ODIRA model characterisation: the LO buffer driving the quad at each gain code at fine 0, at each fine count at code 7, and at fine 5 below code 7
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

* per code: vgq with the lo off, the arrays' output currents with every quad gate forced to one
* side, then the lo buffer driving the quad
foreach code 1 2 3 4 5 6 7
  alterparam code = $code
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
  set ip_$code = "$&current_p"
  set in_$code = "$&current_n"
  set vgq_$code = $gcm
  destroy all

  alterparam force = 0
  reset
  save i(vamp_p) i(vamp_n) v(rf_p) v(rf_n)
  tran 2p 30n 0 10p
  wrdata switching_{$code}.txt i(vamp_p) i(vamp_n) v(rf_p) v(rf_n)
  destroy all
end

* code 7 again at each fine count, where the drains swing most
alterparam code = 7
foreach fine 1 2 3 4 5
  alterparam fine = $fine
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
  set fp_$fine = "$&current_p"
  set fn_$fine = "$&current_n"
  destroy all

  alterparam force = 0
  reset
  save i(vamp_p) i(vamp_n) v(rf_p) v(rf_n)
  tran 2p 30n 0 10p
  wrdata switching_7_f{$fine}.txt i(vamp_p) i(vamp_n) v(rf_p) v(rf_n)
  destroy all
end

* codes 6 to 1 at fine 5, whose lower current density lowers eta at every code
alterparam fine = 5
foreach code 1 2 3 4 5 6
  alterparam code = $code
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
  set lp_$code = "$&current_p"
  set ln_$code = "$&current_n"
  destroy all

  alterparam force = 0
  reset
  save i(vamp_p) i(vamp_n) v(rf_p) v(rf_n)
  tran 2p 30n 0 10p
  wrdata switching_{$code}_f5.txt i(vamp_p) i(vamp_n) v(rf_p) v(rf_n)
  destroy all
end

setplot new
let code = vector(6) + 1
compose idrain_p values ($lp_1) ($lp_2) ($lp_3) ($lp_4) ($lp_5) ($lp_6)
compose idrain_n values ($ln_1) ($ln_2) ($ln_3) ($ln_4) ($ln_5) ($ln_6)
setscale code
wrdata switching_f5_dc.txt idrain_p idrain_n

setplot new
let fine = vector(5) + 1
compose idrain_p values ($fp_1) ($fp_2) ($fp_3) ($fp_4) ($fp_5)
compose idrain_n values ($fn_1) ($fn_2) ($fn_3) ($fn_4) ($fn_5)
setscale fine
wrdata switching_fine_dc.txt idrain_p idrain_n

setplot new
let code = vector(7) + 1
compose idrain_p values ($ip_1) ($ip_2) ($ip_3) ($ip_4) ($ip_5) ($ip_6) ($ip_7)
compose idrain_n values ($in_1) ($in_2) ($in_3) ($in_4) ($in_5) ($in_6) ($in_7)
compose vgq values ($vgq_1) ($vgq_2) ($vgq_3) ($vgq_4) ($vgq_5) ($vgq_6) ($vgq_7)
setscale code
wrdata switching_dc.txt idrain_p idrain_n vgq
.endc
.end
