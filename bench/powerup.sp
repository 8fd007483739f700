ODIRA power-up with every enable low, vdd first and then vdd_lo first
.include netlist/odira.sp
.include bench/load.sp
.param envd=1.0 order=1 tramp=2u tgap=1u
.option method=gear reltol=1e-4 klu

* supply ramps, order=1 raises vdd first and order=0 raises vdd_lo first
.param tfirst=1n tsecond={tfirst+tramp+tgap}
.param tvdd={order ? tfirst : tsecond} tvdd_lo={order ? tsecond : tfirst}
vvdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd})
vvdd_lo vdd_lo 0 pwl(0 0 {tvdd_lo} 0 {tvdd_lo+tramp} {vdd_lo})

* macro ammeters, positive into the pins, with the drains in and the load's dc blocks out
vamp_vdd vdd vdd_macro 0
vamp_vdd_lo vdd_lo vdd_lo_macro 0
vamp_p rf_load_p rf_p 0
vamp_n rf_load_n rf_n 0

* envelope, 0.8 V common mode, 200 ohm a side
vep env_ps 0 {0.8+envd/2}
ven env_ns 0 {0.8-envd/2}
rep env_ps env_p 200
ren env_ns env_n 200

* lo held at its common level, 50 ohm a side
vlp lp 0 0
vln ln 0 0
rlp lp lo_p 50
rln ln lo_n 50

* 25 uA reference, pmos mirror from vdd, rising with vdd
vvdd_ref vdd_ref 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd})
iref_in iref_d 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} 25u)
xrefd iref_d iref_d vdd_ref vdd_ref sg13_hv_pmos w=4u l=1u ng=1
xrefo iref iref_d vdd vdd sg13_hv_pmos w=4u l=1u ng=1

xdut env_p env_n lo_p lo_n rf_p rf_n iref
+ bias_en_l bias_en_ln lo_en_l lo_en_ln
+ blk0_l blk0_ln blk1_l blk1_ln blk2_l blk2_ln blk3_l blk3_ln
+ blk4_l blk4_ln blk5_l blk5_ln blk6_l blk6_ln
+ f1_l f1_ln f2_l f2_ln f3_l f3_ln f4_l f4_ln f5_l f5_ln
+ vdd_macro vdd_lo_macro 0 odira

* chokes, balun and 50 ohm port
xload rf_load_p rf_load_n vdd out odira_load cdrain=0.44p
rport out 0 50

* every enable low, each pair from vdd_lo logic cells
vstim stim_src 0 0
rstim stim_src stim 1k
xbuf_be be stim vdd_lo 0 sg13g2_buf_2
xinv_be ben stim vdd_lo 0 sg13g2_inv_2
xbuf_le le stim vdd_lo 0 sg13g2_buf_2
xinv_le len stim vdd_lo 0 sg13g2_inv_2
xbuf_b0 b0 stim vdd_lo 0 sg13g2_buf_2
xinv_b0 b0n stim vdd_lo 0 sg13g2_inv_2
xbuf_b1 b1 stim vdd_lo 0 sg13g2_buf_2
xinv_b1 b1n stim vdd_lo 0 sg13g2_inv_2
xbuf_b2 b2 stim vdd_lo 0 sg13g2_buf_2
xinv_b2 b2n stim vdd_lo 0 sg13g2_inv_2
xbuf_b3 b3 stim vdd_lo 0 sg13g2_buf_2
xinv_b3 b3n stim vdd_lo 0 sg13g2_inv_2
xbuf_b4 b4 stim vdd_lo 0 sg13g2_buf_2
xinv_b4 b4n stim vdd_lo 0 sg13g2_inv_2
xbuf_b5 b5 stim vdd_lo 0 sg13g2_buf_2
xinv_b5 b5n stim vdd_lo 0 sg13g2_inv_2
xbuf_b6 b6 stim vdd_lo 0 sg13g2_buf_2
xinv_b6 b6n stim vdd_lo 0 sg13g2_inv_2
xbuf_f1 bf1 stim vdd_lo 0 sg13g2_buf_2
xinv_f1 bf1n stim vdd_lo 0 sg13g2_inv_2
xbuf_f2 bf2 stim vdd_lo 0 sg13g2_buf_2
xinv_f2 bf2n stim vdd_lo 0 sg13g2_inv_2
xbuf_f3 bf3 stim vdd_lo 0 sg13g2_buf_2
xinv_f3 bf3n stim vdd_lo 0 sg13g2_inv_2
xbuf_f4 bf4 stim vdd_lo 0 sg13g2_buf_2
xinv_f4 bf4n stim vdd_lo 0 sg13g2_inv_2
xbuf_f5 bf5 stim vdd_lo 0 sg13g2_buf_2
xinv_f5 bf5n stim vdd_lo 0 sg13g2_inv_2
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
rf1 bf1 f1_l 100
rf1n bf1n f1_ln 100
rf2 bf2 f2_l 100
rf2n bf2n f2_ln 100
rf3 bf3 f3_l 100
rf3n bf3n f3_ln 100
rf4 bf4 f4_l 100
rf4n bf4n f4_ln 100
rf5 bf5 f5_l 100
rf5n bf5n f5_ln 100

