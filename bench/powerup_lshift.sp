* odira_lshift power-up in either order of the rails

* vdd first, 10 us ramp, vdd_lo 1 us later
vvdd_a vdd_a 0 pwl(0 0 10u {vdd})
vvdd_lo_a vdd_lo_a 0 pwl(0 0 11u 0 12u {vdd_lo})

* vdd first, 100 ns ramp
vvdd_b vdd_b 0 pwl(0 0 100n {vdd})
vvdd_lo_b vdd_lo_b 0 pwl(0 0 1.1u 0 2.1u {vdd_lo})

* vdd_lo first
vvdd_lo_c vdd_lo_c 0 pwl(0 0 1u {vdd_lo})
vvdd_c vdd_c 0 pwl(0 0 2u 0 12u {vdd})

* enable held low through the drivers
vstim stim_src 0 0
rstim stim_src stim 1k

xbuf_a a_a stim vdd_lo_a 0 sg13g2_buf_2
xinv_a a_n_a stim vdd_lo_a 0 sg13g2_inv_2
xdut_a a_a a_n_a y_a y_n_a vdd_a 0 odira_lshift
cy_a y_a 0 2p
cyn_a y_n_a 0 0.5p

xbuf_b a_b stim vdd_lo_b 0 sg13g2_buf_2
xinv_b a_n_b stim vdd_lo_b 0 sg13g2_inv_2
xdut_b a_b a_n_b y_b y_n_b vdd_b 0 odira_lshift
cy_b y_b 0 2p
cyn_b y_n_b 0 0.5p

xbuf_c a_c stim vdd_lo_c 0 sg13g2_buf_2
xinv_c a_n_c stim vdd_lo_c 0 sg13g2_inv_2
xdut_c a_c a_n_c y_c y_n_c vdd_c 0 odira_lshift
cy_c y_c 0 2p
cyn_c y_n_c 0 0.5p

.option method=gear reltol=1e-4
.save v(y_a) v(y_n_a) v(y_b) v(y_n_b) v(y_c) v(y_n_c)
.tran 1n 14u 0 5n

* largest y over the whole record and the final state
.meas tran ymax_vdd_first_v max v(y_a) from=0 to=14u
.meas tran yend_vdd_first_v find v(y_a) at=14u
.meas tran ynend_vdd_first_v find v(y_n_a) at=14u
.meas tran ymax_fast_vdd_v max v(y_b) from=0 to=14u
.meas tran yend_fast_vdd_v find v(y_b) at=14u
.meas tran ynend_fast_vdd_v find v(y_n_b) at=14u
.meas tran ymax_vdd_lo_first_v max v(y_c) from=0 to=14u
.meas tran yend_vdd_lo_first_v find v(y_c) at=14u
.meas tran ynend_vdd_lo_first_v find v(y_n_c) at=14u

.end
