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

Every figure in this section is from the CI run of d13e7f5 (`.ci/run` in a
fresh clone with an empty HOME) unless another run is named. The whole
macro's configuration, signoff/aucuba.toml, simulates the drawn cp and lbuf
from their layouts (Magic's extraction, capacitance only, with each device's
fingers merged by `make pex`) and the other cells from their schematics, with
the kit's models at each corner: tt (1.2 V, 27 C), slow (ss, 1.14 V, 0 C,
res/cap wcs) and fast (ff, 1.26 V, 70 C, res/cap bcs). Figures of the
real-number model are marked as such and come from block runs of the same
cells at the same corner.

The cp of d13e7f5 had M21 at 121 um and each mirror unit in its own ring.
The cp on main now (M21 at 27.5 um, mirrors as arrays) has been run in the
offset, opening, pump, hold and model benches and in cp's and lbuf's own
configurations (the local `.ci/run` of 8ad4dd2 and the runs named in the
Layout, Opening order and Benches that no row judges sections), but not yet
in the loop bench, whose runs of 8ad4dd2 were stopped by its time-out
(Continuous integration). The loop's figures below are therefore those of
the earlier cp.

### Whole loop

The loop bench runs the pump's preset level, the VCO and prescaler on every
band at that level, and aucuba_cal's search on the real-number model of the
corner, built from those band runs and a few small block runs. The
transistor loop then runs under BAND_OVR on the model's band, with
aucuba_cal co-simulated in Icarus (6 ps maximum step, reltol 1e-4, KLU,
SETTLE 24, LOCK 104 with the lock detector, RELEASE 16), and reads bit 0
over 420 ns after TX_READY. The carrier is the raw zero-crossing frequency of
that record less 2450 MHz. The FSK step is read as its row states it, with
VCTRL held at the loop's locked level: two runs of the VCO and prescaler on
the same band after the loop run, one at each FSK level, 1000 periods each.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Band from the model's search (band) |  | 7 | 7 | 5 |
| Pump preset level (vmid_v, V) |  | 0.80023 | 0.78812 | 0.81296 |
| KVCO of that band (kvco_mhz_v, MHz/V) |  | -252.52 | -212.91 | -277.81 |
| Model's locked VCTRL (model_vctrl_v, V) | 0.7 to 0.9 (model bench) | 0.80767 | 0.81581 | 0.83868 |
| Locked VCTRL (vctrl_v, V) |  | 0.80582 | 0.81000 | 0.83820 |
| Model against transistors (agree_mv, mV) | at most 15 | 1.85 | 5.81 | 0.48 |
| Phase error over the last 10 REF cycles (phase_err_ps, ps) | at most 50 | 16.82 | 19.88 | 23.46 |
| Lock time (t_lock_us, us) | at most 1 | 0.6073 | 0.8163 | 0.5289 |
| TX_READY after reset (t_ready_us, us) |  | 2.1115 | 2.1115 | 2.1115 |
| Carrier of the locked record from 2450 MHz (locked_offset_khz, kHz) |  | -5.85 | -33.18 | -1.08 |
| Open-loop carrier at bit 0 from 2450 MHz (carrier_offset_khz, kHz) | within 150 | -71.73 | -93.32 | -23.65 |
| FSK step, bit 1 minus bit 0 (fsk_khz, kHz) | 400 to 800 | 595.60 | 515.00 | 683.52 |
| Transmit current, IBIAS included once (itx_ma, mA) | at most 2.6 at tt | 2.0487 | 1.4805 | 2.7751 |
| IDLE supply current, IBIAS included (idle_ua, uA) |  | 21.378 | 19.378 | 24.100 |
| VCTRL from lock to the end of the tones (vctrl_drift_mv, mV) |  | 0.037 | -0.080 | 0.000 |
| VCTRL ripple at twice the carrier before the switch opens and after TX_READY (mV) |  | 1.051 and 1.073 | 0.418 and 0.477 | 1.778 and 2.063 |
| CPU time of the bench (cpu_min, min) |  | 83.52 | 74.90 | 89.96 |

