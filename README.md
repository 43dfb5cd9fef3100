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
The VCO and its own control buffers run from a supply pin of their own,
VDDV, and every other block from VDD, which carries 29 pF of damped
decoupling. The benches feed both pins from one source through a shared
50 mohm board path and a 0.5 ohm, 1 nH bond wire to each.

## Results

Figures come from schematic netlists in ngspice unless they are marked as
extracted (the drawn cells' own configurations),
with the kit's models at each corner: tt (1.2 V, 27 C), slow (ss, 1.14 V,
0 C, res/cap wcs) and fast (ff, 1.26 V, 70 C, res/cap bcs). Figures of the
real-number model are marked as such, and come from the model bench, whose
parameters are block runs of the schematics at the same corner.

The whole loop, from the CI run of e36fd4e (`.ci/run` in a fresh clone,
schematic, 5 ps maximum step, reltol 3e-5, aucuba_cal's own timers SETTLE 24
and LOCK 104).
The band is the one nearest 2450 MHz from the bench's own VCO runs at VMID,
standing in for the band search, which is not built yet. The carrier is the
raw zero-crossing frequency of the bit-0 record less 2450 MHz:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Band taken (nearest 2450 MHz at VMID) |  | 7 | 7 | 5 |
| KVCO at VMID (MHz/V) |  | -263.74 | -229.27 | -288.87 |
| Phase error over the last 10 REF cycles (phase_err_ps, ps) | at most 50 | 2.71 | 9.19 | 11.53 |
| Lock time (t_lock_us, us) | at most 1.0 | 0.6465 | 0.8685 | 0.5420 |
| Locked VCTRL (vctrl_v, V) | 0.7 to 0.9 (model row) | 0.80157 | 0.80771 | 0.83098 |
| Carrier of the locked record from 2450 MHz (locked_offset_khz, kHz) |  | -11.24 | -64.47 | -1.29 |
| Open-loop carrier at bit 0 from 2450 MHz (carrier_offset_khz, kHz) | within 150 | +0.63 | -58.97 | +203.57 |
| FSK step, bit 1 minus bit 0 (fsk_khz, kHz) | 400 to 800 | 594.00 | 511.08 | 678.26 |
| Transmit current, IBIAS included once (itx_ma, mA) | at most 2.6 at tt | 2.0361 | 1.4598 | 2.7728 |
| IDLE supply current, IBIAS included (idle_ua, uA) |  | 21.641 | 19.378 | 24.096 |
| VCTRL from lock to the end of bit 1 (vctrl_drift_mv, mV) |  | +0.074 | -0.209 | +0.132 |
| CPU time of the bench (cpu_min, min) |  | 77.49 | 67.99 | 83.07 |

main_tt (tt alone), lock_phase, lock_time, fsk_step and tx_current are met
at every corner where they apply; the margins at the worst corner are 77 %
for lock_phase (fast), 13 % for lock_time (slow), 15 % for fsk_step (fast,
and 28 % above 400 at slow) and 22 % for tx_current (tt). The FSK varactor
is now 0.70 x 0.3 um, which centres the step on about 595 kHz. With LOCK 104
the loop settles before it opens, and main is met at tt and slow. At fast
the carrier steps by about +215 kHz as LOOP_EN falls, with VCTRL nearly
still, so main stays on signoff/pending (doc/attempts/main-4.md).

The same bench at half the step (`make loop-halfstep`, 2.5 ps, tt, 93.4 CPU
minutes, at 684c823) read a carrier of +56.00 kHz against +52.84 kHz, a
phase error of 8.43 ps, a lock time of 0.6465 us and an FSK step of
654.89 kHz. The raw carrier figure at 5 ps is therefore good to about 3 kHz.
The difference of the two records' step corrections (step_shift_khz, printed
and not added) was 26.40 kHz at 5 ps and 0.05 kHz at 2.5 ps, so it would
have put in an error of its own.

