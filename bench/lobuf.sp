ODIRA LO buffer drive, quad gate swing and switching efficiency at codes 7 and 6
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
set probes = ( v(xbias.vgq) i(vamp_p) i(vamp_n) v(rf_p) v(rf_n) v(lo_gp32) v(lo_gn32) v(lo_gp16) v(lo_gn16) v(lo_gp4) v(lo_gn4) )

* fundamentals over 40 lo periods from 20 ns, after the output network has settled
set flo = 2.44e9
set tstart = 20e-9
let window = 40 / $flo
let stop = $tstart + window
set tstop = $&stop
set failed = 0
alterparam flo = $flo

* a vector that is missing makes every comparison false, so each step sets complete only when all it made is there
foreach code 7 6
  if $code eq 7
    set big = 32
  else
    set big = 16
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
  let eta_c7 = $idrain_7 / (4 / pi * $idc_7)
  let eta_c6 = $idrain_6 / (4 / pi * $idc_6)
  let eta_real_c7 = $ireal_7 / (4 / pi * $idc_7)
  let eta_real_c6 = $ireal_6 / (4 / pi * $idc_6)
  let idc_c7_ma = 1e3 * $idc_7
  let idc_c6_ma = 1e3 * $idc_6
  let ifund_c7_ma = 1e3 * $idrain_7
  let ifund_c6_ma = 1e3 * $idrain_6
  let ia_c7_ma = 1e3 * $ia_7
  let ib_c7_ma = 1e3 * $ib_7
  let vgq_c7_v = $vgq_7
  print vg32_c7_v vg8_c7_v vg16_c6_v vg8_c6_v
  print eta_c7 eta_c6 eta_real_c7 eta_real_c6
  print idc_c7_ma ifund_c7_ma idc_c6_ma ifund_c6_ma ia_c7_ma ib_c7_ma vgq_c7_v
else
  echo "lobuf: a check failed, so no figure is reported"
end
.endc
.end
