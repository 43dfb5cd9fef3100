# ci_time, attempt 1: cheaper band runs, a larger step, and sign-off side by side

Bound: `.ci/run` within 60 minutes on 8 cores on a clean clone.

## What was tried

- The loop bench's 16 band runs went from 470 ns to 150 ns records. On the
  records of a tt run, 150 ns (about 360 cycles) read every band within
  1.3 kHz of 470 ns, against the 0.3 MHz that a band table needs. This
  takes about 6 minutes of wall time off each loop corner.
- The loop run's maximum step went from 5 ps to 8 ps, with a half-step run
  at 4 ps beside it (tt, LOCK 104, cells of 761aa11, started together on
  the same shared machine). The 4 ps run finished its loop run after
  about 99 CPU minutes, while the 8 ps run had not finished when the
  bench's 120-minute time-out stopped it, so the larger maximum saved
  nothing: the truncation error at reltol = 1e-5, not the maximum, sets
  the step. The maximum stays at 5 ps, where the half-step pair of 684c823
  agreed within 3.2 kHz.
- The sign-off configurations (the whole macro, cp and lbuf) and the
  benches that no row judges run side by side, each of the latter with its
  three corners at once, since the loop's three corners leave five cores
  free for most of the run.
- LOCK of 104 cycles (finding 11's margin) was run at the three corners
  at 8 ps. With the machine shared by five loop runs, each passed the
  bench's 120-minute time-out after about 95 CPU minutes and gave no
  figure; the 4 ps run at tt finished in about 99 CPU minutes of its loop
  run. That would have put CI near its 120 minutes, so LOCK stays at 77.

## Figure

The CI run of this commit gives the figure; the README records it.

## Why it falls short

The whole-loop bench costs about 30 to 35 CPU minutes per simulated
microsecond at every corner, and it must simulate 2.5 us (settle, lock, the
opening steps and 1000 cycles of each tone). The longest corner alone is
over an hour, so CI cannot come under 60 minutes while the loop runs at
reltol = 1e-5, which the held VCTRL's numerical drift needs. The next levers
are the tolerance (a looser reltol with the VCTRL node held by a tighter
abstol or chgtol) and splitting the run at the opening into a second run
started from the first one's state.