The blocks, from `signoff sim signoff/aucuba.toml BENCH --corner
tt,slow,fast` (30 pump samples at each corner, 20 hold samples at fast,
`--samples 0` for startup). The pump figures are at 99c6f0e, where the pump
mirrors became whole units of one finger each for the layout. The presc
figures are at 684c823, and the startup figures are the same at f4abc73.
The rails and hold range figures are at 8eca090, and the pushing, presc,
offset and gating figures are from the CI run of e36fd4e. The others
are at 74cc92b, and the hold bench read the same at 1c940d5. The offset,
presc, gating and pushing benches carry no row, and .ci/run runs them at the
three corners:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Pump mismatch, systematic plus 3 sigma over 0.7 to 0.9 V (mismatch_pct, %) | within 8 | +3.96 (0.7 V) | -4.03 (0.9 V) | +4.69 (0.7 V) |
| Hold droop over 500 us (droop_mv, mV) | at most 1 | 0.808 | 0.881 | 0.839 |
| Hold droop with mismatch, worst of 20 samples (droop_mv, mV) | at most 1 | | | 0.914 |
| Hold droop locked at 0.7 and 0.9 V (hold_range, droop_mv, mV; judged at fast) | at most 1 | 0.775 and 0.936 | 0.789 and 0.945 | 0.946 and 1.353 |
| Hold droop locked at 0.7 and 0.9 V, worst of 20 samples (hold_range_mismatch, mV) | at most 1 | | | 0.969 and 1.556 |
| Peak impedance of VDD up to 5 GHz (zpeak_vdd_ohm, ohm) | at most 10 | 7.80 | 7.37 | 8.16 |
| Peak impedance of VDDV up to 5 GHz (zpeak_vddv_ohm, ohm) | at most 10 | 7.82 | 7.64 | 8.10 |
| Leakage buffer phase margin (pm_deg, deg) | at least 60 | 79.8 | 80.5 | 79.4 |
| VCO start-up (vco_ns, ns) | at most 300 | 3.1 | 14.3 | 2.0 |
| Prescaler start-up (presc_ns, ns) | at most 100 | 3.9 | 4.9 | 3.9 |
| Static phase offset of pfd and cp alone, DIV lagging (offset_ps, ps) | 25 (plan) | 7.3 | 13.6 | 3.7 |
| VMID (vmid in the hold bench, mV) | 800 +- 10 (plan) | 800.2 | 788.1 | 812.9 |
| Prescaler tank-side change when gated (presc_dcin_af, aF, small signal) | 69 (plan) | +212.6 | +117.2 | +151.1 |
| Carrier shift when the prescaler is gated, own band (7, 7, 5), div8 load, VCTRL held at 0.8 V (gate_khz, kHz) | 60 (plan) | +10.72 | -40.45 | +41.27 |
| VCO supply pushing, band 7, VCTRL held at 0.8 V (pushing_khz_mv, kHz/mV) |  | -309.6 | -255.5 | -320.7 |

The prescaler's cancelling capacitors are sized on the gating bench, under
the full tank swing, where the plan's 69 aF stands for 60 kHz. The
small-signal presc figure is over that budget at every corner, and it no
longer stands for the gating shift.

### Model bench (model, from block runs of the schematics)

The model bench takes its parameters from block runs at the corner and then
runs aucuba_cal's search, lock and a 500 us packet on the real-number loop in
Icarus. The block runs are the pump's preset level (VMID) in the search
state, the VCO and prescaler on every band at VMID and 60 mV either side, the
FSK step on the band nearest 2450 MHz, cp alone for its source and sink
currents at VMID, the hold path with the tank at DC for the leakage and
capacitance on VCTRL, and the lpf's devices as its netlist gives them. The
parameter file is written to the run folder as model/model.par. The leakage
is taken again at the model's locked VCTRL before the final model run.
Figures from `signoff sim signoff/aucuba.toml model --corner tt` (and slow,
fast) at aab75f3:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Pump preset level (vmid_v, V) |  | 0.80023 | 0.78812 | 0.81296 |
| Band from the model's search (band) |  | 7 | 7 | 5 |
| KVCO of that band at VMID (MHz/V) |  | -252.48 | -212.85 | -277.91 |
| FSK step, FSK high less FSK low (fsk_step_khz, kHz) |  | -606.51 | -536.31 | -696.62 |
| Pump source and sink at VMID (source_ua, sink_ua, uA) |  | 388.56, 384.95 | 334.48, 334.51 | 449.84, 442.46 |
| Leakage into VCTRL at lock (leak_pa, pA) |  | -2.962 | -0.716 | -5.262 |
| R1, C1 and C2 (kohm, pF, pF) |  | 5.964, 33.01, 3.07 | 6.527, 36.31, 3.31 | 5.414, 29.72, 2.83 |
| Locked VCTRL (model.vctrl_v, V) | 0.7 to 0.9 | 0.80890 | 0.81615 | 0.84087 |
| Reset to TX_READY (model.t_ready_us, us) | at most 25 | 14.2020 | 14.2020 | 14.2020 |
| Carrier drift over 500 us (model.drift_khz, kHz) | within 150 (stretch) | 10.4304 | 2.0455 | 22.4722 |
| CPU time of the bench (cpu_min, min) |  | 12.71 | 10.99 | 11.73 |

