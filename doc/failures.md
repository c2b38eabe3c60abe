# Design failures met, with their causes and fixes

Each entry: what failed, the run that showed it, the cause, the fix (or why it is still open).
Figures are schematic figures at tt, 27 C, 1.8 V unless said otherwise. "Scratch runs" are the
design team's own ngspice decks on the same kit models and netlists, before the benches existed.

## F1. The plan's M1 (150-300 um at VB 0.45-0.5 V) gives no 12 mA
- Seen: a DC sweep of one sg13_lv_nmos, W = 200 um, L = 0.13 um, Vds = 0.7 V (scratch run, tt, 27 C):
  1.46 mA at Vgs = 0.5 V; 12-13 mA needs Vgs = 0.71-0.73 V. The plan's pair (W1 150-300 um, VB
  0.45-0.5 V, Iq 12-15 mA) cannot hold at once on this kit.
- Cause: the lv device carries about 7 uA/um at 0.5 V; 12 mA at 0.5 V would take about 1.7 mm.
- Fix: the bias point was chosen for deep class AB instead of the plan's Iq: first M1 = 600 um with
  Iq 6 mA (VB 0.50 V), then M1 = 250 um with Iq about 4.3 mA (VB 0.54 V at tt, F7).

## F2. Rollett K of 0.2-0.3 from 1 to 2.45 GHz with RG = 2.1 kohm
- Seen: scratch .sp run of the whole amplifier with the matches tuned, tt, 27 C: k_min 0.28 (at
  1.6 GHz), S11 and S22 near 0.98 below the band, S21 up to 16 dB at 2.2 GHz.
- Cause: lossless, high-Q matches on both sides of a stage with 15-20 dB of gain; nothing loads the
  ports below the band. Taking L_gnd out raised the gain and made K worse (-0.4): gain, not the VG2
  loop, set K here.
- Fix: RG from 2.1 kohm to 0.5 kohm (rppd 2 um x 3.6 um), which loads the gate over the whole band,
  and the input match re-synthesised for the lower Re Z(G). K min 1.12-1.6 over the nine corner
  points (scratch .sp runs), and 1.18-1.44 at tt over temperature (sparam bench). In the second cut
  (F7) a narrower M1 let RG return to 1.5 kohm with K min 1.16 (sparam bench, ff -40 C).

## F3. The hv device's drain conductance at 2.4 GHz is 10x its DC value
- Seen: AC admittance of one sg13_hv_nmos, 4 mm, 400 fingers, gate and source AC-grounded (scratch
  run): 3.5 mS at 1 MHz, 32 mS at 2.4 GHz; 4.2 mS with the device off. In the cascode, 10.7 mS at D.
- Cause: the kit's hv model carries a substrate network (rbulko = rwello = 0.002 ng/w ohm); the drain
  junction couples drain swing into the inner bulk node, and the body effect turns it into drain
  current. More fingers mean more substrate resistance in this model.
- Fix: M2 drawn with fewer, longer fingers (first 20 x 100 um; in the second cut 22 x 54.5 um, where
  more fingers gave gain at some cost in K, F7). The layout must give M2 the substrate contacts
  that the model's finger count assumes (pending with the drawn core).

## F4. A 4 mm M2 puts the X-node pole near 2 GHz
- Seen: scratch transient runs at tt: X swings from 0.15 V to 1.14 V with the drain only half used;
  the drain current lags M1's by about 50 degrees; |Z(X)| looking into M2's source is 13-17 ohm at
  2.4 GHz for 1 to 4 mm. With M1 = 600 um, 4 mm gave S21 of 8.8 dB against 12.5 dB with 2 mm.
- Cause: Cgs2 and the source junction of a 4 mm thick-oxide device (several pF) against gm2 of about
  0.1 S at the class-AB current: the cascode's current gain falls inside the band, and M1's current
  pulses move X instead of the drain.
- Fix: W2 = 2 mm in the first cut, 1.2 mm in the second (F7); the knee at DC stays near 0.35 V
  with 4 mm (scratch DC run, ss, -40 C). X still swings: see F6.

## F5. A 300 ohm upper divider leg holds VG2 too low for X's swing
- Seen: with R1 = 300 ohm, X idled at 0.56-0.80 V over the corners (scratch .op runs) and at 0.68 V at
  tt; the transient pulled X down to 0.1-0.15 V at the current peak and M1 into triode early.
