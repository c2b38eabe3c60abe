# Crossings

These are corner points outside the locked set. Each was run once by hand, not in CI, with each block's
shortest bench. The corners are those of `bench/crossings.toml`: ss_bcs is slow transistors with
best-case passives (1.62 V), and ff_wcs is fast transistors with worst-case passives (1.98 V).

The first table and the bias tables are **extracted**: the three drawn leaves come from `make layout`
at commit ecfdfbb (RD 11 ohm), and the matches are schematic. The bias figures do not depend on RD,
which carries no DC current. The runs were made on 2026-12-23 with
`signoff sim bench/crossings.toml BENCH --corner C --at ...`.

## Small signal (sparam: stage, matches, VG2 loop)

| corner | temp | S21 dB | K (lscale 1 / 2) | abs(Delta) max | S11 band dB |
|---|---|---|---|---|---|
| ss_bcs | -40 | 15.22 | 1.33 / 1.29 | 0.922 | -13.5 |
| ss_bcs | 27 | 13.98 | 1.66 / 1.64 | 0.911 | -15.2 |
| ss_bcs | 85 | 12.72 | 2.04 / 2.01 | 0.902 | -16.3 |
| ff_wcs | -40 | 16.01 | 1.28 / 1.24 | 0.910 | -13.5 |
| ff_wcs | 27 | 14.75 | 1.62 / 1.58 | 0.897 | -15.1 |
| ff_wcs | 85 | 13.50 | 2.00 / 1.93 | 0.887 | -15.6 |

Every locked small-signal row holds at these points. The smallest margin is S21 at ss_bcs, 85 C: 0.72 dB.

## Small signal on the design kept (RD 4 ohm), schematic

These runs used `signoff sim bench/crossings.toml sparam --corner C -j 3` at commit cd8550b. All
figures are **schematic**.

| corner | temp | S21 dB | K (lscale 1 / 2) | abs(Delta) max | S11 band dB |
|---|---|---|---|---|---|
| ss_bcs | -40 | 16.38 | 1.70 / 1.59 | 0.732 | -16.0 |
| ss_bcs | 27 | 15.32 | 2.03 / 1.93 | 0.721 | -21.3 |
| ss_bcs | 85 | 14.17 | 2.42 / 2.33 | 0.712 | -26.0 |
| ff_wcs | -40 | 17.35 | 1.39 / 1.27 | 0.715 | -16.4 |
| ff_wcs | 27 | 16.32 | 1.67 / 1.57 | 0.701 | -22.6 |
| ff_wcs | 85 | 15.20 | 2.01 / 1.91 | 0.688 | -23.7 |

The extracted small-signal crossings above were run with RD at 11 ohm. They were not repeated with
4 ohm. At 4 ohm, the extracted K at lscale 2 misses at ff, -40 C even at the locked corners
(doc/attempts/op1db-3.md).

## Bias (quiescent, vg2_rail)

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

## Not run here

No power sweep or stress run was made at a crossing on the final design. An earlier stage ran at four
crossings, with an ideal VR in place of pa_bias and on the schematic: OP1dB 11.4 dBm at ss_bcs, 85 C,
1.62 V, and 11.6 dBm at ff with bcs passives, 85 C, 1.62 V. At ff_wcs, -40 C, 1.98 V, 3 dB past P1dB,
the gate peaked at 1.03 V, abs(X - G) at 0.96 V, and hv abs(Vds) at 3.16 V. Those figures are not of
this design, so no claim rests on them.
