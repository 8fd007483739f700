ODIRA output settling after fine changes from 0 to 1 at code 7, full-scale envelope at 2.44 GHz
.include netlist/odira.sp
.include bench/load.sp
.param flo=2.44g envd=1.0 code=7 bias_on=1 lo_on=1 lo_start=0
.include bench/fixture.sp
.include bench/held.sp
.option method=gear reltol=1e-4 klu

* f1 rises at 40 ns with 50 ps edges, after the output has settled at fine 0; f2 to f5 stay low
.param tfine=40n
vf1 f1 0 pwl(0 0 {tfine} 0 {tfine+50p} {vdd_lo})
vf1_n f1n 0 pwl(0 {vdd_lo} {tfine} {vdd_lo} {tfine+50p} 0)
vfine_low f_low 0 0
vfine_high f_high 0 {vdd_lo}
rf1 f1 f1_l 100
rf1n f1n f1_ln 100
rf2 f_low f2_l 100
rf2n f_high f2_ln 100
rf3 f_low f3_l 100
rf3n f_high f3_ln 100
rf4 f_low f4_l 100
rf4n f_high f4_ln 100
rf5 f_low f5_l 100
rf5n f_high f5_ln 100

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits in wrdata, so that time points a step cut apart stay apart in the record
set numdgt=12
save v(out) v(f1_l)
tran 2p 100n 0 10p
wrdata fine_settle.txt v(out) v(f1_l)
.endc
.end
