ODIRA V/I transfer into the arrays at code 7, DC sweep of the differential envelope
.option method=gear reltol=1e-4

* supply
vvdd vdd 0 {vdd}

* envelope, 0.8 V common mode, 200 ohm a side; vsweep sets env_p - env_n
vsweep envd 0 0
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

* blocks at code 7 and fine 0, every enable at vdd
xvi env_p env_n vi_a vi_b vp 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 odira_vi
xcore ia ib gate_p gate_n gate_p gate_n gate_p gate_n gate_p gate_n gate_p gate_n gate_p gate_n gate_p gate_n
+ rf_p rf_n vdd vdd vdd vdd vdd vdd vdd 0 odira_core
xbias iref vp itail icm feed_p32 feed_n32 feed_p16 feed_n16 feed_p8a feed_n8a feed_p4 feed_n4
+ feed_p2 feed_n2 feed_p1a feed_n1a feed_p1b feed_n1b vdd 0 vdd 0 vdd 0 odira_bias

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

* drains held at vdd, positive into the drains
vsense_p vdd rf_p 0
vsense_n vdd rf_n 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 13 significant digits in wrdata, so that time points a step cut apart stay apart in the record
set numdgt=12

save v(envd) i(vamp_a) i(vamp_b) i(vsense_p) i(vsense_n) v(xbias.vgq)
dc vsweep -1.0 1.0 0.01

let ia = i(vamp_a)
let ib = i(vamp_b)
let m = (ia - ib) / (ia + ib)
let idrain_p = i(vsense_p)
let idrain_n = i(vsense_n)
let m_drain = (idrain_p - idrain_n) / (idrain_p + idrain_n)

* the sweep must cover both ends, and every current must flow the right way
let sweep = v(envd)
let last = length(sweep) - 1
let reverse = vecmin(ia) le 0 or vecmin(ib) le 0 or vecmin(idrain_p) le 0 or vecmin(idrain_n) le 0
if (sweep[0] le -0.999) and (sweep[last] ge 0.999) and (reverse eq 0)
  meas dc m_full find m at=1.0
  meas dc m_half find m at=0.5
  meas dc m_neg_full find m at=-1.0
  meas dc m_drain_full find m_drain at=1.0
  meas dc ia_full find ia at=1.0
  meas dc ib_full find ib at=1.0
  meas dc ia_zero find ia at=0
  meas dc ib_zero find ib at=0
  meas dc vgq_zero find v(xbias.vgq) at=0
  let ia_full_ma = 1e3 * ia_full
  let ib_full_ma = 1e3 * ib_full
  let isum_zero_ma = 1e3 * (ia_zero + ib_zero)
  print ia_full_ma ib_full_ma isum_zero_ma
  wrdata vi.txt ia ib idrain_p idrain_n m
else
  echo "vi: the sweep ends at $&sweep[0] and $&sweep[last] V, or a current is not positive, so no figure is reported"
end
.endc
.end
