# K with lscale 2, attempt 2: RD 4 ohm

- **Design:** attempt 1 with RD as two rppd bars of 25 um x 0.5 um in parallel, 4.0 ohm; nothing
  else changed.
- **Run:** `signoff sim signoff/thawstack.toml sparam --corner ss --at temp=85` and the same at ff,
  -40 C, on a scratch copy of the extracted core of commit 2753494 with RD's bars narrowed in both
  netlist/pa_cg_hv.spice and the extraction, 2026-12-23.
- **Figures (extracted):** K with lscale 2: 1.060 at ss, 85 C; 0.541 at ff, -40 C (least at 3.75 GHz,
  abs(S22) 1.00, below 1 from 3.1 to 4.3 GHz). S21 12.95 dB at ss, 85 C.
- **Why it missed:** ff, -40 C has the most gain at the loop's frequency; 4 ohm is not enough damping.
  Taking the return plane's coupling to D and X out of the extraction (a scratch run) moved K at
  ff, -40 C only from 0.01 to 0.29, so the loop is not the plane's coupling.
