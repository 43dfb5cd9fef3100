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
  0.08 ps, for 8 % less CPU; against 3 ps, by 8.05 kHz and 0.63 ps.
- The opening bench runs at 5e-5 and 6 ps with KLU (45.7 CPU minutes a case
  at fast with vlock 0.7 V, against about 67 at 3e-5 and 5 ps).
- The loop bench's model block runs go beside its band runs, six at a time,
  and the model bench runs eight at a time, which the faults check, run
  alone after the benches, gains from. The unit tests run beside sign-off.
- The gating bench, which no row judges, left CI for `make gating` (108 CPU
  minutes of the run of 8ad4dd2).

## Figure

The local `.ci/run` of e5ead76 in a fresh clone with an empty HOME took 85
minutes on 8 cores (21:24 to 22:49), with one halved-step loop run and one
opening run outside CI on the machine for about its first half hour. The loop runs
started 7 minutes in and took 80.06 to 88.14 CPU minutes a corner, band and
FSK runs included, and the whole macro's benches took 77 minutes. Every row
but follower_stability (no bench yet) was met on the extracted cp and lbuf.
The run failed on two items: the planted fault cp_preset_resistor, whose
patch no longer applied to the folded cp.tcl (it stopped at once, where the
model runs of that check take about 5 minutes), and the offset bench's tt
runs, which ran out of their 30 minutes waiting at nice 10. Both are fixed
at a00a308. The CPU table is in the README (Continuous integration); the
ngspice runs took about 460 CPU minutes in all, against about 900 in the
run of 8ad4dd2 on the same machine.

With the faults check whole and nothing else on the machine, the local
`.ci/run` of 76c4715 in a fresh clone took 69.0 minutes (68.6 in a second
fresh clone), with the loop runs at 64.12 to 71.26 CPU minutes a corner.

## Why it falls short

69 minutes, with the faults check whole, is still over 60. The loop's
runs are the longest path: 7 minutes of band and block runs, 64 to 71 minutes
of loop run at a corner, 3 minutes of FSK runs and then the faults check. The
product's own SETTLE, LOCK and OPEN timers fix 2.1 us of the 2.58 us loop run,
and the deck's device count is set by the specification's stdcell divider and
the architecture's kit buffers (162 of 290 PSP instances). A looser reltol or
step costs more of the carrier's numerical share than the 12.7 kHz these
already take.
