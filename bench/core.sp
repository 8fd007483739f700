ODIRA core alone, differential drain current fundamental at gain code 7, m = 0.85, LO at 2.44 GHz
.include bench/load.sp
.param flo=2.44g m=0.85 tedge=35p
.option method=gear reltol=1e-4 klu

* quad gate bias and the side amplitude of a trapezoid whose differential fundamental is 0.55 V peak
.param vgq={0.606*vdd}
.param edge_loss={sin(3.14159265*flo*tedge)/(3.14159265*flo*tedge)}
.param lo_side={0.55*3.14159265/(8*edge_loss)}

vvdd vdd 0 {vdd}

* array inputs, 0.625 mA (1 + m) and 0.625 mA (1 - m) from vdd
iia vdd ia {0.625m*(1+m)}
iib vdd ib {0.625m*(1-m)}

* gain code 7
vblk blk_on 0 {vdd}
rb0 blk_on blk0 100
rb1 blk_on blk1 100
rb2 blk_on blk2 100
rb3 blk_on blk3 100
rb4 blk_on blk4 100
rb5 blk_on blk5 100
rb6 blk_on blk6 100

* lo into each segment's gate pair through 10 ohm for segment 32, and in inverse proportion to width for the others
vlop lop 0 pulse({vgq-lo_side} {vgq+lo_side} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
vlon lon 0 pulse({vgq+lo_side} {vgq-lo_side} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rgp32 lop lo_gp32 10
rgn32 lon lo_gn32 10
rgp16 lop lo_gp16 20
rgn16 lon lo_gn16 20
rgp8a lop lo_gp8a 40
rgn8a lon lo_gn8a 40
rgp4 lop lo_gp4 80
rgn4 lon lo_gn4 80
rgp2 lop lo_gp2 160
rgn2 lon lo_gn2 160
rgp1a lop lo_gp1a 320
rgn1a lon lo_gn1a 320
rgp1b lop lo_gp1b 320
rgn1b lon lo_gn1b 320

xcore ia ib lo_gp32 lo_gn32 lo_gp16 lo_gn16 lo_gp8a lo_gn8a lo_gp4 lo_gn4 lo_gp2 lo_gn2
+ lo_gp1a lo_gn1a lo_gp1b lo_gn1b drain_p drain_n blk0 blk1 blk2 blk3 blk4 blk5 blk6 0 odira_core

* drain ammeters, positive into the drains
vamp_p rf_p drain_p 0
vamp_n rf_n drain_n 0

* chokes, balun and 50 ohm port, as the macro's fixture has them
xload rf_p rf_n vdd out odira_load cdrain=0.44p
rport out 0 50

.control
set num_threads=1
save i(vamp_p) i(vamp_n)
tran 2p 28.2n 0 4p

* fundamentals over 20 lo periods from 15 ns and from 20 ns, after the output network has settled
set flo = 2.44e9
let period = 1 / $flo
let window = 20 * period
let phase = 2 * pi * $flo * time
let drain = i(vamp_p) - i(vamp_n)
let probe = 0.2 + 0.37 * cos(phase + 0.7) + 0.05 * sin(2 * phase) + 0.12 * cos(3 * phase + 0.3)
let last = length(time) - 1
let complete = 0
foreach start 15e-9 20e-9
  let inside = (time ge $start) * (time le ($start + window))
  foreach signal probe drain
    unlet cosine_part sine_part
    let cosine_part = integ($signal * cos(phase) * inside)
    let sine_part = integ($signal * sin(phase) * inside)
    let peak_$signal = 2 * sqrt(cosine_part[last]^2 + sine_part[last]^2) / window
  end

  * the probe has a known fundamental of 0.37 and checks the window and the scaling
  if (time[last] ge ($start + window)) and (abs(peak_probe - 0.37) lt 0.0037) and (peak_drain gt 0)
    let complete = complete + 1
    if complete eq 1
      let early = peak_drain
    else
      let late = peak_drain
    end
  else
    echo "core: the window from $start s is incomplete (probe $&peak_probe against 0.37)"
  end
end

if complete eq 2
  let spread_db = abs(20 * log10(late / early))
  if spread_db lt 0.05
    let idiff_ma = 1e3 * late
    print idiff_ma
  else
    echo "core: the two windows differ by $&spread_db dB, so the network has not settled and no figure is reported"
  end
else
  echo "core: a window is missing, so no figure is reported"
end
.endc
.end
