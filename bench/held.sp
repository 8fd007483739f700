* enables held at vdd_lo levels; the deck sets code, fine, bias_on and lo_on
vbias_en be 0 {bias_on*vdd_lo}
vbias_en_n ben 0 {(1-bias_on)*vdd_lo}
vlo_en le 0 {lo_on*vdd_lo}
vlo_en_n len 0 {(1-lo_on)*vdd_lo}
vblk0 b0 0 {code>0 ? vdd_lo : 0}
vblk0_n b0n 0 {code>0 ? 0 : vdd_lo}
vblk1 b1 0 {code>1 ? vdd_lo : 0}
vblk1_n b1n 0 {code>1 ? 0 : vdd_lo}
vblk2 b2 0 {code>2 ? vdd_lo : 0}
vblk2_n b2n 0 {code>2 ? 0 : vdd_lo}
vblk3 b3 0 {code>3 ? vdd_lo : 0}
vblk3_n b3n 0 {code>3 ? 0 : vdd_lo}
vblk4 b4 0 {code>4 ? vdd_lo : 0}
vblk4_n b4n 0 {code>4 ? 0 : vdd_lo}
vblk5 b5 0 {code>5 ? vdd_lo : 0}
vblk5_n b5n 0 {code>5 ? 0 : vdd_lo}
vblk6 b6 0 {code>6 ? vdd_lo : 0}
vblk6_n b6n 0 {code>6 ? 0 : vdd_lo}
vf1 f1 0 {fine>0 ? vdd_lo : 0}
vf1_n f1n 0 {fine>0 ? 0 : vdd_lo}
vf2 f2 0 {fine>1 ? vdd_lo : 0}
vf2_n f2n 0 {fine>1 ? 0 : vdd_lo}
vf3 f3 0 {fine>2 ? vdd_lo : 0}
vf3_n f3n 0 {fine>2 ? 0 : vdd_lo}
vf4 f4 0 {fine>3 ? vdd_lo : 0}
vf4_n f4n 0 {fine>3 ? 0 : vdd_lo}
vf5 f5 0 {fine>4 ? vdd_lo : 0}
vf5_n f5n 0 {fine>4 ? 0 : vdd_lo}
rbe be bias_en_l 100
rben ben bias_en_ln 100
rle le lo_en_l 100
rlen len lo_en_ln 100
rb0 b0 blk0_l 100
rb0n b0n blk0_ln 100
rb1 b1 blk1_l 100
rb1n b1n blk1_ln 100
rb2 b2 blk2_l 100
rb2n b2n blk2_ln 100
rb3 b3 blk3_l 100
rb3n b3n blk3_ln 100
rb4 b4 blk4_l 100
rb4n b4n blk4_ln 100
rb5 b5 blk5_l 100
rb5n b5n blk5_ln 100
rb6 b6 blk6_l 100
rb6n b6n blk6_ln 100
rf1 f1 f1_l 100
rf1n f1n f1_ln 100
rf2 f2 f2_l 100
rf2n f2n f2_ln 100
rf3 f3 f3_l 100
rf3n f3n f3_ln 100
rf4 f4 f4_l 100
rf4n f4n f4_ln 100
rf5 f5 f5_l 100
rf5n f5n f5_ln 100
