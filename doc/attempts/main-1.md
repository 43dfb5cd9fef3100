# main, attempt 1: steered pump, prescaler gated last

Row: open-loop carrier (bit 0) within 150 kHz of 2450 MHz at every corner.

## What was tried

The same circuit as doc/attempts/main_tt-1.md.

## Figure

`signoff sim signoff/aucuba.toml loop --corner C` (schematic, 5 ps maximum
step): carrier_offset_khz = -319.48 at tt, +9.31 at slow and -343.05 at fast.

## Why it fell short

At tt and fast the prescaler's gating shift stands alone: gate_khz =
-383.27, -219.1 and -454.53 at tt, slow and fast (gating bench, band 7). At
slow the loop was still settling when CP_EN fell (the raw carrier was
-127 kHz off 30 ns before), VCTRL then moved by -1.8 mV (about +330 kHz at
-230 MHz/V), and the two shifts cancelled. The slow figure is therefore met
by chance, not by design: fixing the gating alone would leave slow at about
+200 kHz unless the loop also settles within the 1 us of LOCK.

## Next

As for main_tt, and a loop that settles in frequency, not only in phase,
before CP_EN falls: the pump's gain is 486 to 705 uA per unit of phase
against the 394 uA that the filter was sized for (offset bench).
