# OP1dB, attempt 2: RD 11 ohm in series with all of CG

- **Design:** attempt 1 with RD moved in series with the whole CG bank: rsil 20 um x 30 um, about 11
  ohm. The small CD is gone.
- **Run:** `signoff run signoff/thawstack.toml` on the schematic, on the working tree of commit 8629ffa,
  whose leaves are the same (only the layout keys were taken out). Also `signoff sim signoff/thawstack.toml sparam -j 4` with
  the drawn leaves extracted.
- **Figures:**
  - Schematic: OP1dB 7.87 dBm at ss, 85 C and 9.38 dBm at tt, 27 C (9.38 to 10.14 dBm over the
    points). PAE 12.5 to 18.6 %. VG2 ripple 163 to 242 mV.
  - Extracted: K at least 1.21, and at least 1.16 with lscale = 2, at all nine points.
- **Why it missed:** 11 ohm in series with CG leaves VG2 far from an AC ground at 2.4 GHz.
  - VG2 then moves with X and D, and the cascode's gain compresses early.