The transistor loop, which still takes the band nearest 2450 MHz at 0.8 V,
locked on band 7 at tt and slow and on band 6 at fast, at 0.806, 0.810 and
0.765 V. On the same band the model is 2.9, 6.2 and 3.1 mV higher (band 6
forced at fast: 0.76806 V). At fast the model's search takes band 5, because
it runs at the pump's preset level of 0.813 V with FSK at its lock level. The
gaps and their causes are in doc/design-notes.md (model bench).

### Ramped loop switch and varactors' return (f057f18, schematic)

The loop switch's gates now ramp through 2 Mohm, the pump stops on PUMP_EN
(DIV_EN) after lbuf holds CP, and the varactors return their twice-carrier
current through 2 pF behind 1 kohm inside vco. `signoff sim
signoff/aucuba.toml loop --corner tt,slow,fast` at f057f18 (schematic) read a
carrier of -99.04, -125.93 and -48.89 kHz (main met at every corner), phase
error 2.52, 3.62 and 1.81 ps, lock time 0.594, 0.790 and 0.411 us, FSK step
596.3, 514.2 and 697.2 kHz, and 2.044 mA at tt. The hold bench reads at most
0.59 mV at fast over 0.7 to 0.9 V, and at most 0.606 mV over 20 samples. The
tables below are from before this change. The drawn cp follows this
schematic (see Layout).

### Layout

lbuf and cp are drawn by layout/core.tcl (`make layout`, pictures in
doc/layout_lbuf.png and doc/layout_cp.png), each judged by a configuration of
its own on the extracted layout: signoff/lbuf.toml and signoff/cp.toml. The
layout keys of signoff/aucuba.toml make every bench that lists cp or lbuf
simulate the extracted netlists. The figures below are from
the CI run of e36fd4e (`signoff run signoff/lbuf.toml` and `signoff run
signoff/cp.toml`, extracted layout, capacitance only).

| Cell | Area (um2) | DRC | LVS | Row | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| lbuf | 1150.9 | clean | matched | phase margin loaded by cp's schematic (deg, at least 60) | 75.4 | 76.2 | 75.0 |
| cp | 46573 | clean | matched but for the three estimated wire capacitors | pump mismatch, systematic plus 3 sigma of 30 samples over 0.7 to 0.9 V (%, within 8) | +4.16 (0.7 V) | -4.59 (0.9 V) | +4.85 (0.7 V) |

The pump mirrors are common-centroid rows of whole units between dummies, and
the up mirror's source is fed from a 4 um strap at its centre. VCTRL lies on
the lowest track of the channel above the loop switch, under a grounded track,
and no metal4 link passes within 2.5 um of it. LOOP_EN and pen run between
grounded tracks, LOOP_EN's inverter sits beside m14, and r6 beside m20, so
that preset_slow's wiring stays short. At aa70a76 (`signoff extract signoff/cp.toml cp`, extracted layout, DRC
clean, cp 46573 um2) the extracted couplings are:

| Pair | Before the redraw (401b6b6, fF) | aa70a76 (fF) |
|---|---|---|
| VCTRL to ngate | 0.72 | 0.65 |
| VCTRL to pgate_sw | 0.64 | 0.68 |
| VCTRL to any other switching net | 0.18 | 0.01 |
| VCTRL to CP | 50.0 | 26.1 |
| pen to fin | 17.4 | 0.16 |
| LOOP_EN to ngate | 4.33 | 0.00 |
| LOOP_EN to CP | 1.67 | 0.06 |

What is left between VCTRL and the switch's gates lies inside the loop switch,
where each gate finger has a VCTRL stripe beside it. The two swing in
opposite directions, and removing both from the netlist moves the hold figure
by 0.007 mV at tt.

The figures below come from a copy of signoff/aucuba.toml, outside the
project, whose two layout keys make every short bench simulate the extracted
cp and lbuf (`signoff sim COPY hold pump lbuf offset -j 2 --corner
tt,slow,fast --samples 0`, pump with `--at vcp=0.7,0.8,0.9`, at aa70a76).
The schematic column is the same copy with `--schematic`, or the figure
quoted above for offset.

