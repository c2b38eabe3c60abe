* thawstack-pa VG2 against the rail
.include spice/thawstack_pa.spice

* defaults for running by hand; signoff's own .param lines come after the deck and win
.param vdd=1.8 lscale=1

xpa rfin rfout vdd 0 iref en lp thawstack_pa lscale={lscale}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vlp lp 0 0
iref vdd iref 300u
rs rfin 0 50
rl rfout 0 50
.options method=gear
.save v(xpa.vg2) v(xpa.x) v(xpa.vssi)

.control
set num_threads=1

* Each run lasts 300 ns, 20 x tau(VG2) (15 ns at most) and 25 x RB x CB (12 ns),
* and is averaged over its last 20 % (240-300 ns).

* run the low rail
alter vdd dc = 1.62
tran 0.1n 300n 0 0.5n
meas tran vg2_lo avg v(xpa.vg2) from=240n to=300n
meas tran x_lo avg v(xpa.x) from=240n to=300n
meas tran vss_lo avg v(xpa.vssi) from=240n to=300n
meas tran vg2_lo_early avg v(xpa.vg2) from=180n to=240n
if length(vg2_lo) = 0 or length(x_lo) = 0 or length(vss_lo) = 0 or length(vg2_lo_early) = 0
  echo "vg2_rail: ERROR a measure of the low rail found nothing"
  quit 1
end

* refuse a VG2 still drifting by more than 2 mV
if abs(vg2_lo - vg2_lo_early) > 2m
  echo "vg2_rail: ERROR VG2 still drifts at 1.62 V"
  quit 1
end

* Keep the low rail's figures as variables: the next tran starts a new plot.
set vg2_lo_keep = $&vg2_lo
set x_lo_keep = $&x_lo
set vss_lo_keep = $&vss_lo

* run the high rail
alter vdd dc = 1.98
tran 0.1n 300n 0 0.5n
meas tran vg2_hi avg v(xpa.vg2) from=240n to=300n
meas tran x_hi avg v(xpa.x) from=240n to=300n
meas tran vss_hi avg v(xpa.vssi) from=240n to=300n

if length(vg2_hi) = 0 or length(x_hi) = 0 or length(vss_hi) = 0
  echo "vg2_rail: ERROR a measure of the high rail found nothing"
  quit 1
end

* refer VG2 and X to the core ground
let vg2_low_v = $vg2_lo_keep - $vss_lo_keep
let vg2_high_v = vg2_hi - vss_hi
let x_idle_low_v = $x_lo_keep - $vss_lo_keep
let x_idle_high_v = x_hi - vss_hi

* A shift downwards counts as much as one upwards: the row's max then needs no sign.
let vg2_rail_shift_mv = abs(vg2_high_v - vg2_low_v)*1e3
print vg2_rail_shift_mv
print vg2_low_v
print vg2_high_v
print x_idle_low_v
print x_idle_high_v
.endc
.end
