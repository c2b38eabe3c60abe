* thawstack-pa quiescent bench: no RF drive, taken from a transient (not an operating point)
* Both ports terminated in 50 ohm. The run lasts 400 ns, over 30 x the slowest bias time constant
* (RB x CB in pa_bias, about 12 ns; tau(VG2) about 7 ns), and averages over its last 20 % (320-400 ns).
* Prints pq_mw (rail power, IREF counted: it is fed from the rail), iq_ma (the stack's current, read in
* the drain choke), idd_ma (all rail current), x_idle_v (M1's drain to the core's own ground) and vg2_v.
.include spice/thawstack_pa.spice
xpa rfin rfout vdd 0 iref en lp thawstack_pa lscale={lscale}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vlp lp 0 0
iref vdd iref 300u
rs rfin 0 50
rl rfout 0 50
.options method=gear
.save i(vdd) v(vdd) v(xpa.x) v(xpa.vssi) v(xpa.vg2) i(l.xpa.xmo.xlch.l1)
.control
set num_threads=1
tran 0.1n 400n 0 0.5n
meas tran idd_avg avg i(vdd) from=320n to=400n
meas tran vdd_avg avg v(vdd) from=320n to=400n
meas tran ich_avg avg i(l.xpa.xmo.xlch.l1) from=320n to=400n
meas tran x_avg avg v(xpa.x) from=320n to=400n
meas tran vss_avg avg v(xpa.vssi) from=320n to=400n
meas tran vg2_avg avg v(xpa.vg2) from=320n to=400n
* a failed meas keeps no value: refuse to print figures then
if length(idd_avg) = 0 or length(vdd_avg) = 0 or length(ich_avg) = 0 or length(x_avg) = 0 or length(vg2_avg) = 0
  echo "quiescent: ERROR a measure found nothing"
  quit 1
end
let pq_mw = -idd_avg*vdd_avg*1e3
let idd_ma = -idd_avg*1e3
let iq_ma = abs(ich_avg)*1e3
let x_idle_v = x_avg - vss_avg
let vg2_v = vg2_avg
print pq_mw
print iq_ma
print idd_ma
print x_idle_v
print vg2_v
.endc
.end
