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
build/signoff/loop_C` at commit b54fab8 (benches/loop.py, 5 ps maximum step):

The loop runs of this commit at tt, slow and fast were still running when
this page was last written, so their figures are not given here; CI's
`signoff run` prints them (build/signoff/aucuba/report.json). The last loop
run that finished used an earlier cut of cp, vco and presc and the default
reltol (about 0.6 mV/us of numerical VCTRL drift, see doc/design-notes.md).
At tt it locked on band 7 with a phase error of 48.8 ps and a lock time of
0.96 us, and read a carrier offset of +442 kHz, an FSK step of 575 kHz and a
transmit current of 1.68 mA. Band frequencies at VMID of this commit, from
the same runs' VCO stage, put 2450 MHz on band 7 at tt (2447.6 MHz) and slow
(2451.6 MHz) and on band 5 at fast (2452.4 MHz), with KVCO of -265, -230 and
-291 MHz/V.

The blocks, from `signoff sim signoff/aucuba.toml hold lbuf startup --corner
tt,slow,fast --samples 0` at the same commit, and from `signoff sim
signoff/aucuba.toml pump hold --corner tt,slow,fast` (30 pump samples, 20
hold samples at fast) on the same cp and lbuf:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Pump mismatch, systematic plus 3 sigma over 0.7 to 0.9 V (%) | within 8 | met | -6.45 (worst, 0.9 V) | +5.80 (worst, 0.7 V) |
| Hold droop over 500 us (droop_mv, mV) | at most 1 | 0.806 | 0.866 | 0.847 |
| Hold droop with mismatch, worst of 20 samples (mV) | at most 1 | | | 0.941 |
| Leakage buffer phase margin (pm_deg, deg) | at least 60 | 76.5 | 77.3 | 76.1 |
| VCO start-up (vco_ns, ns) | at most 300 | 3.1 | 14.3 | 2.0 |
| Prescaler start-up (presc_ns, ns) | at most 100 | 4.3 | 6.5 | 3.9 |
| VMID (mV) | 800 +- 10 (plan) | 800.2 | 788.1 | 813.0 |
| Prescaler tank-side change when gated (presc_dcin_af, aF, small signal) | 69 (plan) | +58.5 | -31.8 | +11.4 |

The loop bench of this commit took about 3 CPU minutes of band runs and over 45 CPU minutes of loop at each corner, above the plan's 30. The VCO runs go four at a
time, so the bench takes less wall time than CPU time. The plan's budget is
30 CPU minutes a corner. signoff runs the three corners side by side with the
other benches, so the whole of CI takes about as long as one loop corner plus
its build and tests.

## Commands

Run the whole loop at typical (band runs, lock, open, both tones):

    make loop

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
