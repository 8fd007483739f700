ODIRA V/I alone into two array input diodes, differential output current at full-scale envelope and fine 0
.option method=gear reltol=1e-4

vvdd vdd 0 {vdd}

* envelope, 0.8 V common mode, 200 ohm a side; vsweep sets env_p - env_n, 1.0 V at full scale
vsweep envd 0 0
vcm env_cm 0 0.8
eep env_ps env_cm envd 0 0.5
een env_ns env_cm envd 0 -0.5
rep env_ps env_p 200
ren env_ns env_n 200

* vp as the bias block makes it: 25 uA mirrored from vdd, doubled into the 8/1 pmos diode
vvdd_ref vdd_ref 0 {vdd}
iref_in iref_d 0 25u
xrefd iref_d iref_d vdd_ref vdd_ref sg13_hv_pmos w=4u l=1u ng=1
xrefo nref iref_d vdd vdd sg13_hv_pmos w=4u l=1u ng=1
xmr nref nref 0 0 sg13_hv_nmos w=4u l=1u ng=1
xmn1 vp nref 0 0 sg13_hv_nmos w=8u l=1u ng=1
xmp1 vp vp vdd vdd sg13_hv_pmos w=8u l=1u ng=1

* fine 0: every section switch on, bias enabled
xvi env_p env_n vi_a vi_b vp 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 odira_vi

* ammeters, positive into the diodes, which are the arrays' input diodes (4 units of 16/1 um)
vamp_a vi_a ia 0
vamp_b vi_b ib 0
xad ia ia 0 0 sg13_hv_nmos w=64u l=1u ng=8
xbd ib ib 0 0 sg13_hv_nmos w=64u l=1u ng=8

.control
set num_threads=1
save v(envd) i(vamp_a) i(vamp_b)
dc vsweep 0 1.0 0.05

let ia = i(vamp_a)
let ib = i(vamp_b)
let sweep = v(envd)
let last = length(sweep) - 1
let reverse = vecmin(ia) le 0 or vecmin(ib) le 0
if (sweep[last] ge 0.999) and (reverse eq 0)
  meas dc ia_full find ia at=1.0
  meas dc ib_full find ib at=1.0
  meas dc ia_zero find ia at=0
  meas dc ib_zero find ib at=0
  let idiff_ma = 1e3 * (ia_full - ib_full)
  let isum_ma = 1e3 * (ia_zero + ib_zero)
  let m_full = (ia_full - ib_full) / (ia_full + ib_full)
  print idiff_ma isum_ma m_full
else
  echo "vi_block: the sweep ends at $&sweep[last] V, or a current is not positive, so no figure is reported"
end
.endc
.end
