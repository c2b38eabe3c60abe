# Crossings

These are corner points outside the locked set. Each was run once by hand, not in CI, with the
benches that each section names. The corners are those of `bench/crossings.toml`: ss_bcs is slow
transistors with best-case passives (1.62 V), and ff_wcs is fast transistors with worst-case passives
(1.98 V).

The runs were made on 2026-12-23, 20:08 to 20:16 UTC, with `signoff sim bench/crossings.toml BENCH
--corner C --at temp=T` (and `--at lscale=2` for the doubled bonds and straps), one run a point. They
are of the design of commit 8a6ac06, the whole drawn core with L_vdd and the straps' inductance, and
their figures are **extracted**: pa_core comes from `make extract`, and the matches are schematic.

They were not rerun on the follower bias and the modes (the design of the README's results): treat
them as the earlier bias's, not today's.

## Small signal (sparam)

| corner | temp | S21 dB | K (lscale 1 / 2) | abs(Delta) max (lscale 1) | S11 band dB (lscale 1) |
|---|---|---|---|---|---|
| ss_bcs | -40 | 14.03 | 1.179 / 0.227 | 0.816 | -13.4 |
| ss_bcs | 85 | 12.79 | 1.180 / 0.573 | 0.817 | -13.7 |
| ff_wcs | -40 | 14.85 | 1.131 / 0.060 | 0.818 | -12.6 |
| ff_wcs | 85 | 13.91 | 1.135 / 0.381 | 0.817 | -12.8 |

Every row of the specification holds at these points. The smallest margin is S21 at ss_bcs, 85 C:
0.79 dB. K with lscale 2 is below 1 here as at the locked corners (the VG2 loop near 3.75 GHz,
doc/failures.md F33); that row is the project's and stands in signoff/pending.

## Power (psweep)

| point | OP1dB dBm | PAE % | gain_ss dB |
|---|---|---|---|
| ss_bcs, 85 C, 1.62 V | **9.68** | 20.8 | 12.78 |

OP1dB misses its 10 dBm by 0.32 dB at ss_bcs, 85 C (the earlier design below missed by 0.13 dB).
On today's design this case fails as well.
With best-case passives VG2 and X sit lower: VG2 1.36 V and X 0.44 V at 1.62 V (vg2_rail bench,
below). VR is the feed current through MHR and the rppd RLEVEL, whose sheet resistance is lower with
best-case passives; no run separated that cause from the others. Raising VR to mend it would take the
pmos feed out of saturation at ss, -40 C, 1.62 V, where it has 0.19 V (doc/failures.md, F11 and F15).
The case is listed here and not made a row of the project.

## Bias (quiescent, vg2_rail)

| point | pq mW | Iq mA | VG2 V | X idle V | VG2 rail shift mV |
|---|---|---|---|---|---|
| ss_bcs, 85 C | - | - | 1.360 (1.62 V) / 1.388 (1.98 V) | 0.436 / 0.465 | 28.4 |
| ff_wcs, 85 C, 1.98 V | 43.0 | 15.3 | 1.474 | 0.644 | - |

The bias works at both: the rail shift at ss_bcs, 85 C stays within its 50 mV stretch budget, and the
quiescent power at ff_wcs, 85 C is within the 55 mW limit. No block stopped working, so no crossing
became a row of the project.

## Earlier designs

The tables of commit 313bed2 (RS 30 ohm, RD 4 ohm, the three leaves drawn apart, no L_vdd), extracted,
gave S21 at least 12.53 dB and K with lscale 2 at least 1.22 at these corners, OP1dB 9.87 dBm at
ss_bcs, 85 C, and the bias figures of commit ecfdfbb (VG2 rail shift 24.3 to 36.4 mV, quiescent power
43.6 mW at ff_wcs, 85 C). They are kept in the history of this file.

Two small-signal runs of earlier designs were superseded by the tables above:
- commit ecfdfbb (RD 11 ohm, RS 20 ohm), extracted: S21 at ss_bcs, 85 C 12.72 dB, K at least 1.24
  with lscale 2 (ff_wcs, -40 C);
- commit cd8550b (RD 4 ohm, RS 20 ohm), schematic: S21 at least 14.17 dB (ss_bcs, 85 C), K at least
  1.27 with lscale 2 (ff_wcs, -40 C).
