# thawstack-pa

thawstack-pa is a 2.4 GHz class-AB driver power amplifier for a low-power radio transmitter on
IHP SG13G2: a thin-oxide `sg13_lv_nmos` common source (M1, 250 um) under a thick-oxide
`sg13_hv_nmos` common gate (M2, 1.2 mm) whose gate is held at AC ground by a 66 pF `cap_cmim`,
biased in deep class AB by a replica current mirror from a bench reference (300 uA), with lumped
input and output matches to 50 ohm, on one 1.62-1.98 V rail from -40 to 85 C. The cascode gate
voltage VG2 comes from an `rsil` divider whose lower leg returns through a replica stack (hv over
lv), so that it follows M2's Vgs over process and temperature. This is the first cut: the whole
amplifier in transistors, signed in CI; its core is not drawn yet, so every figure below is a
schematic figure.

## Block diagram

```
 IREF (300 uA) --> pa_bias: M1 replica (VB), hv+lv replica stack (VR)
                     |VB                    |VR
 RFIN --[pa_match_in]-- G --RG (rppd)-- VB  |
 (CB, CS, L1 11.65 nH)  |                   VDD --R1 (rsil)-- VG2 --R2 (rsil)-- VR
                        M1 lv CS --X-- M2 hv CG (gate VG2) -- D    |
                        |                                     |    CG 66 pF (+RD-CD damping) to VSSC
                       VSSI          VDD --[LCH 2.2 nH]-- D --[LS, CP, CB]-- RFOUT
                                           (pa_match_out)
 thawstack_pa: VSSI --L_gnd 0.2 nH-- VSS,  VSSC --L_c 0.2 nH-- VSS  (x lscale)
```

