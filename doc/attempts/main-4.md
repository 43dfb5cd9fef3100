# main, attempt 4: LOCK 104, so that the loop settles before it opens

Row: open-loop carrier (bit 0) within 150 kHz of 2450 MHz at every corner.

## What was tried

LOCK went from 77 to 104 REF cycles (1.01 to 1.36 us), the slowest lock
plus ten cycles with a third in hand, and the loop bench went to reltol 3e-5
to pay for it (doc/attempts/ci_time-2.md). The FSK varactor went from 0.77 to
0.70 um, which does not touch bit 0.

## Figure

The CI run of e36fd4e (`.ci/run` in a fresh clone, loop bench, schematic,
5 ps, reltol 3e-5); the same figures came from a run of the bench's deck at
tt and of the bench at slow and fast on a copy before that commit:

| Corner | Locked record (kHz) | Bit-0 record (carrier_offset_khz) | At LOCK 77 (CI of 6f39539) |
|---|---|---|---|
| tt | -11.24 | +0.63 | +48.66 |
| slow | -64.47 | -58.97 | +198.08 |
| fast | -1.29 | +203.57 | +155.51 |

## Why it falls short

The loop now settles before it opens, and tt and slow are met. At fast the
carrier steps after the loop has settled. Read in 40 ns windows from
CP_EN falling, the records show two steps, one as LOOP_EN falls 52 ns
after CP_EN and one as DIV_EN gates the prescaler 156 ns after it:

| From CP_EN falling (ns) | -40 | 0 | 40 | 80 | 120 | 160 | 200 | 400 |
|---|---|---|---|---|---|---|---|---|
| tt carrier (kHz) | -2.9 | -15.9 | -2.7 | +60.2 | +48.4 | +4.4 | +9.1 | 0.0 |
| slow carrier (kHz) | -18.0 | -6.8 | +14.4 | +42.1 | +29.8 | -62.4 | -54.2 | -59.0 |
| fast carrier (kHz) | +0.5 | +13.3 | +91.7 | +215.1 | +215.4 | +215.4 | +212.8 | +203.9 |
| fast VCTRL (mV) | 830.982 | 830.927 | 831.298 | 831.143 | 831.133 | 831.052 | 831.050 | 831.083 |
| fast VDDV (mV) | 1257.842 | 1257.842 | 1257.844 | 1257.852 | 1257.873 | 1257.910 | 1257.909 | 1257.908 |

The loop switch's opening moves the carrier by about +60, +45 and +215 kHz
at tt, slow and fast, and the prescaler's gating by about -55, -95 and 0 kHz
(the gating bench read +9.5, -40.4 and +45.1 kHz with VCTRL held by a
source). At fast VCTRL rises by only 0.1 to 0.3 mV through the opening,
which at -289 MHz/V would lower the carrier by 30 to 90 kHz, and VDDV by
0.07 mV, about -22 kHz. So the switch's step reaches the tank by another way
than the held VCTRL's DC level: a likely one is VCTRL's impedance at twice
the carrier, which sets the varactors' common-mode swing and changes when
the switch takes CP and the pump's output off the node. A shift of 88 ppm
needs only about 0.3 fF of effective tank capacitance.

## Next

A short bench of the VCO with its real hold path at fast: VCTRL held by the
filter, the switch opened and closed with the tank running, CP held by lbuf
or by a source, so that the step can be split between the switch's channel,
CP's capacitance and the pump's output. Then either an RC at the VCO's
VCTRL pin that fixes its impedance at twice the carrier whatever the
switch does, or an opening order that gates the prescaler first.
