* macro with its bench surroundings; the deck sets flo, envd and lo_start, and drives the enables

* supplies
vvdd vdd 0 {vdd}
vvdd_lo vdd_lo 0 {vdd_lo}

* envelope, 0.8 V common mode, 200 ohm a side
vep env_ps 0 {0.8+envd/2}
ven env_ns 0 {0.8-envd/2}
rep env_ps env_p 200
ren env_ns env_n 200

* lo, 300 mV peak differential square wave, 50 ohm a side
.param tedge=35p
* the lo starts from zero, so that the operating point leaves the ac-coupled lo buffer balanced; from a
* switched start its couplers hold a differential offset that decays over tens of ns
vlp lp 0 pwl(0 0 {tedge/2} 0.15 {0.5/flo-tedge/2} 0.15 {0.5/flo+tedge/2} -0.15 {1/flo-tedge/2} -0.15
+ {1/flo+tedge/2} 0.15) r={tedge/2} td={lo_start}
vln ln 0 pwl(0 0 {tedge/2} -0.15 {0.5/flo-tedge/2} -0.15 {0.5/flo+tedge/2} 0.15 {1/flo-tedge/2} 0.15
+ {1/flo+tedge/2} -0.15) r={tedge/2} td={lo_start}
rlp lp lo_p 50
rln ln lo_n 50

* 25 uA reference, pmos mirror from vdd; the diode side belongs to the chip's reference
vvdd_ref vdd_ref 0 {vdd}
iref_in iref_d 0 25u
xrefd iref_d iref_d vdd_ref vdd_ref sg13_hv_pmos w=4u l=1u ng=1
xrefo iref iref_d vdd vdd sg13_hv_pmos w=4u l=1u ng=1

xdut env_p env_n lo_p lo_n rf_p rf_n iref
+ bias_en_l bias_en_ln lo_en_l lo_en_ln
+ blk0_l blk0_ln blk1_l blk1_ln blk2_l blk2_ln blk3_l blk3_ln
+ blk4_l blk4_ln blk5_l blk5_ln blk6_l blk6_ln
+ f1_l f1_ln f2_l f2_ln f3_l f3_ln f4_l f4_ln f5_l f5_ln
+ vdd vdd_lo 0 odira

* chokes, balun and 50 ohm port; the chokes resonate the drawn core's drain, about 0.32 pF of devices
* and 0.12 pF of extracted wiring a side
xload rf_p rf_n vdd out odira_load cdrain=0.44p
rport out 0 50