- Cause: VG2 = VDD - R1 x I(divider); at 1.62 V there is no headroom left above VG2, and at 1.8 V a
  300 ohm leg took 0.25 V of it.
- Fix: R1 = 144 ohm (rsil 2 um x 40 um), the replica stack's lv diode 10 um: X idles at 0.77 V at tt
  (quiescent bench), VG2 at 1.71 V; VG2's source resistance 110 ohm (tau about 7 ns).
  Still open: at ff, 1.98 V X idles at 0.91 V, above the 0.85 V budget (R1 of the design review).

## F6. Output P1dB 9.6 dBm at tt: soft compression from X's swing
- Seen: psweep bench on the first cut (M1 600 um, M2 2 mm, RG 0.5 kohm, Iq 6 mA), tt, 27 C: op1db_dbm
  9.58, gain_ss_db 12.44, gain expansion 0.30 dB, psat 11.6 dBm. Scratch sweeps with Iq 12 mA: the gain
  falls from 4 dB below Psat.
- Cause: X's swing (F4): for 20 mA of fundamental drain current X moves by about 0.3 V, so M1 leaves
  saturation at the current peak while the drain still has headroom (X falls to 0.15 V at P1dB while
  D only reaches 0.6-0.7 V).
- Fix: see F7.

## F7. Second cut: deeper class AB, a narrower M2 and a higher RG
- Seen: a search of about 120 sizings in scratch sweeps (each with both matches re-synthesised):
  Iq is the strongest lever on OP1dB (about 10 % less Iq: +0.3-0.5 dB OP1dB through gain expansion,
  -0.5-0.7 dB S21); a narrower M2 (1.2-1.6 mm) gives +0.8-1.5 dB of S21 with OP1dB held; a narrower
  M1 (250 um) buys Rollett K at equal gain, so RG can rise again.
- Fix: M1 250 um (25 x 10 um), its replica 2 x 10 um (N = 12.5: Iq 3.75 mA by ratio, 4.3 mA measured, VB 0.54 V), M2 1.2
  mm (22 x 54.5 um), RG 1.5 kohm, both matches re-synthesised (input coil 11.65 nH). psweep bench, tt,
  27 C: op1db_dbm 10.40, pae_p1db_pct 27.0, gain_ss_db 14.51, expansion 0.94 dB. The budgets
  "W1 150-300 um" and "RG 2-5 kohm" hold again; "W2 2-4 mm" moved to 1.2 mm (X-node capacitance, F4).
- Still open: OP1dB at ss (8.35/7.41/6.39 dBm at -40/27/85 C) and at tt 85 C (9.44 dBm), psweep
  bench; at 1.62 V VG2 sits about 50 mV below the rail and X cannot idle higher.

## F8. The lv stress rows miss by 0.3 to 1.3 V at 1.98 V
- Seen: stress bench, every corner at 1.98 V, 3 dB past each corner's input P1dB: lv |Vds| 1.52-1.88 V,
  lv |Vgd| 2.10-2.50 V (limit 1.2 V); VG2 ripple 82-103 mV (budget 30 mV).
- Cause: (a) with M1 off, X floats up towards VG2 - Vth2 plus the coupling of the drain's swing, and
  VG2 rises with the rail (1.61 V at 1.62 V, 1.90 V at 1.98 V: the replica stack follows Vgs2 but the
  divider still passes a share of the rail); (b) the high-impedance gate (RG 1.5 kohm, a series-coil
  match with a voltage gain of about 4.5) swings to about -1.2 V at 3 dB past P1dB, in deep class AB.
- Fix: revision 2 of the stack (F9 onward): VG2 fed from a current source and referred to the core
  ground, M2 split into parallel instances, a wider M1 behind a low-Q gate.

## F9. An lv diode under the replica of M2 leaves the VR feed no headroom
- Seen: scratch DC runs of pa_bias with a stand-in stack, ss, -40 C, 1.62 V: an lv diode as the level
  under MHR needs at least 0.6 V, so VR sat near 1.6 V and the pmos feed left saturation.
- Cause: Vgs of the lv diode plus Vgs of the hv replica exceed the rail less the feed's dropout.
- Fix: RLEVEL, an rppd of about 93 ohm (low temperature drift), under MHR; the lv finger XMLR serves as
  the mirror's input instead.