.control
set num_threads=1

* reset clears the save list, so it is given after every reset
set probes = ( i(vamp_vdd) i(vamp_vdd_lo) i(vamp_p) i(vamp_n) v(xdut.bias_en) v(xdut.lo_en) v(xdut.blk0) v(xdut.blk1) v(xdut.blk2) v(xdut.blk3) v(xdut.blk4) v(xdut.blk5) v(xdut.blk6) v(xdut.f1) v(xdut.f2) v(xdut.f3) v(xdut.f4) v(xdut.f5) )
set probes = ( $probes v(xdut.bias_en_n) v(xdut.lo_en_n) v(xdut.blk0_n) v(xdut.blk1_n) v(xdut.blk2_n) v(xdut.blk3_n) v(xdut.blk4_n) v(xdut.blk5_n) v(xdut.blk6_n) v(xdut.f1_n) v(xdut.f2_n) v(xdut.f3_n) v(xdut.f4_n) v(xdut.f5_n) )

* ramp times, pushed to the netlist
set tfirst = 1e-9
set tramp = 2e-6
set tgap = 1e-6
set tsettle = 1e-6
alterparam tfirst = $tfirst
alterparam tramp = $tramp
alterparam tgap = $tgap
let second = $tfirst + $tramp + $tgap
let finish = second + $tramp + $tsettle
set tsecond = $&second
set tfinish = $&finish
let average_from = finish - 100e-9
set taverage = $&average_from
set failed = 0

