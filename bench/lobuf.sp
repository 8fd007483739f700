ODIRA LO buffer drive, quad gate swing and switching efficiency at codes 7 to 1
.include bench/load.sp
.param flo=2.44g envd=1.0 code=7 fine=0 force=0 gcm=2.0
.option method=gear reltol=1e-4 klu

* envelope, 0.8 V common mode
vep env_ps 0 {0.8+envd/2}
ven env_ns 0 {0.8-envd/2}
.include bench/drive.sp

.control
set num_threads=1

* reset clears the save list, so it is given again after every reset
set probes = ( v(xbias.vgq) i(vamp_p) i(vamp_n) v(rf_p) v(rf_n) v(lo_gp32) v(lo_gn32) v(lo_gp16) v(lo_gn16) v(lo_gp8a) v(lo_gn8a) v(lo_gp4) v(lo_gn4) v(lo_gp2) v(lo_gn2) v(lo_gp1a) v(lo_gn1a) v(lo_gp1b) v(lo_gn1b) )

* fundamentals over 40 lo periods from 20 ns, after the output network has settled
set flo = 2.44e9
set tstart = 20e-9
let window = 40 / $flo
let stop = $tstart + window
set tstop = $&stop
set failed = 0
alterparam flo = $flo

* a vector that is missing makes every comparison false, so each step sets complete only when all it made is there
* big is the segment that the code's top block feeds, its name quoted where ngspice would read 8a or 1a
* as a number with the atto suffix
foreach code 7 6 5 4 3 2 1
  if $code eq 7
    set big = 32
  end
  if $code eq 6
    set big = 16
  end
  if $code eq 5
    set big = "8a"
  end
  if $code eq 4
    set big = 4
  end
  if $code eq 3
    set big = 2
  end
  if $code eq 2
    set big = "1a"
  end
  if $code eq 1
    set big = "1b"
  end

  * arrays' output difference, with every quad gate forced to one side
  alterparam code = $code
  alterparam force = 0
  reset
  save $probes
  op
  set complete = 0
  let vgq_idle = v(xbias.vgq)
  if vgq_idle gt 0
    set complete = 1
    set gcm = $&vgq_idle
  end
  alterparam gcm = $gcm
  alterparam force = 1
  reset
  save $probes
  op
  let current_a = i(vamp_p)
  let current_b = i(vamp_n)
  let difference = current_a - current_b
  let vgq_shift = abs(v(xbias.vgq) - $gcm)
  if (difference gt -1e30) and (vgq_shift lt 0.01) and ($complete eq 1)
    set complete = 2
    set ia_$code = $&current_a
    set ib_$code = $&current_b
    set idc_$code = $&difference
    set vgq_$code = $gcm
  end
  if difference le 0
    echo "lobuf: the arrays' output difference is $&difference A at code $code, not positive"
    set failed = 1
  end

  * lo running, gates free
  alterparam force = 0
  reset
  save $probes
  tran 2p 37n 0 4p

  * the probe has a known fundamental of 0.37 and checks the window and the scaling
  let phase = 2 * pi * $flo * time
  let probe = 0.2 + 0.37 * cos(phase + 0.7) + 0.05 * sin(2 * phase) + 0.12 * cos(3 * phase + 0.3)
  let gate_big = v(lo_gp$big) - v(lo_gn$big)
  let gate_small = v(lo_gp4) - v(lo_gn4)
  let drain = i(vamp_p) - i(vamp_n)
  let output = v(rf_p) - v(rf_n)
  let inside = (time ge $tstart) * (time le $tstop)
  let last = length(time) - 1
  foreach signal probe gate_big gate_small drain output
    unlet cosine_part sine_part
    let cosine_part = integ($signal * cos(phase) * inside)
    let sine_part = integ($signal * sin(phase) * inside)
    let in_phase_$signal = cosine_part[last]
    let quadrature_$signal = sine_part[last]
    let peak_$signal = 2 * sqrt(cosine_part[last]^2 + sine_part[last]^2) / window
  end

  * part of the drain current fundamental in phase with the falling drain voltage, free of the drain capacitance current
  let projection = in_phase_drain * in_phase_output + quadrature_drain * quadrature_output
  let delivered = -4 * projection / (peak_output * window^2)

  let record_end = time[last]
  if (record_end ge $tstop) and (abs(peak_probe - 0.37) lt 0.0037) and (delivered gt 0) and (peak_gate_big gt 0) and (peak_gate_small gt 0) and ($complete eq 2)
    set complete = 3
    set vg_big_$code = $&peak_gate_big
    set vg_small_$code = $&peak_gate_small
    set idrain_$code = $&peak_drain
    set ireal_$code = $&delivered
  end
  if $complete ne 3
    echo "lobuf: code $code is incomplete at step $complete (record end $&record_end s, probe $&peak_probe against 0.37, delivered $&delivered A)"
    set failed = 1
  end
  destroy all