## F10. The VR mirror had a stable zero-current state
- Seen: scratch transient from a rail ramp: VR sat at 45 mV; a 50 kohm start-up resistor was swamped
  by the divider's lower leg R2.
- Cause: the hv cascode MCAS had its gate on VR, so no current in the mirror held VR at zero.
- Fix: MCAS's gate on the IREF pin, lifted about 0.57 V by RCAS (rppd 1.9 kohm); the bias starts
  from a 0 to 1.98 V rail ramp at all nine corner points (scratch runs).

## F11. A 0.15 V dropout lets VG2 follow the rail by 60-86 mV
- Seen: vg2_rail bench on scratch stand-ins, ss: the shift was 60-86 mV with VG2 at VDD - 0.15 V at 1.62 V.
- Cause: the lv pmos reaches only 80-90 % of its saturated current at 0.13 V source-drain.
- Fix: a wide pmos at L = 1 um (MPS 6750 um, ratio 9 to MPD), and VG2 capped at about VDD - 0.19 V at
  1.62 V: shift 19-42 mV. The thawstack-pa architecture's VDD - 0.15 V budget moved to 0.19 V for it.

## F12. rsil's temperature drift lifts VG2 when hot
- Seen: scratch runs: VG2 about 38 mV higher at 85 C than at 27 C, with R2 of 1 kohm; ss, 85 C, 1.62 V
  became the tightest headroom point (MPS 0.184 V against a saturation voltage of 0.179 V).
- Cause: rsil's +3100 ppm/K raises the replica current through the divider's lower leg.
- Fix: R2 at 2 kohm (less of the feed through it), sized at ss, 85 C.

## F13. VG2 and VB settled slower than the power sweep holds for
- Seen: scratch current-step runs: tau(VG2) 15-18.6 ns with R1 at 32 ohm and a 600 um MHR; RB x CB
  13-19 ns with RB at 2 kohm, against the 12 ns the power sweep holds for.
