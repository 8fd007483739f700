ODIRA lo feedthrough, zero and full-scale envelope in the same mismatch sample, code 7
.include netlist/odira.sp
.include bench/load.sp
.param flo=2.44g envd=1.0 code=7 fine=0 bias_on=1 lo_on=1 lo_start=0
.include bench/fixture.sp
.include bench/held.sp
.include bench/held_fine.sp
* some mismatch samples at ss_cold have no operating point at zero envelope without a shunt on every
* node, and one still had none with 1 T; 10 G brings every sample of the rows to one, draws under 0.4 nA
* a node and moves a sample's figure by under 0.001 dB
* trtol of 20 moves a zero-envelope tone near -49 dBc by about 0.1 dB and shortens the run by a fifth
.option method=gear reltol=1e-4 klu rshunt=1e10 trtol=20

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits in wrdata, so that time points a step cut apart stay apart in the record
set numdgt=12

alterparam envd=0
reset
save v(out)
tran 2p 37n 0 10p
wrdata loft_zero.txt v(out)
destroy all

alterparam envd=1.0
reset
save v(out)
tran 2p 37n 0 10p
wrdata loft_full.txt v(out)
.endc
.end
