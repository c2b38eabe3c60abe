# K with lscale 2, attempt 1: RD 2.5 ohm, the design kept

- **Design:** the whole drawn core of commit 2753494: M1 and M2 as ten unit pairs, the straps'
  inductance from the drawing (l_cg_return 55 pH, l_drain 27 pH, l_core_ground 7 pH), L_vdd 0.5 nH
  and L_gnd 0.2 nH, all doubled by lscale 2. RD is two rppd bars of 40 um x 0.5 um in parallel,
  2.5 ohm, in series with CG.
- **Run:** `signoff sim signoff/thawstack.toml sparam --corner ff --at temp=-40` and the same at ss,
  85 C, and `signoff sim signoff/thawstack.toml psweep --corner ss --at temp=85`, on the extracted
  core (make extract), 2026-12-23.
- **Figures (extracted):**
  - K with lscale 2: 0.012 at ff, -40 C and 0.678 at ss, 85 C, least at 3.75-3.8 GHz, where abs(S22)
    is 0.99 to 1.00: the VG2 loop, below 1 from 3.1 to 4.5 GHz.
  - K with lscale 1: 1.19 at ff, -40 C; 1.14 at ss, 85 C.
  - OP1dB 10.27 dBm and PAE 22.3 % at ss, 85 C; S21 13.06 dB there.
- **Why it missed:** the schematic damped the loop with 2.5 ohm (K >= 1.07 at ff, -40 C, lscale 2,
  with placeholder straps). On the extraction, M1's gate carries the model's outer fringe once an
  instance and not once a finger (the kit's lv card, cfrw / ng, not switched off by pre_layout), so
  the stage has about 1.5 dB more gain near 3.7 GHz, and the loop closes with the doubled return.
- **Kept:** it meets every row of the specification; the project's row rollett_k_lscale2 stays pending.
