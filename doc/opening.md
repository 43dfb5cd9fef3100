# Carrier through the opening order

The opening bench (benches/opening.py around benches/opening.sp) holds the
VCO on the loop antenna, presc, div8 and the real hold path (cp with its
switch, lbuf, lpf) at one corner. VCTRL is forced to vlock through the PRESET
path and released 100 ns after PRESET falls, CP_EN stays low, and the
product's OPEN order then follows from aucuba_cal's timers (LOOP_EN, after
RELEASE_CYCLES LBUF_EN, after STEP_CYCLES DIV_EN with the pump's stop). The
raw carrier is read over 420 ns (about 1000 cycles) before LOOP_EN falls and
after TX_READY, and each step's share from the shorter windows between the
steps. The open_step row (at most 100 kHz) is judged at fast with vlock 0.7
and 0.9 V, and .ci/run runs those two levels.

## Results

CI run of d13e7f5, drawn cp and lbuf extracted (fingers merged) and the
other cells from their schematics (`signoff run signoff/aucuba.toml`, the
opening bench at fast with vlock 0.7 and 0.9 V):

| Corner | vlock (V) | Band | VCTRL at LOOP_EN (V) | open_step_khz | step_loop_khz | step_lbuf_khz | step_div_khz | VCTRL ripple at 2f before and after (mV) |
|---|---|---|---|---|---|---|---|---|
| fast | 0.7 | 6 | 0.69690 | 140.10 | -105.46 | -2.80 | -31.54 | 1.439 and 1.601 |
| fast | 0.9 | 6 | 0.89953 | 3.05 | 4.40 | 7.07 | -9.08 | 1.901 and 2.273 |

On the schematics at f057f18 the same two cases read 35.09 and 41.09 kHz.

Local `.ci/run` of 8ad4dd2 on a clean clone, M21 at half of M4 (27.5 um)
and the mirrors drawn as arrays, the same two cases (the opening bench has no
pfd, so the pfd of that commit does not bear on them):

| Corner | vlock (V) | Band | VCTRL at LOOP_EN (V) | open_step_khz | step_loop_khz | step_lbuf_khz | step_div_khz | VCTRL ripple at 2f before and after (mV) |
|---|---|---|---|---|---|---|---|---|
| fast | 0.7 | 6 | 0.69909 | 29.74 | 14.64 | -9.83 | -34.20 | 1.395 and 1.617 |
| fast | 0.9 | 6 | 0.89948 | 2.56 | 12.03 | -1.02 | -8.98 | 1.874 and 2.284 |

The two runs took 66.68 and 68.01 CPU minutes (cpu_min), against 64.34 for both
at d13e7f5.

`make opening` runs all nine levels and corners (tt, slow and fast at 0.7,
0.8 and 0.9 V, about 35 CPU minutes a case). On the drawn core five of the
other seven were run at d13e7f5 (`signoff sim signoff/aucuba.toml opening
--corner tt --at vlock=0.7,0.8,0.9` and `--corner slow --at vlock=0.7,0.9`),
and the bench refused every one: VCTRL had fallen more than 5 mV from vlock
by the time LOOP_EN fell.

| Corner | vlock (V) | VCTRL at LOOP_EN (V) |
|---|---|---|
| tt | 0.7 | 0.6923 |
| tt | 0.8 | 0.7905 |
| tt | 0.9 | 0.8891 |
| slow | 0.7 | 0.6894 |
| slow | 0.9 | 0.8862 |

At fast the same release left VCTRL within 3.1 mV of vlock (0.6969 and
0.8995 V). On the drawn core VCTRL sags by 8 to 14 mV at tt and slow in the
time between the force's release and LOOP_EN, so the force must hold until
nearer LOOP_EN before these cases give a figure. slow at 0.8 V and fast at
0.8 V were not run.