- Fix: R1 9 ohm, MHR one 300 um unit fed 4.5 mA (VR's output 110-150 ohm), RB 0.9 kohm.

## F14. A replica drawn with other fingers than M2 is off by 18 mV
- Seen: MHR with 50 um fingers set VG2 18 mV off its value with 10 um fingers (scratch DC, tt).
- Cause: the hv model's width dependence (and its per-instance gate and substrate network).
- Fix: MHR drawn as one of M2's units, 30 fingers of 10 um.

## F15. X cannot idle in its 0.6-0.85 V window with VG2 below the rail's dropout
- Seen: vg2_rail bench with the revision-2 stack (schematic, scratch configuration): X idles at
  0.39-0.53 V at the nine corner points and both rails.
- Cause: about 3 mm of M2 at Iq needs Vgs2 of about 0.98 V at ss, -40 C; X at 0.6 V would need VG2 of
  about 1.58 V on a 1.62 V rail, where the feed must drop 0.19 V (F11).
- Fix: none that keeps both budgets: the stretch row x_idle_window stays missed, with the figure in
  signoff/pending. The lower X leaves more room for the lv stress rows at ff.

## F16. Rollett K of -0.4 at 3-8 GHz once the matches return to the core ground
- Seen: scratch .sp runs of revision 2 at tt: K -0.4 at 3-8 GHz, |S22| above 1 at 3-4 GHz.
- Cause: L_gnd is shared by M1's source and, through L_c and CG, by M2's gate; M2's drain and gate
  capacitance couple D into the core ground, so the ground's inductance closes a loop.
- Fix: a damped rail decap in pa_match_out (184 pF through 0.8 ohm of rsil, VDD to the core ground),
  a 20 ohm rsil in series with the gate, and a high-pass output match: K >= 1.71 at every corner point
  at lscale 1 and 2 (scratch runs with an ideal VR, then the sparam bench).

## F17. Negative resistance at the gate with a low-pass output match
- Seen: scratch .ac run at tt: -19 ohm at G near 5 GHz.
- Cause: the low-pass output match made D inductive above the band, and Cgd1 with the cascode fed it back.
- Fix: a high-pass output match (series 5.4 pF, shunt coil 6 nH); D sees about 45 ohm at 4-8 GHz.

## F18. A 110 pF rail decap resonates with L_gnd near 0.9 GHz
- Seen: K 0.52 at 0.93 GHz with lscale = 2 (scratch .sp run).
- Fix: 184 pF behind 0.8 ohm, which damps the resonance.

## F19. OP1dB 9.2 dBm at ss, 85 C with 14.6 mA idle; 9.9 dBm with the bias's 19 mA
- Seen: scratch psweep runs with an ideal VR (Iq 14.6 mA: 9.2 dBm), then the psweep bench with the
  integrated pa_bias (M1's replica one 10 um finger: Iq 19 mA, 9.91 dBm, PAE 19.1 %), ss, 85 C.
- Cause: soft gm compression of a shallow class-AB bias; the stack's gain compresses before the
  drain swing runs out.
- Fix: the output match load-pulled at ss, 1.62 V, 85 C, and a deeper bias: M1's replica 15 um (Iq
  about 14 mA): 10.85 dBm, PAE 23.1 % (psweep bench, ss, 85 C). Widening the replica alone lowered VR's
  feed too, since MLR mirrors the same node (7.6 dBm at 15 um, 3.2 dBm at 20 um): MLR now scales with it.

## F20. The gate passes 1.2 V above the core ground with a 500 um M1
- Seen: stress bench, tt, -40 C, 1.98 V, 3 dB past P1dB: lv |Vgs| 1.25 V; 0.55 V of gate amplitude at P1dB.
- Fix: M1 700 um (70 fingers of 10 um), which needs 0.43-0.46 V at P1dB; the 500 um budget moved.

## F21. xschem gave internal nets generated names
- Seen: netN in the netlists of the redrawn leaves.
- Cause: a wire's lab attribute does not name a net.
- Fix: lab_pin labels on VD1, N1, N2 and VDEC.

## F22. The extracted amplifier oscillates out of band: K 0.06 at 5.4 GHz
- Seen: sparam bench on the extracted core (bench/extracted.toml, since removed), tt, 27 C: K min 0.64 at 8.3 GHz, and
  0.06 at 5.4 GHz with lscale = 2, against 2.2 on the schematic; the drawn core is otherwise the
  schematic's.
- Cause: Magic extracts M2 one device a finger, 300 in all, so the hv model's fixed 35 ohm gate
  resistance, 3.5 ohm for ten instances on the schematic, falls to about 0.1 ohm. The schematic's
  stability had rested on it: CG (74 pF) and L_c resonate near 2.6 GHz, and above that the common
  gate's source admittance turns negative. The poly of ten 300 um instances has well under 1 ohm, so
  the extraction is the nearer of the two.
- Fix, in part: RD, an rsil of 4 ohm, in series with all of CG (the R-C damping branch now carries the
  whole bank; the small RD-CD branch beside CG did nothing, and an R-C branch to the core ground
  beside CG reached K 0.79 at most). Scratch .sp runs on the extracted netlist, lscale = 2: tt, K 0.71 /
  1.20 / 1.36 with 0.5 / 4 / 6 ohm; ff, -40 C, 0.77 / 0.92 / 1.04 / 1.16 with 4 / 6 / 8 / 11 ohm. RD
  costs OP1dB on the schematic (psweep bench, ss, 85 C): 10.85 / 9.49 / 9.16 / 7.87 dBm with 0 / 4 / 5
  / 11 ohm, since VG2 is then less of an AC ground. On the schematic the 4 ohm kept met neither
  row fully (doc/attempts/, op1db-1 to op1db-4); on the extracted core, which signoff signs since
  F23's fix, both rows hold with it (README, Results).

## F23. The extracted core simulates ten times slower than the schematic
- Seen: psweep and stress on the extracted core, ss, 85 C and ff, -40 C: neither finished within
  signoff's 30-minute run limit. A 10 ns transient of the psweep deck took 22 s extracted, and 11 s
  with either pa_bias or pa_cg_hv on its schematic (scratch runs, ss, 85 C).
- Cause: the extraction splits every finger into a device: 300 for M2, 225 and 25 for the bias's pmos
  mirror, 70 for M1, 30 for MHR, against about 25 multi-finger instances on the schematic.
- Fix: `make extract` extracts the leaves with Magic (layout/extract.tcl, capacitance only), and
  layout/reduce_netlist.py joins each device's parallel fingers into one device with m = count and
  the mean diffusion areas. Without resistance the fingers share all four nets, and the totals of
  width and diffusion area stay; the mean areas are the one approximation (F24 gives the check).
  signoff/thawstack.toml signs off on these netlists (the cells' `extracted` key); psweep at tt took
  1 min 48 s, and the whole `signoff run` about 6 minutes on 8 cores.

## F24. The merged extraction read S21 3 dB low
- Seen: sparam bench, tt, 27 C, on the first merged netlists: S21 12.07 dB, against 15.23 dB on
  signoff's own extraction of the same layout.
- Cause: Magic writes no pre_layout, so the kit's MOS cards kept their pre-layout estimate of overlap
  and fringe capacitance on top of the extracted wiring; signoff sets pre_layout=0 on its own extraction.
- Fix: layout/reduce_netlist.py sets pre_layout=0 on every MOS it writes: S21 15.245 dB and K 1.308,
  against 15.233 dB and 1.314 on signoff's extraction (sparam bench, tt, 27 C).

## F25. The operating point needed ngspice's transient fallback on the extracted core
- Seen: every bench of a `signoff run` on the merged netlists: "singular matrix: check node
  xpa.xcore.xcs.xrg_a_n500_n360#", then gmin and source stepping failed and the transient op converged.
- Cause: Magic names each resistor body as a net that only capacitors touch; it has no DC path.
- Fix: layout/reduce_netlist.py removes each such net by the star-mesh transform (exact for
  capacitors alone): seven nets in the three leaves, and no fallback in the sparam bench since.

## F26. Rollett K 0.77 with L_gnd doubled on the extracted core
- Seen: sparam bench on the extracted core (merged netlists), ff, -40 C, lscale = 2: K 0.770 at
  3.1 GHz (|S22| 0.87); 0.998 at ss, -40 C. The schematic had 1.35 there.
- Cause: the extracted core has more gain near 3 GHz than the schematic (F24: no pre-layout overlap
  capacitance), and the common-lead loop through L_gnd closes at that gain.
- Fix: RS, the series rsil at the gate, from 20 to 30 ohm (4 x 16 um). Scratch runs at ff, -40 C,
  lscale = 2: K 1.034 / 1.087 / 1.139 / 1.190 / 1.395 with l = 15 / 16 / 17 / 18 / 22 um, against
  S21 at ss, 85 C of 12.59 dB at 16 um and 12.19 dB at 18 um. 16 um holds both rows with margin.

## F27. The noise check hid every model figure once the bias moved
- Seen: the model bench at tt, 27 C on a scratch copy with MB drawn 45 um (Iq 2.2 mA, X idle 0.14 V):
  it stopped at the noise check, ".noise -165.65 dBm/Hz, more than 3 dB from the hand estimate
  -168.69 dBm/Hz", and printed no fit, IM3 or P1dB.
- Cause: the hand estimate holds the source, RS, RG and M1 only; with M1 starved, the noise of M2 and
  of the bias network is no longer small, and the bench treated the 3 dB bound as a run failure.
- Fix: the bench prints noise_hand_error_db, and the project's row noise_hand_error holds it to 3 dB
  (design review R10). The bench still stops when .noise gives no floor at all (as under KLU).

## F28. The model bench's fixed sweeps refused a design with low P1dB
- Seen: model bench at tt, 27 C on a scratch copy with R2 drawn 28.5 um: "the lowest step (-28.00 dBm)
  is only 17.38 dB below the input P1dB (-10.62 dBm); the fit needs 25 dB". With the sweep from
  -36 dBm, the fault vr_ratio at ff, -40 C stopped the same way (input P1dB -11.18 dBm, 24.82 dB).
- Cause: the fit's sweep started at -28 dBm, set from the nine corner points of run X (input P1dB
  -2.4 to +0.5 dBm), and the check sweep had fixed levels near that P1dB.
- Fix: the fit's sweep runs from -38 to +5 dBm in 1 dB steps (25 dB below an input P1dB down to
  -13 dBm), and the check sweep takes its levels from the fitted P1dB, half a dB between the fit's
  steps (bench/amsweep.py). A design whose output cannot reach 0 dBm per tone still stops the bench:
  the IM3 row has no value there.

