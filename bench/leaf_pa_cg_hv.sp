* pa_cg_hv leaf bench
* Hold X at 0.7 V, D on the rail, VR at 1.6 V; VSS and VSSC at ground
xcg x d vg2 vr 0 0 pa_cg_hv
vdd vdd 0 {vdd}
vd d vdd 0
vx x 0 0.7
vr vr 0 1.6
.save v(vg2) i(vd)
.control
set num_threads=1
tran 0.1n 100n
meas tran vg2_avg avg v(vg2) from=80n to=100n
meas tran id_avg avg i(vd) from=80n to=100n
if length(vg2_avg) = 0 or length(id_avg) = 0
  echo "leaf_cg: ERROR a measure found nothing"
  quit 1
end
* Print VG2 and the stack current
let vg2_v = vg2_avg
let id2_ma = -id_avg*1e3
print vg2_v
print id2_ma
.endc
.end
