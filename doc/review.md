# The project's review table

One line for each finding of the design review of the plan (`design-review.md`, R1 to R11) and of the
second review (issue 4, cases C1 to C3): the test or run that covers it, and its state. States: met
(with the run), missed (with the figure and the run), pending (with what it waits for). Figures are
schematic figures; "signoff run" is `make check` of the commit named in the README's results table.

| finding | covered by | state |
|---|---|---|
| R1 VG2 tracks Vgs2, not the rail; X idle 0.6-0.85 V | pa_bias replica stack (MHR over MLR) on the divider's lower leg; `quiescent` prints x_idle_v at all nine corner points; stretch row x_idle_window | missed (stretch): x_idle_v 0.611-0.941 V over the nine points; 0.91-0.94 V at ff (1.98 V), where VG2 still follows part of the rail (signoff run, commit 34198dd); the corners issue |
| R2 W2 2-4 mm, knee <= 0.5 V at ss/1.62 V/-40 C | `psweep` at ss -40 and 85 C (op1db, pae); M2 = 2 mm (doc/failures.md F4) | missed: op1db 8.35/7.41/6.39 dBm at ss -40/27/85 C (limit 10); W2 moved to 1.2 mm, since 2-4 mm lost 1-5 dB of S21 to the X-node capacitance (doc/failures.md F4, F7); the corners issue |
| R3 VG2 cap >= 10 x Cgs2, ripple <= 30 mV, R-C damping, no series R at M2's gate | pa_cg_hv: CG 66 pF against Cgs2 about 3 pF, RD-CD branch to VSSC; `stress` prints vg2_ripple_mv; stretch row vg2_ripple | missed (stretch): vg2_ripple_mv 82-103 at the nine points, 1.98 V (budget 30); CG is about 30 x Cgs2; the corners issue |
| R4 L_gnd and L_c stay after extraction; stability with lscale = 2 | thawstack_pa.spice holds LGND and LC scaled by lscale; `sparam` rows rollett_k, rollett_delta (lscale = 1) and rollett_k_lscale2, rollett_delta_lscale2 | met: k_min >= 1.04 (ff -40 C) and >= 1.21 with lscale = 2; delta_max <= 0.955 (signoff run, commit 34198dd) |
| R5 no harmonic shunt C at D; hv rows as D - X and D - VG2 | pa_match_out has no shunt C at D (CP sits behind LS); `stress` takes hv_vds as max abs(v(D) - v(X)) and hv_vgd as max abs(v(D) - v(VG2)) at the same instant | met: hv_vds_peak_v <= 2.35 V, hv_vgd_peak_v <= 1.47 V at the nine points, 1.98 V. The output network's loss, 0.6-0.7 dB with the choke counted, is a synthesis estimate (scratch), not a bench figure |
| R6 the model's AM-AM/AM-PM as odd polynomials >= 7th order; `twotone` on transistors | not built (model and twotone bench) | pending: the model issue |
| R7 psweep's reference: first step >= 20 dB below P1dB, gain_ss within 0.3 dB of S21, <= 1 dB steps, Pin = available power | `psweep` (29 steps from -35 dBm, 1 dB steps from -18 to +6 dBm); rows gain_ss_error and psweep_reference_backoff; bench/rfmeas.py's P1dB search, tested in tests/test_rfmeas.py | met: gain_ss_error_db <= 0.025, ref_backoff_db >= 29.3 at the nine points; tests/test_rfmeas.py (21 tests) pass |
| R8 stress peaks over the whole held step, ramp included, both entries, tmax <= T/200 | `stress` (bench/stress.py): from_zero and from_below decks, maxima over each whole step | run at the nine points (signoff run, commit 34198dd); its lv rows miss (F8) |
| R9 holds >= 7 tau; refuse a drifting step | psweep's tau_bias parameter (12 ns: RB x CB in pa_bias, the slowest); bench/psweep_post.py refuses a step whose Idd, V(G) or V(VG2) drifts; tested on synthetic data in tests/test_rfmeas.py | met: every step of every psweep run settled (largest drift 0.018 mV on V(G)); the refusal itself is tested only on synthetic data |
| R10 KLU off in .noise; hand estimate beside the floor | not built (model bench's .noise) | pending: the model issue |
| R11 gain budget 18-24 dB; gain is a lever for K | `sparam` s21_db and k_min at every corner point | S21 13.1-15.6 dB at the nine points: above the 12 dB limit, below the plan's 18-24 dB budget; gain was traded for OP1dB (deep class AB) and for K (F2, F7) |
| C1 lv Vds to M1's own source (core side of L_gnd), not bench ground | `stress` takes lv_vds as max abs(v(X) - v(VSSI)) | met: in bench/stress.py; run at the nine points |
| C2 pa_cg_hv has a VSS port for M2's bulk and the rsil bodies; only the VG2 cap and its damping return to VSSC | cells/pa_cg_hv.sch (ports X D VG2 VDD VR VSS VSSC); scripts/netlist.sh checks the port order | met in the schematic; the layout part (no substrate tap on VSSC) pending with the drawn core |
| C3 one P1dB for all benches, above any expansion, against the gain >= 20 dB below P1dB at the bench's own corner and rail | bench/rfmeas.py (p1db search shared by psweep and stress); rows psweep_reference_backoff and stress_reference_backoff | met: both benches use rfmeas.p1db; stress_reference_backoff >= 32.4 dB, psweep_reference_backoff >= 29.3 dB. The search itself refuses a reference less than 20 dB below P1dB, so these rows print the figure that the search already guards |
