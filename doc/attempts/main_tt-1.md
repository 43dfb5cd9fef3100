# main_tt, attempt 1: steered pump, prescaler gated last

Row: open-loop carrier (bit 0) within 150 kHz of 2450 MHz at typical.

## What was tried

The first cut with the steered charge pump (cp with M4d, M5d and the dump
follower; pfd with output tapers), so that disabling the phase detector and
opening the loop switch leave VCTRL alone. The open order of the plan: CP_EN
low, LOOP_EN low, LBUF_EN high, then DIV_EN and DIV_RUN low, four REF cycles
apart.

## Figure

`signoff sim signoff/aucuba.toml loop --corner tt` at commit 74cc92b's cells
(schematic, 5 ps maximum step): carrier_offset_khz = -319.48, with
phase_err_ps = 9.15 and t_lock_us = 0.6595. Read in 30 ns windows of the same
run's records, the raw carrier was -27 kHz from the target just before CP_EN
fell, +101 kHz just before DIV_EN fell, and -337 kHz 90 ns later, when the
prescaler was off and the pump had stopped; VCTRL moved by less than 0.4 mV
over that time.

## Why it fell short

Gating the prescaler moves the carrier by -383.27 kHz at tt with VCTRL held
by a source (`signoff sim signoff/aucuba.toml gating --corner tt`,
gate_khz). A hand run of the same VCO with the prescaler left on and a
0.474 mA step on the supply instead gave -72 kHz (the pump and follower
stopping), so most of the gating shift is the prescaler's input changing the
tank's capacitance under the full swing, and a part is supply pushing by the
prescaler's own current through the supply fixture. The presc deck, small signal about the
self-bias point, reads only +58.5 aF at tt. In the switched-drain pump of
e7c9cf8, main_tt was met in CI, but only because the pump's -0.94 mV step on
VCTRL at CP_EN (about +250 kHz) cancelled most of this shift; that cut
failed lock_phase and lock_time.

## Next

Hand runs with a changed copy of the prescaler (doc/design-notes.md) show
that the shift is mostly the prescaler's GHz supply current pulling the VCO
through the shared supply, plus the cancelling capacitors sized on the
small-signal deck; the input stage alone changes the carrier by +1.6 kHz.
The next attempt gives the prescaler a filtered supply inside the macro and
sizes the cancelling capacitors on the gating bench at every corner.
