# The project's review table

This table has one line for each finding of the thawstack-pa design review. It covers R1 to R11 on
the plan, R12 to R23 on the first cut, the second review's cases C1 to C3 (doc/design_review.rst),
and R24 to R34 on the extracted core.
Rows that name run W give that run's figures, on the design before the modes (commit 8a6ac06); run G
(README, Results) is the sign-off of today's design, with the follower bias and the modes: `.ci/run`
in a fresh clone of commit a7c3aa7, 2026-12-24 from 10:59 UTC, extracted, nine corner points.
Each line gives the test or run that covers the finding and its state.

The states are:
- **met**, with the run;
- **missed**, with the figure and the run;
- **pending**, with what the finding waits for.

"Run W" is `signoff run signoff/thawstack.toml` of 2026-12-23 (19:19 to 19:56 UTC) on commit
8a6ac06: the whole drawn core, pa_core, extracted with M2's ten instances as drawn, L_vdd and the drawn
straps' inductance in the top level. Its figures are **extracted** (capacitance only), the matches
from their schematics; nine corner points and 30 mismatch samples. "Run S" is the schematic of the
same commit at tt alone (README, Results). Findings closed on earlier designs say so where their
figure is not of run W.

| finding | covered by | state |
|---|---|---|
| R1 VG2 tracks Vgs2, not the rail; X idle 0.6-0.85 V | pa_bias: VR fed from a pmos copy of IREF into MHR, a replica of one M2 unit; `quiescent` and `vg2_rail` print x_idle_v; stretch row x_idle_window | VG2 tracks Vth2 (run W: rail shift 24.2-75.3 mV, see R12). X idle missed (stretch): 0.467-0.535 V (run W), below the window at every point (doc/failures.md F15) |
| R2 W2 2-4 mm, knee <= 0.5 V at ss/1.62 V | M2 = 10 x 300 um (3 mm); `psweep` at ss | see R14 |
| R3 VG2 cap >= 10 x Cgs2, ripple <= 30 mV, R-C damping | CG 74 pF (15 x Cgs2) behind RD 2.5 ohm; `stress` prints vg2_ripple_mv against the core ground | missed (stretch): 97.3-128.3 mV at 1.98 V (run W); RD adds to the ripple (F22) |
| R4 L_gnd and L_c kept after extraction; stability with lscale = 2 | LGND, LVDD and the drawn straps' inductance in spice/thawstack_pa.spice, scaled by lscale; rows rollett_k, rollett_delta and their lscale = 2 rows | lscale 1 met extracted: K >= 1.128 (run W). lscale 2 missed: K 0.0073 at ff, -40 C, 3.75 GHz (run W); pending with three attempts (doc/attempts/rollett-k-lscale2-*, F33) |
| R5 no harmonic shunt C at D; hv rows as D - X and D - VG2 | pa_match_out is high-pass (choke, series C, shunt coil), nothing shunts D; `stress` takes both hv rows at the same instant | met: hv abs(Vds) <= 2.74 V, abs(Vgd) <= 2.14 V at 1.98 V (run W) |
| R6 model AM-AM/AM-PM as odd polynomials >= 7th order; `twotone` | model/thawstack_model.py (order 11, relative least squares) and its tests on cubic, tanh and class-AB curves; `model` fits on 1 dB steps from -38 dBm, >= 25 dB below P1dB, and prints fit_error_db at the two-tone peak envelope (row model_fit_error); `twotone` at tt, 27 C and ss, 85 C (rows twotone_im3_error_typ, _margin) | met (run W): model IM3 -55.4 dBc at tt, -47.1 dBc worst (ss, 85 C); transistors -55.0 and -47.4 dBc, model within 0.42 dB; fit error <= 0.035 dB; model P1dB within 0.057 dB of an unseen sweep |
| R7 psweep's reference >= 20 dB below P1dB, gain_ss within 0.3 dB of S21, <= 1 dB steps, Pin = available power | `psweep` (19 steps, 1 dB apart from -6 to +5 dBm); rows gain_ss_error, psweep_reference_backoff; bench/rfmeas.py's P1dB search and its tests | met: gain_ss_error <= 0.013 dB, psweep back-off >= 32.3 dB in either mode, stress back-off >= 33.9 dB (run G); tests/test_rfmeas.py passes |
| R8 stress peaks over the whole held step, both entries, tmax <= T/200 | bench/stress.py: from_zero and from_below decks, maxima over each whole step | met: run at all nine points (run W) |
| R9 holds >= 7 tau; refuse a drifting step | tau_bias 12 ns in bench/psweep.sp; psweep_post.py and stress.py refuse a drifting step | met: no step refused in run W; the refusal itself is tested on synthetic data only |
| R10 KLU off in .noise; hand estimate beside the floor | bench/noisefloor.py: `.options sparse` and a log with no KLU; a lone rppd (RG's size) and a lone RS-sized resistor must give sqrt(4kTR) within 0.5 dB; hand estimate from the source, RS, RG and M1's units with .ac transfers (row noise_hand_error <= 3 dB) | met (run W): floor -153.9 to -155.0 dBm/Hz, hand estimate within 0.57 dB |
| R11 the gain is a lever for K | `sparam` at every corner point; RS trades S21 for K (F26) | S21 13.08-14.55 dB (run W), with RS 33 ohm |
| C1 lv Vds to M1's own source | `stress` takes max abs(v(X) - v(VSSI)) | met: lv abs(Vds) <= 0.87 V at the nine points (run W) |
| C2 M2's bulk on VSS; only CG's branch on VSSC | pa_cg_hv ports X D VG2 VR VSS VSSC; the layout has no tap on VSSC; fault vssc_tapped | met: LVS matches in `signoff run signoff/thawstack_core.toml` (2026-12-23, on 8a6ac06), and the planted tap on VSSC is caught |
| C3 one P1dB for all benches | bench/rfmeas.py's P1dB search; rows psweep_reference_backoff and stress_reference_backoff | met: gain_ss_error <= 0.012 dB, psweep back-off >= 33.1 dB, stress back-off >= 34.7 dB (run W) |
| R12 VG2 follows the rail | VR fed by a current source; bench `vg2_rail`, stretch row vg2_rail_shift (<= 50 mV) | VG2 follows Vth2: rail shift 24.2-75.3 mV (run W), missed (stretch) at the three ss points; it grew with MLR's larger feed current (doc/failures.md F12) |
| R13 the gate swings past the thin oxide's rating | M1 700 um behind a 201 ohm RG and a 33 ohm series rppd; `stress` row lv_vgs_peak (<= 1.2 V) | met: lv abs(Vgs) <= 1.06 V (run W) |
| R14 M2's current caps OP1dB at ss | M2 10 x 300 um; Iq about 13.6 mA; output match load-pulled at ss, 1.62 V, 85 C; `psweep` at ss | met extracted: OP1dB >= 10.53 dBm, PAE >= 23.2 % (ss, 85 C; run W). Missed at the crossing ss_bcs, 85 C: 9.68 dBm (doc/crossings.md). On the schematic four attempts were recorded (doc/attempts/) |
| R15 VG2's capacitor returns through its own bond | CG returns through VSSC, its own drawn Metal5 plane (l_cg_return 55 pH x lscale, spice/pa_core_straps.spice), to the core ground at M1's sources; stress takes VG2's ripple against VSSI | met in layout/core.tcl, spice/thawstack_pa.spice and bench/stress.py; ripple see R3 |
| R16 CI depends on a folder beside the clone | .ci/run names no folder beside the clone; `signoff run` compares the lock | met: .ci/run in a fresh clone in an empty folder with an empty HOME (the closing note gives the run) |
| R17 K has little margin at ff, -40 C | `sparam` at lscale 1 and 2 at every corner point | the least K is at ff, -40 C: see R4 |
| R18 the gate window | `stress` rows lv_vgd_peak and lv_vgs_peak at 1.98 V | met: lv abs(Vgd) <= 0.95 V, lv abs(Vgs) <= 1.06 V (run W) |
| R19 2 to 2.5 mm of M2 cannot carry 80 mA at ss, 85 C | W2 3 mm; `psweep` at ss | see R14 |
| R20 VG2 cannot reach 1.45-1.55 V at 1.62 V through a current source | a low-dropout pmos feed, VG2 about VDD - 0.19 V at 1.62 V (F11); `vg2_rail`, `quiescent`, `psweep` at ss | VG2 1.456 V at ss, -40 C, 1.62 V (run W, quiescent); OP1dB at ss, 85 C as R14 |
| R21 the input match loses 1.6-2.0 dB | `sparam` at ss, 85 C | S21 at ss, 85 C: 13.08 dB extracted (run W), with RS 33 ohm |
| R22 M2's finger width is a loss | 10 um fingers (the top of the hv card's range), 200 ohm of substrate resistance an instance; substrate ring around each M2 instance in the layout | S21 and OP1dB at ss as R14 and R21; fingers drawn as the model assumes (LVS match) |
| R23 one hv instance's gate resistance undoes the common gate | M2 as ten instances; the layout draws each as its own device, and the extraction keeps them (R26) | met: ten M2 instances in the extraction (tests/test_extracted_devices.py); the VG2 loop needs RD (F22) |
| R24 the rail is ideal | LVDD 0.5 nH x lscale in spice/thawstack_pa.spice; the rail decap at the choke's cold end on VDDI, returned to the core ground | met extracted, lscale 1: K >= 1.128, S21 >= 13.08 dB (run W); lscale 2 see R4 |
| R25 L_c a guess, the core's top level not drawn | pa_core drawn whole by layout/core.tcl; spice/pa_core_straps.spice generated from the drawing, compared with a redraw in make check (straps-check) | drawn: DRC and LVS pass for pa_core and each leaf (`signoff run signoff/thawstack_core.toml`, SIGNOFF PASS, on 8a6ac06); every row of run W on that extraction; K with lscale 2 see R4 |
| R26 the extraction merges M2's instances | layout/reduce_netlist.py keeps each drawn instance; tests/test_reduce_netlist.py, tests/test_extracted_devices.py, tests/test_instance_multiplier.py | met: M2 ten instances as on the schematic; OP1dB >= 10.53 dBm, PAE >= 23.2 % extracted (run W) |
| R27 the thin-oxide feed with no reference | MPD, MPS and every rail-fed bias device thick oxide; EN's off switches; bench modes (off_current, power_up at 1.98 V with IREF absent and EN low, ramps of 1 us and 100 us) | met (run G): with IREF absent and EN low through rail ramps of 1 us and 100 us to 1.98 V, lv peaks <= 0.29 V and hv <= 1.98 V at every corner point; off current <= 0.035 uA |
| R28 nothing shows the undriven amplifier is quiet | bench kick, row kick_decay at every corner point, lscale 1 and 2 | met: >= 91.8 dB (run W, ff, -40 C, lscale 2) |
| R29 one always-on mode | EN and LP (README, Pins and modes); rows off_current, quiescent_power_lowpower, rail_power_0dbm_lowpower, bias_current, bias_current_lowpower | met (run G): rail power at 0 dBm output in low power 14.86 mW and quiescent power 10.4 mW at tt; bias branches <= 0.97 mA, <= 0.70 mA in low power; off current see R27 |
| R30 the margin budgets do not close | stretch rows op1db_margin, s21_margin, pae_margin | met (run W): OP1dB >= 10.53 dBm, S21 >= 13.08 dB, PAE >= 23.2 %, all at ss, 85 C |
| R31 the low-power efficiency budget below class B | row rail_power_0dbm_lowpower (<= 15 mW at tt) | met (run G): 14.86 mW at tt, 27 C |
| R32 an EN fall under drive pulls VB ahead of VG2 | MOFF_VB and MOFF_VR sized so that VB and VG2 fall together; rows mode_change_lv_peak and mode_change_hv_peak (EN, LP and IREF each toggled under the full-power P1dB drive, 1.98 V, every corner point) | met (run G): lv peak <= 0.99 V (ss, -40 C), hv peak <= 2.55 V (tt, -40 C) through every change at every corner point |
| R33 a cascode unit switched off by its gate | low power scales M1's bias through MB_LOW, no unit switched; the low-power stress rows and the mode-change rows | no unit is switched off: met. Low-power lv abs(Vds) <= 0.91 V and the hv rows <= 2.98 V met (run G); lv abs(Vgd) and abs(Vgs) in low power missed, up to 1.86 and 1.78 V (run G, ss, 85 C): pending with three recorded attempts (doc/attempts/lv-gate-lowpower-1 to -3; doc/failures.md, F41); mode changes see R32 |
| R34 the bias budget closes only at full power | the follower bias (doc/failures.md, F38): rows vg2_tau, vg2_tau_lowpower, bias_current, bias_current_lowpower; every EN and LP switch thick oxide | met (run G): tau(VG2) <= 11.1 ns at full power and <= 15.2 ns in low power; bias branches as R29; MPD, MPS and every switch thick oxide (LVS of pa_bias, run G) |
