* lo buffer driving the core with the v/i, the bias and the load; the deck sets flo, code, fine, force and gcm
* and drives env_ps and env_ns, which reach the v/i through 200 ohm a side

* supplies
vvdd vdd 0 {vdd}
vvdd_lo vdd_lo 0 {vdd_lo}
rep env_ps env_p 200
ren env_ns env_n 200

* lo, 300 mV peak differential square wave, 50 ohm a side
.param tedge=35p
* the lo starts from zero, so that the operating point leaves the ac-coupled lo buffer balanced; from a
* switched start its couplers hold a differential offset that decays over tens of ns
vlp lp 0 pwl(0 0 {tedge/2} 0.15 {0.5/flo-tedge/2} 0.15 {0.5/flo+tedge/2} -0.15 {1/flo-tedge/2} -0.15
+ {1/flo+tedge/2} 0.15) r={tedge/2}
vln ln 0 pwl(0 0 {tedge/2} -0.15 {0.5/flo-tedge/2} -0.15 {0.5/flo+tedge/2} 0.15 {1/flo-tedge/2} 0.15
+ {1/flo+tedge/2} -0.15) r={tedge/2}
rlp lp lo_p 50
rln ln lo_n 50

* 25 uA reference, pmos mirror from vdd
vvdd_ref vdd_ref 0 {vdd}
iref_in iref_d 0 25u
xrefd iref_d iref_d vdd_ref vdd_ref sg13_hv_pmos w=4u l=1u ng=1
xrefo iref iref_d vdd vdd sg13_hv_pmos w=4u l=1u ng=1

* blocks
xvi env_p env_n ia ib vp bias_en_n f1 f1_n f2 f2_n f3 f3_n f4 f4_n f5 f5_n vdd 0 odira_vi
xcore ia ib lo_gp32 lo_gn32 lo_gp16 lo_gn16 lo_gp8a lo_gn8a lo_gp4 lo_gn4 lo_gp2 lo_gn2
+ lo_gp1a lo_gn1a lo_gp1b lo_gn1b drain_p drain_n blk0 blk1 blk2 blk3 blk4 blk5 blk6 0 odira_core
xlobuf lo_p lo_n lo_gp32 lo_gn32 lo_gp16 lo_gn16 lo_gp8a lo_gn8a lo_gp4 lo_gn4 lo_gp2 lo_gn2
+ lo_gp1a lo_gn1a lo_gp1b lo_gn1b itail icm lo_en_n bias_en_n vdd_lo 0 odira_lobuf
xbias iref vp itail icm lo_gp32 lo_gn32 lo_gp16 lo_gn16 lo_gp8a lo_gn8a lo_gp4 lo_gn4 lo_gp2 lo_gn2
+ lo_gp1a lo_gn1a lo_gp1b lo_gn1b bias_en bias_en_n lo_en lo_en_n vdd 0 odira_bias

* quad drain ammeters, positive into the drains
vamp_p rf_p drain_p 0
vamp_n rf_n drain_n 0

* wire loads of the macro
cw_vp vp 0 30f
cw_itail itail 0 30f
cw_icm icm 0 30f
cw_bias_en bias_en 0 60f
cw_bias_en_n bias_en_n 0 60f
cw_lo_en lo_en 0 40f
cw_lo_en_n lo_en_n 0 40f

* enables at 3.3 V levels in place of the level shifters
vbias_en be 0 {vdd}
vbias_en_n ben 0 0
vlo_en le 0 {vdd}
vlo_en_n len 0 0
vblk0 b0 0 {code>0 ? vdd : 0}
vblk1 b1 0 {code>1 ? vdd : 0}
vblk2 b2 0 {code>2 ? vdd : 0}
vblk3 b3 0 {code>3 ? vdd : 0}
vblk4 b4 0 {code>4 ? vdd : 0}
vblk5 b5 0 {code>5 ? vdd : 0}
vblk6 b6 0 {code>6 ? vdd : 0}
rbe be bias_en 100
rben ben bias_en_n 100
rle le lo_en 100
rlen len lo_en_n 100
rb0 b0 blk0 100
rb1 b1 blk1 100
rb2 b2 blk2 100
rb3 b3 blk3 100
rb4 b4 blk4 100
rb5 b5 blk5 100
rb6 b6 blk6 100
vf1 f1 0 {fine>0 ? vdd : 0}
vf1_n f1_n 0 {fine>0 ? 0 : vdd}
vf2 f2 0 {fine>1 ? vdd : 0}
vf2_n f2_n 0 {fine>1 ? 0 : vdd}
vf3 f3 0 {fine>2 ? vdd : 0}
vf3_n f3_n 0 {fine>2 ? 0 : vdd}
vf4 f4 0 {fine>3 ? vdd : 0}
vf4_n f4_n 0 {fine>3 ? 0 : vdd}
vf5 f5 0 {fine>4 ? vdd : 0}
vf5_n f5_n 0 {fine>4 ? 0 : vdd}

* quad gates forced 0.5 V either side of vgq for the dc operating point, open otherwise
.param rforce={force ? 1 : 1e12}
vforce_p force_p 0 {gcm+0.5}
vforce_n force_n 0 {gcm-0.5}
rfp32 force_p lo_gp32 {rforce}
rfn32 force_n lo_gn32 {rforce}
rfp16 force_p lo_gp16 {rforce}
rfn16 force_n lo_gn16 {rforce}
rfp8a force_p lo_gp8a {rforce}
rfn8a force_n lo_gn8a {rforce}
rfp4 force_p lo_gp4 {rforce}
rfn4 force_n lo_gn4 {rforce}
rfp2 force_p lo_gp2 {rforce}
rfn2 force_n lo_gn2 {rforce}
rfp1a force_p lo_gp1a {rforce}
rfn1a force_n lo_gn1a {rforce}
rfp1b force_p lo_gp1b {rforce}
rfn1b force_n lo_gn1b {rforce}

* chokes, balun and 50 ohm port
xload rf_p rf_n vdd out odira_load cdrain=0.44p
rport out 0 50
