* enables held at vdd_lo levels; the deck sets code, bias_on and lo_on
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

