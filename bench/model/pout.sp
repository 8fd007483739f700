ODIRA model comparison: the macro's output at code 7, 2.44 GHz, with zero and full-scale envelope
.include netlist/odira.sp
.include bench/load.sp
.param flo=2.44g envd=1.0 code=7 fine=0 bias_on=1 lo_on=1 lo_start=0
.include bench/fixture.sp
.include bench/held.sp
.include bench/held_fine.sp
* the whole macro's operating point can fail at ss_cold when the V/I's currents move (a V/I source
* drawn a fifth short did), and a 1 T shunt on every node lets it converge; the shunts draw picoamperes
* trtol of 20 moves the tone by under 0.01 dB and shortens the run by a fifth
.option method=gear reltol=1e-4 klu rshunt=1e12 trtol=20

* both envelopes in one deck, so that the carrier left at zero envelope and the full output come from
* one mismatch sample; the lo starts at time zero in both, so their phases compare
.control
set wr_singlescale
set wr_vecnames
* 13 significant digits in wrdata, so that time points a step cut apart stay apart in the record
set numdgt=12

alterparam envd=0
reset
save v(out)
tran 2p 37n 0 10p
wrdata pout_zero.txt v(out)
destroy all

alterparam envd=1.0
reset
save v(out)
tran 2p 37n 0 10p
wrdata pout.txt v(out)
.endc
.end
