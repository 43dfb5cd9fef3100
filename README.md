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

Every figure in this section is from the local `.ci/run` of e5ead76 in a fresh
clone with an empty HOME (Continuous integration, below) unless another run
is named. The whole macro's configuration, signoff/aucuba.toml, simulates the
drawn cp and lbuf from their layouts (Magic's extraction, capacitance only,
with each device's fingers merged by `make pex`) and the other cells from
their schematics, with the kit's models at each corner: tt (1.2 V, 27 C), slow
(ss, 1.14 V, 0 C, res/cap wcs) and fast (ff, 1.26 V, 70 C, res/cap bcs).
Figures of the real-number model are marked as such and come from block runs
of the same cells at the same corner. The local `.ci/run` of 76c4715 in a
fresh clone printed the same figure for every row, to the digits shown here.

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
| Pump preset level (vmid_v, V) |  | 0.80023 | 0.78812 | 0.81297 |
| KVCO of that band (kvco_mhz_v, MHz/V) |  | -252.52 | -212.91 | -277.81 |
| Model's locked VCTRL (model_vctrl_v, V) | 0.7 to 0.9 (model bench) | 0.80767 | 0.81581 | 0.83868 |
| Locked VCTRL (vctrl_v, V) |  | 0.80383 | 0.80763 | 0.83634 |
| Model against transistors (agree_mv, mV) | at most 15 | 3.84 | 8.17 | 2.34 |
| Phase error over the last 10 REF cycles (phase_err_ps, ps) | at most 50 | 24.51 | 29.08 | 8.51 |
| Lock time (t_lock_us, us) | at most 1 | 0.5812 | 0.7640 | 0.5289 |
| TX_READY after reset (t_ready_us, us) |  | 2.1115 | 2.1115 | 2.1115 |
| Carrier of the locked record from 2450 MHz (locked_offset_khz, kHz) |  | -3.26 | -8.49 | 0.60 |
| Open-loop carrier at bit 0 from 2450 MHz (carrier_offset_khz, kHz) | within 150 | -83.49 | -117.45 | -28.41 |
| FSK step, bit 1 less bit 0, VCTRL held at the locked level (fsk_khz, kHz) | 400 to 800 | 607.82 | 530.94 | 691.63 |
| Transmit current, IBIAS included once (itx_ma, mA) | at most 2.6 at tt | 2.0480 | 1.4804 | 2.7745 |
| IDLE supply current, IBIAS included (idle_ua, uA) |  | 21.377 | 19.378 | 24.098 |
| VCTRL from lock to the end of the bit-0 record (vctrl_drift_mv, mV) |  | 0.084 | 0.062 | 0.016 |
| VCTRL ripple at twice the carrier before the switch opens and after TX_READY (mV) |  | 1.025 and 1.069 | 0.413 and 0.473 | 1.736 and 2.063 |
| CPU time of the bench (cpu_min, min) |  | 84.94 | 80.20 | 88.27 |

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
| open-loop carrier (bit 0) from 2450 MHz, typical | at most 150 | 83.49 | kHz | tt | 83.49 | 83.49 | met on the schematic |
| open-loop carrier (bit 0) from 2450 MHz | at most 150 | 117.45 | kHz | slow | 28.41 | 117.45 | met on the schematic |
| divided-clock phase error over the last 10 reference cycles, 1 us after the loop closes on the model's band | at most 50 | 29.08 | ps | slow | 8.51 | 29.08 | met on the schematic |
| time from loop close until 10 successive reference cycles stay under 50 ps | at most 1 | 0.764 | us | slow | 0.5289 | 0.764 | met on the schematic |
| pump up/down mismatch, systematic plus three sigma, untrimmed | at least -8, at most 8 | 5.9118 | % | fast vcp=0.7, 3sigma of 30 samples | -3.4343 | 5.9118 | met on the schematic |
| held control voltage from its locked value over 500 us, filter and varactors at the tank's DC bias | at most 1 | 0.74046 | mV | fast | 0.46882 | 0.74046 | met on the schematic |
| held control voltage over 500 us with mismatch in the pump and buffer, fast and 70 C | at most 1 | 0.75469 | mV | fast sample 17 | 0.73017 | 0.75469 | met on the schematic |
| FSK step with the control voltage held at lock | at least 400, at most 800 | 691.63 | kHz | fast | 530.94 | 691.63 | met on the schematic |
| transmit current with the loop open | at most 2.6 | 2.048 | mA | tt | 2.048 | 2.048 | met on the schematic |
| model: locked control voltage after the search | at least 0.7, at most 0.9 | 0.83868 | V | fast | 0.80767 | 0.83868 | met on the schematic |
| model: reset to transmit enable, through search and lock | at most 25 | 14.202 | us | tt | 14.202 | 14.202 | met on the schematic |
| model: carrier drift over a 500 us packet (worst at fast and 70 C) | at most 150 | 7.4982 | kHz | tt | -9.5954 | 7.4982 | met on the schematic (stretch) |
| locked control voltage, model against transistors | at most 15 | 8.17 | mV | slow | 2.34 | 8.17 | met on the schematic |
| leakage buffer phase margin in unity gain, loaded by the pump side of the switch | at least 60 | 78.788 | deg | fast | 78.788 | 79.953 | met on the schematic |
| pump follower (vdump held at CP) phase margin in unity gain, loaded by its decoupling and both steering pairs | at least 60 |  | deg |  |  |  | not measured |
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
| peak impedance of VDD on chip up to 5 GHz, board and bond wire included | at most 10 | 8.346 | ohm | fast | 7.5061 | 8.346 | met on the schematic |
| peak impedance of VDDV on chip up to 5 GHz, board and bond wire included | at most 10 | 8.1062 | ohm | fast | 7.6423 | 8.1062 | met on the schematic |
| held control voltage over 500 us, locked at either end of the lock range | at most 1 | 0.77704 | mV | fast vlock=0.7 | 0.73494 | 0.77704 | met on the schematic |
| held control voltage over 500 us with mismatch, locked at either end of the lock range | at most 1 | 0.78886 | mV | fast vlock=0.7 sample 16 | 0.72532 | 0.78886 | met on the schematic |
| carrier step through the opening order, loop switch to prescaler gating | at most 100 | 35.74 | kHz | fast vlock=0.7 | 1.43 | 35.74 | met on the schematic |

### Benches that no row judges

.ci/run runs the first three at the three corners beside sign-off; the
gating bench is `make gating`:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Static phase offset of pfd and cp alone, DIV lagging, at VCTRL 0.7, 0.8 and 0.9 V (offset_ps, ps) | 15 (aim on the extracted cp; unmet, signoff/pending) | 38.8, 24.9, 5.9 | 58.0, 34.1, 6.0 | 26.1, 22.6, 14.2 |
| Prescaler tank-side change when gated (presc_dcin_af, aF, small signal) | 69 (plan) | 212.57 | 117.17 | 151.06 |
| VCO supply pushing, VCTRL through lpf (pushing_khz_mv, kHz/mV) |  | -310.86 | -250.01 | -319.02 |
| Carrier shift when the prescaler is gated, own band (gate_khz, kHz) | 60 (plan) | 14.44 | -48.98 | 59.91 |

The offset bench's tt runs did not finish within their 30 minutes in that CI
run, as they waited at nice 10 through the loop's band runs (the bench now has
90). Its tt figures are from `signoff sim signoff/aucuba.toml offset --corner
tt --at vcp=0.7,0.8,0.9` on a00a308, whose cells are those of the CI run.
The gating figures are from the local `.ci/run` of 8ad4dd2; the gating
bench's cells (vco, presc, div8, lpf) have not changed since. Beside the
offset, the loop's phase error over its last 10 REF cycles reads 24.51,
29.08 and 8.51 ps at tt, slow and fast, where the loop locks VCTRL at 0.804,
0.808 and 0.836 V. Read between its levels, the offset bench gives about
24.3, 31.9 and 19.6 ps there, so the loop and the bench agree within 0.2 and
2.8 ps at tt and slow, and differ by 11.1 ps at fast, where the loop reads
less. That difference is not yet traced (doc/design-notes.md, Loop bench).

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
| Pump preset level (vmid_v, V) |  | 0.80023 | 0.78812 | 0.81297 |
| Band from the model's search (band) |  | 7 | 7 | 5 |
| KVCO of that band (kvco_mhz_v, MHz/V) |  | -252.52 | -212.91 | -277.81 |
| FSK step, FSK high less FSK low (fsk_step_khz, kHz) |  | -608.82 | -536.42 | -699.32 |
| Pump source and sink at VMID (source_ua, sink_ua, uA) |  | 383.463, 374.941 | 330.142, 325.838 | 443.936, 430.896 |
| Pump output range (cp_min_v, cp_max_v, V) |  | 0.2375 to 1.0397 | 0.2025 to 0.9873 | 0.2744 to 1.0898 |
| pfd reset pulse (pfd_reset_ps, ps) |  | 115.50 | 162.93 | 81.48 |
| Leakage into VCTRL at lock (leak_pa, pA) |  | -2.131 | -0.519 | 2.248 |
| R1, C1 and C2 with the varactors' return (kohm, pF, pF) |  | 5.9637, 33.0131, 3.0653 | 6.5270, 36.3085, 3.3049 | 5.4141, 29.7188, 2.8315 |
| Locked VCTRL (model.vctrl_v, V) | 0.7 to 0.9 | 0.80767 | 0.81581 | 0.83868 |
| Reset to TX_READY (model.t_ready_us, us) | at most 25 | 14.2020 | 14.2020 | 14.2020 |
| Carrier drift over 500 us (model.drift_khz, kHz) | within 150 (stretch) | 7.4982 | 1.4827 | -9.5954 |
| CPU time of the bench (cpu_min, min) |  | 14.39 | 13.92 | 14.58 |

