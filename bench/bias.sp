ODIRA quad gate bias settling from bias_en, lo_en 75 ns later, code 7 at 125 ns
.include netlist/odira.sp
.include bench/load.sp
.param flo=2.44g envd=1.0 lo_start=0
.include bench/fixture.sp
* the power-down start leaves nodes that only leakage defines, and at -40 C the operating point needs a
* 1 T shunt to ground on every node, as in the top bench; the shunts draw picoamperes
.option method=gear reltol=1e-4 rshunt=1e12 klu

* enables at vdd_lo levels with 50 ps edges
.param tbias=10n tlo=85n tcore=135n
vbias_en be 0 pwl(0 0 {tbias} 0 {tbias+50p} {vdd_lo})
vbias_en_n ben 0 pwl(0 {vdd_lo} {tbias} {vdd_lo} {tbias+50p} 0)
vlo_en le 0 pwl(0 0 {tlo} 0 {tlo+50p} {vdd_lo})
vlo_en_n len 0 pwl(0 {vdd_lo} {tlo} {vdd_lo} {tlo+50p} 0)
vcore_en ce 0 pwl(0 0 {tcore} 0 {tcore+50p} {vdd_lo})
vcore_en_n cen 0 pwl(0 {vdd_lo} {tcore} {vdd_lo} {tcore+50p} 0)
rbe be bias_en_l 100
rben ben bias_en_ln 100
rle le lo_en_l 100
rlen len lo_en_ln 100
rb0 ce blk0_l 100
rb0n cen blk0_ln 100
rb1 ce blk1_l 100
rb1n cen blk1_ln 100
rb2 ce blk2_l 100
rb2n cen blk2_ln 100
rb3 ce blk3_l 100
rb3n cen blk3_ln 100
rb4 ce blk4_l 100
rb4n cen blk4_ln 100
rb5 ce blk5_l 100
rb5n cen blk5_ln 100
rb6 ce blk6_l 100
rb6n cen blk6_ln 100

* fine 0: every fine enable low
vfine fine_l 0 0
vfine_n fine_ln 0 {vdd_lo}
rf1 fine_l f1_l 100
rf1n fine_ln f1_ln 100
rf2 fine_l f2_l 100
rf2n fine_ln f2_ln 100
rf3 fine_l f3_l 100
rf3n fine_ln f3_ln 100
rf4 fine_l f4_l 100
rf4n fine_ln f4_ln 100
rf5 fine_l f5_l 100
rf5n fine_ln f5_ln 100

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits in wrdata, so that time points a step cut apart stay apart in the record
set numdgt=12
save v(xdut.xbias.vgq) v(xdut.lo_gp32) v(xdut.lo_gn32) v(xdut.lo_gp1b) v(xdut.lo_gn1b) v(out) v(xdut.icm)
+ v(xdut.xlobuf.in2p) v(xdut.xlobuf.in2n) v(xdut.vp) v(xdut.xbias.vpd)
tran 2p 300n 0 10p
let cm32 = (v(xdut.lo_gp32)+v(xdut.lo_gn32))/2
let cm1 = (v(xdut.lo_gp1b)+v(xdut.lo_gn1b))/2
meas tran vgq_final avg v(xdut.xbias.vgq) from=280n to=300n
meas tran cm32_final avg cm32 from=280n to=300n
meas tran vgq_at_lo find v(xdut.xbias.vgq) at=85n
meas tran cm32_at_core find cm32 at=135n
meas tran cm1_at_core find cm1 at=135n

* lo buffer common mode: no overshoot when its fast replica starts, settled at lo_en and after it
let in2cm = (v(xdut.xlobuf.in2p)+v(xdut.xlobuf.in2n))/2
meas tran icm_peak max v(xdut.icm) from=10n to=30n
meas tran icm_at_lo find v(xdut.icm) at=84n
meas tran in2cm_at_lo find in2cm at=84n
meas tran icm_at_core find v(xdut.icm) at=135n
meas tran icm_final avg v(xdut.icm) from=280n to=300n
* vp against the level it settles to, which is vpd's; at core enable and its excursions after
meas tran vpd_final avg v(xdut.xbias.vpd) from=280n to=300n
meas tran vp_at_core find v(xdut.vp) at=135n
meas tran vp_high max v(xdut.vp) from=135n to=300n
meas tran vp_low min v(xdut.vp) from=135n to=300n
meas tran vp_end find v(xdut.vp) at=300n
let vp_core_mv = 1000*(vp_at_core - vpd_final)
let vp_high_mv = 1000*(vp_high - vpd_final)
let vp_low_mv = 1000*(vp_low - vpd_final)
let vp_end_mv = 1000*(vp_end - vpd_final)
print vp_core_mv vp_high_mv vp_low_mv vp_end_mv
wrdata bias.txt v(xdut.xbias.vgq) cm32 cm1 v(xdut.icm) in2cm v(xdut.vp) v(xdut.xbias.vpd)
.endc
.end
