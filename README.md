# thawstack-pa

thawstack-pa is a 2.4 GHz class-AB driver power amplifier for a low-power radio transmitter, on IHP
SG13G2. Its signal path is a thin-oxide `sg13_lv_nmos` common source (M1, 700 um) under a thick-oxide
`sg13_hv_nmos` common gate (M2, ten 300 um instances). M2's gate VG2 is held at AC ground by a 74 pF
`cap_cmim` behind a 4 ohm damping rsil. The inputs and outputs are lumped matches to 50 ohm. It runs on
one 1.62-1.98 V rail, from -40 to 85 C.

A replica of M1 biases M1 in deep class AB (Iq about 14 mA) from a 300 uA bench reference. VG2 comes
from VR, which a pmos copy of that reference feeds into a replica of one M2 unit. VG2 therefore follows
M2's threshold, not the rail. The core (pa_cs_lv, pa_cg_hv, pa_bias) is drawn in Magic from the
netlists, checked and extracted in CI, and every row of the amplifier is signed on that extraction.

## Block diagram

```
 IREF (300 uA) --> pa_bias: M1 replica MB (VB); pmos copy of IREF into MHR (one M2 unit) (VR)
                     |VB                              |VR
 RFIN --[pa_match_in]-- G --RG (rppd)-- VB            VR --R1 9 ohm-- VG2 --R2 2 kohm-- VSS
 (CB, CS, L1 5 nH, RS 30 ohm)                                          |
                        M1 lv CS --X-- M2 hv CG x10 (gate VG2) -- D    RD 4 ohm -- CG 74 pF -- VSSC
                        |                                         |
                       VSSI        VDD --[choke 3 nH]-- D --[CB, shunt coil 6 nH]-- RFOUT  (pa_match_out,
                                                                         with a damped rail decap)
 thawstack_pa: VSSI --L_gnd 0.2 nH-- VSS;  VSSC --L_c 0.05 nH-- VSSI   (x lscale)
```

![The drawn core: pa_cs_lv, pa_cg_hv and pa_bias](doc/core_layout.png)

| block | file | what it holds |
|---|---|---|
| pa_cs_lv | cells/pa_cs_lv.sch | M1, 70 fingers of 10 um, L 0.13 um; RG, an rppd of 201 ohm from VB to G |
| pa_cg_hv | cells/pa_cg_hv.sch | M2 as ten 300 um instances (30 fingers of 10 um, L 0.45 um); rsil divider R1 from VR and R2 to VSS; RD (4 ohm) in series with CG (10 x 70 x 70 um) to VSSC |
| pa_bias | cells/pa_bias.sch | MB (15 um, M1's replica) with the RB-CB filter on VB; hv cascode MCAS; pmos mirror MPD/MPS (ratio 9, about 4.5 mA); MHR (one M2 unit) over RLEVEL at VR |
| pa_match_in | cells/pa_match_in.sch | DC block 5.4 pF, shunt 0.40 pF, coil 5 nH, series rsil 30 ohm to the gate |
| pa_match_out | cells/pa_match_out.sch | choke 3 nH, series 5.4 pF, shunt coil 6 nH (high-pass); rail decap 184 pF behind 0.8 ohm |
| coil_q10 | spice/coil_q10.spice | L with series R for Q = 10 at 2.4 GHz, never drawn |
| pa_core | spice/pa_core.spice | pa_cs_lv + pa_cg_hv |
| thawstack_pa | spice/thawstack_pa.spice | the whole amplifier, with L_gnd and L_c |

`make netlist` netlists the leaf schematics to `netlist/*.spice`; these are generated files, committed.
`make layout` draws the three core leaves into `build/layout/` with `layout/core.tcl`, which reads W,
L and finger counts from those netlists; no GDS is committed. `layout/render.py` makes the picture.
`make extract` extracts them with Magic (`layout/extract.tcl`, capacitance only), each generator cell
as a subcircuit. `layout/reduce_netlist.py` then flattens them, joins the fingers of each drawn instance
into one device as the schematic writes it (w summed, ng = its fingers, diffusion summed), and removes
the nets that only capacitors touch. So M2 stays ten devices, each with the hv model's own gate
resistance and substrate network (design review R26). The kit's lv cards divide the outer fringe
capacitance by ng: a netlist of one device a finger, such as signoff's own extraction, counts it once
a finger, 0.28 pF more at M1's gate than the schematic's device. The benches run on these netlists (`build/layout/CELL.extracted.spice`),
and signoff matches each against its schematic first. Magic writes its coupling capacitors in an
order that changes from build to build. One of pa_bias's (VDD to MPS's gate, 1.195 pF) came out 1 in
its sixth digit apart in two clean builds. Between the CI runs of commits 17ba207 and bbdfc33, the
rows im3_0dbm, oip3 and twotone_im3_error_typ then moved by up to 0.0003 dB at four corner points,
and every other figure of the table read the same.

