# thawstack-pa

thawstack-pa is a 2.4 GHz class-AB driver power amplifier for a low-power radio transmitter, on IHP
SG13G2. Its signal path is a thin-oxide `sg13_lv_nmos` common source (M1, ten 70 um units) under a
thick-oxide `sg13_hv_nmos` common gate (M2, ten 300 um units), each M1 unit drawn under its M2 unit.
M2's gate VG2 is held at AC ground by a 74 pF `cap_cmim` behind a 2.5 ohm damping rppd. The inputs
and outputs are lumped matches to 50 ohm. It runs on one 1.62-1.98 V rail, from -40 to 85 C.

A replica of M1 biases M1 in deep class AB (Iq about 13 mA) from a 100 uA reference into IREF. VG2
comes from VR, which a pmos source follower holds at the level of a replica of M2, so VG2 follows M2's
threshold, not the rail, and settles within 12 ns. Two pins at the rail's logic levels set the mode:
EN low turns the amplifier off, and LP high is a low-power mode for low output power. The core
(pa_cs_lv, pa_cg_hv and pa_bias, placed and strapped as one cell, pa_core) is drawn in Magic from the
netlists, checked and extracted in CI, and every row of the amplifier is signed on that extraction, in
the surroundings it will be built in: a bonded rail (L_vdd), bonded ground (L_gnd) and the drawn
straps' own inductance.

## Block diagram

```
 IREF (100 uA) --> pa_bias: M1 replica MB (VB); pmos copy of IREF into MHR, M2's replica (REF);
 EN, LP ---------> (hv)     source follower MFOL holds VR at REF; EN and LP switches, thick oxide
                     |VB                              |VR
 RFIN --[pa_match_in]-- G --RG (rppd)-- VB            VR --R1 9 ohm-- VG2 --R2 40 kohm-- VSS
 (CB, CS, L1 5 nH, RS 33 ohm)                                          |
                  M1 lv CS x10 --X-- M2 hv CG x10 (gate VG2) -- D      RD 2.5 ohm -- CG 74 pF -- VSSC
                        |                                       |
                       VSSI           VDDI --[choke 2.7 nH]-- D --L_d-- [CB, shunt coil 11.6 nH]-- RFOUT
                                                               (pa_match_out, with a damped rail decap)
 thawstack_pa: VSSC --L_c-- VSSI --L_core_ground-- --L_gnd 0.2 nH-- VSS;   VDD --L_vdd 0.5 nH-- VDDI
               (L_c, L_d, L_core_ground from the drawing, spice/pa_core_straps.spice; all x lscale)
```

![The drawn core, pa_core: pa_cg_hv north, pa_cs_lv under it, pa_bias east](doc/core_layout.png)

## Pins and modes

| pin | what you connect |
|---|---|
| RFIN | the 50 ohm source (DC blocked inside) |
| RFOUT | the 50 ohm load (DC blocked inside) |
| VDD | the rail, 1.62 to 1.98 V, through one bond (L_vdd) |
| VSS | ground, through the ground bonds (L_gnd) |
| IREF | a 100 uA reference current from the rail; with EN low the pin is tied to VDD inside |
| EN | logic level of the rail: high on, low off |
| LP | logic level of the rail: high for low power, low for full power |

| EN | LP | mode | what changes |
|---|---|---|---|
| 0 | x | off | MCLAMP ties IREF to VDD and the reference path opens; VB and VR are pulled to VSS; the pmos mirror's gate goes to VDD, so every feed is off |
| 1 | 0 | full power | every row of the specification |
| 1 | 1 | low power | MB_LOW joins M1's replica, so M1 idles at about 5 mA, 0.4 x its full-power current; MPS_LOW joins MPS, so MFOL's feed falls to about 0.7 x and tau(VG2) stays near full power's; the replica's feed stays |

