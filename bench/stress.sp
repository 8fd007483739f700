ODIRA device voltages at code 7, full-scale envelope and 2.44 GHz, over whole LO periods after the output has settled
.include netlist/odira.sp
.include bench/load.sp
.param flo=2.44g envd=1.0 code=7 fine=0 bias_on=1 lo_on=1 lo_start=0
.include bench/fixture.sp
.include bench/held.sp
.include bench/held_fine.sp
.option method=gear reltol=1e-4 klu

.control
set num_threads=1

save v(rf_p) v(rf_n) v(vdd) v(env_p) v(env_n)
save v(xdut.lo_gp32) v(xdut.lo_gn32) v(xdut.lo_gp16) v(xdut.lo_gn16)
save v(xdut.lo_gp8a) v(xdut.lo_gn8a) v(xdut.lo_gp4) v(xdut.lo_gn4) v(xdut.lo_gp2) v(xdut.lo_gn2)
save v(xdut.lo_gp1a) v(xdut.lo_gn1a) v(xdut.lo_gp1b) v(xdut.lo_gn1b)
save v(xdut.xcore.sa32) v(xdut.xcore.sb32) v(xdut.xcore.sa16) v(xdut.xcore.sb16)
save v(xdut.xcore.sa8a) v(xdut.xcore.sb8a) v(xdut.xcore.sa4) v(xdut.xcore.sb4) v(xdut.xcore.sa2) v(xdut.xcore.sb2)
save v(xdut.xcore.sa1a) v(xdut.xcore.sb1a) v(xdut.xcore.sa1b) v(xdut.xcore.sb1b)
save v(xdut.blk6) v(xdut.blk0) v(xdut.xcore.da6) v(xdut.xcore.db6) v(xdut.xcore.da0) v(xdut.xcore.db0)
save v(xdut.ia) v(xdut.ib) v(xdut.vp) v(xdut.xvi.sp) v(xdut.xvi.sn)
tran 2p 37n 0 4p

* 40 lo periods from 20 ns, as the output power is taken
set flo = 2.44e9
set tstart = 20e-9
let stop = $tstart + 40 / $flo
set tstop = $&stop
let inside = (time ge $tstart) * (time le $tstop)
let last = length(time) - 1
let record_end = time[last]
let points = mean(inside) * length(time)

define peak(signal) vecmax(abs(signal) * inside)
define larger(first, second) (first + second + abs(first - second)) / 2

* quad, each segment's devices a to d as (drain, gate, source):
* (rf_p, gp, sa), (rf_n, gn, sa), (rf_n, gp, sb), (rf_p, gn, sb)
let quad_vds_max = 0
let quad_vgs_max = 0
let quad_vgd_max = 0
foreach segment 32 16 8a 4 2 1a 1b
  let gate_p = v(xdut.lo_gp$segment)
  let gate_n = v(xdut.lo_gn$segment)
  let tail_a = v(xdut.xcore.sa$segment)
  let tail_b = v(xdut.xcore.sb$segment)
  let vds = larger(larger(peak(v(rf_p) - tail_a), peak(v(rf_n) - tail_a)), larger(peak(v(rf_n) - tail_b), peak(v(rf_p) - tail_b)))
  let vgs = larger(larger(peak(gate_p - tail_a), peak(gate_n - tail_a)), larger(peak(gate_p - tail_b), peak(gate_n - tail_b)))
  let vgd = larger(larger(peak(gate_p - v(rf_p)), peak(gate_n - v(rf_n))), larger(peak(gate_p - v(rf_n)), peak(gate_n - v(rf_p))))
  let quad_vds_max = larger(quad_vds_max, vds)
  let quad_vgs_max = larger(quad_vgs_max, vgs)
  let quad_vgd_max = larger(quad_vgd_max, vgd)
end

* block switches xsa6, xsb6, xsa0 and xsb0
let switch_vds_max = larger(larger(peak(v(xdut.xcore.sa32) - v(xdut.xcore.da6)), peak(v(xdut.xcore.sb32) - v(xdut.xcore.db6))), larger(peak(v(xdut.xcore.sa1b) - v(xdut.xcore.da0)), peak(v(xdut.xcore.sb1b) - v(xdut.xcore.db0))))
let switch_vgs_max = larger(larger(peak(v(xdut.blk6) - v(xdut.xcore.da6)), peak(v(xdut.blk6) - v(xdut.xcore.db6))), larger(peak(v(xdut.blk0) - v(xdut.xcore.da0)), peak(v(xdut.blk0) - v(xdut.xcore.db0))))
let switch_vgd_max = larger(larger(peak(v(xdut.blk6) - v(xdut.xcore.sa32)), peak(v(xdut.blk6) - v(xdut.xcore.sb32))), larger(peak(v(xdut.blk0) - v(xdut.xcore.sa1b)), peak(v(xdut.blk0) - v(xdut.xcore.sb1b))))

* mirror outputs xa6 and xb6, sources at ground
let mirror_vds_max = larger(peak(v(xdut.xcore.da6)), peak(v(xdut.xcore.db6)))
let mirror_vgs_max = larger(peak(v(xdut.ia)), peak(v(xdut.ib)))
let mirror_vgd_max = larger(peak(v(xdut.ia) - v(xdut.xcore.da6)), peak(v(xdut.ib) - v(xdut.xcore.db6)))

* v/i pair xpa and xpb
let pair_vds_max = larger(peak(v(xdut.ia) - v(xdut.xvi.sn)), peak(v(xdut.ib) - v(xdut.xvi.sp)))
let pair_vgs_max = larger(peak(v(env_n) - v(xdut.xvi.sn)), peak(v(env_p) - v(xdut.xvi.sp)))
let pair_vgd_max = larger(peak(v(env_n) - v(xdut.ia)), peak(v(env_p) - v(xdut.ib)))

* v/i current sources xsn and xsp
let source_vds_max = larger(peak(v(xdut.xvi.sn) - v(vdd)), peak(v(xdut.xvi.sp) - v(vdd)))
let source_vgs_max = peak(v(xdut.vp) - v(vdd))
let source_vgd_max = larger(peak(v(xdut.vp) - v(xdut.xvi.sn)), peak(v(xdut.vp) - v(xdut.xvi.sp)))

* a short record or an empty window would give a false low maximum
if (record_end ge $tstop) and (points gt 1000) and (quad_vds_max gt 0) and (switch_vgs_max gt 0) and (source_vgs_max gt 0)
  print quad_vds_max quad_vgs_max quad_vgd_max
  print switch_vds_max switch_vgs_max switch_vgd_max
  print mirror_vds_max mirror_vgs_max mirror_vgd_max
  print pair_vds_max pair_vgs_max pair_vgd_max
  print source_vds_max source_vgs_max source_vgd_max
else
  echo "stress: the record ends at $&record_end s with $&points points in the window, so no figure is reported"
end
.endc
.end
