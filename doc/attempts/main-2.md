# main, attempt 2: VCO on its own supply pin, prescaler cancellation sized at full swing

Row: open-loop carrier (bit 0) within 150 kHz of 2450 MHz at every corner.

## What was tried

The VCO and its own control buffers moved to a supply pin of their own,
VDDV. The bench fixture became one source behind a 50 mohm board path shared
by both pins, then 0.5 ohm and 1 nH to each. VDD got 29 pF of MIM behind a
damping rsil. The prescaler's cancelling capacitors (MCP, MCN) went from 1.06
and 0.69 um to 0.38 and 0.29 um, sized on the gating bench under the full
tank swing. The carrier figure became the open record's raw frequency less
2450 MHz (attempt 1 added the difference of the step corrections).

The gating bench (band 7, VCTRL held at 0.8 V) now reads +2.5, -40.0 and
+20.3 kHz at tt, slow and fast, against -383.3, -219.1 and -454.5 kHz before.
On band 5, the fast loop's band, it reads +33.9 kHz at fast (hand run of the
same bench with the band changed).

## Figure

`signoff sim signoff/aucuba.toml loop --corner tt,slow,fast` at 684c823's
cells and benches (schematic, 5 ps maximum step): carrier_offset_khz = +52.84
at tt, +181.43 at slow and +152.96 at fast. main_tt is met. lock_phase,
lock_time and fsk_step are met at every corner.

## Why it fell short

The tank record of the same runs, read in 40 ns windows (tools/freq.py at 50
cycles, not a figure of any row), shows where the carrier moves. CP_EN falls
at 1380 ns, LOOP_EN 52 ns later, LBUF_EN 104 ns later and DIV_EN 157 ns
later.

| Corner | Just before CP_EN falls | Peak, 70 to 110 ns after | From 190 ns on (bit 0) | VCTRL, before to bit 0 |
|---|---|---|---|---|
| tt | -10.8 kHz | +107.0 kHz | +59 to +51 kHz | -0.17 mV |
| slow | -0.6 kHz (-134 kHz 120 ns earlier) | +276.7 kHz | +184 to +180 kHz | -1.19 mV |
| fast | +7.9 kHz | +228.2 kHz | +162 to +151 kHz | +0.09 mV |

At fast the carrier rises by about 144 kHz through the opening steps with
VCTRL nearly still (its 0.09 mV would move the carrier by -26 kHz), so the
shift does not come through the held charge. Most of it appears between
CP_EN falling and LBUF_EN rising, before the prescaler is gated, and the
prescaler's own step is small. The supply path was checked by arithmetic
only: the pump and follower stopping (about 0.5 mA on VDD) raises VDDV by
about 25 uV through the shared 50 mohm, about -8 kHz at the VCO's pushing,
which has the wrong sign. The cause is not yet isolated. One candidate is
the high-frequency impedance of VCTRL, which the varactors' common-mode
current sees and which changes when the loop switch opens. This was not tested.

At slow the loop was still settling in frequency when it opened (the raw
carrier rose from -134 to -1 kHz over the last 120 ns), and VCTRL fell by
0.9 mV in the 30 ns after CP_EN fell, while the switch was still closed.
That is about +270 kHz at -230 MHz/V. The loop's timers (24 SETTLE and 77
LOCK cycles in the bench's build of aucuba_cal) leave slow too little time.

## Next

Find the carrier step of the opening sequence on a short bench (vco, cp,
lbuf and lpf with the tank oscillating and VCTRL held through the real
switch), and try a VCTRL capacitor at the VCO that holds the node at high
frequency whatever the switch does. Give the loop the product's timers
(finding 11), so that slow settles before it opens.