foreach order 1 0
  if $order eq 1
    set case = vdd_first
    let vdd_settled = $tfirst + $tramp
    let vdd_window_end = $tsecond
  else
    set case = vdd_lo_first
    let vdd_settled = $tsecond + $tramp
    let vdd_window_end = $tfinish
  end
  alterparam order = $order
  set from_time = $&vdd_settled
  set to_time = $&vdd_window_end
  reset
  save $probes
  tran 1n $tfinish 0 5n

  * currents into the macro's pins are positive
  let current = i(vamp_vdd) + i(vamp_p) + i(vamp_n)
  let current_lo = i(vamp_vdd_lo)
  let in_window = (time ge $from_time) * (time le $to_time)
  let at_end = (time ge $taverage)
  let last = length(time) - 1
  let current_peak = vecmax(current * in_window - (1 - in_window))
  let current_largest = vecmax(current)
  let charge = integ(current * at_end)
  let charge_lo = integ(current_lo * at_end)
  let current_end = charge[last] / ($tfinish - $taverage)
  let current_lo_end = charge_lo[last] / ($tfinish - $taverage)

  * the window must pick -0.3 from between larger values
  let probe = -0.3 * in_window + 2 * (1 - in_window)
  let probe_peak = vecmax(probe * in_window - (1 - in_window))

  * level-shifter outputs, y over the whole run and y_n at the end
  let bias_en_peak = vecmax(v(xdut.bias_en))
  let lo_en_peak = vecmax(v(xdut.lo_en))
  let blk0_peak = vecmax(v(xdut.blk0))
  let blk1_peak = vecmax(v(xdut.blk1))
  let blk2_peak = vecmax(v(xdut.blk2))
  let blk3_peak = vecmax(v(xdut.blk3))
  let blk4_peak = vecmax(v(xdut.blk4))
  let blk5_peak = vecmax(v(xdut.blk5))
  let blk6_peak = vecmax(v(xdut.blk6))
  let f1_peak = vecmax(v(xdut.f1))
  let f2_peak = vecmax(v(xdut.f2))
  let f3_peak = vecmax(v(xdut.f3))
  let f4_peak = vecmax(v(xdut.f4))
  let f5_peak = vecmax(v(xdut.f5))
  compose y_peaks values $&bias_en_peak $&lo_en_peak $&blk0_peak $&blk1_peak $&blk2_peak $&blk3_peak $&blk4_peak $&blk5_peak $&blk6_peak $&f1_peak $&f2_peak $&f3_peak $&f4_peak $&f5_peak
  let bias_en_n_end = v(xdut.bias_en_n)[last]
  let lo_en_n_end = v(xdut.lo_en_n)[last]
  let blk0_n_end = v(xdut.blk0_n)[last]
  let blk1_n_end = v(xdut.blk1_n)[last]
  let blk2_n_end = v(xdut.blk2_n)[last]
  let blk3_n_end = v(xdut.blk3_n)[last]
  let blk4_n_end = v(xdut.blk4_n)[last]
  let blk5_n_end = v(xdut.blk5_n)[last]
  let blk6_n_end = v(xdut.blk6_n)[last]
  let f1_n_end = v(xdut.f1_n)[last]
  let f2_n_end = v(xdut.f2_n)[last]
  let f3_n_end = v(xdut.f3_n)[last]
  let f4_n_end = v(xdut.f4_n)[last]
  let f5_n_end = v(xdut.f5_n)[last]
  compose y_n_ends values $&bias_en_n_end $&lo_en_n_end $&blk0_n_end $&blk1_n_end $&blk2_n_end $&blk3_n_end $&blk4_n_end $&blk5_n_end $&blk6_n_end $&f1_n_end $&f2_n_end $&f3_n_end $&f4_n_end $&f5_n_end
  let shifter_peak = vecmax(y_peaks)
  let shifter_n_low = vecmin(y_n_ends)

  let record_end = time[last]
  set complete = 0
  if (record_end ge $tfinish - 1e-12) and (abs(probe_peak + 0.3) lt 1e-9) and (current_end gt 0) and (current_lo_end gt -1e30) and (current_peak gt -1e30) and (current_largest gt -1e30) and (length(y_peaks) eq 14) and (length(y_n_ends) eq 14)
    set complete = 1
    set peak_$case = $&current_peak
    set largest_$case = $&current_largest
    set end_$case = $&current_end
    set lo_end_$case = $&current_lo_end
    set shifter_$case = $&shifter_peak
    set shifter_n_$case = $&shifter_n_low
  end

  * a vector that is missing makes the test above false, so a broken step can't pass
  if $complete eq 0
    echo "powerup: $case is incomplete (record end $&record_end s, window probe $&probe_peak against -0.3, end current $&current_end A, which must be positive)"
    set failed = 1
  end
  destroy all
end

if $failed eq 0
  setplot new
  let ipu_vdd_first_ma = 1e3 * $peak_vdd_first
  let imax_vdd_first_ma = 1e3 * $largest_vdd_first
  let iend_vdd_first_ua = 1e6 * $end_vdd_first
  let ilo_end_vdd_first_ua = 1e6 * $lo_end_vdd_first
  let ls_max_vdd_first_v = $shifter_vdd_first
  let ls_n_min_vdd_first_v = $shifter_n_vdd_first
  let ipu_vdd_lo_first_ma = 1e3 * $peak_vdd_lo_first
  let imax_vdd_lo_first_ma = 1e3 * $largest_vdd_lo_first
  let iend_vdd_lo_first_ua = 1e6 * $end_vdd_lo_first
  let ilo_end_vdd_lo_first_ua = 1e6 * $lo_end_vdd_lo_first
  let ls_max_vdd_lo_first_v = $shifter_vdd_lo_first
  let ls_n_min_vdd_lo_first_v = $shifter_n_vdd_lo_first
  print ipu_vdd_first_ma imax_vdd_first_ma iend_vdd_first_ua ilo_end_vdd_first_ua ls_max_vdd_first_v ls_n_min_vdd_first_v
  print ipu_vdd_lo_first_ma imax_vdd_lo_first_ma iend_vdd_lo_first_ua ilo_end_vdd_lo_first_ua ls_max_vdd_lo_first_v ls_n_min_vdd_lo_first_v
else
  echo "powerup: a check failed, so no figure is reported"
end
.endc
.end
