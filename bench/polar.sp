* two tones at flo -+ df/2 through the whole macro in polar form: envelope amplitude |cos(pi df t)| and
* the lo inverted wherever cos(pi df t) is negative; the deck sets flo, df, amplitude and code, with flo a
* whole multiple of df, so that each inversion falls on an lo zero crossing

* supplies
vvdd vdd 0 {vdd}
vvdd_lo vdd_lo 0 {vdd_lo}

* envelope, 0.8 V common mode, 200 ohm a side, 1.0 V differential at full scale
bep env_ps 0 v=0.8+0.5*amplitude*abs(cos(pi*df*time))
ben env_ns 0 v=0.8-0.5*amplitude*abs(cos(pi*df*time))
rep env_ps env_p 200
ren env_ns env_n 200

* lo, 300 mV peak differential, edges near 35 ps, 50 ohm a side
blp lp 0 v=0.15*sgn(cos(pi*df*time))*tanh(sin(2*pi*flo*time)/0.244)
bln ln 0 v=-0.15*sgn(cos(pi*df*time))*tanh(sin(2*pi*flo*time)/0.244)
rlp lp lo_p 50
rln ln lo_n 50

* 25 uA reference, pmos mirror from vdd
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

* chokes, balun and 50 ohm port
xload rf_p rf_n vdd out odira_load cdrain=0.44p
rport out 0 50

.include bench/held.sp
.include bench/held_fine.sp
