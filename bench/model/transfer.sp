ODIRA model characterisation: V/I transfer into the arrays and the arrays' mirror gain
.option method=gear reltol=1e-4
.param envd=1.0 code=7 fine=0

* supply
vvdd vdd 0 {vdd}

* envelope, 0.8 V common mode, 200 ohm a side; vsweep sets env_p - env_n
vsweep envd 0 dc {envd} ac 1
vcm env_cm 0 0.8
eep env_ps env_cm envd 0 0.5
een env_ns env_cm envd 0 -0.5
rep env_ps env_p 200
ren env_ns env_n 200

* 25 uA reference, pmos mirror from vdd
vvdd_ref vdd_ref 0 {vdd}
iref_in iref_d 0 25u
xrefd iref_d iref_d vdd_ref vdd_ref sg13_hv_pmos w=4u l=1u ng=1
xrefo iref iref_d vdd vdd sg13_hv_pmos w=4u l=1u ng=1

* blocks, bias on and its fast paths off as after the wake-up
xvi env_p env_n vi_a vi_b vp 0 f1 f1_n f2 f2_n f3 f3_n f4 f4_n f5 f5_n vdd 0 odira_vi
xcore ia ib gate_p gate_n gate_p gate_n gate_p gate_n gate_p gate_n gate_p gate_n gate_p gate_n gate_p gate_n
+ rf_p rf_n blk0 blk1 blk2 blk3 blk4 blk5 blk6 0 odira_core
xbias iref vp itail icm feed_p32 feed_n32 feed_p16 feed_n16 feed_p8a feed_n8a feed_p4 feed_n4
+ feed_p2 feed_n2 feed_p1a feed_n1a feed_p1b feed_n1b vdd 0 vdd 0 vdd 0 odira_bias

* fine enables at the fine count
vf1 f1 0 {fine>0 ? vdd : 0}
vf1_n f1_n 0 {fine>0 ? 0 : vdd}
vf2 f2 0 {fine>1 ? vdd : 0}
vf2_n f2_n 0 {fine>1 ? 0 : vdd}
vf3 f3 0 {fine>2 ? vdd : 0}
vf3_n f3_n 0 {fine>2 ? 0 : vdd}
vf4 f4 0 {fine>3 ? vdd : 0}
vf4_n f4_n 0 {fine>3 ? 0 : vdd}
vf5 f5 0 {fine>4 ? vdd : 0}
vf5_n f5_n 0 {fine>4 ? 0 : vdd}

* block enables at the gain code
vblk0 blk0 0 {code>0 ? vdd : 0}
vblk1 blk1 0 {code>1 ? vdd : 0}
vblk2 blk2 0 {code>2 ? vdd : 0}
vblk3 blk3 0 {code>3 ? vdd : 0}
vblk4 blk4 0 {code>4 ? vdd : 0}
vblk5 blk5 0 {code>5 ? vdd : 0}
vblk6 blk6 0 {code>6 ? vdd : 0}

* v/i output ammeters, positive into the array diodes
vamp_a vi_a ia 0
vamp_b vi_b ib 0

* lo buffer bias outputs, terminated near the buffer's diode voltages
rtail itail 0 3k
rcm icm 0 10k

* quad gates 0.5 V either side of vgq, p gates high, so array A feeds rf_p
* the bias block's gate feeds stay open, so vgq carries no gate current
bgate_p gate_p 0 v=v(xbias.vgq)+0.5
bgate_n gate_n 0 v=v(xbias.vgq)-0.5

* drains held at vdd as by the chokes, positive into the drains
vsense_p vdd rf_p 0
vsense_n vdd rf_n 0

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits in wrdata, so that time points a step cut apart stay apart in the record
set numdgt=12

* v/i transfer at code 7 over the envelope's range, at each fine count
foreach fine 0 1 2 3 4 5
  alterparam fine = $fine
  reset
  save v(envd) i(vamp_a) i(vamp_b)
  dc vsweep 0 1.0 0.01
  let ia = i(vamp_a)
  let ib = i(vamp_b)
  wrdata gain_{$fine}.txt ia ib
  destroy all
end
alterparam fine = 0

* arrays' currents at each code, full-scale envelope
foreach code 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  save i(vamp_a) i(vamp_b) i(vsense_p) i(vsense_n)
  op
  let current_a = i(vamp_a)
  let current_b = i(vamp_b)
  let current_p = i(vsense_p)
  let current_n = i(vsense_n)
  set ia_$code = "$&current_a"
  set ib_$code = "$&current_b"
  set ip_$code = "$&current_p"
  set in_$code = "$&current_n"
  destroy all
end

setplot new
let code = vector(7) + 1
compose ia values ($ia_1) ($ia_2) ($ia_3) ($ia_4) ($ia_5) ($ia_6) ($ia_7)
compose ib values ($ib_1) ($ib_2) ($ib_3) ($ib_4) ($ib_5) ($ib_6) ($ib_7)
compose idrain_p values ($ip_1) ($ip_2) ($ip_3) ($ip_4) ($ip_5) ($ip_6) ($ip_7)
compose idrain_n values ($in_1) ($in_2) ($in_3) ($in_4) ($in_5) ($in_6) ($in_7)
setscale code
wrdata mirror.txt ia ib idrain_p idrain_n
destroy all

* envelope path at code 7 from env to the arrays' output current through the quad's sources, at envelope
* levels up to beyond the two-tone's peak, because the diodes' pole moves with their currents
alterparam code = 7
set index = 0
foreach level 0 0.1 0.2 0.3 0.4 0.5 0.6
  alterparam envd = $level
  reset
  save i(vsense_p) i(vsense_n)
  ac dec 40 1meg 1g
  let hertz = real(frequency)
  let response = i(vsense_p) - i(vsense_n)
  let real_part = real(response)
  let imaginary_part = imag(response)
  set response_plot = $curplot
  setplot new
  let frequency = {$response_plot}.hertz
  let real_part = {$response_plot}.real_part
  let imaginary_part = {$response_plot}.imaginary_part
  let level = 0 * frequency + $level
  setscale frequency
  wrdata envelope_{$index}.txt real_part imaginary_part level
  destroy all
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