The benches are plain ngspice decks in `bench/`: sparam, psweep with its post script, quiescent,
vg2_rail, and one short bench for each drawn leaf. stress, model and twotone are command benches
(`bench/stress.py`, `bench/model.py`, `bench/twotone.py`); `bench/runner.py` writes and runs their
decks. `bench/rfmeas.py` holds the measurement code that every power bench shares: DFT, available
power, PAE and the one P1dB definition. Its known-answer tests are in `tests/test_rfmeas.py`.

## The behavioural model

`model/thawstack_model.py` is a quasi-memoryless complex baseband model, y = G(|x|) exp(j Phi(|x|)) x / |x|,
with the complex gain an odd polynomial of order 11 in |x|. It is fitted by relative least squares on
a transistor sweep, so that gain expansion and the cubic term near threshold are held (design review
R6). It carries an output noise floor, and gives the two-tone spectrum at 1 MHz spacing, IM3, the spot
OIP3 at the stated tone level and the dynamic range. The file's docstring gives the equations. Its
known-answer tests (`tests/test_model.py`) use a cubic stage (IM3 and OIP3 in closed form), a tanh
stage (P1dB) and a class-AB curve with gain expansion.

The `model` bench fits it at each corner point, on the extracted core:

| step | what it does | row |
|---|---|---|
| resistor noise | a lone rppd like RG and a lone rsil like RS make sqrt(4kTR) in `.noise` (within 0.5 dB), else the bench stops | - |
| noise floor | `.noise` at 2.4 GHz with the sparse solver (KLU off) and a noiseless load, beside a hand estimate from the source, RS, RG and M1 (gamma 2/3, with `.ac` transfers) | noise_hand_error |
| fit | a transistor sweep from -38 to +5 dBm available in 1 dB steps, each held 7 x tau_bias; the model fitted on its AM-AM and AM-PM | model_fit_error (at the two-tone peak envelope) |
| check | a second transistor sweep at levels half a dB between the fit's; P1dB of both with the one definition | model_p1db_error |
| two tones | the model at 0 dBm output per tone | im3_0dbm, oip3 |

It prints im3_dbc, oip3_dbm, p1db_error_db, fit_error_db, noise_floor_dbm_hz and dynamic_range_db
(OP1dB less the floor in 1 MHz), and writes model_fit.csv, model_check.csv and model_twotone.csv into
its run folder. `twotone` measures what the model's missing memory costs: it fits the model the same
way, drives the transistors with two tones at 2400 and 2401 MHz at the model's level for 0 dBm per
tone (checked to 0.25 dB, at most three runs), and records 1 us after 125 ns of settling. It prints
the transistors' IM3 beside the model's at the same tone power, at tt, 27 C and at ss, 85 C, where
the model's IM3 margin is least.

## Results

Run M is `signoff run signoff/thawstack.toml` of 2026-12-23 (07:02 to 07:28 UTC, 25 min 28 s on 8
cores), on the tree of commit ca8c1a5 (less one unused import that the commit removed from
bench/noisefloor.py), whose circuits are those of commit 313bed2; it ended **SIGNOFF PASS**. Its figures are **extracted**: pa_cs_lv, pa_cg_hv and pa_bias come from their layout, and
the lumped matches from their schematics. signoff's table says "met on the schematic" for that
reason. The model rows are tagged **model**: the model fitted at that corner point on the extracted
core. Every row that run X (the same configuration on 313bed2, before the model) also measured reads
the same in run M to eight digits. Run S is `signoff sim signoff/thawstack.toml BENCH --corner tt
--at temp=27 --schematic` of the same design, one bench at a time (stress also at vdd=1.98):
**schematic**, tt alone. `doc/datasheet.md` is generated from run M.

"Worst" is the worst value over the corner points that the row names: tt 1.80 V, ss 1.62 V (wcs
passives) and ff 1.98 V (bcs passives), each at -40, 27 and 85 C. The stress rows are taken at 1.98 V
at every corner.

