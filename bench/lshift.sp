* odira_lshift delay, levels and supply current

* supplies
vvdd vdd 0 {vdd}
vvdd_lo vdd_lo 0 {vdd_lo}

* stimulus and drivers on vdd_lo
vstim stim_src 0 pulse(0 {vdd_lo} 20n 200p 200p 200n 1u)
rstim stim_src stim 1k
xbuf a stim vdd_lo 0 sg13g2_buf_2
xinv a_n stim vdd_lo 0 sg13g2_inv_2

* shifter and loads
xdut a a_n y y_n vdd 0 odira_lshift
cy y 0 2p
cyn y_n 0 0.5p

.option method=gear reltol=1e-4
.save v(a) v(a_n) v(y) v(y_n) i(vvdd) i(vvdd_lo)
.tran 10p 500n

* delays from the pin a to the outputs
.meas tran rise_s trig v(a) val={vdd_lo/2} rise=1 targ v(y) val={vdd/2} rise=1
.meas tran fall_s trig v(a) val={vdd_lo/2} fall=1 targ v(y) val={vdd/2} fall=1 td=120n
.meas tran n_fall_s trig v(a) val={vdd_lo/2} rise=1 targ v(y_n) val={vdd/2} fall=1
.meas tran n_rise_s trig v(a) val={vdd_lo/2} fall=1 targ v(y_n) val={vdd/2} rise=1 td=120n
.meas tran tpd_rise_ns param='rise_s*1e9'
.meas tran tpd_fall_ns param='fall_s*1e9'
.meas tran tpd_n_fall_ns param='n_fall_s*1e9'
.meas tran tpd_n_rise_ns param='n_rise_s*1e9'

* edges of y, 10 to 90 percent
.meas tran y_tr_s trig v(y) val={0.1*vdd} rise=1 targ v(y) val={0.9*vdd} rise=1
.meas tran y_tf_s trig v(y) val={0.9*vdd} fall=1 td=120n targ v(y) val={0.1*vdd} fall=1 td=120n
.meas tran y_rise_ns param='y_tr_s*1e9'
.meas tran y_fall_ns param='y_tf_s*1e9'

* levels, on state then off state
.meas tran y_high_v avg v(y) from=170n to=220n
.meas tran y_n_low_v avg v(y_n) from=170n to=220n
.meas tran y_low_v avg v(y) from=450n to=500n
.meas tran y_n_high_v avg v(y_n) from=450n to=500n

* settled supply current
.meas tran vdd_on_a avg i(vvdd) from=170n to=220n
.meas tran vdd_off_a avg i(vvdd) from=450n to=500n
.meas tran vdd_lo_off_a avg i(vvdd_lo) from=450n to=500n
.meas tran ivdd_on_ua param='-vdd_on_a*1e6'
.meas tran ivdd_off_ua param='-vdd_off_a*1e6'
.meas tran ivdd_lo_off_ua param='-vdd_lo_off_a*1e6'

.end
