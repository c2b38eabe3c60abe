* thawstack-pa kick bench: the undriven amplifier is quiet (thawstack-pa design review, R28)
* K between the ports cannot see a loop that does not reach them. With no drive, the bias settles,
* then a short current kick from the core ground goes into X, D and VG2 in turn; RFOUT's first peak
* after each kick is set against its largest value 20-29 ns later. Prints kick_decay_db, the least
* of the three, and each kick's own figure.
.include spice/thawstack_pa.spice

* defaults for running by hand; signoff's own .param lines come after the deck and win
* lp is the mode: 0 full power, 1 low power (thawstack-pa architecture, Modes)
.param vdd=1.8 lscale=1 lp=0

xpa rfin rfout vdd 0 iref en lp thawstack_pa lscale={lscale}
vdd vdd 0 {vdd}
iref vdd iref 100u
* EN high from the bench rail; LP from the mode
ven en 0 {vdd}
vlp lp 0 {lp*vdd}
rs rfin 0 50
rl rfout 0 50

* ---- kick timing --------------------------------------------------------------------------------
* The transient starts from the operating point, which with no drive is already the settled bias:
* 25 ns before the first kick only hold the quiet window (20 ns) that RFOUT is measured in. A
* settle of 10 x the mode's tau(VG2) (400 ns in low power) cost three quarters of the run at 1 ps
* steps and gave the same figures to five digits (tt, 27 C, lp 1, lscale 2).
.param tsettle=25n
* One kick each 30 ns: its late window ends before the next kick starts.
.param tslot=30n
.param tkx={tsettle}
.param tkd={tsettle+tslot}
.param tkg={tsettle+2*tslot}

* ---- kick shape ---------------------------------------------------------------------------------
* A 20 ps triangle: its spectrum is flat within 0.3 dB to 10 GHz (sinc^2, first null at 100 GHz).
* 3 mA peak, 30 fC: 8 to 15 mV at X, D and VG2, 40 dB under D's swing at P1dB: small-signal.
.param trise=10p
.param ipeak=3m
ikx xpa.vssi xpa.x pwl(0 0 {tkx} 0 {tkx+trise} {ipeak} {tkx+2*trise} 0)
ikd xpa.vssi xpa.d pwl(0 0 {tkd} 0 {tkd+trise} {ipeak} {tkd+2*trise} 0)
ikg xpa.vssi xpa.vg2 pwl(0 0 {tkg} 0 {tkg+trise} {ipeak} {tkg+2*trise} 0)

.options method=gear
.save v(rfout) v(xpa.x) v(xpa.d) v(xpa.vg2) v(xpa.vssi)

.csparam lp={lp} tsettle={tsettle} tslot={tslot}
.control
set num_threads=1

* refuse a mode other than 0 or 1
if lp <> 0 and lp <> 1
  echo "kick: ERROR lp = $&lp, not 0 or 1"
  quit 1
end

* tmax 1 ps, T/100 at 10 GHz: gear's own damping of a 10 GHz ring is then 0.034 dB/ns, 0.7 dB
* over the late window's 20 ns. A lone Q = 300 ring at 10 GHz read 18.8 dB here against 18.2 dB
* exact, and 23.1 dB at 2 ps; a Q = 60 ring at 2.4 GHz 21.7 dB against 21.8 dB at either step.
let tend = tsettle + 3*tslot
echo "kick: lp = $&lp, settle $&tsettle s, run $&tend s"
tran 10p $&tend 0 1p

* ---- measure each kick ------------------------------------------------------------------------
* First window: the kick's 20 ps and 2 ns after it, which holds the output match's delay (< 0.5 ns)
* and the first cycle of every mode above 0.5 GHz.
* Late window: 20 to 29 ns after the kick. A mode still 40 dB down there decays slower than 2 dB/ns,
* that is Q > 13.6 f/GHz: Q > 33 at 2.4 GHz, Q > 136 at 10 GHz, Q > 14 at 1 GHz.
* The windows follow tsettle and tslot above.
let rfout_size = abs(v(rfout))
let x_size = abs(v(xpa.x) - v(xpa.vssi))
let d_size = abs(v(xpa.d) - v(xpa.vssi))
let vg2_size = abs(v(xpa.vg2) - v(xpa.vssi))

