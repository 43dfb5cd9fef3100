# Corner crossings

The locked slow corner takes ss transistors at low supply and 0 C with wcs
passives, and the fast corner takes ff transistors at high supply and 70 C
with bcs passives. The specification's ranges (1.14 to 1.26 V, 0 to 70 C) also allow the crossings
below, and each block's shortest testbench is run once at each of them. The
crossings are not part of CI. They are defined in
crossings/aucuba-crossings.toml and run by `make crossings`.

| Crossing | MOS | VDD (V) | Temperature (C) | res | cap | hbt |
|---|---|---|---|---|---|---|
| slow (the locked corner) | ss | 1.14 | 0 | wcs | wcs | wcs |
| ss_cold_1v26 | ss | 1.26 | 0 | wcs | wcs | wcs |
| ff_hot_1v14 | ff | 1.14 | 70 | bcs | bcs | bcs |
| ss_cold_rc_bcs | ss | 1.14 | 0 | bcs | bcs | wcs |
| ff_hot_rc_wcs | ff | 1.26 | 70 | wcs | wcs | bcs |

No block contains an HBT, so the hbt setting follows the MOS corner and
changes nothing.

## Configuration

crossings/aucuba-crossings.toml includes the locked limits
(signoff/aucuba.limits.toml) and adds the four new corners and the five short
benches. The locked rows are therefore judged at the crossings with their
limits unchanged, and `signoff lock` still passes. The configuration is meant
for `signoff sim` only. It defines none of the loop, model, logic or flow
benches, so a whole `signoff run` of it would fail those rows.

`make crossings` runs

    signoff sim crossings/aucuba-crossings.toml startup presc pump lbuf hold \
        -j 1 --samples 0 --corner slow,ss_cold_1v26,ff_hot_1v14,ss_cold_rc_bcs,ff_hot_rc_wcs \
        --out build/signoff/crossings

on one core, one run after another. `--samples 0` leaves out the rows that
have mismatch samples (pump_mismatch and hold_mismatch), so every bench runs
exactly once at each crossing with no mismatch, and the pump deck runs at its
default vcp of 0.8 V. signoff exits non-zero when a row is missed, so
`make crossings` fails while any row misses at a crossing.

The whole target took 7.35 CPU minutes at 1f349f0 with the netlists already
built (438.7 s user and 2.4 s system, from `/usr/bin/time`), and 6.69 CPU
minutes in a fresh clone of be56f77 with the netlists built from the
schematics (399.3 s user and 2.2 s system). The machine was shared with
other simulations in both runs. Almost all of the time goes into the startup
deck. The fresh clone printed the same figures.

## Results

All figures come from the schematic netlists in ngspice with the PDK's models,
from `make crossings` at commit 1f349f0, and again at 1c940d5 after the pump's
mirrors became whole units of one finger each. The pump rows below are from
1c940d5. Every other figure read the same in both runs. A row's limit is the
specification's.
Figures without a limit carry no row and are given for reference. The slow
column repeats the README's figures for the locked slow corner.

| Bench | Figure | Limit | slow | ss_cold_1v26 | ff_hot_1v14 | ss_cold_rc_bcs | ff_hot_rc_wcs |
|---|---|---|---|---|---|---|---|
| startup | VCO start-up (vco_ns, ns) | at most 300 | 14.34 | 4.38 | 2.69 | 10.04 | 2.55 |
| startup | Prescaler start-up (presc_ns, ns) | at most 100 | 4.86 | 3.98 | 4.00 | 7.00 | 4.43 |
| startup | Final tank swing (amp_final, V) | | 1.015 | 1.181 | 1.056 | 1.040 | 1.173 |
| presc | Tank-side capacitance, EN high (presc_cin_on_ff, fF) | | 4.980 | 5.038 | 4.346 | 4.320 | 5.028 |
| presc | Tank-side capacitance, EN low (presc_cin_off_ff, fF) | | 4.863 | 4.863 | 4.138 | 4.125 | 4.878 |
| presc | Change when gated (presc_dcin_af, aF) | | 117.2 | 175.0 | 208.1 | 195.1 | 150.4 |
| pump | Up current at 0.8 V (iup_ua, uA) | | 334.08 | 351.39 | 433.27 | 402.30 | 374.65 |
| pump | Down current at 0.8 V (idn_ua, uA) | | 334.62 | 347.12 | 431.13 | 403.18 | 368.63 |
| pump | Systematic mismatch at 0.8 V (mismatch_pct, %) | | -0.16 | +1.22 | +0.49 | -0.22 | +1.62 |
| lbuf | Phase margin in unity gain (pm_deg, deg) | at least 60 | 80.54 | 80.08 | 79.85 | 80.04 | 80.25 |
| lbuf | Unity-gain frequency (ugf_mhz, MHz) | | 23.15 | 23.78 | 26.83 | 26.99 | 23.45 |
| lbuf | Loop gain at 1 kHz (dc_gain_db, dB) | | 37.77 | 38.90 | 36.77 | 37.66 | 38.16 |
| hold | Hold droop over 500 us (droop_mv, mV) | at most 1 | 0.881 | 0.772 | 0.957 | **1.234 (missed)** | 0.629 |
| hold | VCTRL at the end less its locked value (end_mv, mV) | | +0.001 | 0.000 | +0.073 | -0.003 | +0.215 |
| hold | VMID before PRESET falls (vmid, mV) | | 788.1 | 797.2 | 798.3 | 784.4 | 812.0 |
| hold | Locked VCTRL (vlocked, mV) | | 792.0 | 798.8 | 799.9 | 792.4 | 808.2 |

