ODIRA lower coarse steps, codes 4 to 1, full-scale envelope at 2.44 GHz
.include netlist/odira.sp
.include bench/load.sp
.param flo=2.44g envd=1.0 code=7 fine=0 bias_on=1 lo_on=1 lo_start=0
.include bench/fixture.sp
.include bench/held.sp
.include bench/held_fine.sp
* trtol of 20 moves the tone by under 0.01 dB and shortens the run by a fifth
* a 10 G shunt on every node, as in the loft deck, lets the mismatch samples that had no operating point find one
.option method=gear reltol=1e-4 klu rshunt=1e10 trtol=20

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits in wrdata, so that time points a step cut apart stay apart in the record
set numdgt=12

alterparam code=4
reset
save v(out)
tran 2p 37n 0 10p
wrdata steps_4.txt v(out)
destroy all

alterparam code=3
reset
save v(out)
tran 2p 37n 0 10p
wrdata steps_3.txt v(out)
destroy all

alterparam code=2
reset
save v(out)
tran 2p 37n 0 10p
wrdata steps_2.txt v(out)
destroy all

alterparam code=1
reset
save v(out)
tran 2p 37n 0 10p
wrdata steps_1.txt v(out)
.endc
.end