| row | limit | schematic, tt 27 C (run S) | extracted, tt 27 C (run M) | extracted worst (where, run M) | state |
|---|---|---|---|---|---|
| S21 at 2.4 GHz | >= 12 dB | 14.62 dB | 14.16 dB | 12.59 dB (ss 85 C) | met |
| Rollett K, 0.1-10 GHz | >= 1 | 2.50 | 1.82 | 1.38 (ff -40 C) | met |
| Rollett abs(Delta), 0.1-10 GHz | <= 1 | 0.707 | 0.901 | 0.917 (ff -40 C) | met |
| Output P1dB | >= 10 dBm | 11.43 dBm | 12.73 dBm | 10.80 dBm (ss 85 C) | met |
| Output P1dB, tt alone | >= 10 dBm | 11.43 dBm | 12.73 dBm | - | met |
| PAE at P1dB | >= 18 % | 22.3 % | 28.7 % | 23.2 % (ss 85 C) | met |
| lv abs(Vds) peak, 1.98 V | <= 1.2 V | 0.79 V | 0.72 V | 0.80 V (ss 85 C) | met |
| lv abs(Vgd) peak, 1.98 V | <= 1.2 V | 0.84 V | 0.92 V | 0.99 V (ss -40 C) | met |
| hv abs(Vds) peak, 1.98 V | <= 3.3 V | 2.68 V | 2.64 V | 2.78 V (tt -40 C) | met |
| hv abs(Vgd) peak, 1.98 V | <= 3.3 V | 1.94 V | 1.95 V | 2.12 V (ff -40 C) | met |
| Quiescent power | <= 55 mW | 35.6 mW | 35.6 mW | (tt only) | met |
| Quiescent power, 30 mismatch samples | <= 55 mW | - | - | 40.9 mW (sample 6) | met |
| IM3 at 0 dBm per tone (model) | <= -25 dBc | - | -45.7 dBc | -44.0 dBc (ss 85 C) | met |
| model P1dB error | <= 1 dB | - | 0.051 dB | 0.062 dB (tt 85 C) | met |
| S11, 2.4-2.5 GHz (stretch) | <= -10 dB | -21.4 dB | -16.8 dB | -13.4 dB (ss 85 C) | met |
| OIP3 (model, stretch) | >= 18 dBm | - | 22.85 dBm | 21.99 dBm (ss 85 C) | met |
| project: K with lscale = 2 | >= 1 | 2.39 | 1.63 | 1.09 (ff -40 C) | met |
| project: abs(Delta) with lscale = 2 | <= 1 | 0.687 | 0.887 | 0.901 (ff -40 C) | met |
| project: lv abs(Vgs) peak, 1.98 V | <= 1.2 V | 0.96 V | 1.03 V | 1.09 V (ss -40 C) | met |
| project: abs(gain_ss - S21) | <= 0.3 dB | 0.006 dB | 0.015 dB | 0.016 dB (ss 85 C) | met |
| project: psweep reference back-off | >= 20 dB | 32.8 dB | 34.6 dB | 32.7 dB (ss -40 C) | met |
| project: stress reference back-off | >= 20 dB | 33.5 dB | 35.4 dB | 34.5 dB (ff -40 C) | met |
| project: X idle 0.6-0.85 V (stretch) | 0.6-0.85 V | 0.473 V | 0.473 V | 0.430 V (ff -40 C) | missed everywhere |
| project: VG2 ripple, 1.98 V (stretch) | <= 30 mV | 135 mV | 143 mV | 169 mV (ss 85 C) | missed everywhere |
| project: VG2 rail shift (stretch) | <= 50 mV | 28.4 mV | 28.4 mV | 52.1 mV (ss 85 C) | missed at ss 85 C |
| project: abs(model IM3 - transistor IM3), twotone | <= 3 dB | - | 0.39 dB | 0.18 dB (ss 85 C, its one other point) | met |
| project: model fit error at the two-tone peak envelope | <= 0.2 dB | - | 0.034 dB | 0.050 dB (tt -40 C) | met |
| project: abs(.noise floor - hand estimate) | <= 3 dB | - | 0.61 dB | 0.66 dB (tt 85 C) | met |