The model's drift counts only the leakage of a run with VCTRL held at VMID.
The transistor hold drifts several times further: in the datasheet's hold
plot at fast VCTRL ends 0.185 mV from its value as LOOP_EN falls, about
51 kHz on band 5.

### Opening order

The opening bench (doc/opening.md) holds VCTRL at vlock through the real hold
path and steps through the product's OPEN order. It read open_step 35.74 and
1.43 kHz at fast for vlock 0.7 and 0.9 V (limit 100; reltol 5e-5, 6 ps),
against 29.74 and 2.56 kHz at reltol 3e-5 and 5 ps in the local `.ci/run` of
8ad4dd2 and 140.10 and 3.05 kHz with M21 at 121 um. The figure is good to
about +-11 kHz: at fast with vlock 0.7 V it read 44.23, 34.09 and 55.18 kHz
at reltol 1e-4, 5e-5 and 2.5e-5 (doc/design-notes.md, Opening bench). `make opening` runs all nine levels
and corners; it has not been run in full on the drawn core.

### Layout

lbuf and cp are drawn by layout/lbuf.tcl and layout/cp.tcl, which layout/core.tcl runs (`make layout`, pictures in
doc/layout_lbuf.png and doc/layout_cp.png). Each has a configuration of its
own on its extracted layout, signoff/lbuf.toml and signoff/cp.toml, and both
are simulated from their layouts in every bench of the whole macro.

