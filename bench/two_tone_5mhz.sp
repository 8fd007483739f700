ODIRA two-tone polar envelope with tones 5 MHz apart at code 7, peak 6 dB below full scale, 2.44 GHz
.include netlist/odira.sp
.include bench/load.sp
.param flo=2.44g df=5meg amplitude=0.5 code=7 fine=0 bias_on=1 lo_on=1
* two mismatch samples at tt have no operating point without a 1 T shunt on every node, which draws picoamperes
.option method=gear reltol=1e-4 klu rshunt=1e12

.include bench/polar.sp

* one envelope period of 400 ns after 30 ns of settling
.control
set wr_singlescale
set wr_vecnames
* 13 significant digits in wrdata, so that time points a step cut apart stay apart in the record
set numdgt=12
save v(out)
tran 2p 430n 0 10p
wrdata two_tone.txt v(out)
.endc
.end
