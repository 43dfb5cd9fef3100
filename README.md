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
extracted (the drawn cells' own configurations), with the kit's models at
each corner: tt (1.2 V, 27 C), slow (ss, 1.14 V, 0 C, res/cap wcs) and fast
(ff, 1.26 V, 70 C, res/cap bcs). Figures of the real-number model are marked
as such, and come from block runs of the schematics at the same corner.

Unless another run is named, every figure in this section is from the CI run
of 8fad73e (`.ci/run` in a fresh clone with an empty HOME). That run failed:
the gating bench hit its time-out at every corner, and the run was stopped
during the whole macro's faults check (doc/attempts/ci_time-3.md). Its loop
bench ran the two tones from two copies of the loop run. The bit-0 copy is
the single run of bb1816b up to the end of the bit-0 record, so every loop
figure but the FSK step and the CPU time is the same in both. The whole
macro's configuration still simulates the schematics of cp and lbuf, since
the loop has not yet run on their extracted netlists (cp_layout and
lbuf_layout on signoff/pending).

### Whole loop

The loop bench runs the pump's preset level, the VCO and prescaler on every
band at that level, and aucuba_cal's search on the real-number model of the
corner, built from those band runs and a few small block runs. The
transistor loop then runs under BAND_OVR on the model's band, with
aucuba_cal co-simulated in Icarus (5 ps maximum step, reltol 3e-5, SETTLE 24,
LOCK 104 with the lock detector, RELEASE 16). Two copies of the loop run go
side by side, alike up to TX_READY, and read bit 0 and bit 1 over the same
420 ns window. The carrier is the raw zero-crossing frequency of the bit-0
record less 2450 MHz.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Band from the model's search (band) |  | 7 | 7 | 5 |
| Pump preset level (vmid_v, V) |  | 0.80023 | 0.78812 | 0.81296 |
| KVCO of that band (kvco_mhz_v, MHz/V) |  | -252.51 | -212.88 | -278.07 |
| Model's locked VCTRL (model_vctrl_v, V) | 0.7 to 0.9 (model bench) | 0.80889 | 0.81614 | 0.84084 |
| Locked VCTRL (vctrl_v, V) |  | 0.80583 | 0.80999 | 0.83821 |
| Model against transistors (agree_mv, mV) | at most 15 | 3.06 | 6.15 | 2.63 |
| Phase error over the last 10 REF cycles (phase_err_ps, ps) | at most 50 | 36.76 | 40.85 | 42.54 |
| Lock time (t_lock_us, us) | at most 1 | 0.6595 | 0.8554 | 0.5420 |
| TX_READY after reset (t_ready_us, us) |  | 2.1115 | 2.1115 | 2.1115 |
| Carrier of the locked record from 2450 MHz (locked_offset_khz, kHz) |  | -5.23 | -20.16 | -1.61 |
| Open-loop carrier at bit 0 from 2450 MHz (carrier_offset_khz, kHz) | within 150 | -89.63 | -111.40 | -55.45 |
| FSK step, bit 1 minus bit 0 (fsk_khz, kHz) | 400 to 800 | 600.23 | 517.08 | 689.71 |
| Transmit current, IBIAS included once (itx_ma, mA) | at most 2.6 at tt | 2.0466 | 1.4788 | 2.7744 |
| IDLE supply current, IBIAS included (idle_ua, uA) |  | 21.462 | 19.378 | 24.096 |
| VCTRL from lock to the end of the tones (vctrl_drift_mv, mV) |  | 0.087 | -0.002 | 0.082 |
| VCTRL ripple at twice the carrier before the switch opens and after TX_READY (mV) |  | 1.066 and 1.130 | 0.432 and 0.501 | 1.789 and 2.184 |
| CPU time of the bench, both copies (cpu_min, min) |  | 154.21 | 141.18 | 163.62 |

The same bench at half the step (`make loop-halfstep`, 2.5 ps, tt, at
684c823, before the ramped switch) read a carrier within about 3 kHz of the
5 ps run, so the raw carrier figure at 5 ps is good to a few kHz.

### Every row

signoff's own table of the whole macro's rows (build/signoff/aucuba/spec/table.md
of the same run; worst corner, and the least and greatest value over the
corners, levels and samples judged):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop carrier (bit 0) from 2450 MHz, typical | at most 150 | 89.63 | kHz | tt | 89.63 | 89.63 | met on the schematic |
| open-loop carrier (bit 0) from 2450 MHz | at most 150 | 111.4 | kHz | slow | 55.45 | 111.4 | met on the schematic |
| divided-clock phase error over the last 10 reference cycles, 1 us after the loop closes on the model's band | at most 50 | 42.54 | ps | fast | 36.76 | 42.54 | met on the schematic |
| time from loop close until 10 successive reference cycles stay under 50 ps | at most 1 | 0.8554 | us | slow | 0.542 | 0.8554 | met on the schematic |
| pump up/down mismatch, systematic plus three sigma, untrimmed | at least -8, at most 8 | 4.6959 | % | fast vcp=0.7, 3sigma of 30 samples | -4.0434 | 4.6959 | met on the schematic |
| held control voltage from its locked value over 500 us, filter and varactors at the tank's DC bias | at most 1 | 0.47401 | mV | fast | 0.23362 | 0.47401 | met on the schematic |
| held control voltage over 500 us with mismatch in the pump and buffer, fast and 70 C | at most 1 | 0.48502 | mV | fast sample 19 | 0.46887 | 0.48502 | met on the schematic |
| FSK step with the control voltage held at lock | at least 400, at most 800 | 689.71 | kHz | fast | 517.08 | 689.71 | met on the schematic |
| transmit current with the loop open | at most 2.6 | 2.0466 | mA | tt | 2.0466 | 2.0466 | met on the schematic |
| model: locked control voltage after the search | at least 0.7, at most 0.9 | 0.84087 | V | fast | 0.8089 | 0.84087 | met on the schematic |
| model: reset to transmit enable, through search and lock | at most 25 | 14.202 | us | tt | 14.202 | 14.202 | met on the schematic |
| model: carrier drift over a 500 us packet (worst at fast and 70 C) | at most 150 | 22.459 | kHz | fast | 2.0454 | 22.459 | met on the schematic (stretch) |
| locked control voltage, model against transistors | at most 15 | 6.15 | mV | slow | 2.63 | 6.15 | met on the schematic |
| leakage buffer phase margin in unity gain, loaded by the pump side of the switch | at least 60 | 82.046 | deg | fast | 82.046 | 83.043 | met on the schematic |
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
| peak impedance of VDD on chip up to 5 GHz, board and bond wire included | at most 10 | 8.3222 | ohm | fast | 7.486 | 8.3222 | met on the schematic |
| peak impedance of VDDV on chip up to 5 GHz, board and bond wire included | at most 10 | 8.1062 | ohm | fast | 7.6423 | 8.1062 | met on the schematic |
| held control voltage over 500 us, locked at either end of the lock range | at most 1 | 0.5931 | mV | fast vlock=0.7 | 0.48843 | 0.5931 | met on the schematic |
| held control voltage over 500 us with mismatch, locked at either end of the lock range | at most 1 | 0.60769 | mV | fast vlock=0.7 sample 13 | 0.48293 | 0.60769 | met on the schematic |
| carrier step through the opening order, loop switch to prescaler gating | at most 100 | 38.65 | kHz | fast vlock=0.9 | 35.12 | 38.65 | met on the schematic |

### Benches that no row judges

.ci/run runs these at the three corners beside sign-off:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Static phase offset of pfd and cp alone, DIV lagging (offset_ps, ps) | 25 (plan) | -9.20 | -6.53 | -11.65 |
| Prescaler tank-side change when gated (presc_dcin_af, aF, small signal) | 69 (plan) | +212.6 | +117.2 | +151.1 |
| VCO supply pushing, VCTRL through lpf (pushing_khz_mv, kHz/mV) |  | -310.86 | -250.01 | -319.02 |
| Carrier shift when the prescaler is gated (gate_khz, kHz) | 60 (plan) | no figure | no figure | no figure |

The gating bench timed out in this run (see above). In the CI run of 40aa575,
with VCTRL still held by an ideal source, it read -39.56 kHz at slow and
+62.71 kHz at fast (band 6). The prescaler's cancelling capacitors are sized
on the gating bench, under the full tank swing, so the small-signal presc
figure no longer stands for the gating shift.

### Model bench (model, from block runs of the schematics)

The model bench takes its parameters from block runs at the corner and then
runs aucuba_cal's search, lock and a 500 us packet on the real-number loop in
Icarus. The block runs are the pump's preset level (VMID) in the search
state, the VCO and prescaler on every band at VMID, cp alone for its source
and sink currents at VMID and for the range of VCTRL over which it keeps 90 %
of them, pfd loaded by cp for the overlap of UP and DN with REF and DIV
together, the hold path with the tank at DC for the leakage and capacitance
on VCTRL, and the lpf's devices as its netlist gives them. The searched band
then gets runs at 60 mV either side of VMID and with FSK high. Every VCO
level is read over 1000 periods at a 7 ps step. The parameter file is
written to the run folder as model/model.par. The leakage is taken again at
the model's locked VCTRL before the final model run. The table below is from
the CI run of 8fad73e, before the pump's range and the pfd's reset pulse were
block runs and before the 1000-period levels (doc/design-notes.md, model
bench, has the figures since).

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Pump preset level (vmid_v, V) |  | 0.80023 | 0.78812 | 0.81296 |
| Band from the model's search (band) |  | 7 | 7 | 5 |
| FSK step, FSK high less FSK low (fsk_step_khz, kHz) |  | -606.48 | -536.31 | -696.72 |
| Pump source and sink at VMID (source_ua, sink_ua, uA) |  | 388.56, 384.95 | 334.48, 334.50 | 449.84, 442.46 |
| Leakage into VCTRL at lock (leak_pa, pA) |  | -2.962 | -0.716 | -5.259 |
| R1, C1 and C2 with the varactors' return (kohm, pF, pF) |  | 5.964, 33.01, 3.07 | 6.527, 36.31, 3.31 | 5.414, 29.72, 2.83 |
| Locked VCTRL (model.vctrl_v, V) | 0.7 to 0.9 | 0.80890 | 0.81615 | 0.84087 |
| Reset to TX_READY (model.t_ready_us, us) | at most 25 | 14.202 | 14.202 | 14.202 |
| Carrier drift over 500 us (model.drift_khz, kHz) | within 150 (stretch) | 10.43 | 2.05 | 22.46 |
| CPU time of the bench (cpu_min, min) |  | 12.10 | 11.96 | 12.44 |

### Opening order

The opening bench (doc/opening.md) holds VCTRL at vlock through the real hold
path and steps through the product's OPEN order. In this CI run it read
open_step 35.12 and 38.65 kHz at fast for vlock 0.7 and 0.9 V
(limit 100). `make opening` runs all nine levels and corners; the other seven
have not been run on these cells.

### Layout

lbuf and cp are drawn by layout/core.tcl (`make layout`, pictures in
doc/layout_lbuf.png and doc/layout_cp.png), each judged by a configuration of
its own on the extracted layout: signoff/lbuf.toml and signoff/cp.toml. The
whole macro's configuration, signoff/aucuba.toml, still simulates their
schematics, since the loop has not run on the extracted netlists at three
corners. The figures below are from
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
offset hold` with two [[cell]] layout keys for cp and lbuf added to the
configuration for that run (at 2f1138b), so cp and lbuf are extracted and the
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

Besides signoff's general faults, five slips of this project are planted in a
copy by the faults check, each a short patch under tests/faults/ whose first
lines say that it is a deliberate test bug. The lbuf faults were caught by the
faults check in the CI run of e36fd4e, and lbuf_pair_drain again in the CI run
of 8fad73e (lbuf's configuration ended in SIGNOFF PASS). The other three have
not yet been judged by a faults check that finished: the whole macro's faults
check of 8fad73e was stopped (see Continuous integration), and cp.toml's check
did not finish there either. Their figures come from the runs named in the
table, each on a patched copy.

| Fault | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| lbuf_mirror_length (signoff/aucuba.toml) | lbuf's mirror diode m3 10 um long instead of 1 um | lbuf_stability | phase margin 39.7, 40.7 and 38.9 degrees at tt, slow and fast (79.8, 80.5 and 79.4 without; f5b7272, schematic) |
| cp_preset_resistor (signoff/aucuba.toml) | cp's preset resistor R1 10.35 um long instead of 15.35 um | model_vctrl | VMID 0.552, 0.544 and 0.560 V, bands 9, 8 and 9, locked VCTRL 0.57618, 0.66681 and 0.51895 V at tt, slow and fast (model, at aab75f3) |
| lock_tolerance_cycles (signoff/aucuba.toml) | the lock detector's tolerance taken as one REF cycle of counts (8) instead of one count | logic_bench | 3 failures, all in the swapped-pump case: no CAL_FAIL, TX_READY rose (logic bench on the model, at d38039e) |
| lbuf_pair_drain (signoff/lbuf.toml) | input unit m2b drawn with its drains on the mirror track instead of core | LVS of lbuf | three sg13_hv_nmos in the layout against two in the schematic (parallel ones merged), mirror and tail unmatched |
| cp_switch_gate (signoff/cp.toml) | the loop switch's gate resistor r3 fed from LOOP_ENB instead of LOOP_EN | LVS of cp | LOOP_EN lacks an rhigh end, loop_enb unmatched |

### Continuous integration

`.ci/run` of 40aa575 in a fresh clone with an empty HOME and a read-only copy
of the shared lock beside it took 93.5 minutes on 8 cores and passed (whole
macro SIGNOFF OPEN, cp OPEN, lbuf PASS). `.ci/run` of 8fad73e failed: its loop
bench ran the two tones as two copies side by side, the load starved the
gating bench past its 90-minute time-out at every corner, and the run was
stopped after 103 minutes. bb1816b runs the loop as one run again; its CI run
was started at the end of the work and its verdict was not read here. CI over
60 minutes stays on signoff/pending after three attempts (ci_time,
doc/attempts/ci_time-3.md). The CPU table that the run of 40aa575 printed
(ngspice CPU minutes, with eight cores busy for most of the run); the table
of 8fad73e is in doc/attempts/ci_time-3.md:

| Bench | tt | slow | fast | total |
|---|---|---|---|---|
| loop | 88.33 | 80.11 | 95.13 | 263.57 |
| gating | 19.41 | 17.08 | 21.60 | 58.08 |
| pump | 4.93 | 5.36 | 4.90 | 15.19 |
| hold | 0.07 | 0.12 | 5.43 | 5.62 |
| startup | 1.59 | 1.61 | 1.69 | 4.89 |
| pushing | 1.62 | 1.49 | 1.72 | 4.82 |
| offset | 1.34 | 1.24 | 1.26 | 3.84 |
| rails | 0.16 | 0.18 | 0.17 | 0.51 |
| presc | 0.02 | 0.02 | 0.02 | 0.05 |
| lbuf | 0.02 | 0.01 | 0.02 | 0.05 |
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
