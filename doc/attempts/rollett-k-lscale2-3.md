# K with lscale 2, attempt 3: RD 5.9 ohm (met, but OP1dB lost)

- **Design:** attempt 1 with RD as two rppd bars of 17 um x 0.5 um in parallel, 5.9 ohm; nothing else
  changed. (5 ohm, bars of 20 um, gave K 0.836 at ff, -40 C, lscale 2.)
- **Run:** `signoff sim signoff/thawstack.toml sparam -j 4` (all nine corner points, lscale 1 and 2)
  and `signoff sim signoff/thawstack.toml psweep --corner ss --at temp=85`, on a scratch copy of the
  extracted core of commit 2753494 with RD's bars narrowed in both netlist/pa_cg_hv.spice and the
  extraction, 2026-12-23.
- **Figures (extracted):**
  - K with lscale 2: 1.052 to 1.080 over the nine points (least at ss, -40 C); with lscale 1, 1.151
    to 1.213. S21 12.78 dB at ss, 85 C.
  - OP1dB **9.50 dBm** and PAE 19.5 % at ss, 85 C: the specification's 10 dBm missed.
- **Why it was not kept:** RD sits in series with the VG2 cap, so the gate of M2 is less of an AC
  ground at 2.4 GHz; about 0.2 dB of OP1dB an ohm. The specification's OP1dB row binds and the
  lscale 2 row is the project's own, so the design keeps 2.5 ohm (attempt 1).
- **Best figure:** attempt 1's design keeps every binding row; this one shows that damping alone closes
  K with lscale 2 only below the OP1dB limit. Other levers not tried here: a shorter CG return
  (its inductance doubles with lscale), RS against the gain at 3.7 GHz, and more M2 units.