The pump's mismatch figure here is systematic at one voltage. The
pump_mismatch row (systematic plus three sigma over 0.7 to 0.9 V) is judged
only at the locked corners, with its 30 samples.

## Failures

Before the ramped loop switch (see below), the hold row was missed at ss_cold_rc_bcs. The droop figure is set by a dip of
1.23 mV about 0.25 ns after the loop switch opens, followed by a peak of
0.18 mV about 2 ns later. From 2.1 us to the end of the 500 us, LBUF_EN's
rise at 2.104 us included, VCTRL stays between -0.02 and +0.13 mV of its
locked value. The same kick gives 0.881 mV at slow and 0.957 mV at
ff_hot_1v14, 4 % inside the limit. The crossings run the hold deck at its
default vlock, so the switch opens near VMID (792 mV here), not at 0.7 or
0.9 V.

Hand runs of the deck that signoff wrote for ss_cold_rc_bcs
(build/signoff/crossings/spec/hold/ss_cold_rc_bcs/run.sp, `ngspice -b`, same
commit), with one passive corner set back to wcs, show that each passive
corner alone already takes the row past its limit. The first and last
columns are from `make crossings`.

| ss, 0 C, 1.14 V with | res wcs, cap wcs (slow) | res wcs, cap bcs | res bcs, cap wcs | res bcs, cap bcs |
|---|---|---|---|---|
| droop_mv (mV) | 0.881 | 1.061 | 1.026 | 1.234 |
| vmid (mV) | 788.1 | 788.1 | 784.4 | 784.4 |

The bench's IBIAS follows rsh_rppd, so res bcs also raises the pump and
buffer bias by 22 % against res wcs.

VMID is 784.4 mV at ss_cold_rc_bcs and 812.0 mV at ff_hot_rc_wcs, outside the
plan's 800 +- 10 mV, as it already is at the locked slow and fast corners.
VMID carries no row.

Every other row holds at every crossing, and every bench ran to its end.

## Hold after the ramped loop switch

At f057f18 the loop switch's gates ramp through 2 Mohm, the pump stops with
DIV_EN, and the hold deck carries the macro's VDD decoupling. The hold bench
alone was run again at the crossings (`signoff sim
crossings/aucuba-crossings.toml hold -j 2 --samples 0 --corner
slow,ss_cold_1v26,ff_hot_1v14,ss_cold_rc_bcs,ff_hot_rc_wcs`, schematic). The
miss at ss_cold_rc_bcs is gone. The other benches were not run again.

| Figure | Limit | slow | ss_cold_1v26 | ff_hot_1v14 | ss_cold_rc_bcs | ff_hot_rc_wcs |
|---|---|---|---|---|---|---|
| droop_mv (mV) | at most 1 | 0.220 | 0.259 | 0.401 | 0.265 | 0.369 |
| end_mv (mV) | | +0.054 | +0.047 | +0.114 | +0.066 | +0.226 |

## Not covered

- The whole-loop bench (benches/loop.py) takes 66 to 89 CPU minutes a
  corner and is not run at the crossings.
- The gating bench (benches/gating.py) is a long transient of the VCO with
  the prescaler and is not run at the crossings either.
- pfd and div8 have no testbench of their own. pfd is simulated with cp in
  the offset deck, and div8 only in the whole-loop bench, so neither is
  covered here.
- No mismatch sample is run at a crossing.
