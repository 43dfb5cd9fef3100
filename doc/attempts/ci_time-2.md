# ci_time, attempt 2: a looser reltol, measured against the held VCTRL

Bound: `.ci/run` within 60 minutes on 8 cores on a clean clone.

## What was tried

- The loop deck was run at tt at reltol 1e-5, 3e-5 and 1e-4, side by side
  on one machine (LOCK 77, cells of ebc4fc6, 5 ps maximum step). The loop
  run alone took about 62, 49.8 and 42.0 CPU minutes. The held VCTRL's
  slope over the bit-0 window was 0.051, 0.075 and 0.120 mV/us, so the
  numerical part against 1e-5 is 0.024 mV/us at 3e-5 and 0.069 at 1e-4.
  The bench now runs at 3e-5, the loosest of the three under 0.05 mV/us.
- The points per simulated microsecond (254, 222 and 204 thousand) show
  that the 5 ps maximum sets most of the step at every reltol, which
  corrects attempt 1: there, the 8 ps run beside a 4 ps run on a loaded
  machine was no fair test of the step. A run at 6 ps (LOCK 104, 3e-5) is
  took 56.5 CPU minutes against 56.1 at 5 ps: 12 % fewer points, but more
  Newton iterations at each. Its carrier read -0.75 kHz against +0.63. The
  step stays at 5 ps.
- The bit-1 tone was taken from a run of the VCO and its hold path alone,
  started from the loop's held VCTRL, to end the loop run after bit 0.
  The tank's start moved VCTRL by 5 to 20 mV during the record, and the
  FSK step read 748 kHz against the whole loop's 652, so the tone stays in
  the loop run (doc/design-notes.md, loop bench).
- LOCK went from 77 to 104 cycles for the carrier (doc/attempts/main-4.md),
  which adds 0.35 us to every loop run.

## Figure

`.ci/run` of e36fd4e in a fresh clone (empty HOME, read-only copy of the
shared lock beside it) took 82 minutes (4906 s) on 8 cores, the same as the
landing CI of ebc4fc6 (4904 s) and against 90 for 6f39539 here. The loop
bench took 77.5, 68.0 and 83.1 CPU minutes at tt, slow and fast, against
82.9, 72.1 and 91.6 at LOCK 77 and reltol 1e-5. With eight cores busy a run
takes more CPU than on a quieter machine (the fast bench took 72.4 minutes
there). The CPU table is in the README.

## Why it falls short

The fast loop corner alone is about 83 minutes of one core, and CI cannot end
before it. The looser reltol saved about a fifth of the loop run, and the
LOCK that the carrier needs spent most of it again. The maximum step is not
a lever at 3e-5 either, and the bit-1 tone cannot leave the loop run while a
restarted tank moves VCTRL. What is left is to split the loop run itself in
time: a first run up to the opening, and the opening and both tones from its
state, only if ngspice can save and resume that state with the logic's
co-simulation in it, or a cheaper device count in the blocks that only
divide (div8 is 102 of the 309 transistors of each step).