| block | file | what it holds |
|---|---|---|
| pa_cs_lv | cells/pa_cs_lv.sch | M1 (25 x 10 um, L 0.13 um); RG rppd about 1.5 kohm from VB to G |
| pa_cg_hv | cells/pa_cg_hv.sch | M2 (22 x 54.5 um, L 0.45 um); rsil divider R1 144 ohm, R2 39 ohm; CG 66 pF and the RD-CD damping branch to VSSC; M2's bulk and the rsil bodies on VSS |
| pa_bias | cells/pa_bias.sch | M1 replica (2 x 10 um, N = 12.5: 3.75 mA by ratio, 4.3 mA measured with M1's drain at X), RB-CB filter on VB; replica stack MHR over MLR at VR |
| pa_match_in | cells/pa_match_in.sch | DC block 5 pF, shunt 0.37 pF, series coil 11.65 nH |
| pa_match_out | cells/pa_match_out.sch | drain choke 2.2 nH, series coil 0.25 nH, shunt 1.15 pF, DC block 5 pF |
| coil_q10 | spice/coil_q10.spice | L with series R for Q = 10 at 2.4 GHz, never drawn |
| pa_core | spice/pa_core.spice | pa_cs_lv + pa_cg_hv with wire-load estimates on G, X, D, VG2 |
| thawstack_pa | spice/thawstack_pa.spice | the whole amplifier, with L_gnd and L_c |

The leaf schematics are netlisted to `netlist/*.spice` by `make netlist` (generated files, committed).
The benches are plain ngspice decks in `bench/` (sparam, psweep with its post script, quiescent) and
one command bench (stress, `bench/stress.py`); `bench/rfmeas.py` holds the measurement code that
psweep and stress share (DFT, available power, PAE, the one P1dB definition), with known-answer tests
in `tests/test_rfmeas.py`.

## Results

All figures are **schematic** figures (no layout is drawn), from the run `signoff run
signoff/thawstack.toml` of commit 34198dd on 2026-12-22 (the design of this README; `make corners`
reproduces them with `signoff sim`). "Worst" is the worst value over the corner points the row names:
tt 1.80 V, ss 1.62 V (wcs passives), ff 1.98 V (bcs passives), each at -40, 27 and 85 C; the stress
rows at 1.98 V on every corner.

| row | limit | tt, 27 C | worst (where) | state |
|---|---|---|---|---|
| S21 at 2.4 GHz | >= 12 dB | 14.53 dB | 13.11 dB (ss 85 C) | met |
| Rollett K, 0.1-10 GHz | >= 1 | 1.22 | 1.04 (ff -40 C) | met |
| Rollett abs(Delta), 0.1-10 GHz | <= 1 | 0.953 | 0.954 (ss 85 C) | met |
| Output P1dB | >= 10 dBm | 10.40 dBm | 6.39 dBm (ss 85 C) | missed at ss (all three), tt 85 C |
| PAE at P1dB | >= 18 % | 27.0 % | 18.05 % (ss 85 C) | met |
| lv abs(Vds) peak, 1.98 V | <= 1.2 V | 1.70 V | 1.88 V (ff -40 C) | missed everywhere |
| lv abs(Vgd) peak, 1.98 V | <= 1.2 V | 2.30 V | 2.50 V (ff -40 C) | missed everywhere |
| hv abs(Vds) peak, 1.98 V | <= 3.3 V | 2.24 V | 2.35 V (ss -40 C) | met |
| hv abs(Vgd) peak, 1.98 V | <= 3.3 V | 1.31 V | 1.47 V (ff -40 C) | met |
| Quiescent power | <= 55 mW | 9.42 mW | (tt only) | met |
| Quiescent power, 30 mismatch samples | <= 55 mW | - | 10.07 mW (sample 30) | met |
| IM3 at 0 dBm per tone (model) | <= -25 dBc | - | - | not built (model) |
| model P1dB error | <= 1 dB | - | - | not built (model) |
| S11, 2.4-2.5 GHz (stretch) | <= -10 dB | -14.3 dB | -11.5 dB (ff -40 C) | met |
| OIP3 (model, stretch) | >= 18 dBm | - | - | not built (model) |
| project: K with lscale = 2 | >= 1 | 1.31 | 1.21 (ff -40 C) | met |
| project: abs(Delta) with lscale = 2 | <= 1 | 0.953 | 0.954 (ss 85 C) | met |
| project: abs(gain_ss - S21) | <= 0.3 dB | 0.018 dB | 0.025 dB (ss -40 C) | met |
| project: psweep reference back-off | >= 20 dB | 31.9 dB | 29.3 dB (ss 85 C) | met |
| project: stress reference back-off | >= 20 dB | 32.9 dB | 32.4 dB (ss 85 C) | met |
| project: X idle 0.6-0.85 V (stretch) | 0.6-0.85 V | 0.776 V | 0.941 V (ff -40 C) | missed at ff |
| project: VG2 ripple, 1.98 V (stretch) | <= 30 mV | 95 mV | 103 mV (tt -40 C) | missed everywhere |

Other figures of the same run at tt, 27 C: gain expansion 0.94 dB, input P1dB -3.1 dBm, Psat 12.1 dBm
(psweep); idle stack current 4.32 mA, rail current 5.23 mA, X idle 0.776 V, VG2 1.712 V (quiescent).
A run leaves all of them in `build/signoff/thawstack/spec/values.csv` and the bench logs.
What is not met or not built stands in `signoff/pending` with its figure and reason; the causes are
in `doc/failures.md`, and the design reviews' findings with what covers them in `doc/review.md`.

Not run: nothing on an extracted layout (the core is not drawn), no model, no two-tone transistor
run, no noise run.

## Commands

- `make typ` runs the main job on a fresh machine: the whole amplifier's S-parameters and its
  single-tone power sweep at tt, 27 C (about 2 minutes; a psweep run took 1 min 35 s on one thread).
- `make check` is the test command (CI runs it through `.ci/run`): the committed netlists equal a
  rebuild from the schematics, the known-answer tests of the measurement code pass (pytest), and
  `signoff run signoff/thawstack.toml` ends SIGNOFF PASS or SIGNOFF OPEN.

Also: `make netlist`, `make corners` (every bench at every corner point, with the 30 mismatch
samples), `make stress`.

The project needs `signoff` (on PATH; `signoff help`), its sign-off tool: it supplies the kit's
models, corners and cells to the benches and judges every row of the specification. Its last line
is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list, which is where this first cut stands. The limits are the
specification's, locked in `signoff/thawstack.limits.toml` (a copy of `../shared/lock`, never
edited); `signoff/thawstack.toml` includes it and adds the benches, cells, the project's own rows
and the faults. It also needs ngspice 45, xschem and the IHP SG13G2 kit under `$PDK_ROOT`, and
Python 3 with NumPy and pytest.