| Cell | Area drawn (um2) | Device sum (um2) | Wiring (fF) | VCTRL's largest coupling to a switching net (fF) | DRC | LVS | Row | Verdict |
|---|---|---|---|---|---|---|---|---|
| lbuf | 1096.1 | 96 | 130.1 |  | clean | matched | lbuf_stability, at least 60 degrees: 75.80 | PASS |
| cp | 16022.3 | 7537 | 1698.4 | 0.650 (to ngate; plan 0.3, on signoff/pending) | clean | matched | pump_mismatch, within 8 % (systematic plus 3 sigma of 30 samples, 0.7 to 0.9 V): 6.03 | PASS |

Areas, wiring and rows are from signoff/cp.toml and signoff/lbuf.toml in the
local `.ci/run` of e5ead76 on a clean clone (extracted layouts); the device
sums from tools/area.py (gate, MIM and resistor body areas of the
schematics); the coupling is the line that .ci/run prints from
tools/couplings.py on build/pex/cp.spice. cp is 2.1 times its device sum,
against an aim of twice (signoff/pending, cp_area). Its up mirror is folded
into two rows of 40 units that face one channel, as the VMID mirror is, and
upsrc reaches the up switches through two links beside the supply strap at
the mirror's centre.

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

The local `.ci/run` of 76c4715 in a fresh clone in /tmp with an empty HOME
(`git clone -q . /tmp/clean && cd /tmp/clean && HOME=$(mktemp -d) bash
.ci/run`) passed in 69.0 minutes on 8 cores (11:55 to 13:04). In the whole
macro 28 of 29 rows passed on the extracted cp and lbuf, follower_stability
being the one left (no bench yet, signoff/pending), and all three planted
faults were caught. cp and lbuf ended in SIGNOFF PASS, faults included, and
the 186 unit tests passed. No copy of the shared lock stood beside that
clone, so its lock check was not applicable. An earlier run of the same
commit in a fresh clone beside it in /work, with an empty HOME, passed in
68.6 minutes with the lock check passed. The loop runs took 64 to 71 CPU
minutes a corner, against 80 to 88 in the run of e5ead76, when runs outside
CI shared the machine for its first half hour. CI over 60 minutes stays on
signoff/pending (ci_time). The run of b9ad343 before these failed on the
planted fault cp_preset_resistor, whose build lost a file of the kit's PCell
library to a build running beside it (doc/design-notes.md, Layout).

