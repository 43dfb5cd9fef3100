# ci_time, attempt 4: a shorter loop run at an eased reltol, and less beside it

Bound: `.ci/run` within 60 minutes on 8 cores on a clean clone.

## What was tried

This machine runs about 1.5 times slower per core than the one that ran
d13e7f5's CI (the pushing bench at tt took 1.93 CPU minutes alone against
1.31). On it the loop deck of 2a7a46f at fast, a single run at reltol 3e-5
and 5 ps, had not finished after the bench's 120 minutes (108 CPU minutes of
loop run when stopped), and the project's own CI of that commit passed its
7200 s.

- The loop deck's cost was taken apart on its first 0.4 us at fast
  (doc/design-notes.md, Loop bench). 90 % of the time is device loading of
  290 PSP instances, and the number of Newton iterations follows reltol far
  more than the step: 375.6 thousand at 3e-5 and 5 ps, 300.6 thousand at
  1e-4 and 5 ps, 272.8 thousand at 1e-4 and 6 ps. KLU saves 4 %. vntol does
  nothing; abstol was not eased, since it had let VCTRL drift before.
- The loop run now ends after its bit-0 record (2.58 us instead of 3.03).
  The FSK step is read with VCTRL held at the locked level, as its row
  states, from two runs of the VCO and prescaler after the loop run (about
  3.5 CPU minutes for both).
- The loop run is at reltol 1e-4 and 6 ps with KLU. At tt, against the same
  bench at reltol 5e-5, the carrier moved by 4.6 kHz and the phase error by
  0.08 ps, for 8 % less CPU.
- The opening bench runs at 5e-5 and 6 ps with KLU (45.7 CPU minutes a case
  at fast with vlock 0.7 V, against about 67 at 3e-5 and 5 ps).
- The loop bench's model block runs go beside its band runs, six at a time,
  and the model bench runs eight at a time, which the faults check, run
  alone after the benches, gains from. The unit tests run beside sign-off.
- The gating bench, which no row judges, left CI for `make gating` (108 CPU
  minutes of the run of 8ad4dd2).

## Figure

FIGURE

## Why it falls short

SHORT