## F29. Kept as drawn, M2's ten instances lost OP1dB and PAE at ss, 85 C
- Seen: psweep at ss, 85 C on the extraction with M2 as ten devices (the rest merged as before):
  OP1dB 9.30 dBm, PAE 17.76 %, gain 12.05 dB, against 10.80 dBm, 23.2 % and 12.58 dB with M2 merged
  into one device of 300 fingers (design review R26).
- Cause: the reduction joined fingers by their nets, so M2's ten instances became one, and the hv
  model's 35 ohm gate resistance and substrate network fell 30 times below the schematic's.
- Fix: Magic writes each generator cell as a subcircuit, and layout/reduce_netlist.py joins only the
  fingers of one drawn instance (w summed, ng, areas summed); copies of one generator cell are one
  device line with m, which the kit's MOS takes as that many instances
  (tests/test_instance_multiplier.py). The margin came back through the stage (F31).

## F30. With each instance kept, M1's gate lost 0.28 pF and the stage gained 2 dB
- Seen: sparam at tt, 27 C on the extraction kept as drawn: S21 16.13 dB and K 0.99 with lscale 2,
  against 14.16 dB and 1.63 merged; M1 alone reproduced it. Scratch .ac at tt, Vgs 0.6 V: M1's gate
  0.868 pF as 70 one-finger devices, 0.592 pF as one device of 70 fingers.
