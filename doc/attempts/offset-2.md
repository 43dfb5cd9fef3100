# offset, attempt 2: the pfd's down-side pass gate and up-side taper

Bound: as in attempt 1.

## What was tried

The pfd's down side drives cp's up switch: the dnb inverter (30u/15u) drives
m4 on UPB and the pass gate (15u/30u) drives m4d and m21 on UP. Hand edits of
the offset bench's run folders swept:

- on the extracted cp of bfa67b4, the pass gate at 33u/66u, 44u/88u and
  55u/110u: the spread at slow across 0.7 to 0.9 V fell from 51.6 to 43.1,
  37.7 and 18.9 ps; at 55u/110u the figures lay between -1.9 and -20.8 ps
  (on the schematic 22u/44u had gained little);
- on the schematic, the down side's third inverter at 6u/3u and fourth at
  12u/6u (worse, by up to +33 ps), the up side's third at 4u/2u (-3 ps), and
  the down side's third at 1u/0.5u, which broke the down side, and beside
  the wide pass gate the down side's third at 3u/1.5u or 4u/2u (+45 to
  +50 ps);
- 55u/110u with the up side's third inverter at 1u/0.5u (kept in 109cdac).

## Figure

The same command as attempt 1 on 109cdac's tree:

| Corner | 0.7 V | 0.8 V | 0.9 V |
|---|---|---|---|
| tt | -2.9 | -4.3 | -8.3 |
| slow | 4.7 | 1.2 | -9.6 |
| fast | -5.2 | -4.7 | -5.9 |

## Why it fell short

The figures meet the bound only as the bench interpolates them between its
two copies (DIV 16 ps early and 25 ps late). The bench's own pump_gain_ua
read 870 to 1770 uA against about 400 uA of pump current: the up switch
hardly conducts in its reset-length pulse and comes in steeply as the pulse
widens. With copies 5 and 10 ps either side at fast and 0.8 V (hand edits of
skew) the zero lies near -11 ps, and the charge climbs by 54 fC a cycle over
the 15 ps before DIV's edge meets REF's. The same pfd on the cp of d13e7f5
read -84.7 ps at tt and 0.8 V. In the local `.ci/run` of 8ad4dd2 with this
pfd the loop bench did not finish within its 120 minutes at any corner, on
a machine about 1.9 times slower than d13e7f5's (README, Continuous
integration; the first 0.5 us of the loop deck took the same CPU time
with either pfd), so no loop figure judged it. The pfd of bfa67b4 was restored; a third attempt
should cut the spread in cp itself (the follower's part, the up switch's
release of upsrc) and keep the pump's gain near lock at its current.
