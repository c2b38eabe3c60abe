# M1's gate in low power, attempt 1: VG2 lowered in low power

- **Design:** commit e89a49d (before MPS_LOW) with MPSR_LOW drawn at 80 um in place of 160 um, so
  that in low power the replica MHR runs on about 0.067 mA in place of 0.1 mA: REF, and VG2 with it,
  sits lower, M1's drain X idles lower, and M1 leaves saturation earlier under drive. The aim was a
  mode that compresses at a lower output power, so that the stress drive, 3 dB past the mode's own
  P1dB, is smaller.
- **Runs:** on the extracted core (make extract), 2026-12-24, 08:15 to 09:20 UTC:
  `signoff sim signoff/thawstack.toml quiescent --corner tt --at temp=27 --at lp=1 --samples 0`,
  `signoff sim signoff/thawstack.toml sparam --at lp=1 --at lscale=1` (nine points) and
  `signoff sim signoff/thawstack.toml stress --corner tt --at temp=27 --at lp=1 --at vdd=1.98`.
  The unchanged design, same bench and point: input P1dB 8.44 dBm, lv abs(Vgd) 1.724 V, lv abs(Vgs)
  1.695 V.
- **Figures (extracted, tt, 27 C unless named):**
  - VG2 1.125 V (1.331 V unchanged), X 0.366 V (0.528 V), M1 4.18 mA (4.92 mA).
  - Input P1dB 6.59 dBm available; lv abs(Vgd) 1.436 V, lv abs(Vgs) 1.474 V (limit 1.2 V);
    lv abs(Vds) 0.56 V, hv abs(Vds) 2.59 V.
  - S21 5.39 to 7.31 dB over the nine points, under the low-power row's 6 dB at the three 85 C points.
- **Why it missed:** M1 in triode limits the current only softly, so the mode compressed 1.8 dB
  earlier and the gate's peaks fell by 0.22 to 0.29 V, while the lower X took M1's gm, and S21 with
  it, below 6 dB at 85 C.
- **Kept:** MPSR_LOW stays 160 um.
