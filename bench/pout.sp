ODIRA output power and supply power at three frequencies, code 7, full-scale envelope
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

alterparam flo=2.40g
reset
save v(out) v(vdd) i(vvdd) v(vdd_lo) i(vvdd_lo)
tran 2p 37n 0 10p
wrdata pout_2p40.txt v(out) v(vdd) i(vvdd) v(vdd_lo) i(vvdd_lo)
destroy all

alterparam flo=2.44g
reset
save v(out) v(vdd) i(vvdd) v(vdd_lo) i(vvdd_lo)
tran 2p 37n 0 10p
wrdata pout_2p44.txt v(out) v(vdd) i(vvdd) v(vdd_lo) i(vvdd_lo)
destroy all

alterparam flo=2.48g
reset
save v(out) v(vdd) i(vvdd) v(vdd_lo) i(vvdd_lo)
tran 2p 37n 0 10p
wrdata pout_2p48.txt v(out) v(vdd) i(vvdd) v(vdd_lo) i(vvdd_lo)
.endc
.end
