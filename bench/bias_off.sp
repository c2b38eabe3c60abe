* thawstack-pa off-state bench: EN falls, the amplifier idles off (thawstack-pa architecture, Modes; design review R27)
* EN is high for 200 ns, falls at 200 ns and stays low to 2 us; no RF drive, both ports in 50 ohm.
* iref_ua sets the reference: 300 (still applied while off) or 0 (absent); en_on = 1 keeps EN high
* instead (the reference absent with the amplifier on). Prints idd_off_ua (rail current, 1.6-2.0 us,
* the reference counted: it is fed from the rail), vb_fall_ns and vg2_fall_ns (EN's edge to 10 % of the
* on value), and each device's peak of abs(Vds), abs(Vgs), abs(Vgd) over the whole run with the worst
* lv (rated 1.2 V) and hv (rated 3.3 V) as lv_peak_v and hv_peak_v; split_rise_mv is how far VG2 - VB
* rises above its on value while they fall.
.include spice/thawstack_pa.spice

* defaults for running by hand; signoff's own .param lines come after the deck and win
.param vdd=1.8 lscale=1 iref_ua=300 en_on=0

xpa rfin rfout vdd 0 iref en lp thawstack_pa lscale={lscale}
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 200n {vdd} 201n {en_on*vdd})
vlp lp 0 0
iref vdd iref {iref_ua*1u}
rs rfin 0 50
rl rfout 0 50
.options method=gear
.save i(vdd) v(en) v(iref) v(lp) v(xpa.d) v(xpa.g) v(xpa.vb) v(xpa.vddi) v(xpa.vg2) v(xpa.vr) v(xpa.vssi) v(xpa.x) v(xpa.xcore.xbias.cm) v(xpa.xcore.xbias.cm_low) v(xpa.xcore.xbias.enbar) v(xpa.xcore.xbias.ir) v(xpa.xcore.xbias.lpbar) v(xpa.xcore.xbias.nb) v(xpa.xcore.xbias.nb_low) v(xpa.xcore.xbias.pg) v(xpa.xcore.xbias.xlow) v(xpa.xcore.xbias.xr)
.control
set num_threads=1
tran 0.5n 2000n 0 2n

* rail current and the fall of VB and VG2
meas tran idd_avg avg i(vdd) from=1600n to=2000n
meas tran vb_on find v(xpa.vb) at=195n
meas tran vg2_on find v(xpa.vg2) at=195n
if length(idd_avg) = 0 or length(vb_on) = 0 or length(vg2_on) = 0
  echo "bias_off: ERROR a measure found nothing"
  quit 1
end
let idd_off_ua = -idd_avg*1e6
print idd_off_ua
* the fall is measured only when EN falls (en_on = 0)
meas tran en_end find v(en) at=2000n
if en_end < 0.5
  let vb_low = 0.1*vb_on
  let vg2_low = 0.1*vg2_on
  meas tran vb_fall when v(xpa.vb)=$&vb_low fall=1 td=200n
  meas tran vg2_fall when v(xpa.vg2)=$&vg2_low fall=1 td=200n
  if length(vb_fall) = 0 or length(vg2_fall) = 0
    echo "bias_off: ERROR VB or VG2 did not fall to 10 %"
    quit 1
  end
  let vb_fall_ns = (vb_fall - 200n)*1e9
  let vg2_fall_ns = (vg2_fall - 200n)*1e9
  print vb_fall_ns vg2_fall_ns
  * VG2 - VB during the fall against its value before it (design review R32)
  let split = v(xpa.vg2) - v(xpa.vb)
  meas tran split_on find split at=195n
  meas tran split_max max split from=200n to=400n
  if length(split_on) = 0 or length(split_max) = 0
    echo "bias_off: ERROR VG2 - VB not measured"
    quit 1
  end
  let split_rise_mv = (split_max - split_on)*1e3
  print split_rise_mv
else
  echo "bias_off: EN held high, no fall to measure"
end
meas tran iref_pin_off find v(iref) at=2000n
print iref_pin_off