| Figure | Limit | tt | slow | fast | Schematic (tt, slow, fast) |
|---|---|---|---|---|---|
| hold.droop_mv at the pump's own VMID | at most 1 | 1.178 | 1.191 | 1.188 | 0.808, 0.881, 0.839 |
| hold.droop_mv, VCTRL locked at 0.7 V | at most 1 | 1.382 | 1.258 | 1.657 | 0.775, 0.789, 0.946 |
| hold.droop_mv, VCTRL locked at 0.9 V | at most 1 | 0.967 | 1.090 | 0.940 | 0.937, 0.945, 1.353 |
| pump.mismatch_pct, nominal, 0.7 / 0.8 / 0.9 V | within 8 | +2.14 / +0.89 / -0.65 | +1.36 / -0.21 / -2.41 | +3.12 / +1.75 / +0.46 | |
| lbuf.pm_deg | at least 60 | 83.4 | 83.8 | 83.2 | |
| offset.offset_ps at 0.8 V | 25 (plan) | 37.6 | 36.7 | 9.2 | 7.3, 13.6, 3.7 (CI run of e36fd4e) |

With 20 mismatch samples at fast the drawn core reads 1.048 to 1.237 mV at
VMID, 1.594 to 1.697 mV locked at 0.7 V and 0.902 to 0.971 mV locked at
0.9 V (`signoff sim COPY hold -j 2 --corner fast`).

Before the redraw the same copy read 2.13 mV at tt, and most of the excess
came from LOOP_EN's own wiring: its fast edge reached ngate (4.3 fF) and CP
(1.7 fF) past r3 while the switch was still closed. Those couplings are gone.
The remaining excess over the schematic comes from the devices. signoff
simulates extracted transistors with the kit's pre_layout = 0, which shortens
the gate overlap (lov) by about 9 nm and changes the charge length (dlq), so
the loop switch's N overlap charge no longer cancels its P channel charge at
the same VCTRL. With pre_layout = 1 on every extracted device and no wiring
capacitance, the hold bench reads 0.832 mV at tt, and with pre_layout = 1 on
the switch alone 0.976 mV (hand-edited netlists of the tt run). The
cancellation now falls near 0.9 V instead of VMID, so the drawn core needs
the hold fix of the architecture's revision (a cancellation that tracks
VCTRL, or more capacitance on VCTRL) before the whole macro moves to the
layouts. The static phase offset grows for both reasons too: at tt it reads
27.2 ps without CP's wiring, 28.4 ps without that of upsrc, dnsrc and dnsw,
and 15.3 ps without any wiring capacitance (hand-edited netlists of the tt
run).

### Drawn cp after the ramped switch

The drawn cp follows the schematic of f057f18 with M21 at 99 um (beb026f). It
is DRC clean, matches its schematic (41 devices, 13 ports) and covers 42885 um2
with 2136 fF of extracted wiring. LOOP_EN, LOOP_ENB, PUMP_EN and pen carry no
extracted capacitance to CP or VCTRL. The rows below come from `signoff run
signoff/cp.toml` (pump, 30 samples) and `signoff sim signoff/aucuba.toml
offset hold` with the layout keys, so cp and lbuf are extracted and the
other cells are schematics.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| pump.mismatch_pct, worst systematic plus 3 sigma over 0.7 to 0.9 V | within 8 | +3.94 (0.7 V) | -4.70 (0.9 V) | +4.65 (0.7 V) |
| pump.mismatch_pct at 0.8 V, nominal | within 8 | +0.88 | -0.23 | |
| offset.offset_ps at 0.8 V | 15 (aim) | 5.49 | 8.13 | -4.72 |
| hold.droop_mv at the pump's own VMID | at most 1 | 0.577 | 0.444 | 0.832 |
| hold.droop_mv locked at 0.7 and 0.9 V | at most 1 | 0.522 and 0.622 | 0.375 and 0.494 | 0.834 and 0.860 |
| hold.droop_mv, worst of 20 samples at VMID, 0.7 and 0.9 V | at most 1 | | | 0.863, 0.861 and 0.888 |

On the schematics the hold bench read 0.46, 0.59 and 0.48 mV at fast, so the
drawn cells take about 0.3 mV of the margin.

### Planted faults

Besides signoff's general faults, three slips of this project are planted in
a copy by the faults check, each a one-line patch under tests/faults/. In the
CI run of e36fd4e the two on lbuf were caught (faults check passed in the
whole macro's and in lbuf's configuration). The figures with the fault are
from f5b7272: `signoff sim signoff/aucuba.toml lbuf --corner tt,slow,fast` on
a copy with the patch applied (schematic), and `signoff extract
signoff/lbuf.toml lbuf` on a copy with the layout patch. The slip in cp was
run by `signoff run signoff/aucuba.toml --only faults` at aab75f3: in the
planted copy model_vctrl failed at tt, slow and fast (0.57618, 0.66681 and
0.51895 V), while the clean tree meets it at all three. That run was stopped
before its clean baseline of every row had finished, so the faults check
itself gave no verdict there.

