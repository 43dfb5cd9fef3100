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

RESULTS_TABLE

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
