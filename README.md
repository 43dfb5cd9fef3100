# aucuba-loop

aucuba-loop is a 2.45 GHz BFSK transmitter macro in IHP SG13G2 for the radio
of a wearable sensor patch. It sends 300 kbps from a 1.2 V supply by open-loop
direct modulation. At power-up a charge-pump PLL with a 4-bit band bank locks
the VCO to 32 x 76.5625 MHz = 2450.000 MHz. The loop is then opened, the loop
filter holds the control voltage VCTRL, and the data bit TXD keys a small FSK
varactor in the free-running VCO. Bit 0 sends the locked carrier and bit 1 the
carrier plus the FSK step. The loop antenna is the tank inductor.

```
 REF ─► buf ─► pfd ─UP/DN─► cp ───CP──┬──[loop switch]──┬── VCTRL ─► vco
                ▲   (CP_EN)    ▲ PRESET│                 ├── lpf (R1, C1, C2)
                │              │ VMID  └──◄── lbuf ◄─────┘  (unity gain, LBUF_EN)
 DIV ◄── div8 ◄─┴── presc ◄── LA_P, LA_N ◄── vco (VCO_EN, B[3:0], FSK) ══ loop antenna
  │     (DIV_RUN)   (DIV_EN)
  └──► aucuba_cal (SystemVerilog): VCO_EN B[3:0] PRESET CP_EN LOOP_EN LBUF_EN DIV_EN DIV_RUN FSK TX_READY
```

The leaf cells are xschem schematics in cells/ (vco, presc, div8, pfd, cp,
lbuf, lpf). cells/aucuba_analog.spice joins them, with a kit buffer
(sg13g2_buf_2) on every digital control. The calibration logic aucuba_cal is in
rtl/ and runs in the loop bench through ngspice's d_cosim with Icarus.

## Results

All figures come from schematic netlists (no block is drawn yet) in ngspice,
with the kit's models at each corner: tt (1.2 V, 27 C), slow (ss, 1.14 V,
0 C, res/cap wcs) and fast (ff, 1.26 V, 70 C, res/cap bcs). The real-number
model is not built yet, so no figure here comes from it.

The whole loop, from `signoff sim signoff/aucuba.toml loop --corner C --out
build/signoff/loop_C` at commit 74cc92b (benches/loop.py, 5 ps maximum step).
The band is the one nearest 2450 MHz from the bench's own VCO runs at VMID,
standing in for the band search, which is not built yet:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Band taken (nearest 2450 MHz at VMID) |  | 7 | 7 | 5 |
| KVCO at VMID (MHz/V) |  | -264.73 | -229.83 | -290.78 |
| Phase error over the last 10 REF cycles (phase_err_ps, ps) | at most 50 | 9.15 | 26.29 | 16.28 |
| Lock time (t_lock_us, us) | at most 1.0 | 0.6595 | 0.8816 | 0.5420 |
| Locked VCTRL (vctrl_v, V) | 0.7 to 0.9 (model row) | 0.79989 | 0.80734 | 0.82652 |
| Open-loop carrier at bit 0 from 2450 MHz (carrier_offset_khz, kHz) | within 150 | -319.48 | 9.31 | -343.05 |
| FSK step, bit 1 minus bit 0 (fsk_khz, kHz) | 400 to 800 | 660.20 | 564.04 | 752.53 |
| Transmit current (itx_ma, mA) | at most 2.6 at tt | 2.0567 | 1.4782 | 2.7957 |
| idle_ua (uA): the supply's ringing from the tank's initial condition, not the IDLE current (see signoff/pending) |  | 30.535 | 4.314 | 70.128 |
| VCTRL from lock to the end of bit 1 (vctrl_drift_mv, mV) |  | -0.308 | -1.791 | 0.047 |
| CPU time of the bench (cpu_min, min) |  | 84.45 | 74.46 | 94.08 |