The switches are thick-oxide devices in pa_bias, since EN and LP swing to the rail; there is no
logic. No cascode unit is switched off by its gate (design review R33): the low-power mode scales M1's
bias through the replica ratio.


| block | file | what it holds |
|---|---|---|
| pa_cs_lv | cells/pa_cs_lv.sch | M1 as ten 70 um units (7 fingers of 10 um, L 0.13 um), one under each M2 unit; RG, an rppd of 201 ohm from VB to G |
| pa_cg_hv | cells/pa_cg_hv.sch | M2 as ten 300 um instances (30 fingers of 10 um, L 0.45 um); divider R1 (rsil) from VR and R2 (rppd, 40 kohm) to VSS; RD (two rppd bars, 2.5 ohm) in series with CG (10 x 70 x 70 um) to VSSC |
| pa_bias | cells/pa_bias.sch | MB (6 um, M1's replica) with the RB-CB filter on VB, MB_LOW switched in by LP; MLR under the hv cascode MCAS into the hv pmos mirror MPD; MPSR feeds the replica MHR (two M2 fingers) over RLEVEL at REF; MPS (with MPS_LOW in low power) feeds VR, where the follower MFOL (with its replica MPR) holds REF's level; the EN and LP inverters and switches |
| pa_match_in | cells/pa_match_in.sch | DC block 6.3 pF, shunt 0.34 pF, coil 5 nH, series rppd 33 ohm to the gate |
| pa_match_out | cells/pa_match_out.sch | choke 2.7 nH, series 3.2 pF, shunt coil 11.6 nH (high-pass); rail decap 184 pF behind 0.8 ohm, at the choke's cold end on VDDI |
| coil_q10 | spice/coil_q10.spice | L with series R for Q = 10 at 2.4 GHz, never drawn |
| pa_core | spice/pa_core.spice | pa_cs_lv + pa_cg_hv + pa_bias: the drawn core, one cell (layout/core.tcl) |
| thawstack_pa | spice/thawstack_pa.spice | the whole amplifier, with L_gnd, L_vdd and the drawn straps' inductance |
| pa_core_straps | spice/pa_core_straps.spice | the straps' inductance, generated by layout/core.tcl from the drawing (`make check` compares it with a redraw) |

`make netlist` netlists the leaf schematics to `netlist/*.spice`; these are generated files, committed.
`make layout` draws pa_core, the three core leaves placed and strapped as one cell, into `build/layout/`
with `layout/core.tcl`, which reads W, L and finger counts from those netlists and pa_core's ports from
spice/pa_core.spice; `layout/split_gds.py` cuts each leaf's GDS from it for the leaves' own checks. No
GDS is committed, and `layout/render.py` makes the picture. Each M1 unit sits under its M2 unit, so X is
local; CG's return is a Metal5 plane over the stack that ends over the core ground at M1's sources,
where VSSC's pin sits; the core ground is a Metal4 plane to the south edge, where the ground bonds land;
D's pin is at the units' middle. The script writes each RF strap's inductance from its drawn length
and width (the straight-bar formula) into `spice/pa_core_straps.spice`, which the top level reads.
`make extract` extracts pa_core with Magic (`layout/extract.tcl`, capacitance only), twice: each
generator cell as a subcircuit, and flat. `layout/reduce_netlist.py` takes the devices from the first
and the capacitances from the second. It joins the fingers of each drawn instance into one device as
the schematic writes it (w summed, ng = its fingers, diffusion summed), writes copies of one generator
cell as one device with m (the kit's MOS takes m as that many instances, each with its own gate
resistance and substrate network: tests/test_instance_multiplier.py), and removes the nets that only
capacitors touch. So M2 stays ten instances, as on the schematic (design review R26). The kit's lv cards divide the outer fringe
capacitance by ng: a netlist of one device a finger, such as signoff's own extraction, counts it once
a finger, 0.28 pF more at M1's gate than the schematic's device. The benches run on this netlist (`build/layout/pa_core.extracted.spice`),
and signoff matches it against spice/pa_core.spice first. Magic writes its coupling capacitors in an
order that changes from build to build. One of pa_bias's (VDD to MPS's gate, 1.195 pF) came out 1 in
its sixth digit apart in two clean builds. Between the CI runs of commits 17ba207 and bbdfc33, the
rows im3_0dbm, oip3 and twotone_im3_error_typ then moved by up to 0.0003 dB at four corner points,
and every other figure of the table read the same.

