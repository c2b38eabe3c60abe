# Crossings

These are corner points outside the locked set. Each was run once by hand, not in CI, with the
benches that each section names. The corners are those of `bench/crossings.toml`: ss_bcs is slow
transistors with best-case passives (1.62 V), and ff_wcs is fast transistors with worst-case passives
(1.98 V).

The runs were made on 2026-12-23 with `signoff sim bench/crossings.toml BENCH --corner C --at ...`.
Unless a section says otherwise, they are of the design of commit 313bed2 (RS 30 ohm, RD 4 ohm), and
their figures are **extracted**: the three drawn leaves come from `make extract`, and the matches are
schematic.

## Small signal (sparam)

| corner | temp | S21 dB | K (lscale 1 / 2) | abs(Delta) max | S11 band dB |
|---|---|---|---|---|---|
| ss_bcs | -40 | 15.02 | 1.50 / 1.22 | 0.920 | -17.4 |
| ss_bcs | 27 | 13.79 | 1.81 / 1.60 | 0.908 | -17.3 |
| ss_bcs | 85 | 12.53 | 2.16 / 1.98 | 0.898 | -15.8 |
| ff_wcs | -40 | 15.88 | 1.51 / 1.28 | 0.908 | -17.8 |
| ff_wcs | 27 | 14.62 | 1.82 / 1.63 | 0.894 | -16.0 |
| ff_wcs | 85 | 13.35 | 2.18 / 1.99 | 0.883 | -13.8 |

Every small-signal row holds at these points. The smallest margin is S21 at ss_bcs, 85 C: 0.53 dB.

## Power and stress (psweep, stress)

| point | OP1dB dBm | PAE % | gain_ss dB | lv abs(Vds / Vgd / Vgs) V | hv abs(Vds / Vgd) V |
|---|---|---|---|---|---|
| ss_bcs, 85 C, 1.62 V | **9.87** | 20.4 | 12.51 | - | - |
| ff, 85 C, 1.62 V | 10.84 | 23.1 | 13.02 | - | - |
| ff_wcs, 85 C, 1.98 V | 13.42 | 27.5 | 13.33 | - | - |
| ff_wcs, -40 C, 1.98 V, 3 dB past P1dB | - | - | - | 0.77 / 0.85 / 0.97 | 2.75 / 2.11 |

OP1dB misses its 10 dBm by 0.13 dB at ss_bcs, 85 C. With best-case passives VG2 and X sit lower:
VG2 1.33 V and X 0.40 V, against 1.45 V and 0.50 V at ss, 85 C with worst-case passives (quiescent
bench, both points). VR is the feed current through MHR and the rppd RLEVEL, whose sheet resistance is
18 % lower with best-case passives; no run separated that cause from the others. Raising VR to mend it would take the pmos feed
out of saturation at ss, -40 C, 1.62 V, where it has 0.19 V (doc/failures.md, F11 and F15). The case is
listed here and not made a row of the project. At ff_wcs, -40 C, VG2's ripple is 157 mV, a miss of its
stretch budget as at the locked corners.

## Bias (quiescent, vg2_rail)

These bias figures are of commit ecfdfbb, whose pa_bias is the one kept (extracted by signoff's own
extraction, one device a finger). They do not depend on RS or RD, which carry no DC current.

| point | pq mW | Iq mA | VG2 V | X idle V | VG2 rail shift mV |
|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 30.9 | 13.8 | 1.421 | 0.454 | - |
| ff, 85 C, 1.62 V | 32.6 | 14.7 | 1.247 | 0.452 | - |
| ss_bcs, -40 C | 29.3 | 13.0 | 1.301 | 0.359 | 26.0 |
| ss_bcs, 27 C | - | - | 1.316 | 0.383 | 24.6 |
| ss_bcs, 85 C | - | - | 1.328 | 0.404 | 24.3 |
| ff_wcs, -40 C | - | - | 1.379 | 0.544 | 34.8 |
| ff_wcs, 27 C | - | - | 1.402 | 0.571 | 34.3 |
| ff_wcs, 85 C | 43.6 | 16.1 | 1.424 | 0.597 | 36.4 |

The bias works at every crossing: VG2 tracks Vth2, and the rail shift stays within its 50 mV stretch
budget. X idles below its 0.6-0.85 V stretch window here too, lowest at ss_bcs, -40 C (0.36 V). That is
the same miss as at the locked corners (doc/failures.md, F15). No block stopped working, so no crossing
became a row of the project.

## Earlier designs

Two small-signal runs of earlier designs were superseded by the tables above:
- commit ecfdfbb (RD 11 ohm, RS 20 ohm), extracted: S21 at ss_bcs, 85 C 12.72 dB, K at least 1.24
  with lscale 2 (ff_wcs, -40 C);
- commit cd8550b (RD 4 ohm, RS 20 ohm), schematic: S21 at least 14.17 dB (ss_bcs, 85 C), K at least
  1.27 with lscale 2 (ff_wcs, -40 C).
