# ci_time, attempt 3: both tones from two copies of the loop run side by side

Bound: `.ci/run` within 60 minutes on 8 cores on a clean clone.

## What was tried

- The loop run was the longest single run of CI, and its bit-1 record came
  last, 455 ns after the bit-0 record (15 % of the 3.03 us run). The loop
  bench now starts two copies of the same deck side by side, alike up to
  TX_READY: the bit-0 copy never raises TXD, and the bit-1 copy raises it at
  the end of OPEN. Both read their tone over the same 420 ns window, and both
  end at 2.58 us. The bench prints copies_mv, the difference of the two
  copies' locked VCTRL, which must be zero.
- At tt on the cells of f057f18 (`signoff sim signoff/aucuba.toml loop
  --corner tt`, 4b3feb1, with helpers' runs beside it, load about 7) the
  carrier read -99.04 kHz, equal to the single run of the CI of 40aa575, as
  it must since the bit-0 copy is that run up to its window. copies_mv read
  0.0000 and the FSK step 601.28 kHz (596.3 in the single run, where bit 1
  came 455 ns later). The bench took 78 minutes of wall time and 151.5 CPU
  minutes, about 75 for each copy, against 88 CPU minutes for the single run
  in the CI of 40aa575.

## Figure

`.ci/run` of 8fad73e in a fresh clone (empty HOME, read-only copy of the
shared lock beside it) started at 21:23 and failed. Its loop bench took 154.2,
141.1 and 163.6 CPU minutes at tt, slow and fast for its two copies, and its
fast corner ended after about 97 minutes of wall time, against 88, 80 and
95 CPU minutes for the single run in the CI of 40aa575 (93.5 minutes in all).
With six loop copies, the model bench and the two opening runs at normal
priority, the machine carried a load of 17 to 30 on 8 cores for most of the
run. The gating bench, which .ci/run starts at nice 10 beside sign-off, got
about 9.5 CPU minutes a corner in 72 minutes and hit its 90-minute time-out
at every corner, so .ci/run would have ended with "gating printed no
gate_khz". The run was stopped after 103 minutes, during the whole macro's
faults check, once its verdict was certain. Every row of the whole macro
that had run was met (README, Results).
The CPU table of that run, from its ngspice.cpu files:

| Bench | tt | slow | fast | total |
|---|---|---|---|---|
| loop (two copies) | 154.15 | 141.10 | 163.55 | 458.79 |
| cp/pump (extracted cp, 30 samples) | 38.32 | 38.29 | 36.23 | 112.84 |
| opening (vlock 0.7 and 0.9) | | | 73.00 | 73.00 |
| model | 11.96 | 11.81 | 12.26 | 36.03 |
| run/model (faults check, stopped) | 9.63 | 9.44 | 8.48 | 27.56 |
| pump | 5.83 | 5.92 | 6.31 | 18.07 |
| startup | 1.83 | 1.83 | 1.59 | 5.26 |
| hold | 0.10 | 0.11 | 4.91 | 5.12 |
| pushing | 1.64 | 1.45 | 1.68 | 4.77 |
| offset | 1.37 | 1.29 | 1.35 | 4.01 |
| gating (band runs only; the main run timed out) | 0.87 | 0.82 | 1.27 | 2.96 |

## Why it falls short

The split shortens the loop's simulated time by 15 %, but it doubles the
loop's CPU, and CI is bound by its total CPU as much as by its longest run:
about 550 CPU minutes on 8 cores cannot end within 60 minutes however they
are ordered. Under that load each copy ran at about 90 % of a core and the
low-priority benches starved. The loop bench is back to one run at bb1816b.
After three attempts the loop's 75 to 95 CPU minutes a corner remain the
floor of CI: each corner is one ngspice run of about 2.6 us at a 5 ps maximum
step (the step that the carrier needs), and the product's own SETTLE and
LOCK fix most of that time. What is left untried is a run cheaper per step,
for example the divider chain's 102 of 309 transistors per step, which the
specification does not let an ideal model replace.
