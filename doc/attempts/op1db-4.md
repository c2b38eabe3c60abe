# OP1dB, attempt 4: a deeper bias beside RD 4 ohm (explored, not kept)

- **Design:** attempt 3, with M1's replica MB widened so that M1 idles lower. MLR is widened with it,
  so that VR's feed keeps its current.
  - MB 18 um (2 x 9 um) and MLR 36 um (4 x 9 um): Iq about 12 mA.
  - MB 20 um (2 x 10 um) and MLR 40 um (4 x 10 um): Iq about 10.5 mA.
- **Run:** `signoff sim signoff/thawstack.toml psweep` at ss, 85 C and at ff, 85 C; for MB 18 um also
  sparam at ss, 85 C, quiescent at tt, and stress at ss, -40 C. All on the schematic, on copies of
  commit a64e058 with only netlist/pa_bias.spice changed.
- **Figures:**

| MB | OP1dB ss 85 C | PAE ss 85 C | OP1dB ff 85 C | PAE ff 85 C | gain_ss ss 85 C |
|---|---|---|---|---|---|
| 15 um (attempt 3: signoff run of commit cd8550b) | 9.49 dBm | 18.27 % | 10.59 dBm | 17.72 % | 14.42 dB |
| 18 um | 9.96 dBm | 20.0 % | 10.59 dBm | 18.09 % | 12.90 dB |
| 20 um | 10.50 dBm | 21.4 % | 11.16 dBm | 19.58 % | 12.04 dB |

  With MB 18 um, the other figures were: quiescent power 29.3 mW at tt (31.6 mW at most over 30
  samples), and at ss, -40 C, 1.98 V, lv abs(Vgs) 1.12 V and lv abs(Vgd) 1.03 V.
- **Why it was not kept:**
  - A deeper bias buys OP1dB and PAE with gain. At 20 um, S21 at ss, 85 C sits 0.04 dB above its
    12 dB limit on the schematic, and the extraction took about 0.5 dB more (op1db-3.md).
  - At 18 um, OP1dB still misses by 0.04 dB, and the gate's margin at 1.98 V shrinks to 0.08 V.
  - Neither was run at all nine points, so the CI-checked design stays at 15 um.

- **Since:** commit 313bed2 signs the rows on the extracted core, where OP1dB and PAE hold at all
  nine corner points (README, Results).