The benches are plain ngspice decks in `bench/`: sparam, psweep with its post script, quiescent,
vg2_rail, vg2_tau, kick, and one short bench for each drawn cell. Each deck takes the mode as the
parameter `lp` (0 full power, 1 low power) and drives EN from the bench rail. `signoff/thawstack.toml`
lists each bench that runs in both modes twice: sparam, psweep, stress, quiescent, kick and vg2_tau
for the full-power rows, and a copy of each named with `_lowpower` (sparam_lowpower and so on) that
the low-power rows read. So a run of one mode's benches judges that mode's rows alone. stress, model, twotone
and the four modes benches are command benches (`bench/stress.py`, `bench/model.py`,
`bench/twotone.py`, `bench/modes.py`); `bench/runner.py` writes and runs their decks.
`bench/rfmeas.py` holds the measurement code that every power bench shares: DFT, available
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
| resistor noise | a lone resistor like RG and one like RS (each of the kit's model that the netlist draws) make sqrt(4kTR) in `.noise` (within 0.5 dB), else the bench stops | - |
| noise floor | `.noise` at 2.4 GHz with the sparse solver (KLU off) and a noiseless load, beside a hand estimate from the source, RS, RG and M1 (gamma 2/3, with `.ac` transfers) | noise_hand_error |
| fit | a transistor sweep from -30 to +5 dBm available in 1 dB steps, each held 7 x tau_bias; the model fitted on its AM-AM and AM-PM | model_fit_error (at the two-tone peak envelope) |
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

Run G is the sign-off inside `.ci/run`, `signoff run signoff/thawstack.toml` of 2026-12-24 (from 10:59
UTC, on 8 cores), in a fresh clone of commit a7c3aa7 in an empty folder with an empty HOME: the whole
drawn core extracted, with L_vdd and the drawn straps' inductance in place. Its figures are
**extracted**: pa_core comes from its layout and the lumped matches from their schematics, so
signoff's table says "met on the schematic". The model rows are tagged **model**: the model fitted at
that corner point on the extracted core. `doc/datasheet.md` is generated from run G. "Worst" is over
the corner points the row names: tt 1.80 V, ss 1.62 V (wcs passives) and ff 1.98 V (bcs passives),
each at -40, 27 and 85 C; the stress rows at 1.98 V.

### Full power (EN high, LP low)

| row | limit | tt 27 C | worst (where) | state |
|---|---|---|---|---|
| S21 at 2.4 GHz | >= 12 dB | 13.77 dB | 12.82 dB (ss 85 C) | met |
| Rollett K, 0.1-10 GHz | >= 1 | 1.151 | 1.134 (ss -40 C) | met |
| Rollett abs(Delta), 0.1-10 GHz | <= 1 | 0.799 | 0.807 (ff -40 C) | met |
| Output P1dB | >= 10 dBm | 12.36 dBm | 10.51 dBm (ss 85 C) | met |
| PAE at P1dB | >= 18 % | 32.9 % | 27.6 % (ss 85 C) | met |
| lv abs(Vds) peak, 1.98 V | <= 1.2 V | 0.83 V | 0.91 V (ss -40 C) | met |
| lv abs(Vgd) peak, 1.98 V | <= 1.2 V | 0.89 V | 0.93 V (ss -40 C) | met |
| hv abs(Vds) peak, 1.98 V | <= 3.3 V | 2.66 V | 2.73 V (tt -40 C) | met |
| hv abs(Vgd) peak, 1.98 V | <= 3.3 V | 2.02 V | 2.16 V (ff -40 C) | met |
| Quiescent power | <= 55 mW | 25.4 mW | (tt only) | met |
| Quiescent power, 30 mismatch samples | <= 55 mW | - | 30.0 mW (sample 7) | met |
| IM3 at 0 dBm per tone (model) | <= -25 dBc | -53.7 dBc | -47.3 dBc (ss 85 C) | met |
| model P1dB error | <= 1 dB | 0.054 dB | 0.087 dB (ff -40 C) | met |
| S11, 2.4-2.5 GHz (stretch) | <= -10 dB | -13.3 dB | -12.7 dB (ss -40 C) | met |
| OIP3 (model, stretch) | >= 18 dBm | 26.9 dBm | 23.7 dBm (ss 85 C) | met |
| project: lv abs(Vgs) peak, 1.98 V | <= 1.2 V | 1.00 V | 1.05 V (ss -40 C) | met |
| project: bias branches, IREF counted | <= 2 mA | 0.94 mA | 0.97 mA (ff -40 C) | met |
| project: tau(VG2) | <= 12 ns | 8.8 ns | 11.1 ns (ss 85 C) | met |
| project: K with lscale = 2 | >= 1 | 0.055 | -0.278 (ff -40 C) | missed; pending |
| project: kick_decay, lscale 1 and 2 | >= 40 dB | 142.9 / 99.8 dB | 91.3 dB (ff -40 C, lscale 2) | met |
| project: model against the transistors' two-tone IM3 | <= 3 dB | 0.61 dB | 0.61 dB (tt 27 C; 0.04 dB at ss 85 C, the only other point run) | met |
| project: OP1dB margin (stretch) | >= 10.5 dBm | 12.36 dBm | 10.51 dBm (ss 85 C) | met |
| project: S21 margin (stretch) | >= 12.5 dB | 13.77 dB | 12.82 dB (ss 85 C) | met |
| project: PAE margin (stretch) | >= 20 % | 32.9 % | 27.6 % (ss 85 C) | met |
| project: X idle 0.6-0.85 V (stretch) | 0.6-0.85 V | 0.526 V | 0.489 V (ff 85 C) | missed everywhere; pending |
| project: VG2 ripple, 1.98 V (stretch) | <= 30 mV | 132 mV | 149 mV (ss -40 C) | missed everywhere; pending |
| project: VG2 rail shift (stretch) | <= 50 mV | 36 mV | 86.6 mV (ss -40 C) | missed at the three ss points; pending |

### Low power (EN high, LP high)

| row | limit | tt 27 C | worst (where) | state |
|---|---|---|---|---|
| quiescent power | <= 12 mW | 10.4 mW | (tt only) | met |
| rail power at 0 dBm output | <= 15 mW | 14.86 mW | (tt only) | met |
| output P1dB | >= 4 dBm | 14.35 dBm | 12.96 dBm (ss 85 C) | met |
| S21 at 2.4 GHz | >= 6 dB | 7.71 dB | 6.78 dB (ss 85 C) | met |
| Rollett K, lscale 1 and 2 | >= 1 | 1.173 (lscale 1) | 1.099 (ss -40 C, lscale 2) | met |
| Rollett abs(Delta), lscale 1 and 2 | <= 1 | 0.788 (lscale 1) | 0.790 (ff 27 C) | met |
| S11, 2.4-2.5 GHz (stretch) | <= -10 dB | -13.5 dB | -12.6 dB (ss 85 C) | met |
| lv abs(Vds) peak, 3 dB past the mode's P1dB, 1.98 V | <= 1.2 V | 0.84 V | 0.91 V (ss -40 C) | met |
| lv abs(Vgd) peak, same drive | <= 1.2 V | 1.77 V | 1.86 V (ss 85 C) | missed at all nine points; pending |
| lv abs(Vgs) peak, same drive | <= 1.2 V | 1.68 V | 1.78 V (ss 85 C) | missed at all nine points; pending |
| hv abs(Vds) peak, same drive | <= 3.3 V | 2.89 V | 2.98 V (tt -40 C) | met |
| hv abs(Vgd) peak, same drive | <= 3.3 V | 2.28 V | 2.44 V (ff -40 C) | met |
| kick_decay, lscale 1 and 2 | >= 40 dB | 140.5 / 93.8 dB | 83.2 dB (ff -40 C, lscale 2) | met |
| bias branches, IREF counted | <= 1 mA | 0.66 mA | 0.70 mA (ff 85 C) | met |
| tau(VG2) | <= 16 ns | 12.0 ns | 15.2 ns (ss 85 C) | met |

In low power the gain expands about 2.8 dB before it compresses, and the output compresses at about
the drain swing of full power, so the mode's input P1dB lies about 8 dB above full power's. At 3 dB
past it, M1's gate swings past its rating (doc/failures.md, F41). Three recorded attempts
(doc/attempts/lv-gate-lowpower-1 to -3) lowered VG2 in low power or raised its idle: the gate's peak
came down to 1.30 V at best, after S21 or the idle power had failed first. The two gate rows stay
pending, for a limit on the gate's own excursion (thawstack-pa architecture, Ruggedness and stability).

### Off and the changes between modes

| row | limit | worst (where) | state |
|---|---|---|---|
| rail current with EN low, the reference applied | <= 1 uA | 0.035 uA (ff 85 C) | met |
| turn-on: EN rising to within 0.5 dB of the settled output, -20 dBm drive | <= 1000 ns | 285 ns (ss -40 C) | met |
| turn-off: EN falling to 40 dB below | <= 1000 ns | 13.7 ns (ss 85 C) | met |
| mode changes under the full-power P1dB drive, 1.98 V: lv peak | <= 1.2 V | 0.99 V (ss -40 C) | met |
| mode changes, hv peak | <= 3.3 V | 2.55 V (tt -40 C) | met |
| power-up, IREF absent, EN low, ramps of 1 us and 100 us: lv peak | <= 1.2 V | 0.29 V (ff -40 C) | met |
| power-up, hv peak | <= 3.3 V | 1.98 V (tt -40 C) | met |

With EN low and the reference still applied, MCLAMP holds IREF's pin a few mV above VDD (6 to 13 mV
over the corners, bench/modes.py), so the reference's own source sits at the rail and returns its
current there; the rail current is read at the VSS pin.