lock_phase, lock_time, fsk_step and tx_current are met at every corner where
they apply. main_tt and main are not: at tt and fast the carrier falls by
about 320 to 340 kHz when the loop opens, because gating the prescaler moves
the carrier with VCTRL held (gate_khz below), and supply pushing adds a
little as the pump stops. The slow figure is met only because the loop was
still settling there and a VCTRL move cancelled the same shift. Both rows
stay on signoff/pending, with the analysis in doc/attempts/.

The same bench at half the step (`make loop-halfstep`, 2.5 ps, tt, 103 CPU
minutes, same cells) read a carrier of -340.62 kHz, a phase error of
9.36 ps, a lock time of 0.6465 us and an FSK step of 654.9 kHz. The raw
open-loop frequencies of the two runs agree within 4 kHz; the 21 kHz between
the carrier figures is the correction for the different steps of the locked
and open windows at 5 ps, so the 5 ps carrier figure is good to about
20 kHz.

The blocks, from `signoff sim signoff/aucuba.toml BENCH --corner tt,slow,fast`
at the same cells (30 pump samples at each corner, 20 hold samples at fast,
`--samples 0` for startup; the offset, presc and gating benches carry no
row, and .ci/run runs them at the three corners):

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Pump mismatch, systematic plus 3 sigma over 0.7 to 0.9 V (mismatch_pct, %) | within 8 | +3.60 (0.7 V) | -6.17 (0.9 V) | +5.19 (0.7 V) |
| Hold droop over 500 us (droop_mv, mV) | at most 1 | 0.808 | 0.881 | 0.839 |
| Hold droop with mismatch, worst of 20 samples (droop_mv, mV) | at most 1 | | | 0.914 |
| Leakage buffer phase margin (pm_deg, deg) | at least 60 | 79.8 | 80.5 | 79.4 |
| VCO start-up (vco_ns, ns) | at most 300 | 3.1 | 14.3 | 2.0 |
| Prescaler start-up (presc_ns, ns) | at most 100 | 4.3 | 6.5 | 3.9 |
| Static phase offset of pfd and cp alone, DIV lagging (offset_ps, ps) | 25 (plan) | 4.6 | 7.5 | 3.4 |
| VMID (vmid in the hold bench, mV) | 800 +- 10 (plan) | 800.2 | 788.1 | 812.9 |
| Prescaler tank-side change when gated (presc_dcin_af, aF, small signal) | 69 (plan) | +58.5 | -31.8 | +11.4 |
| Carrier shift when the prescaler is gated, band 7, VCTRL held at 0.8 V (gate_khz, kHz) | 60 (plan) | -383.27 | -219.10 | -454.53 |

The loop bench took 84.5, 74.5 and 94.1 CPU minutes at tt, slow and fast
(cpu_min, band runs included), against the plan's budget of 30. The loop
run holds about 290 PSP transistors over 2.5 us at a 5 ps maximum step and
reltol = 1e-5, which the carrier figure needs (see doc/design-notes.md).
The VCO runs go four at a time, so the bench takes less wall time than CPU
time (about 90 minutes at fast). signoff runs the three corners side by side
with the other benches, so the whole of CI takes about as long as the fast
loop corner plus the build, the tests and the three unjudged benches: over
60 minutes on 8 cores. `.ci/run` in a fresh clone of cbdb30f with an empty
HOME took 106 minutes on 8 cores and ended in SIGNOFF OPEN, with every
failure on signoff/pending.

## Commands

Run the whole loop at typical (band runs, lock, open, both tones):

    make loop

Run the same at half the maximum step (2.5 ps), for the numerical error of
the carrier figure:

    make loop-halfstep

Run the unit tests (measurement code and the logic's co-simulation):

    make test

`.ci/run` builds every netlist and the logic from source, runs `make test`,
and runs `signoff run` on each configuration in signoff/.

## Tools

The project needs the sign-off command `signoff`, which judges every row of the
specification at every corner. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, signoff/pending. The project also needs ngspice with XSPICE and
d_cosim, xschem, Icarus Verilog, Yosys, the IHP SG13G2 PDK under $PDK_ROOT,
and Python 3 with pytest and numpy.
