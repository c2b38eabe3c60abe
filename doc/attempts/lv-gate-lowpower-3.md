# M1's gate in low power, attempt 3: more idle in low power

- **Design:** commit ae43628 with MB_LOW drawn at 8 um in place of 12 um, so that M1's replica share
  and M1's low-power idle rise: less class-AB expansion, so the mode compresses at a lower drive and
  the gate needs less swing for the same peak current.
- **Runs:** as attempt 2, on the extracted core, 2026-12-24, 08:50 to 09:10 UTC.
- **Figures (extracted, tt, 27 C unless named):**
  - M1 7.52 mA, quiescent power 15.03 mW (row: 12 mW); VG2 1.597 V, X 0.723 V.
  - Gain expansion 1.21 dB, input P1dB 4.79 dBm, OP1dB 14.15 dBm; rail power at 0 dBm output
    18.16 mW (row: 15 mW).
  - Stress: input P1dB 5.60 dBm; lv abs(Vgs) 1.321 V and lv abs(Vgd) 1.568 V (limit 1.2 V); lv
    abs(Vds) 1.05 V.
  - S21 8.91 to 11.16 dB.
- **Why it missed:** 47 % more idle took the gate's peak down only to 1.32 V, and the higher X
  raised abs(Vgd) as the drain swings under the gate; the idle and the rail power at 0 dBm were
  already 3 mW over their rows.
- **Kept:** MB_LOW stays 12 um.

## What the three attempts show
The low-power rows bound the mode on both sides: S21 >= 6 dB at 85 C needs M1's gm near 5 mA and X
near 0.55 V, and the 12 mW idle and 15 mW at 0 dBm output cap the idle near 5 mA. Within that
window the gate's peak at 3 dB past the mode's own P1dB stays at 1.3 V or more: lower VG2 (attempts
1 and 2) and more idle (attempt 3) each bought 0.2 to 0.5 V and broke another row first. A limit
on the gate's own excursion, which no bias lever gives, is what closes the rows: the guard's gate
sense of the thawstack-pa architecture, revision 4 (design review R41). The two rows stay pending
with the design's figures from the sign-off run.
