* thawstack-pa VG2 settling
* tau(VG2) is the bias's slowest time constant, and every power sweep holds its steps for 7 x the
* mode's figure in bench/psweep.sp (tau_full, tau_low; design review R9, R34). Undriven, both ports in
* 50 ohm: the bias settles for 1.5 us, then a 20 uA step pulled out of VG2 moves it a few mV; tau_ns
* is the time VG2 takes for 63.2 % of that move. Prints tau_ns, vg2_v and the source resistance
* vg2_source_ohm that the step shows.
.include spice/thawstack_pa.spice

* defaults for running by hand; signoff's own .param lines come after the deck and win
* lp is the mode: 0 full power, 1 low power (thawstack-pa architecture, Modes)
.param vdd=1.8 lscale=1 lp=0

* step timing and size: small beside the follower's 0.25-0.7 mA
.param tstep=1.5u
.param tstop=2.5u
.param istep=20u

xpa rfin rfout vdd 0 iref en lp thawstack_pa lscale={lscale}
vdd vdd 0 {vdd}
iref vdd iref 100u
* EN high from the bench rail; LP from the mode
ven en 0 {vdd}
vlp lp 0 {lp*vdd}
rs rfin 0 50
rl rfout 0 50
ik xpa.vg2 0 pwl(0 0 {tstep} 0 {tstep+0.1n} {istep})
.options method=gear
.save v(xpa.vg2)

.csparam lp={lp} tstep={tstep} tstop={tstop} istep={istep}
.control
set num_threads=1

* refuse a mode other than 0 or 1
if lp <> 0 and lp <> 1
  echo "vg2_tau: ERROR lp = $&lp, not 0 or 1"
  quit 1
end
echo "vg2_tau: lp = $&lp, $&istep A step at $&tstep s, run to $&tstop s"
tran 0.2n $&tstop 0 1n

* VG2 before the step, and settled after it
let tbefore = tstep - 100n
let tend = tstop - 100n
meas tran vg2_before avg v(xpa.vg2) from=$&tbefore to=$&tstep
meas tran vg2_after avg v(xpa.vg2) from=$&tend to=$&tstop
if length(vg2_before) = 0 or length(vg2_after) = 0
  echo "vg2_tau: ERROR a measure found nothing"
  quit 1
end

* refuse a move too small to time, or one still drifting
let move = vg2_before - vg2_after
if move < 1e-3
  echo "vg2_tau: ERROR VG2 moved $&move V, under 1 mV"
  quit 1
end

* time to 63.2 % of the move
let v63 = vg2_before - 0.632*move
meas tran t63 when v(xpa.vg2)=$&v63 fall=1 td=$&tstep
if length(t63) = 0
  echo "vg2_tau: ERROR VG2 never reached 63 % of its move"
  quit 1
end
let tau_ns = (t63 - tstep)*1e9
let vg2_v = vg2_before
let vg2_source_ohm = move/istep
print tau_ns
print vg2_v
print vg2_source_ohm
.endc
.end