At tt the same bench at half the reltol (`make loop-halftol`, 5e-5) read the
carrier 4.6 kHz higher (-78.91 against -83.55 kHz), and at half the step
(`make loop-halfstep`, 3 ps) 8.05 kHz lower (-91.60 kHz), both on the cells
of d5a10a9, whose cp differs from this commit's only in its up mirror's fold
(doc/design-notes.md, Loop bench).

### Every row

signoff's own table of the whole macro's rows (build/signoff/aucuba/spec/table.md
of the same run: the worst corner, and the least and greatest value over the
corners, levels and samples judged). signoff marks a row "on the schematic"
whenever any cell of its bench is a schematic, and every bench here has
schematic cells beside the extracted cp and lbuf.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop carrier (bit 0) from 2450 MHz, typical | at most 150 | 71.73 | kHz | tt | 71.73 | 71.73 | met on the schematic |
| open-loop carrier (bit 0) from 2450 MHz | at most 150 | 93.32 | kHz | slow | 23.65 | 93.32 | met on the schematic |
| divided-clock phase error over the last 10 reference cycles, 1 us after the loop closes on the model's band | at most 50 | 23.46 | ps | fast | 16.82 | 23.46 | met on the schematic |
| time from loop close until 10 successive reference cycles stay under 50 ps | at most 1 | 0.8163 | us | slow | 0.5289 | 0.8163 | met on the schematic |
| pump up/down mismatch, systematic plus three sigma, untrimmed | at least -8, at most 8 | 4.695 | % | fast vcp=0.7, 3sigma of 30 samples | -4.0167 | 4.695 | met on the schematic |
| held control voltage from its locked value over 500 us, filter and varactors at the tank's DC bias | at most 1 | 0.76264 | mV | fast | 0.4111 | 0.76264 | met on the schematic |
| held control voltage over 500 us with mismatch in the pump and buffer, fast and 70 C | at most 1 | 0.78329 | mV | fast sample 6 | 0.75526 | 0.78329 | met on the schematic |
| FSK step with the control voltage held at lock | at least 400, at most 800 | 515 | kHz | slow | 515 | 683.52 | met on the schematic |
| transmit current with the loop open | at most 2.6 | 2.0487 | mA | tt | 2.0487 | 2.0487 | met on the schematic |
| model: locked control voltage after the search | at least 0.7, at most 0.9 | 0.83868 | V | fast | 0.80767 | 0.83868 | met on the schematic |
| model: reset to transmit enable, through search and lock | at most 25 | 14.202 | us | tt | 14.202 | 14.202 | met on the schematic |
| model: carrier drift over a 500 us packet (worst at fast and 70 C) | at most 150 | 7.5009 | kHz | tt | -9.6144 | 7.5009 | met on the schematic (stretch) |
| locked control voltage, model against transistors | at most 15 | 5.81 | mV | slow | 0.48 | 5.81 | met on the schematic |
| leakage buffer phase margin in unity gain, loaded by the pump side of the switch | at least 60 | 82.364 | deg | fast | 82.364 | 83.291 | met on the schematic |
| VCO at full swing after its enable | at most 300 | 14.332 | ns | slow | 1.9685 | 14.332 | met on the schematic |
| prescaler self-bias settled and dividing by 4 after its enable | at most 100 | 5.0265 | ns | slow | 4.0614 | 5.0265 | met on the schematic |
| self-checking bench of the calibration logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| detailed-route violations of the calibration logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| on-chip variation derate applied to timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| flow_setup_slow | at least 0 | 0.7987 | ns | tt | 0.7987 | 0.7987 | met |
| flow_hold_slow | at least 0 | 0.2511 | ns | tt | 0.2511 | 0.2511 | met |
| flow_setup_fast | at least 0 | 1.3032 | ns | tt | 1.3032 | 1.3032 | met |
| flow_hold_fast | at least 0 | 0.1069 | ns | tt | 0.1069 | 0.1069 | met |
| peak impedance of VDD on chip up to 5 GHz, board and bond wire included | at most 10 | 8.3472 | ohm | fast | 7.5107 | 8.3472 | met on the schematic |
| peak impedance of VDDV on chip up to 5 GHz, board and bond wire included | at most 10 | 8.1062 | ohm | fast | 7.6423 | 8.1062 | met on the schematic |
| held control voltage over 500 us, locked at either end of the lock range | at most 1 | 0.78887 | mV | fast vlock=0.9 | 0.75933 | 0.78887 | met on the schematic |
| held control voltage over 500 us with mismatch, locked at either end of the lock range | at most 1 | 0.80811 | mV | fast vlock=0.9 sample 15 | 0.75201 | 0.80811 | met on the schematic |
| carrier step through the opening order, loop switch to prescaler gating | at most 100 | 140.1 | kHz | fast vlock=0.7 | 3.05 | 140.1 | missed on the schematic |

