# OP1dB, attempt 3: RD 4 ohm, the compromise kept

- **Design:** attempt 2 with RD at rsil 20 um x 10 um, 4 ohm. A scratch psweep at ss, 85 C with 5 ohm
  gave 9.16 dBm, so each ohm costs about 0.35 dB.
- **Run:** `signoff run signoff/thawstack.toml` on the schematic, commit cd8550b. Also `signoff sim bench/extracted.toml sparam -j 4` on the
  extracted core.
- **Figures:**
  - Schematic: OP1dB 9.49 dBm at ss, 85 C (9.49 to 12.15 dBm; 11.31 dBm at tt, 27 C). PAE 17.72 % at
    ff, 85 C (17.72 to 25.13 %).
  - Extracted: K at least 1.023 at lscale = 1, but 0.774 at ff, -40 C with lscale = 2 (0.897 at tt,
    -40 C).
- **Why it missed:** the same trade as attempt 2, at a smaller RD. The power rows miss by 0.5 dB and
  0.3 points, and stability at lscale = 2 still misses.
- **Next:** damping that is resistive above the band but leaves VG2 a short in the band. Other
  levers are less drive at X (a lower R_opt) and a larger M2 for more current at ss.

- **Since:** commit 313bed2 signs the rows on the extracted core, where OP1dB and PAE hold at all
  nine corner points (README, Results). bench/extracted.toml, which this attempt names, went with
  that commit.
