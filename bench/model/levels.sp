ODIRA model characterisation: held envelope levels through the V/I, arrays, LO buffer and core at code 7
.include bench/load.sp
.param flo=2.44g code=7 fine=0 force=0 gcm=2.0
.option method=gear reltol=1e-4 klu

* envelope held at 0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6 and 1 of full scale, 0.8 V common
* mode; the model finds the levels in the record. each level after the first lasts 12 ns, about eight time
* constants of the array diodes, and full scale 24 ns, because its step is the largest
vep env_ps 0 pwl(0n 0.8 20n 0.8 20.2n 0.8125 32n 0.8125 32.2n 0.825 44n 0.825 44.2n 0.85 56n 0.85
+ 56.2n 0.875 68n 0.875 68.2n 0.9 80n 0.9 80.2n 0.925 92n 0.925 92.2n 0.95 104n 0.95 104.2n 1 116n 1
+ 116.2n 1.05 128n 1.05 128.2n 1.1 140n 1.1 140.2n 1.3)
ven env_ns 0 pwl(0n 0.8 20n 0.8 20.2n 0.7875 32n 0.7875 32.2n 0.775 44n 0.775 44.2n 0.75 56n 0.75
+ 56.2n 0.725 68n 0.725 68.2n 0.7 80n 0.7 80.2n 0.675 92n 0.675 92.2n 0.65 104n 0.65 104.2n 0.6
+ 116n 0.6 116.2n 0.55 128n 0.55 128.2n 0.5 140n 0.5 140.2n 0.3)
.include bench/drive.sp

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits in wrdata, so that time points a step cut apart stay apart in the record
set numdgt=12
save v(env_ps) v(env_ns) i(vamp_p) i(vamp_n) v(lp) v(ln) v(lo_gp32) v(lo_gn32)
tran 2p 164n 0 10p
wrdata levels.txt v(env_ps) v(env_ns) i(vamp_p) i(vamp_n) v(lp) v(ln) v(lo_gp32) v(lo_gn32)
.endc
.end