| Fault | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| lbuf_mirror_length (signoff/aucuba.toml) | lbuf's mirror diode m3 10 um long instead of 1 um | lbuf_stability | phase margin 39.7, 40.7 and 38.9 degrees at tt, slow and fast (79.8, 80.5 and 79.4 without) |
| cp_preset_resistor (signoff/aucuba.toml) | cp's preset resistor R1 10.35 um long instead of 15.35 um | model_vctrl | VMID 0.552, 0.544 and 0.560 V, bands 9, 8 and 9, locked VCTRL 0.57618, 0.66681 and 0.51895 V at tt, slow and fast |
| lbuf_pair_drain (signoff/lbuf.toml) | input unit m2b drawn with its drains on the mirror track instead of core | LVS of lbuf | three sg13_hv_nmos in the layout against two in the schematic (parallel ones merged), mirror and tail unmatched |
| cp_switch_gate (signoff/cp.toml) | the loop switch's gate resistor r3 fed from LOOP_ENB instead of LOOP_EN | LVS of cp | LOOP_EN lacks an rhigh end, loop_enb unmatched |

`.ci/run` of e36fd4e in a fresh clone with an empty HOME and a read-only copy
of the shared lock beside it took 82 minutes (4906 s) on 8 cores and passed.
The whole macro's sign-off ended in SIGNOFF OPEN (13 of 27 specification
items passed, every failure on signoff/pending), cp in OPEN (its LVS on
pending) and lbuf in PASS, and make test gave 46 passed. CI over 60 minutes
is on signoff/pending (ci_time, doc/attempts/ci_time-2.md). The CPU table
that run printed (ngspice CPU minutes, with eight cores busy for most of the
run):

| Bench | tt | slow | fast | total |
|---|---|---|---|---|
| loop | 77.48 | 67.99 | 83.06 | 228.53 |
| cp/pump (extracted cp, 30 samples) | 27.87 | 30.20 | 33.03 | 91.10 |
| gating | 18.20 | 15.89 | 20.26 | 54.35 |
| pump | 5.13 | 5.21 | 5.62 | 15.95 |
| pushing | 1.72 | 1.46 | 1.76 | 4.94 |
| hold | 0.07 | 0.07 | 4.11 | 4.24 |
| startup | 1.31 | 1.32 | 1.30 | 3.93 |
| offset | 1.29 | 1.20 | 1.23 | 3.72 |
| rails | 0.14 | 0.14 | 0.13 | 0.40 |
| presc | 0.02 | 0.02 | 0.02 | 0.06 |
| lbuf | 0.02 | 0.02 | 0.02 | 0.05 |
| run/lbuf (lbuf's fault check) | 0.01 | 0.01 | 0.01 | 0.03 |

## Commands

Run the whole loop at typical (band runs, lock, open, both tones):

    make loop

Run the same at half the maximum step (2.5 ps), for the numerical error of
the carrier figure:

    make loop-halfstep

Draw lbuf and cp (build/layout, with Magic) and the pictures of both in doc/:

    make layout
    make pictures

Run each block's shortest bench at five crossings of the locked corners
(outside CI; figures in doc/crossings.md):

    make crossings

Run aucuba_cal through the kit's stock OpenROAD flow (build/flow):

    make flow

Run the logic bench on the real-number model, and the flow's figures:

    signoff sim signoff/aucuba.toml logic flow

Run the model bench at one corner (block runs, then the model in Icarus):

    signoff sim signoff/aucuba.toml model --corner tt

Run the unit tests (measurement code and the logic's co-simulation):

    make test

`.ci/run` builds every netlist and the logic from source, runs `make test`,
and runs `signoff run` on each configuration in signoff/.

## Tools

The project needs the sign-off command `signoff`, which judges every row of the
specification at every corner. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, signoff/pending. The project also needs ngspice with XSPICE and
d_cosim, xschem, Icarus Verilog, Yosys, OpenROAD-flow-scripts under
$FLOW_HOME (/opt/orfs/flow by default), the IHP SG13G2 PDK under $PDK_ROOT,
Magic, and Python 3 with pytest and numpy ($PYTHON_EXE with the klayout
module for the layout's marks and pictures).