The extracted core has less gain but more power than the schematic. The schematic's MOS carry the
kit's pre-layout estimate of overlap and fringe capacitance (pre_layout=1); the extraction replaces it
with Magic's wiring capacitance and sets pre_layout=0, as signoff does with its own extraction
(doc/failures.md, F24). Stability was set on the extraction: RS, 30 ohm in series with the gate, holds K
with L_gnd doubled at ff, -40 C (F26), and RD, 4 ohm in series with CG, damps the VG2 loop (F22).

The drawn core passes its own sign-off, `signoff run signoff/thawstack_core.toml` (kind analog, tt and
two extremes). DRC shows zero errors and LVS matches for pa_cs_lv, pa_cg_hv and pa_bias. Each leaf's
own row is met, and the planted layout fault (a substrate tap on VSSC) is caught by lvs:pa_cg_hv.

Outside the locked corners, OP1dB misses by 0.13 dB at ss with best-case passives, 85 C (9.87 dBm);
that crossing and the others are in `doc/crossings.md`. Everything not met or not built stands in
`signoff/pending`, each row with its figure and reason. The design failures are in `doc/failures.md`,
and the review findings with what covers them in `doc/review.md`. Four attempts on OP1dB, made on the
schematic before the rows were signed extracted, are in `doc/attempts/`.

The model agrees with the transistors. Its P1dB is within 0.062 dB of a transistor sweep it was
never fitted on, and its IM3 is within 0.39 dB of the transistors' two-tone (-46.2 dBc at tt, 27 C;
-43.8 dBc at ss, 85 C). The gain expands by only 0.003 dB at tt before it compresses, so IM3 at
0 dBm per tone sits 19 dB inside the limit; design review R6 expected -25 to -35 dBc from a deeper bias. The model's IM5 (-64.8 to -70.9 dBc) reads 14 to
20 dB above the transistors' (-79.6 and -86.9 dBc at the two twotone points), so you should not
take IM5 from the model. The output noise floor is -154.0 to -154.5 dBm/Hz and the dynamic range
105.2 to 108.6 dB over the nine points. The fault vr_ratio draws MPS with 100 fingers in place of
225. At tt, 27 C it lowers VG2 by 0.37 V and OP1dB by 11.5 dB, and the model's IM3 reads -19.4 to
-21.2 dBc at all nine points in run M. signoff's faults check catches it on spec:im3_0dbm.

Not run: mismatch samples on the RF benches, and the transistor two-tone at the other seven corner
points (doc/datasheet.md, Runs not made, has the whole list).

## Commands

| command | what it does |
|---|---|
| `make typ` | the whole amplifier's S-parameters and power sweep at tt, 27 C (extracted core; about 2 minutes) |
| `make corners` | every bench at every corner point, with the 30 mismatch samples |
| `make stress` | device peaks at 1.98 V, 3 dB past P1dB, every corner point |
| `make layout` | draw the core leaves into build/layout/ (seconds) |
| `make extract` | extract them and reduce the netlists the benches use (seconds) |
| `make core` | the layout, its extraction, the leaf benches, and sparam, psweep, quiescent and vg2_rail on the extracted core at tt |
| `make model` | fit the model at tt, 27 C and print its spectra and figures (about 4 minutes a corner point in run M) |
| `make twotone` | the transistors' two-tone at tt, 27 C beside the model's IM3 |
| `make datasheet` | `doc/datasheet.md` and its plots from the last `signoff run signoff/thawstack.toml` in `build/signoff/thawstack` |
| `make check` | the test command |

`make check` is the test command, and CI runs it through `.ci/run`. It checks four things:
- the committed netlists equal a rebuild from the schematics;
- the known-answer tests of the measurement code, the model, the datasheet generator and the
  extraction's reduction pass (pytest);
- the layout builds and is extracted;
- `signoff run` ends SIGNOFF PASS or SIGNOFF OPEN for each configuration in `signoff/`
  (thawstack.toml, thawstack_core.toml).

## Tools

The project needs `signoff`, its sign-off tool, on PATH (`signoff help`). It supplies the kit's models,
corners and cells to the benches, and it judges every row of the specification and the drawn core.
Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

The limits are the specification's, locked in `signoff/thawstack.limits.toml`. This is a copy of the
specification's lock and is never edited. `signoff/thawstack.toml` includes it and adds the benches,
the cells, the project's own rows and the faults.

The project also needs ngspice 45, xschem, Magic, Netgen, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3 with NumPy, matplotlib (for the datasheet's plots) and pytest.