- Cause: the kit's lv card sets the outer fringe cfrw = 2e-16 / ng and does not switch it off with
  pre_layout, so each device carries one finger's outer fringe whatever its finger count. One device
  a finger counted it 70 times.
- Fix: none needed: the device now means what the schematic's device means. The design was retuned
  on it (F31); K with lscale 2 is the cost (F33).

## F31. The ideal rail had held K: with L_vdd, K fell to 0.56
- Seen: sparam at tt, 27 C on the first drawing of the whole core with L_vdd 0.5 nH: K 0.561, and
  below 0 with lscale 2; without L_vdd, 1.59.
- Cause: the ideal rail grounded the choke's cold end and the core through the rail decap (design
  review R24). With the bond, the supply and ground returns form a loop that the stage's gain closes.
- Fix: the stage was retuned on the schematic with L_vdd in place (output match for R_opt at ss,
  85 C: choke 2.7 nH, series 46 um cmim, shunt coil 11.6 nH; input match and RS, now a 37 ohm rppd),
  and D's pin moved to the units' middle (F34). Extracted: K >= 1.14 at lscale 1 at every corner.

## F32. One wide rppd bar shorted VG2 to VSS in the drawn core
- Seen: make extract after RD became one rppd of 80 um x 0.5 um: every M2 finger's gate on VSS in
  both Magic netlists of pa_core, no net VG2 left.
- Cause: layout/core.tcl puts the resistors upright in a bank; an 80 um wide bar reached the strap
  beside it.
- Fix: RD is two bars of 40 um x 0.5 um in parallel (the same 2.5 ohm); the extraction shows VG2
  again on every M2 gate, and LVS matches.

## F33. K with lscale 2 below 1 at 3.75 GHz on the extracted core
- Seen: sparam at ff, -40 C, lscale 2, extracted: K 0.012 at 3.75 GHz, abs(S22) 1.00 (VG2 loop).
- Cause: the extraction's higher gain near the loop's frequency (F30) with the doubled CG return.
- Open: RD damps it (5.9 ohm: K >= 1.05 everywhere) but costs OP1dB below 10 dBm at ss, 85 C.
  Three attempts are in doc/attempts/rollett-k-lscale2-*; the row stays pending.