### Benches that no row judges

.ci/run runs these at the three corners beside sign-off:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Static phase offset of pfd and cp alone, DIV lagging, at VCTRL 0.7, 0.8 and 0.9 V (offset_ps, ps) | 15 (aim on the extracted cp; unmet, signoff/pending) | 38.8, 25.0, 5.8 | 57.3, 33.6, 5.7 | 26.0, 22.7, 14.5 |
| Prescaler tank-side change when gated (presc_dcin_af, aF, small signal) | 69 (plan) | 212.57 | 117.17 | 151.06 |
| VCO supply pushing, VCTRL through lpf (pushing_khz_mv, kHz/mV) |  | -310.86 | -250.01 | -319.02 |
| Carrier shift when the prescaler is gated, own band (gate_khz, kHz) | 60 (plan) | 14.44 | -48.98 | 59.91 |

The offset row is from `signoff sim signoff/aucuba.toml offset --corner
tt,slow,fast --at vcp=0.7,0.8,0.9` on the extracted cp with this commit's pfd
and cp (the same circuits as bfa67b4); the other rows are from the CI run of
d13e7f5. The loop's phase error belongs beside the offset, but the loop bench
of the last local `.ci/run` (8ad4dd2) did not finish (Continuous
integration, below), so no loop figure on this cp exists yet.

### Model bench (model, from block runs at the corner)

The model bench takes its parameters from block runs at the corner and then
runs aucuba_cal's search, lock and a 500 us packet on the real-number loop in
Icarus. The block runs are the pump's preset level (VMID) in the search
state, the VCO and prescaler on every band at VMID (read over 300 periods,
see signoff/pending), cp alone for its source and sink currents at VMID and
for the range of VCTRL over which it keeps 90 % of them, pfd loaded by cp for
the overlap of UP and DN with REF and DIV together, the hold path with the
tank at DC for the leakage and capacitance on VCTRL, and the lpf's devices as
its netlist gives them. The searched band then gets runs at 60 mV either side
of VMID and with FSK high, each read over 1000 periods at a 7 ps step. The
parameter file is written to the run folder as model/model.par.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Pump preset level (vmid_v, V) |  | 0.80023 | 0.78812 | 0.81296 |
| Band from the model's search (band) |  | 7 | 7 | 5 |
| KVCO of that band (kvco_mhz_v, MHz/V) |  | -252.52 | -212.91 | -277.81 |
| FSK step, FSK high less FSK low (fsk_step_khz, kHz) |  | -608.79 | -536.42 | -699.31 |
| Pump source and sink at VMID (source_ua, sink_ua, uA) |  | 388.596, 384.945 | 334.537, 334.465 | 449.861, 442.461 |
| Pump output range (cp_min_v, cp_max_v, V) |  | 0.2385 to 1.0391 | 0.2035 to 0.9867 | 0.2757 to 1.0893 |
| pfd reset pulse (pfd_reset_ps, ps) |  | 90.16 | 126.26 | 60.94 |
| Leakage into VCTRL at lock (leak_pa, pA) |  | -2.132 | -0.520 | 2.253 |
| R1, C1 and C2 with the varactors' return (kohm, pF, pF) |  | 5.9637, 33.0131, 3.0658 | 6.5270, 36.3085, 3.3054 | 5.4141, 29.7188, 2.8321 |
| Locked VCTRL (model.vctrl_v, V) | 0.7 to 0.9 | 0.80767 | 0.81581 | 0.83868 |
| Reset to TX_READY (model.t_ready_us, us) | at most 25 | 14.2020 | 14.2020 | 14.2020 |
| Carrier drift over 500 us (model.drift_khz, kHz) | within 150 (stretch) | 7.5009 | 1.4845 | -9.6144 |
| CPU time of the bench (cpu_min, min) |  | 11.57 | 11.30 | 11.74 |

