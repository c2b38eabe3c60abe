# thawstack-pa

thawstack-pa is a 2.4 GHz class-AB driver power amplifier for a low-power radio transmitter, on IHP
SG13G2. Its signal path is a thin-oxide `sg13_lv_nmos` common source (M1, 700 um) under a thick-oxide
`sg13_hv_nmos` common gate (M2, ten 300 um instances). M2's gate VG2 is held at AC ground by a 74 pF
`cap_cmim` behind a 4 ohm damping rsil. The inputs and outputs are lumped matches to 50 ohm. It runs on
one 1.62-1.98 V rail, from -40 to 85 C.

A replica of M1 biases M1 in deep class AB (Iq about 14 mA) from a 300 uA bench reference. VG2 comes
from VR, which a pmos copy of that reference feeds into a replica of one M2 unit. VG2 therefore follows
M2's threshold, not the rail. The core (pa_cs_lv, pa_cg_hv, pa_bias) is drawn in Magic from the
netlists, checked and extracted in CI. The amplifier's rows are signed on the schematic; the reason is
under Results.

## Block diagram

```
 IREF (300 uA) --> pa_bias: M1 replica MB (VB); pmos copy of IREF into MHR (one M2 unit) (VR)
                     |VB                              |VR
 RFIN --[pa_match_in]-- G --RG (rppd)-- VB            VR --R1 9 ohm-- VG2 --R2 2 kohm-- VSS
 (CB, CS, L1 5 nH, RS 20 ohm)                                          |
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
| pa_match_in | cells/pa_match_in.sch | DC block 5.4 pF, shunt 0.40 pF, coil 5 nH, series rsil 20 ohm to the gate |
| pa_match_out | cells/pa_match_out.sch | choke 3 nH, series 5.4 pF, shunt coil 6 nH (high-pass); rail decap 184 pF behind 0.8 ohm |
| coil_q10 | spice/coil_q10.spice | L with series R for Q = 10 at 2.4 GHz, never drawn |
| pa_core | spice/pa_core.spice | pa_cs_lv + pa_cg_hv |
| thawstack_pa | spice/thawstack_pa.spice | the whole amplifier, with L_gnd and L_c |

`make netlist` netlists the leaf schematics to `netlist/*.spice`; these are generated files, committed.
`make layout` draws the three core leaves into `build/layout/` with `layout/core.tcl`, which reads W,
L and finger counts from those netlists; no GDS is committed. `layout/render.py` makes the picture.

The benches are plain ngspice decks in `bench/`: sparam, psweep with its post script, quiescent,
vg2_rail, and one short bench for each drawn leaf. stress (`bench/stress.py`) is a command bench.
`bench/rfmeas.py` holds the measurement code that psweep and stress share: DFT, available power, PAE and
the one P1dB definition. Its known-answer tests are in `tests/test_rfmeas.py`.

## Results

Run S is `signoff run signoff/thawstack.toml` of commit cd8550b, 2026-12-23: **schematic**, nine corner
points. Run E is `signoff sim bench/extracted.toml sparam -j 4` and `make core` of the same commit:
**extracted**, capacitance only.

"Worst" is the worst value over the corner points that the row names: tt 1.80 V, ss 1.62 V (wcs
passives) and ff 1.98 V (bcs passives), each at -40, 27 and 85 C. The stress rows are taken at 1.98 V
at every corner.

| row | limit | schematic, tt 27 C | extracted, tt 27 C | worst (where) | state |
|---|---|---|---|---|---|
| S21 at 2.4 GHz | >= 12 dB | 15.75 dB | 15.23 dB | 14.43 dB schematic, 13.92 dB extracted (ss 85 C) | met |
| Rollett K, 0.1-10 GHz | >= 1 | 1.84 | 1.31 | 1.48 schematic, 1.023 extracted (ff -40 C) | met |
| Rollett abs(Delta), 0.1-10 GHz | <= 1 | 0.711 | 0.906 | 0.725 schematic, 0.920 extracted (ff -40 C) | met |
| Output P1dB | >= 10 dBm | 11.31 dBm | not run | 9.49 dBm schematic (ss 85 C) | missed at ss 85 C |
| Output P1dB, tt alone | >= 10 dBm | 11.31 dBm | not run | - | met (schematic) |
| PAE at P1dB | >= 18 % | 22.2 % | not run | 17.72 % schematic (ff 85 C) | missed at ff 85 C |
| lv abs(Vds) peak, 1.98 V | <= 1.2 V | 0.78 V | not run | 0.86 V schematic (ss 85 C) | met (schematic) |
| lv abs(Vgd) peak, 1.98 V | <= 1.2 V | 0.83 V | not run | 0.93 V schematic (ss -40 C) | met (schematic) |
| hv abs(Vds) peak, 1.98 V | <= 3.3 V | 2.66 V | not run | 2.87 V schematic (ss -40 C) | met (schematic) |
| hv abs(Vgd) peak, 1.98 V | <= 3.3 V | 1.93 V | not run | 2.10 V schematic (tt -40 C) | met (schematic) |
| Quiescent power | <= 55 mW | 35.6 mW | 35.6 mW | (tt only) | met |
| Quiescent power, 30 mismatch samples | <= 55 mW | - | - | 39.5 mW schematic (sample 1) | met |
| IM3 at 0 dBm per tone (model) | <= -25 dBc | - | - | - | not built |
| model P1dB error | <= 1 dB | - | - | - | not built |
| S11, 2.4-2.5 GHz (stretch) | <= -10 dB | -22.4 dB | -17.8 dB | -14.45 dB schematic, -14.16 dB extracted (ff -40 C) | met |
| OIP3 (model, stretch) | >= 18 dBm | - | - | - | not built |
| project: K with lscale = 2 | >= 1 | 1.74 | 1.16 | 1.35 schematic; 0.774 extracted (ff -40 C) | met on the schematic, missed extracted |
| project: abs(Delta) with lscale = 2 | <= 1 | 0.690 | 0.891 | 0.700 schematic, 0.905 extracted | met |
| project: lv abs(Vgs) peak, 1.98 V | <= 1.2 V | 0.95 V | not run | 1.04 V schematic (ss -40 C) | met (schematic) |
| project: abs(gain_ss - S21) | <= 0.3 dB | 0.005 dB | not run | 0.006 dB schematic | met |
| project: psweep reference back-off | >= 20 dB | 31.6 dB | not run | 30.1 dB schematic (ss -40 C) | met |
| project: stress reference back-off | >= 20 dB | 32.2 dB | not run | 31.3 dB schematic (ff -40 C) | met |
| project: X idle 0.6-0.85 V (stretch) | 0.6-0.85 V | 0.473 V | 0.473 V | 0.430 V schematic (ff -40 C) | missed everywhere |
| project: VG2 ripple, 1.98 V (stretch) | <= 30 mV | 133 mV | not run | 161 mV schematic (ss 85 C) | missed everywhere |
| project: VG2 rail shift (stretch) | <= 50 mV | 28.4 mV | 28.4 mV | 52.1 mV schematic (ss 85 C) | missed at ss 85 C |

The drawn core passes its own sign-off, `signoff run signoff/thawstack_core.toml` (kind analog, tt and
two extremes). DRC shows zero errors and LVS matches for pa_cs_lv, pa_cg_hv and pa_bias. Each leaf's
own row is met, and the planted layout fault (a substrate tap on VSSC) is caught by lvs:pa_cg_hv.

The amplifier's rows are not signed on the extracted core, and three things stand in the way:
- **Run time:** the extraction splits every finger into a device, about 670 in all. A power sweep then
  outlasts signoff's 30-minute run limit (doc/failures.md, F23), so CI signs the rows on the schematic.
- **Stability:** without RD, the extracted amplifier is unstable (F22).
- **Power:** the 4 ohm RD that is kept costs the OP1dB and PAE rows their margin. Four attempts are
  recorded in `doc/attempts/`: a deeper bias trades the same margin against S21.

Everything not met or not built stands in `signoff/pending`, each row with its figure and reason. The
design failures are in `doc/failures.md`, and the review findings with what covers them in
`doc/review.md`. The crossings (corner points outside the locked set) are in `doc/crossings.md`.

Not run: any power sweep or stress run on the extracted core, the model, any two-tone transistor run,
and any noise run.

## Commands

| command | what it does |
|---|---|
| `make typ` | the whole amplifier's S-parameters and power sweep at tt, 27 C (schematic; about 3 minutes) |
| `make corners` | every bench at every corner point, with the 30 mismatch samples |
| `make stress` | device peaks at 1.98 V, 3 dB past P1dB, every corner point |
| `make layout` | draw the core leaves into build/layout/ (seconds) |
| `make core` | the layout, its extraction, the leaf benches, and sparam, quiescent and vg2_rail on the extracted core at tt |
| `make check` | the test command |

`make check` is the test command, and CI runs it through `.ci/run`. It checks four things:
- the committed netlists equal a rebuild from the schematics;
- the known-answer tests of the measurement code pass (pytest);
- the layout builds;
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
`$PDK_ROOT`, and Python 3 with NumPy and pytest.
