# main, attempt 3: damped VDDV, pump mirrors in units, one set of timers

Row: open-loop carrier (bit 0) within 150 kHz of 2450 MHz at every corner.

## What was tried

VDDV got 38 pF of damped decoupling beside the VCO's own 14.7 pF (four
80 um MIM plates behind an rsil), which brings its impedance peak from
66 ohm to 7.6 to 8.1 ohm over the cap corners. The pump's mirrors became
whole units of one finger each, recentring the systematic mismatch. The
loop bench now runs aucuba_cal's own timers, SETTLE 24 and LOCK 77 REF
cycles, from one build of the RTL.

## Figure

The CI run of 6f39539 (`.ci/run` in a fresh clone, loop bench, schematic,
5 ps maximum step): carrier_offset_khz = +48.66 at tt, +198.08 at slow and
+155.51 at fast. main_tt is met; main is missed at slow and fast.

## Why it falls short

The loop has not settled in frequency when LOCK ends. A run of the same
bench with LOCK at 104 cycles (`LOOP_MAX_STEP=4e-12 signoff sim
signoff/aucuba.toml loop --corner tt` in a copy of 761aa11 with LOCK 104,
before the VDDV and pump changes, 4 ps) read a carrier of +0.86 kHz at tt,
against +52.84 kHz with LOCK 77 at 684c823. Its locked record read
-11.66 kHz and the last 40 ns before CP_EN fell -2.3 kHz. Read in 40 ns
windows, the opening steps there move the carrier by at most +62 kHz for
about 80 ns, and from 160 ns after CP_EN falls it stays within 8 kHz of
its locked value:

| From CP_EN falling (ns) | -400 | -40 | 0 | 40 | 80 | 120 | 160 | 200 | 400 | 600 |
|---|---|---|---|---|---|---|---|---|---|---|
| Carrier (kHz) | -27.4 | -2.3 | -16.7 | -0.7 | +61.7 | +50.2 | +1.9 | +7.6 | 0.0 | -0.5 |
| VCTRL (mV) | 799.668 | 799.571 | 799.587 | 799.775 | 799.645 | 799.674 | 799.612 | 799.582 | 799.607 | 799.614 |
| VDD (mV) | 1199.284 | 1199.275 | 1199.317 | 1199.313 | 1199.349 | 1199.488 | 1199.861 | 1199.885 | 1199.886 | 1199.884 |
| VDDV (mV) | 1198.837 | 1198.837 | 1198.839 | 1198.840 | 1198.843 | 1198.854 | 1198.890 | 1198.893 | 1198.893 | 1198.893 |

So most of the 100 to 220 kHz that attempt 2 saw through the opening steps
at tt was the loop still settling, not a step of the circuit. VDDV rises by
56 uV as the pump and prescaler stop, about -17 kHz at the VCO's pushing.

The same bench with LOCK 104 at 8 ps, at tt, slow and fast with the VDDV
and pump changes, ran past the bench's 120-minute time-out (about 95 CPU
minutes each with the machine shared) and gave no figure. LOCK 104 adds
about 12 % to a bench that already keeps CI over its 60 minutes, so it is
not in the product yet (doc/attempts/ci_time-1.md).

## Next

LOCK of about 104 cycles at every corner, once the loop bench is cheap
enough to carry it: a looser reltol with VCTRL held by a tighter charge
tolerance, or the run split at the opening.
