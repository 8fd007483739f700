* fine enables held at vdd_lo levels; the deck sets fine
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
