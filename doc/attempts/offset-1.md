# offset, attempt 1: M21 at half of M4 on the corrected extraction, mirrors as arrays

Bound: the static phase offset of pfd and cp (benches/offset.sp) under 15 ps
at 0.7, 0.8 and 0.9 V at tt, slow and fast on the extracted cp, with M21 at
half of M4 (the design review's finding 23).

## What was tried

- tools/merge_fingers.py no longer writes CP's whole diffusion onto M21,
  whose source and drain are both CP (finding 22).
- M21 from 121 um back to 27.5 um (5 fingers), in cells/cp.sch and
  layout/cp.tcl.
- Each mirror drawn as one device a row, units interleaved finger by finger
  (finding 24), which changes the wiring on upsrc, dnsrc and CP.

## Figure

`signoff sim signoff/aucuba.toml offset -j 8 --corner tt,slow,fast --at
vcp=0.7,0.8,0.9` on the extracted cp of bfa67b4 (with the pfd of bfa67b4):

| Corner | 0.7 V | 0.8 V | 0.9 V |
|---|---|---|---|
| tt | 38.8 | 25.0 | 5.8 |
| slow | 57.3 | 33.6 | 5.7 |
| fast | 26.0 | 22.7 | 14.5 |

On the schematic at tt: 23.4, 10.7 and -6.8 ps (`--schematic`).

## Why it fell short

The offset spreads by 33 to 52 ps across the lock range at tt and slow, on
the schematic as well as on the drawing, so the spread is not the layout's.
The drawing adds about 14 ps at tt. On the schematic, an ideal follower
(vdump tied to CP by a controlled source, hand edit) left a spread of 17.6 ps
at tt and 30.5 ps at slow, so the follower is part of it; a wider M21 (55 um)
moved the figures by -6 ps and a 1 um M21 by +4 ps, without changing the
spread.