* peak terminal voltages of every device, whole run
let lv_peak_v = 0
let hv_peak_v = 0
* m1a: lv, drain xpa.x, gate xpa.g, source xpa.vssi
let pk = vecmax(abs(v(xpa.x) - v(xpa.vssi)))
let gs = vecmax(abs(v(xpa.g) - v(xpa.vssi)))
let gd = vecmax(abs(v(xpa.g) - v(xpa.x)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > lv_peak_v
  let lv_peak_v = pk
end
echo "bias_off: m1a (lv) peak $&pk V"
* m2a: hv, drain xpa.d, gate xpa.vg2, source xpa.x
let pk = vecmax(abs(v(xpa.d) - v(xpa.x)))
let gs = vecmax(abs(v(xpa.vg2) - v(xpa.x)))
let gd = vecmax(abs(v(xpa.vg2) - v(xpa.d)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: m2a (hv) peak $&pk V"
* menbar_p: hv, drain xpa.xcore.xbias.enbar, gate en, source xpa.vddi
let pk = vecmax(abs(v(xpa.xcore.xbias.enbar) - v(xpa.vddi)))
let gs = vecmax(abs(v(en) - v(xpa.vddi)))
let gd = vecmax(abs(v(en) - v(xpa.xcore.xbias.enbar)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: menbar_p (hv) peak $&pk V"
* menbar_n: hv, drain xpa.xcore.xbias.enbar, gate en, source xpa.vssi
let pk = vecmax(abs(v(xpa.xcore.xbias.enbar) - v(xpa.vssi)))
let gs = vecmax(abs(v(en) - v(xpa.vssi)))
let gd = vecmax(abs(v(en) - v(xpa.xcore.xbias.enbar)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: menbar_n (hv) peak $&pk V"
* mlpbar_p: hv, drain xpa.xcore.xbias.lpbar, gate lp, source xpa.vddi
let pk = vecmax(abs(v(xpa.xcore.xbias.lpbar) - v(xpa.vddi)))
let gs = vecmax(abs(v(lp) - v(xpa.vddi)))
let gd = vecmax(abs(v(lp) - v(xpa.xcore.xbias.lpbar)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: mlpbar_p (hv) peak $&pk V"
* mlpbar_n: hv, drain xpa.xcore.xbias.lpbar, gate lp, source xpa.vssi
let pk = vecmax(abs(v(xpa.xcore.xbias.lpbar) - v(xpa.vssi)))
let gs = vecmax(abs(v(lp) - v(xpa.vssi)))
let gd = vecmax(abs(v(lp) - v(xpa.xcore.xbias.lpbar)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: mlpbar_n (hv) peak $&pk V"
* mclamp: hv, drain iref, gate en, source xpa.vddi
let pk = vecmax(abs(v(iref) - v(xpa.vddi)))
let gs = vecmax(abs(v(en) - v(xpa.vddi)))
let gd = vecmax(abs(v(en) - v(iref)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: mclamp (hv) peak $&pk V"
* mpass: hv, drain xpa.xcore.xbias.ir, gate xpa.xcore.xbias.enbar, source iref
let pk = vecmax(abs(v(xpa.xcore.xbias.ir) - v(iref)))
let gs = vecmax(abs(v(xpa.xcore.xbias.enbar) - v(iref)))
let gd = vecmax(abs(v(xpa.xcore.xbias.enbar) - v(xpa.xcore.xbias.ir)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: mpass (hv) peak $&pk V"
* mb: lv, drain xpa.xcore.xbias.nb, gate xpa.xcore.xbias.nb, source xpa.vssi
let pk = vecmax(abs(v(xpa.xcore.xbias.nb) - v(xpa.vssi)))
let gs = vecmax(abs(v(xpa.xcore.xbias.nb) - v(xpa.vssi)))
let gd = vecmax(abs(v(xpa.xcore.xbias.nb) - v(xpa.xcore.xbias.nb)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > lv_peak_v
  let lv_peak_v = pk
end
echo "bias_off: mb (lv) peak $&pk V"
* mswitch_b: hv, drain xpa.xcore.xbias.nb, gate lp, source xpa.xcore.xbias.nb_low
let pk = vecmax(abs(v(xpa.xcore.xbias.nb) - v(xpa.xcore.xbias.nb_low)))
let gs = vecmax(abs(v(lp) - v(xpa.xcore.xbias.nb_low)))
let gd = vecmax(abs(v(lp) - v(xpa.xcore.xbias.nb)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: mswitch_b (hv) peak $&pk V"
* mb_low: lv, drain xpa.xcore.xbias.nb_low, gate xpa.xcore.xbias.nb, source xpa.vssi
let pk = vecmax(abs(v(xpa.xcore.xbias.nb_low) - v(xpa.vssi)))
let gs = vecmax(abs(v(xpa.xcore.xbias.nb) - v(xpa.vssi)))
let gd = vecmax(abs(v(xpa.xcore.xbias.nb) - v(xpa.xcore.xbias.nb_low)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > lv_peak_v
  let lv_peak_v = pk
end
echo "bias_off: mb_low (lv) peak $&pk V"
* moff_vb: hv, drain xpa.vb, gate xpa.xcore.xbias.enbar, source xpa.vssi
let pk = vecmax(abs(v(xpa.vb) - v(xpa.vssi)))
let gs = vecmax(abs(v(xpa.xcore.xbias.enbar) - v(xpa.vssi)))
let gd = vecmax(abs(v(xpa.xcore.xbias.enbar) - v(xpa.vb)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: moff_vb (hv) peak $&pk V"
* mlr: lv, drain xpa.xcore.xbias.cm, gate xpa.xcore.xbias.nb, source xpa.vssi
let pk = vecmax(abs(v(xpa.xcore.xbias.cm) - v(xpa.vssi)))
let gs = vecmax(abs(v(xpa.xcore.xbias.nb) - v(xpa.vssi)))
let gd = vecmax(abs(v(xpa.xcore.xbias.nb) - v(xpa.xcore.xbias.cm)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > lv_peak_v
  let lv_peak_v = pk
end
echo "bias_off: mlr (lv) peak $&pk V"
* mswitch_lr: hv, drain xpa.xcore.xbias.cm, gate lp, source xpa.xcore.xbias.cm_low
let pk = vecmax(abs(v(xpa.xcore.xbias.cm) - v(xpa.xcore.xbias.cm_low)))
let gs = vecmax(abs(v(lp) - v(xpa.xcore.xbias.cm_low)))
let gd = vecmax(abs(v(lp) - v(xpa.xcore.xbias.cm)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: mswitch_lr (hv) peak $&pk V"
* mlr_low: lv, drain xpa.xcore.xbias.cm_low, gate xpa.xcore.xbias.nb, source xpa.vssi
let pk = vecmax(abs(v(xpa.xcore.xbias.cm_low) - v(xpa.vssi)))
let gs = vecmax(abs(v(xpa.xcore.xbias.nb) - v(xpa.vssi)))
let gd = vecmax(abs(v(xpa.xcore.xbias.nb) - v(xpa.xcore.xbias.cm_low)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > lv_peak_v
  let lv_peak_v = pk
end
echo "bias_off: mlr_low (lv) peak $&pk V"
* mcas: hv, drain xpa.xcore.xbias.pg, gate xpa.xcore.xbias.ir, source xpa.xcore.xbias.cm
let pk = vecmax(abs(v(xpa.xcore.xbias.pg) - v(xpa.xcore.xbias.cm)))
let gs = vecmax(abs(v(xpa.xcore.xbias.ir) - v(xpa.xcore.xbias.cm)))
let gd = vecmax(abs(v(xpa.xcore.xbias.ir) - v(xpa.xcore.xbias.pg)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: mcas (hv) peak $&pk V"
* mpd: hv, drain xpa.xcore.xbias.pg, gate xpa.xcore.xbias.pg, source xpa.vddi
let pk = vecmax(abs(v(xpa.xcore.xbias.pg) - v(xpa.vddi)))
let gs = vecmax(abs(v(xpa.xcore.xbias.pg) - v(xpa.vddi)))
let gd = vecmax(abs(v(xpa.xcore.xbias.pg) - v(xpa.xcore.xbias.pg)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: mpd (hv) peak $&pk V"
* mps: hv, drain xpa.vr, gate xpa.xcore.xbias.pg, source xpa.vddi
let pk = vecmax(abs(v(xpa.vr) - v(xpa.vddi)))
let gs = vecmax(abs(v(xpa.xcore.xbias.pg) - v(xpa.vddi)))
let gd = vecmax(abs(v(xpa.xcore.xbias.pg) - v(xpa.vr)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: mps (hv) peak $&pk V"
* moff_pg: hv, drain xpa.xcore.xbias.pg, gate en, source xpa.vddi
let pk = vecmax(abs(v(xpa.xcore.xbias.pg) - v(xpa.vddi)))
let gs = vecmax(abs(v(en) - v(xpa.vddi)))
let gd = vecmax(abs(v(en) - v(xpa.xcore.xbias.pg)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: moff_pg (hv) peak $&pk V"
* mhr: hv, drain xpa.vr, gate xpa.vr, source xpa.xcore.xbias.xr
let pk = vecmax(abs(v(xpa.vr) - v(xpa.xcore.xbias.xr)))
let gs = vecmax(abs(v(xpa.vr) - v(xpa.xcore.xbias.xr)))
let gd = vecmax(abs(v(xpa.vr) - v(xpa.vr)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: mhr (hv) peak $&pk V"
* mswitch_level: hv, drain xpa.xcore.xbias.xlow, gate xpa.xcore.xbias.lpbar, source xpa.vssi
let pk = vecmax(abs(v(xpa.xcore.xbias.xlow) - v(xpa.vssi)))
let gs = vecmax(abs(v(xpa.xcore.xbias.lpbar) - v(xpa.vssi)))
let gd = vecmax(abs(v(xpa.xcore.xbias.lpbar) - v(xpa.xcore.xbias.xlow)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: mswitch_level (hv) peak $&pk V"
* moff_vr: hv, drain xpa.vr, gate xpa.xcore.xbias.enbar, source xpa.vssi
let pk = vecmax(abs(v(xpa.vr) - v(xpa.vssi)))
let gs = vecmax(abs(v(xpa.xcore.xbias.enbar) - v(xpa.vssi)))
let gd = vecmax(abs(v(xpa.xcore.xbias.enbar) - v(xpa.vr)))
if gs > pk
  let pk = gs
end
if gd > pk
  let pk = gd
end
if pk > hv_peak_v
  let hv_peak_v = pk
end
echo "bias_off: moff_vr (hv) peak $&pk V"
print lv_peak_v
print hv_peak_v
.endc
.end