## F34. A drain pin at the strap's end put 0.2 nH in series with D
- Seen: the first drawing of the whole core wrote l_drain 0.20 nH (an 8 um strap of 222 um from the
  units' middle to the D pin at its west end); dropping it raised K at tt from 0.56 to 0.83.
- Fix: D's pin sits at the units' middle, and each half of the strap is fed evenly by its units:
  l_drain 27 pH.

## F35. Magic's flattened hierarchy left the whole core's VDD to VSS negative
- Seen: make extract on pa_core: reduce refused "VDD to VSS -1.287e-14 F" after flattening the
  hierarchical netlist; the flat netlist of the same layout gives +74 fF.
- Cause: the parent's corrections of its children's capacitance do not add up across the leaves.
- Fix: layout/extract.tcl writes the hierarchical netlist (for the devices) and the flat one (for the
  capacitances); layout/reduce_netlist.py checks that both put the fingers on the same nets.

## F36. Magic writes generated layers only in the first GDS of a session
- Seen: LVS of pa_core found no resistors: pSD over rppd and EXTBlock over rsil were missing from the
  second GDS that one Magic session wrote.
- Fix: Magic writes only pa_core.gds; layout/split_gds.py (KLayout) cuts each leaf's GDS from it, and
  EXTBlock is a mask hint over rsil too. Vias of one cell over another's, and planes wider than 30 um
  (Slt.c), were redrawn the same day: the X straps of the two leaves sit 0.5 um apart joined on Metal3,
  and the planes are bars of at most 20 um.

## F37. MLR of four fingers shorted NB to PG in the drawn bias
- Seen: make extract after MLR became 34 um as four fingers of 8.5 um: signoff refused the
  extraction of pa_core before any row ran (14 nets in the layout, 15 in the schematic; NB and PG
  one net).
- Cause: not traced. The straps and the Metal2 stubs of MLR and MCAS, listed from both GDS files,
  show no crossing with a via; the short is below Metal2 or in the generator's gate ring.
- Fix: MLR is three fingers of 11.3 um (the same 34 um); the extraction has all 15 nets, and LVS of
  pa_bias and pa_core matches (signoff run signoff/thawstack_core.toml, SIGNOFF PASS).

## F38. The rated feed's resistor level shift set tau(VG2) at 31 ns on 2.4 mA
- Seen: the first hv feed (MPD/MPS sg13_hv_pmos, ratio 10; MHR 50 um over RLEVEL, about 250 ohm;
  R2 2 kohm of rsil), in scratch runs of a 20 uA step out of VG2 (the vg2_tau bench's first form,
  schematic, 2026-12-24): tau(VG2) 30.4 ns at tt, 27 C and 31.4 ns at ss, -40 C against the 30 ns
  budget; bias branches 2.36 mA at tt against 2 mA; in low power 77 ns on 1.25 mA against 1 mA.
- Cause: a level shift X drawn as a resistor carried by the feed current I adds X / I to VG2's source
  resistance (0.5 V over 1.8 mA, about 280 ohm, 21 ns with CG before MHR's own 1/gm), so the budget
  closes only on more current. R2's 2 kohm took 0.7 mA of the feed by itself.
- Fix: the replica (MHR over RLEVEL) runs on its own 0.1 mA feed, and a pmos source follower (MFOL,
  with its replica MPR) holds VR at the replica's level: VG2's source resistance is MFOL's 1/gm.
  tau(VG2) <= 11.1 ns at full power on 0.9 mA and <= 27.5 ns in low power on 0.44 mA (extracted,
  the same scratch bench); R2 is 40 kohm of rppd. The vg2_tau bench and its rows came with it.

## F39. rhigh came out of the extraction as rppd
- Seen: signoff run signoff/thawstack_core.toml with RSINK drawn as rhigh (1 x 70 um): LVS of
  pa_bias and pa_core failed, "rhigh: 0 in the layout, 1 in the schematic; rppd: 4 in the layout,
  3 in the schematic".
- Cause: not traced in Magic's technology file; the drawn rhigh bar extracts as an rppd device.
- Fix: RSINK is rppd, 1 x 180 um (47 kohm), with MPR at 20 uA; LVS of both cells then matches.

## F40. Low power missed either S21 at ss, 85 C or the rail power at 0 dBm output
- Seen: scratch power sweeps and S-parameters in low power (schematic, 2026-12-24), with the
  reference at 300 uA: M1 idling at 5.1 mA gave 15.39 mW from the rail at 0 dBm output (tt, 27 C;
  limit 15 mW) with S21 6.67 dB at ss, 85 C; at 4.2 mA, 14.59 mW but S21 5.47 dB (limit 6 dB).
- Cause: the class-AB idle that holds S21 at the slow, hot corner is most of the driven current at
  0 dBm output, and the reference's 300 uA and the follower's feed added 1.3 mW.
- Fix: the reference is 100 uA (M1's replica MB 6 um); MPS is 6 x MPD, so the follower runs on about
  0.25 mA in low power; M1 idles at about 4.9 mA (MB_LOW 12 um). The mode's rows in the README's
  results come from the sign-off run.

## F41. Low power overstresses M1's gate 3 dB past its own P1dB
- Seen: signoff run signoff/thawstack.toml of 2026-12-24 (01:10 UTC, on the design before RLEVEL
  became 36 um, extracted): lv_vgd_peak_lowpower 1.58 to 1.77 V and lv_vgs_peak_lowpower 1.53 to
  1.79 V at all nine corner points (limit 1.2 V); every other low-power row met.
- Cause: at 4.8 mA of idle the mode's gain expands about 2.9 dB before it compresses, and its
  output compresses at about the same drain swing as full power (the same load and rail), so its
  input P1dB lies near +8 dBm available, 9 dB above full power's, and M1's gate swings about 1.3 V.
- Tried: VG2 lowered in low power (twice) and more idle (doc/attempts/lv-gate-lowpower-1 to -3).
  At best the gate's peaks were 1.30 V (abs(Vgd)) and 1.32 V (abs(Vgs)), after S21 at 85 C or the
  idle and rail power rows had already failed. No bias lever within the mode's rows brings it under 1.2 V.
- Fix: not in this design. A limit on the gate's own excursion is needed: the guard's gate sense
  (thawstack-pa architecture, Ruggedness and stability; thawstack-pa design review, R41). The two
  rows stay pending with the three attempts and the sign-off run's figures.

## F42. The whole CI took 104 minutes against 75
- Seen: the landing CI of e89a49d passed in 6262 s on 8 cores. Timing one point of each bench
  alone (tt, 27 C, `signoff sim ... -j 1`, eight at once, 2026-12-24 07:50 to 08:15 UTC): low-power
  stress 752 s and psweep 695 s, full-power model 560 s, twotone 552 s, modes_change 339 s,
  stress 250 s, psweep 227 s, kick 166 s at each of its 36 points.
- Cause: three costs no figure needed. The kick bench settled for 320 to 400 ns at 1 ps steps,
  though a transient from the operating point with no drive starts settled. The low-power sweeps
  held 7 x 30 ns, since MFOL ran on a third of its feed in that mode. The sweeps stepped 1 dB
  through the linear range far below compression (the model's fit from -38 dBm, psweep and stress
  from 11 dBm under P1dB).
- Fix: kick starts its kicks 25 ns in (the same figures to five digits at tt, lp 1, lscale 2, and
  41 s in place of 166 s); MPS_LOW keeps MFOL's feed at 0.7 x in low power, so tau(VG2) there is at
  most 15.2 ns (vg2_tau at nine points) and the low-power sweeps hold 7 x 16 ns (the rail power at
  0 dBm output rose from 14.25 to 14.86 mW at tt, 27 C; S21 at ss, 85 C from 6.46 to 6.78 dB); the
  model's fit starts at -30 dBm, psweep's 1 dB steps at 6 dB under P1dB, and stress's at 7 dB
  under, as the modes bench's. The low-power stress bench at tt then took 430 s, and psweep at
  ss, 85 C 218 s with OP1dB 10.508 dBm, as before.
  The whole CI in a fresh clone of a7c3aa7 then took 57 minutes (run G, README, Results).

## F43. A planted fault stopped applying after a comment edit
- Seen: run F, `.ci/run` on e95731d: the faults check ended FAIL on vr_ratio, its patch refused
  by `patch` on cells/pa_bias.sch.
- Cause: the patch's hunk carried context lines of the schematic, and adding MPS_LOW with its comment
  above MPSR moved them, so the hunk no longer matched.
- Fix: the patch rebased on the schematic of a7c3aa7 (MPSR's finger count alone changes); run G
  caught it (S21 10.89 dB at tt, 85 C, 4 of 9 points below 12 dB). A patch whose context a later
  edit moves fails loudly in the faults check, as it should; rebase it with the edit.

## F44. make typ takes 5 minutes, not 3
- Seen: run I (each README command on its own fresh clone of bffea16, empty HOME, 8 cores): make typ
  took 294 s and make typ LP=1 456 s, against the 3 minutes aimed at.
- Cause: the power sweep is one 1.62 us transient (19 steps, each a 1 ns ramp and a 7 x 12 ns hold,
  design review R9) at T/100 steps (4.2 ps). ngspice's rusage on 50 ns of it at tt, 27 C: 12,008
  timepoints at 2.5 iterations each, of which the matrix load (evaluating the devices' models: 31 MOS
  and 15 MIM capacitors) took 4.43 s of 5.45 s, and factoring and solving 0.69 s. The low-power sweep holds
  7 x 16 ns. The S-parameters take 10 s beside it.
- Fix: none within the bench's rules. A shorter hold breaks R9, a coarser time step reads the gain
  0.1 dB low (bench/psweep.sp), and the solver's share is too small to matter. The README gives the
  times as measured.
