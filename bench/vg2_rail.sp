* thawstack-pa VG2 against the rail
.include spice/thawstack_pa.spice

* defaults for running by hand; signoff's own .param lines come after the deck and win
* lp is the mode: 0 full power, 1 low power (thawstack-pa architecture, Modes)
.param vdd=1.8 lscale=1 lp=0

* Each run lasts 20 x tau(VG2) of the mode and is averaged over its last 20 %, the 20 % before it
* being the drift test: full power 300 ns (tau(VG2) <= 12 ns, 25 x RB x CB of 12 ns), low power
* 320 ns (tau(VG2) <= 16 ns; both held by the vg2_tau bench; design review R34).
.param tstop_full=300n
.param tstop_low=320n
.param tstop={tstop_full + lp*(tstop_low - tstop_full)}
.param tlate={0.8*tstop}
.param tearly={0.6*tstop}

xpa rfin rfout vdd 0 iref en lp thawstack_pa lscale={lscale}
vdd vdd 0 {vdd}
iref vdd iref 100u
* EN high from the bench rail (altered with it below); LP from the mode
ven en 0 {vdd}
vlp lp 0 {lp*vdd}
rs rfin 0 50
rl rfout 0 50
.options method=gear
.save v(xpa.vg2) v(xpa.x) v(xpa.vssi)

.csparam lp={lp} tstop={tstop} tlate={tlate} tearly={tearly}
.control
set num_threads=1

* refuse a mode other than 0 or 1
if lp <> 0 and lp <> 1
  echo "vg2_rail: ERROR lp = $&lp, not 0 or 1"
  quit 1
end
echo "vg2_rail: lp = $&lp, each run $&tstop s, averaged from $&tlate s"

* LP's level at each rail, kept as variables across the plots
let lp_lo = lp*1.62
let lp_hi = lp*1.98
set lp_lo_v = $&lp_lo
set lp_hi_v = $&lp_hi

* run the low rail
alter vdd dc = 1.62
alter ven dc = 1.62
alter vlp dc = $lp_lo_v
tran 0.1n $&tstop 0 0.5n
meas tran vg2_lo avg v(xpa.vg2) from=$&tlate to=$&tstop
meas tran x_lo avg v(xpa.x) from=$&tlate to=$&tstop
meas tran vss_lo avg v(xpa.vssi) from=$&tlate to=$&tstop
meas tran vg2_lo_early avg v(xpa.vg2) from=$&tearly to=$&tlate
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
alter ven dc = 1.98
alter vlp dc = $lp_hi_v
tran 0.1n $&tstop 0 0.5n
meas tran vg2_hi avg v(xpa.vg2) from=$&tlate to=$&tstop
meas tran x_hi avg v(xpa.x) from=$&tlate to=$&tstop
meas tran vss_hi avg v(xpa.vssi) from=$&tlate to=$&tstop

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
