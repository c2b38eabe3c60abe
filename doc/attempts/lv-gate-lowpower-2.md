# M1's gate in low power, attempt 2: VG2 lowered further, on the faster follower

- **Design:** commit ae43628 (MPS_LOW in place) with MPSR_LOW drawn at 40 um in place of 160 um:
  the replica runs on about 0.05 mA in low power, so VG2 sits about 0.31 V lower than the design's.
  Attempt 1's lever pushed past the point where S21 was known to fail, to see how far the gate's
  peak falls with it.
- **Runs:** on the extracted core, 2026-12-24, 08:50 to 09:10 UTC: quiescent and psweep at tt,
  27 C with lp = 1, sparam with lp = 1 at all nine points, and stress at tt, 27 C, lp = 1, 1.98 V,
  each `signoff sim signoff/thawstack.toml BENCH`. The stress bench still had its 19-step sweep.
  The unchanged design (ae43628), same bench and point: lv abs(Vgd) 1.771 V, lv abs(Vgs) 1.684 V,
  input P1dB 8.41 dBm.
- **Figures (extracted, tt, 27 C unless named):**
  - VG2 1.072 V (1.386 V unchanged), X 0.325 V (0.571 V), M1 3.99 mA (5.11 mA).
  - Gain expansion 1.63 dB, input P1dB 4.88 dBm, OP1dB 9.70 dBm, PAE at P1dB 18.0 %, rail power at
    0 dBm output 13.86 mW.
  - Stress: input P1dB 5.25 dBm; lv abs(Vgd) 1.296 V, lv abs(Vgs) 1.332 V (limit 1.2 V); hv abs(Vds)
    2.45 V.
  - S21 5.00 to 6.95 dB, under 6 dB at five of the nine points (tt and ss at 27 and 85 C, ff 85 C).
- **Why it missed:** the gate's peak fell by 0.35 to 0.47 V for 3.2 dB of earlier compression, and
  was still 0.10 to 0.13 V over the rating, where S21 had already fallen 1 dB under its row.
- **Kept:** MPSR_LOW stays 160 um.
