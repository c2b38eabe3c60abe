* pa_bias leaf bench
* Feed 100 uA into IREF; load VR with 20 kohm, twice the divider's 40 kohm load; full power (EN high, LP low)
xbias iref vb vr vdd 0 en lp pa_bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
vlp lp 0 0
iref vdd iref 100u
rload vr 0 20k
.save v(vb) v(vr)
.control
set num_threads=1
tran 0.1n 200n
meas tran vb_avg avg v(vb) from=160n to=200n
meas tran vr_avg avg v(vr) from=160n to=200n
if length(vb_avg) = 0 or length(vr_avg) = 0
  echo "leaf_bias: ERROR a measure found nothing"
  quit 1
end
* Print VB and VR
let vb_v = vb_avg
let vr_v = vr_avg
print vb_v
print vr_v
.endc
.end
