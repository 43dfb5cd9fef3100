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

Schematic of the cells at f057f18, with the force released after PRESET
(`signoff sim signoff/aucuba.toml opening --corner fast --at vlock=0.7,0.9`,
about 35 CPU minutes a run):

| Corner | vlock (V) | Band | VCTRL at LOOP_EN (V) | open_step_khz | step_loop_khz | step_lbuf_khz | step_div_khz | VCTRL ripple at 2f before and after (mV) |
|---|---|---|---|---|---|---|---|---|
| fast | 0.7 | 6 | 0.69952 | 35.09 | +4.02 | +0.15 | -39.31 | 1.423 and 1.705 |
| fast | 0.9 | 6 | 0.89936 | 41.09 | -44.46 | +12.05 | -9.45 | 1.939 and 2.405 |

`make opening` runs all nine levels and corners (tt, slow and fast at 0.7,
0.8 and 0.9 V). It has not been run on these cells. The seven levels not
listed above have no figure yet.