### Sign-off and faults

The drawn core passes its own sign-off, `signoff run signoff/thawstack_core.toml` (kind analog, tt and
two extremes), in run G: DRC shows zero errors and LVS matches for pa_core and each of pa_cs_lv,
pa_cg_hv and pa_bias. Each cell's own row is met, and the planted layout fault (a substrate tap on
VSSC) is caught. The faults of signoff/thawstack.toml: iref_open (the reference left open) and
vr_ratio (MPSR drawn with 3 fingers in place of 8, VG2 about 0.37 V low) on S21, and mpass_on_en
(MPASS driven by EN, so the rail feeds the replica with EN low) on the off current; run G's faults
check catches each.

With lscale 2 the VG2 loop is not damped at full power: K falls to -0.28 near 4 GHz at ff, -40 C, where
abs(S22) exceeds 1. RD of 5.9 ohm closed it on the earlier bias but took OP1dB below the
specification, so that project row stays pending with its three attempts (doc/attempts/). The kick
bench finds no ringing that outlasts its window at any corner point, at lscale 1 or 2, in either mode.

The crossings outside the locked corners (`doc/crossings.md`) were run on the earlier bias and not
rerun. Output P1dB fails its 10 dBm limit on today's design at slow transistors with best-case
passives, 1.62 V, 85 C. Everything not met or not built stands in `signoff/pending`, each row with its
figure and reason. The design failures are in `doc/failures.md`, and the review findings with what
covers them in `doc/review.md`.

