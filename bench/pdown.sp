ODIRA power-down current, taken awake into power-down in the sequencer's order with the lo running
.include netlist/odira.sp
.include bench/load.sp
.param flo=2.44g envd=1.0 lo_start=0
.include bench/fixture.sp
.option method=gear reltol=1e-4 klu

* awake at code 7 from the start; ready, core_en and blk fall at 20 ns, lo_en and bias_en two cycles later
.param tcore=20n tbias=70n
vbias_en be 0 pwl(0 {vdd_lo} {tbias} {vdd_lo} {tbias+50p} 0)
vbias_en_n ben 0 pwl(0 0 {tbias} 0 {tbias+50p} {vdd_lo})
vlo_en le 0 pwl(0 {vdd_lo} {tbias} {vdd_lo} {tbias+50p} 0)
vlo_en_n len 0 pwl(0 0 {tbias} 0 {tbias+50p} {vdd_lo})
vcore_en ce 0 pwl(0 {vdd_lo} {tcore} {vdd_lo} {tcore+50p} 0)
vcore_en_n cen 0 pwl(0 0 {tcore} 0 {tcore+50p} {vdd_lo})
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
save v(rf_p) v(rf_n) i(vvdd) i(vvdd_lo) v(vdd) v(xdut.vp) v(xdut.itail) v(xdut.icm) v(xdut.xbias.nref) v(xdut.xbias.vgq)
+ v(xdut.lo_gp32) v(xdut.lo_gn32) v(xdut.lo_gp16) v(xdut.lo_gn16) v(xdut.lo_gp8a) v(xdut.lo_gn8a) v(xdut.lo_gp4) v(xdut.lo_gn4) v(xdut.lo_gp1b) v(xdut.lo_gn1b)
+ v(xdut.bias_en) v(xdut.lo_en) v(xdut.blk6) v(xdut.blk0) v(xdut.ia) v(xdut.ib)
tran 2p 396n 0 10p

* two windows of 61 lo periods each, 250 ns and 300 ns after bias_en falls, when the lo buffer's
* tail nodes, which no clamp holds, have settled on leakage (slowest at ss)
let isupply = -(i(vvdd) + i(vvdd_lo))
meas tran ipd_first avg isupply from=320.5n to=345.5n
meas tran ipd_second avg isupply from=370.5n to=395.5n

* every gate of a switched-off block at its rail
meas tran vp_end find v(xdut.vp) at=395n
meas tran vdd_end find v(vdd) at=395n
meas tran itail_end find v(xdut.itail) at=395n
meas tran icm_end find v(xdut.icm) at=395n
meas tran nref_end find v(xdut.xbias.nref) at=395n
meas tran vgq_end find v(xdut.xbias.vgq) at=395n
meas tran ia_end find v(xdut.ia) at=395n
meas tran ib_end find v(xdut.ib) at=395n
meas tran gate32_max max v(xdut.lo_gp32) from=320n to=395n
meas tran gate1_max max v(xdut.lo_gp1b) from=320n to=395n
meas tran enables_max max v(xdut.bias_en) from=320n to=395n
meas tran blk_max max v(xdut.blk6) from=320n to=395n

let unclamped = (vdd_end - vp_end gt 0.05) + (itail_end gt 0.05) + (icm_end gt 0.05) + (nref_end gt 0.05)
let unclamped = unclamped + (ia_end gt 0.05) + (ib_end gt 0.05)
let unclamped = unclamped + (vgq_end gt 0.05) + (gate32_max gt 0.05) + (gate1_max gt 0.05)
let unclamped = unclamped + (enables_max gt 0.05) + (blk_max gt 0.05)
* largest drain-to-gate voltage of segment 32 while the enables fall
let dg_pp = v(rf_p) - v(xdut.lo_gp32)
let dg_pn = v(rf_p) - v(xdut.lo_gn32)
let dg_np = v(rf_n) - v(xdut.lo_gp32)
let dg_nn = v(rf_n) - v(xdut.lo_gn32)
meas tran dg_pp_max max dg_pp from=15n to=150n
meas tran dg_pn_max max dg_pn from=15n to=150n
meas tran dg_np_max max dg_np from=15n to=150n
meas tran dg_nn_max max dg_nn from=15n to=150n
let dg_p_max = dg_pp_max * (dg_pp_max ge dg_pn_max) + dg_pn_max * (dg_pn_max gt dg_pp_max)
let dg_n_max = dg_np_max * (dg_np_max ge dg_nn_max) + dg_nn_max * (dg_nn_max gt dg_np_max)
let quad_vdg_fall_v = dg_p_max * (dg_p_max ge dg_n_max) + dg_n_max * (dg_n_max gt dg_p_max)
print quad_vdg_fall_v
let spread = abs(ipd_first - ipd_second)
print ipd_first ipd_second unclamped spread
if (unclamped eq 0) and (spread lt 0.1 * ipd_second + 0.1e-6)
  let ipd_ua = 1e6 * ipd_second
  print ipd_ua
else
  echo "pdown: a gate is not clamped or the two windows disagree, so no current is reported"
end
.endc
.end