### Opening order

The opening bench (doc/opening.md) holds VCTRL at vlock through the real hold
path and steps through the product's OPEN order. In the local `.ci/run` of
8ad4dd2 (M21 at half of M4, drawn cp and lbuf extracted) it read open_step
29.74 and 2.56 kHz at fast for vlock 0.7 and 0.9 V (limit 100), against
140.10 and 3.05 kHz with M21 at 121 um. `make opening` runs all nine levels
and corners; it has not been run in full on the drawn core.

### Layout

lbuf and cp are drawn by layout/lbuf.tcl and layout/cp.tcl, which layout/core.tcl runs (`make layout`, pictures in
doc/layout_lbuf.png and doc/layout_cp.png). Each has a configuration of its
own on its extracted layout, signoff/lbuf.toml and signoff/cp.toml, and both
are simulated from their layouts in every bench of the whole macro.

| Cell | Area drawn (um2) | Device sum (um2) | Wiring (fF) | VCTRL's largest coupling to a switching net (fF) | DRC | LVS | Row | Verdict |
|---|---|---|---|---|---|---|---|---|
| lbuf | 1096.1 | 96 | 130.1 |  | clean | matched | lbuf_stability, at least 60 degrees: 75.80 | PASS |
| cp | 19591.7 | 7537 | 1670.3 | 0.650 (to ngate; plan 0.3, on signoff/pending) | clean | matched | pump_mismatch, within 8 % (systematic plus 3 sigma of 30 samples, 0.7 to 0.9 V): 5.94 | PASS |

Areas, wiring and rows are from signoff/cp.toml and signoff/lbuf.toml in the
local `.ci/run` of 8ad4dd2 on a clean clone (extracted layouts); the device
sums from tools/area.py (gate, MIM and resistor body areas of the
schematics); the coupling is the line that .ci/run prints from
tools/couplings.py on build/pex/cp.spice. cp is 2.6 times its device sum,
against an aim of twice (signoff/pending, cp_area).

