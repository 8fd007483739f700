.subckt odira env_p env_n lo_p lo_n rf_p rf_n iref
+ bias_en_l bias_en_ln lo_en_l lo_en_ln
+ blk0_l blk0_ln blk1_l blk1_ln blk2_l blk2_ln blk3_l blk3_ln
+ blk4_l blk4_ln blk5_l blk5_ln blk6_l blk6_ln
+ f1_l f1_ln f2_l f2_ln f3_l f3_ln f4_l f4_ln f5_l f5_ln
+ vdd vdd_lo vss

* level shifters, one for each 3.3 V enable
xlsb bias_en_l bias_en_ln bias_en bias_en_n vdd vss odira_lshift
xlsl lo_en_l lo_en_ln lo_en lo_en_n vdd vss odira_lshift
xls0 blk0_l blk0_ln blk0 blk0_n vdd vss odira_lshift
xls1 blk1_l blk1_ln blk1 blk1_n vdd vss odira_lshift
xls2 blk2_l blk2_ln blk2 blk2_n vdd vss odira_lshift
xls3 blk3_l blk3_ln blk3 blk3_n vdd vss odira_lshift
xls4 blk4_l blk4_ln blk4 blk4_n vdd vss odira_lshift
xls5 blk5_l blk5_ln blk5 blk5_n vdd vss odira_lshift
xls6 blk6_l blk6_ln blk6 blk6_n vdd vss odira_lshift
xlsf1 f1_l f1_ln f1 f1_n vdd vss odira_lshift
xlsf2 f2_l f2_ln f2 f2_n vdd vss odira_lshift
xlsf3 f3_l f3_ln f3 f3_n vdd vss odira_lshift
xlsf4 f4_l f4_ln f4 f4_n vdd vss odira_lshift
xlsf5 f5_l f5_ln f5 f5_n vdd vss odira_lshift

* blocks
xvi env_p env_n ia ib vp bias_en_n f1 f1_n f2 f2_n f3 f3_n f4 f4_n f5 f5_n vdd vss odira_vi
xcore ia ib lo_gp32 lo_gn32 lo_gp16 lo_gn16 lo_gp8a lo_gn8a lo_gp4 lo_gn4 lo_gp2 lo_gn2
+ lo_gp1a lo_gn1a lo_gp1b lo_gn1b rf_p rf_n blk0 blk1 blk2 blk3 blk4 blk5 blk6 vss odira_core
xlobuf lo_p lo_n lo_gp32 lo_gn32 lo_gp16 lo_gn16 lo_gp8a lo_gn8a lo_gp4 lo_gn4 lo_gp2 lo_gn2
+ lo_gp1a lo_gn1a lo_gp1b lo_gn1b itail icm lo_en_n bias_en_n vdd_lo vss odira_lobuf
xbias iref vp itail icm lo_gp32 lo_gn32 lo_gp16 lo_gn16 lo_gp8a lo_gn8a lo_gp4 lo_gn4 lo_gp2 lo_gn2
+ lo_gp1a lo_gn1a lo_gp1b lo_gn1b bias_en bias_en_n blk0 blk0_n vdd vss odira_bias

* estimated wire loads between blocks; the drawn blocks' own wiring is carried by their extracted layouts
cw_vp vp vss 30f
cw_itail itail vss 30f
cw_icm icm vss 30f
cw_bias_en bias_en vss 60f
cw_bias_en_n bias_en_n vss 60f
cw_lo_en lo_en vss 40f
cw_lo_en_n lo_en_n vss 40f
cw_blk0_n blk0_n vss 40f
cw_f1 f1 vss 40f
cw_f1_n f1_n vss 40f
cw_f2 f2 vss 40f
cw_f2_n f2_n vss 40f
cw_f3 f3 vss 40f
cw_f3_n f3_n vss 40f
cw_f4 f4 vss 40f
cw_f4_n f4_n vss 40f
cw_f5 f5 vss 40f
cw_f5_n f5_n vss 40f

.ends odira
