# OP1dB, attempt 1: VG2 a plain AC ground (RD 0 ohm)

- **Design:** revision 2 as integrated. M1 is 700 um at Iq about 14 mA, M2 is ten 300 um instances, and
  CG (74 pF) sits straight on VG2, with a small RD-CD branch (11 ohm, 0.6 pF) beside it. The output
  match is load-pulled at ss, 1.62 V, 85 C.
- **Run:** `signoff run signoff/thawstack.toml` on the schematic, commit 0456a23, with
  the wire-load estimates still in pa_core. Also the sparam bench at tt with the same leaves drawn
  and extracted at commit cff8090, with layout keys added by hand.
- **Figures:**
  - Schematic: OP1dB 10.85 to 13.47 dBm over the nine points, worst at ss, 85 C. PAE at least
    23.1 %. Every binding row is met.
  - Extracted, tt, 27 C: Rollett K 0.64 at 8.3 GHz, and 0.06 at 5.4 GHz with lscale = 2.
- **Why it missed:** the power rows pass, but the amplifier the layout makes is unstable.
  - The schematic's stability came from the hv model's 35 ohm gate resistance in each of ten
    instances, 3.5 ohm in all.
  - The extraction splits M2 into 300 single-finger devices, so that resistance all but vanishes.
  - The RD-CD branch beside CG is shorted by CG, so it damps nothing.
