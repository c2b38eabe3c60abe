* thawstack-pa sparam bench: small-signal S-parameters of the whole amplifier, 0.1 to 10 GHz, 50 ohm ports
* Prints s21_db (at 2.4 GHz), k_min and delta_max (Rollett K and |Delta| over 0.1-10 GHz),
* s11_band_max_db (largest S11 over 2.4-2.5 GHz); writes thawstack_pa.s2p into the run folder.
* The grid is 0.1 GHz + k x 25 MHz, so 2.4 and 2.5 GHz are grid points; the deck checks that.
* The mode comes from the deck parameter lp: 0 full power, 1 low power (thawstack-pa architecture, Modes).
.include spice/thawstack_pa.spice

* defaults for running by hand; signoff's own .param lines come after the deck and win
.param vdd=1.8 lscale=1 lp=0

xpa rfin rfout vdd 0 iref en lp thawstack_pa lscale={lscale}
vdd vdd 0 {vdd}
* EN high from the bench rail; LP from the mode
ven en 0 {vdd}
vlp lp 0 {lp*vdd}
* bias reference from the rail, so the rail source's current counts all of it
iref vdd iref 100u
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
sp lin 397 0.1G 10G
let f = real(frequency)
let dlt = S_1_1*S_2_2 - S_1_2*S_2_1
let kr = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(dlt)^2)/(2*mag(S_1_2*S_2_1))
let k_min = vecmin(kr)
let delta_max = vecmax(mag(dlt))
* index of 2.4 GHz and of the 2.4-2.5 GHz band; refuse a grid that does not hold them
let i24 = 92
let i25 = 96
if abs(f[i24] - 2.4e9) > 1 
  echo "sparam: ERROR 2.4 GHz is not a grid point"
  quit 1
end
if abs(f[i25] - 2.5e9) > 1
  echo "sparam: ERROR 2.5 GHz is not a grid point"
  quit 1
end
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s21_db = s21[i24]
let s11_band_max_db = vecmax(s11[i24,i25])
let s22_db = db(S_2_2)[i24]
print s21_db
print k_min
print delta_max
print s11_band_max_db
echo "sparam: s22 at 2.4 GHz = $&s22_db dB (not a row)"
let Rbase = 50
wrs2p thawstack_pa.s2p
.endc
.end
