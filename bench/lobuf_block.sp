ODIRA LO buffer alone at gain code 7, quad gate swing of segments 32 and 1b into the core's gates at 2.44 GHz
.param flo=2.44g m=0.85
.option method=gear reltol=1e-4 klu
.include netlist/odira_core.sp
.include netlist/odira_bias.sp

* supplies
vvdd vdd 0 {vdd}
vvdd_lo vdd_lo 0 {vdd_lo}

* lo, 300 mV peak differential square wave, 50 ohm a side, starting from zero as in the macro's benches
.param tedge=35p
vlp lp 0 pwl(0 0 {tedge/2} 0.15 {0.5/flo-tedge/2} 0.15 {0.5/flo+tedge/2} -0.15 {1/flo-tedge/2} -0.15
+ {1/flo+tedge/2} 0.15) r={tedge/2}
vln ln 0 pwl(0 0 {tedge/2} -0.15 {0.5/flo-tedge/2} -0.15 {0.5/flo+tedge/2} 0.15 {1/flo-tedge/2} 0.15
+ {1/flo+tedge/2} -0.15) r={tedge/2}
rlp lp lo_p 50
rln ln lo_n 50

* 25 uA reference, pmos mirror from vdd
vvdd_ref vdd_ref 0 {vdd}
iref_in iref_d 0 25u
xrefd iref_d iref_d vdd_ref vdd_ref sg13_hv_pmos w=4u l=1u ng=1
xrefo iref iref_d vdd vdd sg13_hv_pmos w=4u l=1u ng=1

* the bias generator feeds itail, icm and every gate's vgq, and loads the gates with its feeds and clamps
xbias iref vp itail icm lo_gp32 lo_gn32 lo_gp16 lo_gn16 lo_gp8a lo_gn8a lo_gp4 lo_gn4 lo_gp2 lo_gn2
+ lo_gp1a lo_gn1a lo_gp1b lo_gn1b vdd 0 vdd 0 vdd 0 odira_bias

* wire loads of the macro
cw_vp vp 0 30f
cw_itail itail 0 30f
cw_icm icm 0 30f

xlobuf lo_p lo_n lo_gp32 lo_gn32 lo_gp16 lo_gn16 lo_gp8a lo_gn8a lo_gp4 lo_gn4 lo_gp2 lo_gn2
+ lo_gp1a lo_gn1a lo_gp1b lo_gn1b itail icm 0 0 vdd_lo 0 odira_lobuf

* the quad as the gate load, arrays fed 0.625 mA (1 + m) and (1 - m), every block on, drains at vdd
iia vdd ia {0.625m*(1+m)}
iib vdd ib {0.625m*(1-m)}
xcore ia ib lo_gp32 lo_gn32 lo_gp16 lo_gn16 lo_gp8a lo_gn8a lo_gp4 lo_gn4 lo_gp2 lo_gn2
+ lo_gp1a lo_gn1a lo_gp1b lo_gn1b vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 odira_core

.control
set num_threads=1
save v(lo_gp32) v(lo_gn32) v(lo_gp1b) v(lo_gn1b)
tran 2p 16.2n 0 4p

* fundamentals over 20 lo periods from 4 ns and from 8 ns; the two must agree within 1%
set flo = 2.44e9
let window = 20 / $flo
let phase = 2 * pi * $flo * time
let gate32 = v(lo_gp32) - v(lo_gn32)
let gate1b = v(lo_gp1b) - v(lo_gn1b)
let probe = 0.2 + 0.37 * cos(phase + 0.7) + 0.05 * sin(2 * phase) + 0.12 * cos(3 * phase + 0.3)
let last = length(time) - 1
let complete = 0
foreach start 4e-9 8e-9
  let inside = (time ge $start) * (time le ($start + window))
  foreach signal probe gate32 gate1b
    unlet cosine_part sine_part
    let cosine_part = integ($signal * cos(phase) * inside)
    let sine_part = integ($signal * sin(phase) * inside)
    let peak_$signal = 2 * sqrt(cosine_part[last]^2 + sine_part[last]^2) / window
  end

  * the probe has a known fundamental of 0.37 and checks the window and the scaling
  if (time[last] ge ($start + window)) and (abs(peak_probe - 0.37) lt 0.0037) and (peak_gate32 gt 0) and (peak_gate1b gt 0)
    let complete = complete + 1
    if complete eq 1
      let early32 = peak_gate32
      let early1b = peak_gate1b
    else
      let late32 = peak_gate32
      let late1b = peak_gate1b
    end
  else
    echo "lobuf_block: the window from $start s is incomplete (probe $&peak_probe against 0.37)"
  end
end

if complete eq 2
  let spread = max(abs(late32 / early32 - 1), abs(late1b / early1b - 1))
  if spread lt 0.01
    let vg32_v = late32
    let vg1b_v = late1b
    print vg32_v vg1b_v
  else
    echo "lobuf_block: the two windows differ by $&spread, so the swing has not settled and no figure is reported"
  end
else
  echo "lobuf_block: a window is missing, so no figure is reported"
end
.endc
.end