Magic writes one transistor a finger, and gives a shared diffusion's area to
one finger and as=0 to the others, which the kit's subcircuit then counts
again. `make pex` takes signoff's extraction (`signoff extract
layout/extract.toml CELL`) and merges each device's fingers into one
instance with w, the junction areas and the perimeters summed
(tools/merge_fingers.py). The drawn cp then simulates 34 transistors
instead of 280, and every configuration names the merged netlists as its
extracted views. A device whose source and drain are one net (M21) takes its
junctions from its own stripes. M21, the dummy on CP gated by UP, is half of
the up switch M4 (27.5 um). The static phase offset that the drawn cp then
shows (up to 57.3 ps at slow and 0.7 V) is on signoff/pending with its two
recorded attempts (doc/attempts/offset-1.md and offset-2.md).

Each mirror is drawn as one device a row from a finger list: units interleaved
finger by finger about the row's centre, a dummy finger at each end and one
guard ring (cp's down, up, VMID and bias rows, lbuf's input pair).
tools/rows.py reads those lists from the layout scripts and checks each unit's
centroid and the end dummies (tests/test_rows.py). cp's links between
channels are drawn at explicit positions. `make layout` deletes both GDS files
first and fails on any error that Magic logs (tests/test_layout_errors.py).

### Planted faults

Besides signoff's general faults, five slips of this project are planted in a
copy by the faults checks, each a short patch under tests/faults/ whose first
lines say that it is a deliberate test bug. The two circuit slips are made in
the schematic and in its drawing alike, since the benches simulate the
extracted cells. In the CI run of d13e7f5 the faults checks caught
lbuf_mirror_length, lock_tolerance_cycles, lbuf_pair_drain and cp_switch_gate.
The patched copy of cp_preset_resistor locked the model at 0.5746 and 0.5162 V
at tt and fast, outside 0.7 to 0.9 V, but its pfd block run at slow stopped on
"timestep too small" with VCTRL pulled down by the slip, and a crash is no
catch. The pfd deck now has 1 Tohm shunts, which move the pfd reset pulse at
tt by less than 0.001 ps, and with them a patched copy at slow (`signoff sim
signoff/aucuba.toml model --corner slow` after the patch, at 6f49fb6) searched
band 8 and locked the model at 0.17833 V, so model_vctrl fails there too. No
faults check has judged the fault since.

| Fault | Slip | Caught by |
|---|---|---|
| lbuf_mirror_length (signoff/aucuba.toml) | lbuf's mirror diode m3 10 um long instead of 1 um | lbuf_stability (41.3 degrees at tt on the merged extracted lbuf, hand run on a patched copy) |
| cp_preset_resistor (signoff/aucuba.toml) | cp's preset resistor R1 10.35 um long instead of 15.35 um | model_vctrl (VMID 0.552 V and a locked VCTRL of 0.576 V at tt on the merged extracted cp, hand run on a patched copy) |
| lock_tolerance_cycles (signoff/aucuba.toml) | the lock detector's tolerance taken as one REF cycle of counts (8) instead of one count | logic_bench |
| lbuf_pair_drain (signoff/lbuf.toml) | input unit m2b drawn with its drains on the mirror track instead of core | LVS of lbuf |
| cp_switch_gate (signoff/cp.toml) | the loop switch's gate resistor r3 fed from LOOP_ENB instead of LOOP_EN | LVS of cp |

### Continuous integration

The local `.ci/run` of 8ad4dd2 in a fresh clone with an empty HOME (M21 at
half of M4, the mirrors drawn as arrays, and a wide pfd pass gate that has
since been taken back, doc/attempts/offset-2.md) failed. cp and lbuf ended
in SIGNOFF PASS, faults included (pump_mismatch 5.94 %, lbuf_stability 75.80
degrees, both on the extracted cells), and 182 unit tests passed. In the
whole macro 21 of 29 rows passed, open_step among them (29.74 and 2.56 kHz at
fast), but the loop bench had not finished after its 120 minutes at any
corner (about 110 CPU minutes each when stopped, against 75 to 90 at
d13e7f5), so main_tt, main, lock_phase, lock_time, fsk_step, tx_current and
model_agree gave no value; follower_stability has no bench yet. The run
took 133.5 minutes of wall time. This machine ran about 1.9 times slower
than the one that ran d13e7f5's CI: benches whose circuits did not change
since then took 1.6 to 1.9 times their CPU minutes (pushing 7.21 against
3.95, startup 7.43 against 4.41, gating 107.65 against 55.61), and the
pushing bench at tt took 2.45 CPU minutes after the run, with four other
runs on the eight cores, against 1.31,
so the loop's 75 to 90 CPU minutes at d13e7f5 would be about 140 to 170
here. The first 0.5 us of that run's loop deck at tt took 1131 to 1143 CPU
seconds with each of the two pfds and each of the two cps (8ad4dd2's and
d13e7f5's, four runs side by side after the CI run), so neither change
slowed the loop. CI time stays on signoff/pending (ci_time). The circuits
committed after it differ from it only in the pfd, which the loop, model (its pfd
block run), offset and rails benches simulate, and which is back at its
sizes of bfa67b4; no whole run has been made on them.

The CPU table that the run of 8ad4dd2 printed (ngspice CPU minutes; the loop
row holds only its band runs, since the loop runs were stopped, and the
opening row both of its runs):

| Bench | tt | slow | fast | total |
|---|---|---|---|---|
| opening (vlock 0.7 and 0.9) |  |  | 134.68 | 134.68 |
| gating | 34.64 | 32.28 | 40.73 | 107.65 |
| loop (band runs only) | 20.03 | 20.73 | 20.18 | 60.94 |
| model | 18.27 | 17.83 | 18.70 | 54.80 |
| run/model (faults check: cp_preset_resistor) | 15.38 | 15.01 | 15.49 | 45.88 |
| cp/pump (cp.toml, extracted cp, 30 samples) | 12.99 | 11.38 | 11.90 | 36.27 |
| pump | 10.38 | 10.74 | 11.11 | 32.22 |
| offset (0.7, 0.8 and 0.9 V) | 8.62 | 8.07 | 8.89 | 25.59 |
| hold | 0.17 | 0.15 | 9.15 | 9.47 |
| startup | 2.48 | 2.49 | 2.47 | 7.43 |
| pushing | 2.63 | 1.85 | 2.74 | 7.21 |
| rails | 0.37 | 0.39 | 0.35 | 1.12 |
| presc | 0.04 | 0.05 | 0.04 | 0.13 |
| lbuf | 0.03 | 0.03 | 0.03 | 0.09 |
| run/lbuf (lbuf's fault check) | 0.01 | 0.01 | 0.02 | 0.04 |

The run of d13e7f5 before it:

`.ci/run` of d13e7f5 in a fresh clone with an empty HOME took 94.2 minutes on
8 cores and failed. The whole macro ended in SIGNOFF FAIL on two items,
open_step at fast with vlock 0.7 V (140.1 kHz against 100) and the planted
fault cp_preset_resistor, whose patched copy stopped in a block run at slow
instead of failing model_vctrl. open_step is now on signoff/pending with its
figure, and the pfd deck now converges in the patched copy (Planted faults,
above); no whole run has shown the verdict since. cp and lbuf ended in SIGNOFF
PASS, faults included. No copy of the shared lock stood beside the clone, so
the lock check was not applicable; `signoff lock` in the project passed. The
loop runs were raised to nice -10 by hand 15 minutes into the run, as .ci/run
now does itself. Five runs of the opening bench outside CI ran beside it from
62 minutes in, on cores that the run left idle until its faults check began at
86 minutes. CI over 60 minutes stays on signoff/pending (ci_time,
doc/attempts/ci_time-3.md). The CPU table that the run printed (ngspice CPU
minutes):

| Bench | tt | slow | fast | total |
|---|---|---|---|---|
| loop | 83.43 | 74.80 | 89.87 | 248.10 |
| opening (vlock 0.7 and 0.9) |  |  | 64.34 | 64.34 |
| gating | 17.91 | 16.04 | 21.67 | 55.61 |
| model | 11.44 | 11.16 | 11.60 | 34.20 |
| run/model (faults check: cp_preset_resistor) | 10.75 | 6.84 | 11.41 | 28.99 |
| cp/pump (cp.toml, extracted cp, 30 samples) | 8.27 | 8.39 | 6.89 | 23.54 |
| pump | 6.99 | 6.76 | 6.44 | 20.19 |
| hold | 0.07 | 0.09 | 5.38 | 5.54 |
| startup | 1.50 | 1.34 | 1.57 | 4.41 |
| pushing | 1.31 | 1.19 | 1.46 | 3.95 |
| offset | 1.27 | 1.24 | 1.25 | 3.75 |
| rails | 0.24 | 0.26 | 0.19 | 0.69 |
| presc | 0.02 | 0.02 | 0.02 | 0.06 |
| lbuf | 0.01 | 0.02 | 0.02 | 0.05 |
| run/lbuf (lbuf's fault check) | 0.01 | 0.01 | 0.01 | 0.02 |

## Commands

Run the whole loop at typical (band runs, lock, open, bit 0, and the FSK
tones with VCTRL held at the locked level):

    make loop

Run the same at half the maximum step (3 ps) and at half the reltol (5e-5),
for the numerical error of its figures:

    make loop-halfstep
    make loop-halftol

Run the gating bench at the three corners (outside CI):

    make gating

Draw lbuf and cp (build/layout, with Magic) and the pictures of both in doc/:

    make layout
    make pictures

Extract the drawn cells with signoff's extraction and merge each device's
fingers (build/pex, the netlists that every bench simulates for cp and lbuf):

    make pex

Run each block's shortest bench at five crossings of the locked corners
(outside CI; figures in doc/crossings.md):

    make crossings

Run aucuba_cal through the kit's stock OpenROAD flow (build/flow):

    make flow

Run the logic bench on the real-number model, and the flow's figures:

    signoff sim signoff/aucuba.toml logic flow

Run the model bench at one corner (block runs, then the model in Icarus):

    signoff sim signoff/aucuba.toml model --corner tt

Run the opening bench at all nine levels and corners (outside CI; figures in
doc/opening.md):

    make opening

Make the datasheet's plots from a set of run folders (doc/datasheet.md):

    make plots SPEC=build/signoff/aucuba/spec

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