end

* eta = fundamental of the differential drain current / ((4/pi) (I_A - I_B))
if $failed eq 0
  setplot new
  let vg32_c7_v = $vg_big_7
  let vg8_c7_v = $vg_small_7
  let vg16_c6_v = $vg_big_6
  let vg8_c6_v = $vg_small_6
  let vg8a_c5_v = $vg_big_5
  let vg4_c4_v = $vg_big_4
  let vg2_c3_v = $vg_big_3
  let vg1a_c2_v = $vg_big_2
  let vg1b_c1_v = $vg_big_1
  let eta_c7 = $idrain_7 / (4 / pi * $idc_7)
  let eta_c6 = $idrain_6 / (4 / pi * $idc_6)
  let eta_c5 = $idrain_5 / (4 / pi * $idc_5)
  let eta_c4 = $idrain_4 / (4 / pi * $idc_4)
  let eta_c3 = $idrain_3 / (4 / pi * $idc_3)
  let eta_c2 = $idrain_2 / (4 / pi * $idc_2)
  let eta_c1 = $idrain_1 / (4 / pi * $idc_1)
  let eta_real_c7 = $ireal_7 / (4 / pi * $idc_7)
  let eta_real_c6 = $ireal_6 / (4 / pi * $idc_6)
  let eta_real_c5 = $ireal_5 / (4 / pi * $idc_5)
  let eta_real_c4 = $ireal_4 / (4 / pi * $idc_4)
  let eta_real_c3 = $ireal_3 / (4 / pi * $idc_3)
  let eta_real_c2 = $ireal_2 / (4 / pi * $idc_2)
  let eta_real_c1 = $ireal_1 / (4 / pi * $idc_1)
  let idc_c7_ma = 1e3 * $idc_7
  let ifund_c7_ma = 1e3 * $idrain_7
  let idc_c6_ma = 1e3 * $idc_6
  let ifund_c6_ma = 1e3 * $idrain_6
  let idc_c5_ma = 1e3 * $idc_5
  let ifund_c5_ma = 1e3 * $idrain_5
  let idc_c4_ma = 1e3 * $idc_4
  let ifund_c4_ma = 1e3 * $idrain_4
  let idc_c3_ma = 1e3 * $idc_3
  let ifund_c3_ma = 1e3 * $idrain_3
  let idc_c2_ma = 1e3 * $idc_2
  let ifund_c2_ma = 1e3 * $idrain_2
  let idc_c1_ma = 1e3 * $idc_1
  let ifund_c1_ma = 1e3 * $idrain_1
  let ia_c7_ma = 1e3 * $ia_7
  let ib_c7_ma = 1e3 * $ib_7
  let vgq_c7_v = $vgq_7
  print vg32_c7_v vg8_c7_v vg16_c6_v vg8_c6_v vg8a_c5_v vg4_c4_v vg2_c3_v vg1a_c2_v vg1b_c1_v
  print eta_c7 eta_c6 eta_c5 eta_c4 eta_c3 eta_c2 eta_c1
  print eta_real_c7 eta_real_c6 eta_real_c5 eta_real_c4 eta_real_c3 eta_real_c2 eta_real_c1
  print idc_c7_ma ifund_c7_ma idc_c6_ma ifund_c6_ma idc_c5_ma ifund_c5_ma idc_c4_ma ifund_c4_ma
  print idc_c3_ma ifund_c3_ma idc_c2_ma ifund_c2_ma idc_c1_ma ifund_c1_ma ia_c7_ma ib_c7_ma vgq_c7_v
else
  echo "lobuf: a check failed, so no figure is reported"
end
.endc
.end