* Place the windows on each kick's start
let x_kick = tsettle
let d_kick = tsettle + tslot
let g_kick = tsettle + 2*tslot
let quiet_from = x_kick - 20n
let x_before_from = x_kick - 2n
let x_first_to = x_kick + 2n
let x_after_to = x_kick + 0.1n
let x_late_from = x_kick + 20n
let x_late_to = x_kick + 29n
let d_before_from = d_kick - 2n
let d_first_to = d_kick + 2n
let d_after_to = d_kick + 0.1n
let d_late_from = d_kick + 20n
let d_late_to = d_kick + 29n
let g_before_from = g_kick - 2n
let g_first_to = g_kick + 2n
let g_after_to = g_kick + 0.1n
let g_late_from = g_kick + 20n
let g_late_to = g_kick + 29n

* Measure the quiet floor before the first kick
meas tran quiet max rfout_size from=$&quiet_from to=$&x_kick

* Measure the X kick
meas tran x_first max rfout_size from=$&x_kick to=$&x_first_to
meas tran x_late max rfout_size from=$&x_late_from to=$&x_late_to
meas tran x_before avg x_size from=$&x_before_from to=$&x_kick
meas tran x_after max x_size from=$&x_kick to=$&x_after_to

* Measure the D kick
meas tran d_first max rfout_size from=$&d_kick to=$&d_first_to
meas tran d_late max rfout_size from=$&d_late_from to=$&d_late_to
meas tran d_before avg d_size from=$&d_before_from to=$&d_kick
meas tran d_after max d_size from=$&d_kick to=$&d_after_to

* Measure the VG2 kick
meas tran g_first max rfout_size from=$&g_kick to=$&g_first_to
meas tran g_late max rfout_size from=$&g_late_from to=$&g_late_to
meas tran g_before avg vg2_size from=$&g_before_from to=$&g_kick
meas tran g_after max vg2_size from=$&g_kick to=$&g_after_to

* Refuse to print when a measure found nothing
* A failed meas keeps no value.
if length(quiet) = 0 or length(x_first) = 0 or length(x_late) = 0 or length(x_before) = 0 or length(x_after) = 0
  echo "kick: ERROR a measure of the X kick found nothing"
  quit 1
end
if length(d_first) = 0 or length(d_late) = 0 or length(d_before) = 0 or length(d_after) = 0
  echo "kick: ERROR a measure of the D kick found nothing"
  quit 1
end
if length(g_first) = 0 or length(g_late) = 0 or length(g_before) = 0 or length(g_after) = 0
  echo "kick: ERROR a measure of the VG2 kick found nothing"
  quit 1
end

* Refuse a kick that did not move its node
* A name that misses the node inside xpa would put the kick on a net of its own.
let x_jump_mv = (x_after - x_before)*1e3
let d_jump_mv = (d_after - d_before)*1e3
let g_jump_mv = (g_after - g_before)*1e3
echo "kick: node steps X $&x_jump_mv mV, D $&d_jump_mv mV, VG2 $&g_jump_mv mV"
if x_jump_mv < 0.5 or d_jump_mv < 0.5 or g_jump_mv < 0.5
  echo "kick: ERROR a kick did not move its node"
  quit 1
end

* Refuse a kick that RFOUT did not see, or a late window that reads zero
if x_first <= 0 or d_first <= 0 or g_first <= 0 or x_late <= 0 or d_late <= 0 or g_late <= 0
  echo "kick: ERROR RFOUT read zero in a window"
  quit 1
end

* Print each kick's decay and the least
let x_decay_db = db(x_first/x_late)
let d_decay_db = db(d_first/d_late)
let g_decay_db = db(g_first/g_late)
let kick_decay_db = x_decay_db
if d_decay_db < kick_decay_db
  let kick_decay_db = d_decay_db
end
if g_decay_db < kick_decay_db
  let kick_decay_db = g_decay_db
end
let quiet_uv = quiet*1e6
let x_first_mv = x_first*1e3
let d_first_mv = d_first*1e3
let g_first_mv = g_first*1e3
echo "kick: RFOUT first peaks X $&x_first_mv mV, D $&d_first_mv mV, VG2 $&g_first_mv mV; before the kicks $&quiet_uv uV"
print x_decay_db
print d_decay_db
print g_decay_db
print kick_decay_db
.endc
.end
