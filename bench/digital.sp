* digital domain on vdd_lo: odira_seq in Icarus through d_cosim, enables driven by kit cells

* the deck names the compiled sequencer with .param odira_seq_vvp="$ROOT/build/rtl/odira_seq.vvp" (make rtl builds it), because d_cosim opens a relative path from the run folder and hangs on a missing file
* Icarus cannot be restarted inside one ngspice process, so a deck runs exactly one transient (a second tran or reset leaves every output at 0)
.subckt odira_digital clk rst_n en gain0 gain1 gain2 fine0 fine1 fine2 bias_en bias_en_n lo_en lo_en_n
+ blk0 blk0_n blk1 blk1_n blk2 blk2_n blk3 blk3_n blk4 blk4_n blk5 blk5_n blk6 blk6_n
+ f1 f1_n f2 f2_n f3 f3_n f4 f4_n f5 f5_n core_en ready vdd_lo vss

* inputs at half of the vdd_lo parameter, one threshold so that clk never passes through x
* an unknown output is driven low, so the operating point starts with every enable off as reset leaves it
ain [clk rst_n en gain2 gain1 gain0 fine2 fine1 fine0]
+ [d_clk d_rst_n d_en d_gain2 d_gain1 d_gain0 d_fine2 d_fine1 d_fine0] odira_digital_in
.model odira_digital_in adc_bridge(in_low={vdd_lo/2} in_high={vdd_lo/2}
+ rise_delay=20p fall_delay=20p)

* the shim maps ports in declaration order, with each vector msb first
aseq [d_clk d_rst_n d_en d_gain2 d_gain1 d_gain0 d_fine2 d_fine1 d_fine0]
+ [d_bias_en d_lo_en d_core_en d_blk6 d_blk5 d_blk4 d_blk3 d_blk2 d_blk1 d_blk0 d_f5 d_f4 d_f3 d_f2 d_f1 d_ready]
+ odira_digital_seq
.model odira_digital_seq d_cosim(simulation="ivlng" sim_args=[{odira_seq_vvp}] delay=100p)

aout [d_bias_en d_lo_en d_core_en d_blk6 d_blk5 d_blk4 d_blk3 d_blk2 d_blk1 d_blk0 d_f5 d_f4 d_f3 d_f2 d_f1 d_ready]
+ [q_bias_en q_lo_en q_core_en q_blk6 q_blk5 q_blk4 q_blk3 q_blk2 q_blk1 q_blk0 q_f5 q_f4 q_f3 q_f2 q_f1 q_ready]
+ odira_digital_out
.model odira_digital_out dac_bridge(out_low=0 out_high={vdd_lo} out_undef=0
+ input_load=1e-12 t_rise=50p t_fall=50p)

* enables in both polarities for the level shifters
xbias_en   bias_en   q_bias_en vdd_lo vss sg13g2_buf_2
xbias_en_n bias_en_n q_bias_en vdd_lo vss sg13g2_inv_2
xlo_en     lo_en     q_lo_en   vdd_lo vss sg13g2_buf_2
xlo_en_n   lo_en_n   q_lo_en   vdd_lo vss sg13g2_inv_2
xblk0      blk0      q_blk0    vdd_lo vss sg13g2_buf_2
xblk0_n    blk0_n    q_blk0    vdd_lo vss sg13g2_inv_2
xblk1      blk1      q_blk1    vdd_lo vss sg13g2_buf_2
xblk1_n    blk1_n    q_blk1    vdd_lo vss sg13g2_inv_2
xblk2      blk2      q_blk2    vdd_lo vss sg13g2_buf_2
xblk2_n    blk2_n    q_blk2    vdd_lo vss sg13g2_inv_2
xblk3      blk3      q_blk3    vdd_lo vss sg13g2_buf_2
xblk3_n    blk3_n    q_blk3    vdd_lo vss sg13g2_inv_2
xblk4      blk4      q_blk4    vdd_lo vss sg13g2_buf_2
xblk4_n    blk4_n    q_blk4    vdd_lo vss sg13g2_inv_2
xblk5      blk5      q_blk5    vdd_lo vss sg13g2_buf_2
xblk5_n    blk5_n    q_blk5    vdd_lo vss sg13g2_inv_2
xblk6      blk6      q_blk6    vdd_lo vss sg13g2_buf_2
xblk6_n    blk6_n    q_blk6    vdd_lo vss sg13g2_inv_2
xf1        f1        q_f1      vdd_lo vss sg13g2_buf_2
xf1_n      f1_n      q_f1      vdd_lo vss sg13g2_inv_2
xf2        f2        q_f2      vdd_lo vss sg13g2_buf_2
xf2_n      f2_n      q_f2      vdd_lo vss sg13g2_inv_2
xf3        f3        q_f3      vdd_lo vss sg13g2_buf_2
xf3_n      f3_n      q_f3      vdd_lo vss sg13g2_inv_2
xf4        f4        q_f4      vdd_lo vss sg13g2_buf_2
xf4_n      f4_n      q_f4      vdd_lo vss sg13g2_inv_2
xf5        f5        q_f5      vdd_lo vss sg13g2_buf_2
xf5_n      f5_n      q_f5      vdd_lo vss sg13g2_inv_2

xcore_en   core_en   q_core_en vdd_lo vss sg13g2_buf_1
xready     ready     q_ready   vdd_lo vss sg13g2_buf_1

.ends odira_digital
