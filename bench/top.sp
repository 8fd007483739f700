ODIRA wake-up from power-down with its sequencer, code 7, full-scale envelope at 2.44 GHz
.include netlist/odira.sp
.include bench/load.sp
.include bench/digital.sp
.param odira_seq_vvp="$ROOT/build/rtl/odira_seq.vvp"
.param flo=2.44g envd=1.0

* the lo starts one clock cycle before lo_en, so the clamped buffer still sees it and its release is tested
* with the lo running; earlier it only costs time steps
.param lo_start=155n
.include bench/fixture.sp
* the power-down state leaves nodes that only leakage defines, which at -40 C have no operating point
* without a 1 T shunt to ground on every node; the shunts draw picoamperes
* trtol of 20 moves the output tone by under 0.01 dB and shortens the run by a sixth
.option method=gear reltol=1e-4 rshunt=1e12 klu trtol=20

* 40 MHz clock and controls at vdd_lo levels, 1 ns edges; en rises 1 ns after a clock edge, so the
* synchroniser misses that edge and the wake-up takes its longest
vclk clk_s 0 pulse(0 {vdd_lo} 4n 1n 1n 11.5n 25n)
vrst rst_s 0 pwl(0 0 1n 0 1.5n {vdd_lo})
venable en_s 0 pwl(0 0 5n 0 6n {vdd_lo})
vgain gain_s 0 {vdd_lo}
vfine fine_s 0 0
rclk clk_s clk 50
rrst rst_s rst_n 50
renable en_s en 50
rgain0 gain_s gain0 50
rgain1 gain_s gain1 50
rgain2 gain_s gain2 50
rfine0 fine_s fine0 50
rfine1 fine_s fine1 50
rfine2 fine_s fine2 50

xseq clk rst_n en gain0 gain1 gain2 fine0 fine1 fine2 bias_en_l bias_en_ln lo_en_l lo_en_ln
+ blk0_l blk0_ln blk1_l blk1_ln blk2_l blk2_ln blk3_l blk3_ln
+ blk4_l blk4_ln blk5_l blk5_ln blk6_l blk6_ln
+ f1_l f1_ln f2_l f2_ln f3_l f3_ln f4_l f4_ln f5_l f5_ln core_en ready vdd_lo 0 odira_digital

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits in wrdata, so that time points a step cut apart stay apart in the record
set numdgt=12
save v(out) v(en) v(ready) v(core_en) v(bias_en_l) v(lo_en_l) v(xdut.lo_gp32) v(xdut.lo_gn32) v(xdut.xbias.vgq)
tran 2p 295n 0 20p
let gate_cm = (v(xdut.lo_gp32)+v(xdut.lo_gn32))/2
meas tran t_core_en when v(core_en)=0.6 rise=1
meas tran gate_cm_core_en find gate_cm at=t_core_en
meas tran gate_cm_final avg gate_cm from=275n to=295n
meas tran t_ready when v(ready)=0.6 rise=1
print gate_cm_core_en gate_cm_final
wrdata top.txt v(out) v(en) v(ready) v(bias_en_l) v(lo_en_l) v(core_en)
.endc
.end