Not run: mismatch samples on the RF benches, the transistor two-tone at the other seven corner points,
and a model of the low-power mode (the model is fitted at full power only; doc/datasheet.md, Runs not
made, has the whole list).

## Commands

Each command was timed on its own fresh clone of bffea16 with an empty HOME, on 8 cores, one after
another from 17:44 UTC on 2026-12-24 (run I). The times include the layout and extraction that most
commands do first.

| command | what it does | time (run I) |
|---|---|---|
| `make typ` | the whole amplifier's S-parameters and power sweep at tt, 27 C, full power, on the extracted core | 4 min 54 s |
| `make typ LP=1` | the same in the low-power mode | 7 min 36 s |
| `make stress` | device peaks at 1.98 V, 3 dB past P1dB, at every corner point; `LP=1` for low power | 8 min 55 s; 13 min 1 s with `LP=1` |
| `make corners` | every row at every corner point, with the 30 mismatch samples: signoff run's spec check alone, which ends SIGNOFF PARTIAL and leaves its run in build/signoff/thawstack | 58 min 49 s |
| `make netlist` | netlist the leaf schematics to netlist/*.spice with xschem | 1 s |
| `make layout` | draw pa_core, the three leaves placed and strapped, into build/layout/ and write spice/pa_core_straps.spice | 3 s |
| `make extract` | extract pa_core and reduce the netlist the benches use | 27 s |
| `make core` | the layout, its extraction, the leaf benches at tt, and sparam, psweep, quiescent and vg2_rail at full power, tt, 27 C | 6 min 21 s |
| `make model` | fit the model at tt, 27 C and print its spectra and figures | 10 min 50 s |
| `make twotone` | the transistors' two-tone at tt, 27 C beside the model's IM3 | 10 min 36 s |
| `make datasheet` | `doc/datasheet.md` and its plots from the last signoff run in build/signoff/thawstack (make corners or make check) | 3 s after make corners |
| `make test` | the known-answer tests; needs make extract first | 14 s after make extract |
| `make check` | the test command | 57 minutes (run G, README, Results) |

make typ, stress, model, twotone and core run their benches through `scripts/run_benches.py`,
whatever the rows give. You see each bench's figures and each row's verdict as `signoff sim` prints
them, then the rows missed, each with its reason from `signoff/pending`. The command exits 0 when
every bench ran and every miss is pending or a stretch row. It exits 1, naming the bench or row, when a
bench could not run, a row went unjudged, or a row missed that is not pending. make typ then repeats
S21, K, OP1dB, PAE and the rail power at 0 dBm output, and names the Touchstone files it wrote, such as
`build/typ/spec/sparam/tt_temp_27.0/thawstack_pa.s2p`. In run I, make typ missed one row, the
pending rollett_k_lscale2 (K 0.055 at tt with lscale 2, extracted core), and make typ LP=1 missed none. make
corners in run I gave a values.csv identical, line for line, to run G's. make model
and make twotone refuse `LP=1`, since the model is fitted at full power only.

Most of make typ's 5 minutes is its power sweep, which holds each of 19 steps for 7 x 12 ns (design
review R9) at a time step of T/100; evaluating the kit's device models takes most of that run's time
(doc/failures.md, F44).

`make check` is the test command, and CI runs it through `.ci/run`. It checks five things:
- the committed netlists equal a rebuild from the schematics;
- the committed strap include equals a redraw (straps-check);
- the known-answer tests of the measurement code, the model, the datasheet generator, the bench
  runner and the extraction's reduction pass (pytest);
- the layout builds and is extracted, with M2's ten instances kept (tests/test_extracted_devices.py);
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
