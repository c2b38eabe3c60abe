* thawstack-pa quiescent bench: no RF drive, taken from a transient (not an operating point)
* Both ports terminated in 50 ohm. The run lasts >= 20 x the mode's slowest bias time constant (design
* review R34) and averages over its last 20 %: full power 400 ns (30 x RB x CB in pa_bias, about 12 ns;
* tau(VG2) <= 12 ns), low power 400 ns (tau(VG2) <= 16 ns; both held by the vg2_tau bench).
* Prints pq_mw (rail power, IREF counted: it is fed from the rail), iq_ma (the stack's current, read in
* the drain choke), idd_ma (all rail current), ibias_ma (the bias branches: all rail current but the
* stack's), x_idle_v (M1's drain to the core's own ground) and vg2_v.
* The mode comes from the deck parameter lp: 0 full power, 1 low power (thawstack-pa architecture, Modes).
.include spice/thawstack_pa.spice

* defaults for running by hand; signoff's own .param lines come after the deck and win
.param vdd=1.8 lscale=1 lp=0

* run length of the mode
.param tstop_full=400n
.param tstop_low=400n
.param tstop={tstop_full + lp*(tstop_low - tstop_full)}
.param tfrom={0.8*tstop}

xpa rfin rfout vdd 0 iref en lp thawstack_pa lscale={lscale}
vdd vdd 0 {vdd}
iref vdd iref 100u
* EN high from the bench rail; LP from the mode
ven en 0 {vdd}
vlp lp 0 {lp*vdd}
rs rfin 0 50
rl rfout 0 50
.options method=gear
.save i(vdd) v(vdd) v(xpa.x) v(xpa.vssi) v(xpa.vg2) i(l.xpa.xmo.xlch.l1)
.csparam lp={lp} tstop={tstop} tfrom={tfrom}
.control
set num_threads=1

* refuse a mode other than 0 or 1
if lp <> 0 and lp <> 1
  echo "quiescent: ERROR lp = $&lp, not 0 or 1"
  quit 1
end
echo "quiescent: lp = $&lp, run $&tstop s, averaged from $&tfrom s"

tran 0.1n $&tstop 0 0.5n
meas tran idd_avg avg i(vdd) from=$&tfrom to=$&tstop
meas tran vdd_avg avg v(vdd) from=$&tfrom to=$&tstop
meas tran ich_avg avg i(l.xpa.xmo.xlch.l1) from=$&tfrom to=$&tstop
meas tran x_avg avg v(xpa.x) from=$&tfrom to=$&tstop
meas tran vss_avg avg v(xpa.vssi) from=$&tfrom to=$&tstop
meas tran vg2_avg avg v(xpa.vg2) from=$&tfrom to=$&tstop
* a failed meas keeps no value: refuse to print figures then
if length(idd_avg) = 0 or length(vdd_avg) = 0 or length(ich_avg) = 0 or length(x_avg) = 0 or length(vg2_avg) = 0
  echo "quiescent: ERROR a measure found nothing"
  quit 1
end
let pq_mw = -idd_avg*vdd_avg*1e3
let idd_ma = -idd_avg*1e3
let iq_ma = abs(ich_avg)*1e3
let ibias_ma = idd_ma - iq_ma
let x_idle_v = x_avg - vss_avg
let vg2_v = vg2_avg
print pq_mw
print iq_ma
print ibias_ma
print idd_ma
print x_idle_v
print vg2_v
.endc
.end