The CPU table that the run of 76c4715 in /tmp printed (ngspice CPU minutes):

| Bench | tt | slow | fast | total |
|---|---|---|---|---|
| loop | 68.48 | 64.12 | 71.26 | 203.86 |
| opening (vlock 0.7 and 0.9) |  |  | 63.81 | 63.81 |
| model | 11.22 | 10.78 | 11.46 | 33.47 |
| run/model (faults check: cp_preset_resistor) | 11.20 | 10.67 | 10.11 | 31.98 |
| cp/pump (cp.toml, extracted cp, 30 samples) | 6.88 | 6.50 | 6.77 | 20.15 |
| pump | 6.21 | 5.18 | 5.26 | 16.65 |
| offset (0.7, 0.8 and 0.9 V) | 4.94 | 4.56 | 4.10 | 13.60 |
| hold | 0.08 | 0.10 | 4.82 | 4.99 |
| startup | 1.52 | 1.56 | 1.38 | 4.47 |
| pushing | 1.18 | 1.26 | 1.31 | 3.75 |
| rails | 0.20 | 0.17 | 0.15 | 0.52 |
| presc | 0.02 | 0.03 | 0.03 | 0.08 |
| lbuf | 0.02 | 0.02 | 0.01 | 0.04 |
| run/lbuf (lbuf's fault check) | 0.01 | 0.01 | 0.01 | 0.02 |

The run of e5ead76 before it:

The local `.ci/run` of e5ead76 in a fresh clone with an empty HOME took 85
minutes on 8 cores (21:24 to 22:49) and failed on two items that a00a308
fixes. In the whole macro 28 of 29 rows passed on the extracted cp and lbuf,
the one left being follower_stability, which has no bench yet
(signoff/pending); cp and lbuf ended in SIGNOFF PASS, faults included; the
186 unit tests passed. The planted fault cp_preset_resistor failed because
its patch did not apply to the folded cp.tcl. The rebased patch applies to
b07c874, and in a patched copy the model bench at tt (`signoff sim
signoff/aucuba.toml model --corner tt`) locked the model at 0.57456 V, so
model_vctrl fails as the fault needs; no faults check has judged it at all
three corners since. The
offset bench's tt runs ran out of their 30 minutes at nice 10 beside the
loop's band runs; the bench now has 90. With its faults check whole, about 5
more minutes of model runs, the run would take about 90 minutes, against the
60 of ci_time, which stays on signoff/pending
(doc/attempts/ci_time-4.md). The loop runs started 7 minutes in and took 80
to 88 CPU minutes a corner, band runs and FSK runs included.

The CPU table that the run printed (ngspice CPU minutes; the offset row
without its tt runs):

| Bench | tt | slow | fast | total |
|---|---|---|---|---|
| loop | 84.79 | 80.06 | 88.14 | 252.99 |
| opening (vlock 0.7 and 0.9) |  |  | 80.36 | 80.36 |
| model | 14.14 | 13.66 | 14.33 | 42.13 |
| cp/pump (cp.toml, extracted cp, 30 samples) | 9.83 | 9.13 | 9.34 | 28.29 |
| pump | 8.21 | 8.24 | 9.37 | 25.82 |
| offset (0.7, 0.8 and 0.9 V) |  | 5.97 | 6.02 | 11.98 |
| hold | 0.14 | 0.14 | 6.77 | 7.05 |
| startup | 1.85 | 1.82 | 1.81 | 5.47 |
| pushing | 1.84 | 1.62 | 1.92 | 5.38 |
| rails | 0.26 | 0.23 | 0.21 | 0.70 |
| presc | 0.04 | 0.05 | 0.03 | 0.12 |
| lbuf | 0.02 | 0.02 | 0.03 | 0.07 |
| run/lbuf (lbuf's fault check) | 0.01 | 0.01 | 0.01 | 0.02 |

The local `.ci/run` of 8ad4dd2 before it, on the same machine, took 133.5
minutes and failed: its loop bench (reltol 3e-5, 5 ps, both tones in one
run) had not finished after its 120 minutes at any corner. That machine runs
about 1.5 times slower per core than the one that ran d13e7f5's CI (the
pushing bench at tt took 1.93 CPU minutes alone against 1.31).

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
