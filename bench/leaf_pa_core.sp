* pa_core bench
* Feed 100 uA into IREF from the rail; hold D on the rail; VSSC on the core ground; full power (EN high, LP low)
xcore g vb x d vg2 vr 0 0 iref vdd en lp pa_core
ven en 0 {vdd}
vlp lp 0 0
vdd vdd 0 {vdd}
vd d vdd 0
iref vdd iref 100u
.save v(vg2) v(vb) v(x) i(vd)
.control
set num_threads=1
* Take the bias from a transient, not an operating point (tool notes)
tran 0.1n 300n
meas tran vg2_avg avg v(vg2) from=250n to=300n
meas tran vb_avg avg v(vb) from=250n to=300n
meas tran x_avg avg v(x) from=250n to=300n
meas tran id_avg avg i(vd) from=250n to=300n
if length(vg2_avg) = 0 or length(vb_avg) = 0 or length(x_avg) = 0 or length(id_avg) = 0
  echo "leaf_core: ERROR a measure found nothing"
  quit 1
end
* Print VG2, VB, X and the stack current
let vg2_v = vg2_avg
let vb_v = vb_avg
let x_v = x_avg
let id_ma = -id_avg*1e3
print vg2_v
print vb_v
print x_v
print id_ma
.endc
.end
