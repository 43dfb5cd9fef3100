# aucuba-loop datasheet

aucuba-loop is a 2.45 GHz BFSK transmitter macro in IHP SG13G2 for the radio
of a wearable sensor patch. It sends 300 kbps from 1.2 V by open-loop direct
modulation of an LC VCO whose inductor is the patch's loop antenna. At every
power-up a 4-bit band search and a charge-pump PLL set the carrier to
32 x 76.5625 MHz = 2450.000 MHz. The loop is then opened, the loop filter
holds the control voltage VCTRL, and the data input TXD keys a small FSK
varactor in the free-running VCO. Bit 0 sends the locked carrier and bit 1
the carrier plus the FSK step. The headline figure is the stability of the
carrier while the loop is open.

The macro is made of two parts. aucuba_analog (cells/aucuba_analog.spice)
joins the VCO, prescaler, divide-by-8, PFD, charge pump with its loop switch,
leakage buffer and loop filter, with a kit buffer (sg13g2_buf_2) on every
control and damped on-chip decoupling on both supplies. aucuba_cal
(rtl/aucuba_cal.sv) is the calibration logic, synthesised with sg13g2_stdcell.
The two are joined in the loop testbench through ngspice's d_cosim. The
macro's top level (aucuba_tx) has no netlist of its own yet, so the pins below
are those of the two parts together.

Every figure below names the run that made it and says whether it comes from
the real-number model, the schematic or the extracted layout. The whole
macro's sign-off (signoff/aucuba.toml) simulates the drawn cp and lbuf from
their extracted layouts and the other cells from their schematics.

## Operation

After RST_N rises and two REF cycles of reset synchronisation, aucuba_cal
steps through the states below. Every control changes on the falling edge of
REF, half a cycle away from the PFD pulses that follow the rising edge.

| State | VCO_EN | DIV_EN | DIV_RUN | PRESET | CP_EN | LOOP_EN | LBUF_EN | Length (REF cycles) | Leaves when |
|---|---|---|---|---|---|---|---|---|---|
| IDLE | 0 | 0 | 0 | 0 | 0 | 0 | 0 | | RST_N rises |
| SETTLE | 1 | 1 | 0 | 1 | 0 | 1 | 0 | 24 (313 ns) | VCO running, VCTRL at VMID once the filter is charged |
| SEARCH | 1 | 1 | 0 | 1 | 0 | 1 | 0 | 928 (12.12 us) | band chosen, or at once with BAND_OVR_EN |
| LOCK | 1 | 1 | 1 | 0 | 1 | 1 | 0 | 104 (1.36 us) | two successive lock windows agree, not before 104 cycles |
| OPEN | 1 | see below | | 0 | 0 | see below | | 28 (366 ns) | TX_READY rises |
| TX | 1 | 0 | 0 | 0 | 0 | 0 | 1 | | RST_N falls |
| FAIL | 0 | 0 | 0 | 0 | 0 | 0 | 0 | | RST_N falls |

In SETTLE and SEARCH the pump's preset path holds VCTRL at VMID
(10 x IBIAS into a 4 kohm rppd, about 0.8 V) through the closed loop switch.
The search decides the band bits from B3 down by counting VCO/4 periods over
windows of 64, 64, 64 and 128 REF cycles, and then counts 256 cycles on each
of the two bands that bracket the target and keeps the nearer. Each window
takes 16 REF cycles more than its length, for applying the band, clearing the
ripple counter and reading it once it has settled. With BAND_OVR_EN high the
search is skipped and the loop locks on BAND_OVR.

At the first power-up the filter starts discharged and is still charging
through the loop switch when SETTLE ends, so the first search windows run
with VCTRL below VMID, and a lock under BAND_OVR_EN straight after power-up
starts below VMID.

In LOCK, div8 is released on a REF edge, so the loop closes with its first DIV
edge close to REF. OPEN has a fixed order. CP_EN falls at its start, LOOP_EN
falls 4 cycles later and ramps the loop switch's gates through 2 Mohm, LBUF_EN
rises 16 cycles after that, once both halves of the switch have let go of
VCTRL, and DIV_EN and DIV_RUN fall 4 cycles later. The pump stops on DIV_EN
(PUMP_EN inside the macro), so it runs until the leakage buffer holds CP.
TX_READY rises 4 cycles later, and TXD is then live. FSK stays at its bit-0
level from reset until TX_READY, whatever TXD does.

From the rising edge of RST_N to TX_READY takes 14.202 us (model bench and
logic bench, below), against the specification's 25 us.

### Lock detector and CAL_FAIL

During LOCK, aucuba_cal counts VCO/4 periods over windows of 16 REF cycles,
one in every 32 cycles from the start of LOCK, and compares each count with
its target of 128. A count within one of the target agrees, because a locked
loop puts a PRESC edge on every REF edge and the window's synchroniser can
take it on either side. The loop opens once two successive windows agree, but
never before 104 cycles, so a loop that locks opens exactly 104 cycles after
LOCK began.

CAL_FAIL is asserted in two cases:

- after the search, when the kept band is further from the target than the
  two bracketing bands are apart (no band reaches 2450 MHz at VMID),
- in LOCK, when no two successive windows agree within 256 REF cycles.

The macro then stays in FAIL until RST_N falls. The VCO, pump, loop switch,
leakage buffer and dividers are off, TX_READY stays low, and BAND shows the
band on which it failed. One count in a lock window is 0.8 % of the carrier,
so the detector sees the frequency only to about 19 MHz. It catches a loop
held at the end of the pump's range (a swapped pump) or a VCO or prescaler
that does not run. A weak pump is not caught: in the real-number model, pumps
of 40, 20 and 10 uA agreed in every window and the loop opened 1.68, 0.97 and
0.68 MHz off the target (hand runs of the model, recorded in the design
notes, section "pfd, div8 and aucuba_cal").

## Ports

| Pin | Direction | Block | Description |
|---|---|---|---|
| VDDV | supply | aucuba_analog | the VCO's own 1.2 V pin, with its control buffers (VCO_EN, B[3:0], FSK), bonded apart from VDD, with 14.7 pF in the VCO and 38 pF of damped decoupling |
| VDD | supply | both | 1.2 V for every other block and for aucuba_cal, with 29 pF of damped decoupling |
| VSS | ground | both | |
| LA_P, LA_N | analog | aucuba_analog | loop antenna terminals (the antenna is the tank inductor) |
| IBIAS | analog input | aucuba_analog | 20 uA sunk by the macro, of the bandgap-over-rppd kind, with the pin at about 0.66 V at tt and 0.75 V at slow |
| REF | input | both | 76.5625 MHz reference |
| RST_N | input | aucuba_cal | low holds the macro idle with the VCO off, and its rising edge starts calibration |
| TXD | input | aucuba_cal | data bit, live while TX_READY is high (1 sends the higher tone) |
| BAND_OVR_EN, BAND_OVR[3:0] | input | aucuba_cal | skip the search and lock on BAND_OVR (test, fast re-lock) |
| TX_READY | output | aucuba_cal | loop open and TXD live |
| CAL_FAIL | output | aucuba_cal | no band reached the target, or the lock timed out |
| BAND[3:0] | output | aucuba_cal | band in use |

aucuba_cal drives aucuba_analog through VCO_EN, B[3:0], FSK, PRESET, CP_EN,
LOOP_EN, LBUF_EN, DIV_EN and DIV_RUN, and takes PRESC (VCO/4, for the search
and lock counters) and DIV (VCO/32) back from it.

| aucuba_cal parameter | Value | Meaning |
|---|---|---|
| SETTLE_CYCLES | 24 | REF cycles of SETTLE |
| LOCK_CYCLES | 104 | earliest opening after LOCK starts |
| LOCK_TIMEOUT_CYCLES | 256 | CAL_FAIL if the lock windows have not agreed by then |
| STEP_CYCLES | 4 | REF cycles between the steps of OPEN |
| RELEASE_CYCLES | 16 | from LOOP_EN falling to LBUF_EN rising |
| FSK_HIGH_TONE_LEVEL | 0 | FSK level that sends the higher tone |

## Operating conditions

| Quantity | Range |
|---|---|
| VDD, VDDV | 1.14 to 1.26 V |
| Temperature | 0 to 70 C |
| IBIAS | 20 uA, moving as 1/rsh_rppd over the corners |
| REF | 76.5625 MHz |
| Loop antenna | 6.0 nH differential, 11.5 ohm in series (Q of 8 at 2.45 GHz), 100 fF from each terminal to VSS |
| Data rate | 300 kbps |

The testbenches feed both supply pins from one source through a shared
50 mohm board path, then 0.5 ohm and 1 nH to each pin, and the reference
through 50 ohm with 100 ps edges. Three corners are signed off:

| Corner | Devices | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.14 V | 0 C | wcs |
| fast | ff | 1.26 V | 70 C | bcs |

### Supply currents

| Mode | Current at tt | Run |
|---|---|---|
| IDLE (RST_N low, REF running, IBIAS included) | 21.4 uA | loop bench at tt, CI run of d13e7f5, extracted cp and lbuf |
| LOCK, both pins | 3.14 mA | mean of the same run's supply record from CP_EN rising to CP_EN falling, printed by tools/plots.py |
| TX, loop open | see tx_current below | loop bench |

SETTLE and SEARCH have no measured figure. Their budget is the VCO's
current plus 0.6 mA for the prescaler, 0.1 mA for div8 and 0.2 mA for VMID.

## Supply pushing

The VCO is pushed by its own supply about as strongly as it is tuned by
VCTRL. Pushing is the carrier's change for a 5 mV step of VDDV from a stiff
source, on band 7 with VCTRL held at 0.8 V, from the pushing bench
(`signoff sim signoff/aucuba.toml pushing --corner tt,slow,fast`, CI run of
e36fd4e, schematic):

| Corner | tt | slow | fast |
|---|---|---|---|
| Pushing (pushing_khz_mv, kHz/mV) | -309.6 | -255.5 | -320.7 |

Every 0.1 mV that VDDV moves after TX_READY moves the carrier by about
31 kHz (32 kHz at fast). The carrier budget gives the supply 20 kHz of the
150 kHz row, so VDDV must stay within about 0.06 mV of its level at TX_READY
for the whole packet. Any noise or ripple on VDDV within the modulation band
becomes frequency modulation at the same rate: 1 mV peak on VDDV is about
310 kHz peak of deviation, half the FSK step. In TX only the VCO and the
leakage buffer draw current, and no block but the FSK varactor is switched
during a packet. What the rest of the chip and the board do to VDDV during a
packet is the integrator's to hold.

The on-chip impedance of both rails, seen from the die through the bond
wires and the board path with every block running as in LOCK, is held to
10 ohm up to 5 GHz by rows of the project's own (rails bench at 8eca090,
schematic): VDD 7.80, 7.37 and 8.16 ohm, VDDV 7.82, 7.64 and 8.10 ohm at tt,
slow and fast.

## Performance

Every row of the specification with its figure at each corner, from the
local `.ci/run` of e5ead76, with cp and lbuf simulated from their extracted layouts
(fingers merged, `make pex`) and the other cells from their schematics. The
limits are the specification's.

### Whole-loop rows

The loop bench runs the VCO on all 16 bands, the model's search on them, and
then the whole transistor loop with aucuba_cal in co-simulation from that
band, through OPEN and 1000 cycles of bit 0. The FSK step comes from two
runs of the VCO and prescaler on the same band with VCTRL held at the
loop's locked level, 1000 cycles at each FSK level. The model's search chose
bands 7, 7 and 5 at tt, slow and fast.

| Row | Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| main_tt | open-loop carrier at bit 0 from 2450 MHz (carrier_err_khz, kHz) | at most 150 at tt | 83.49 | | | extracted cp and lbuf |
| main | the same at every corner (kHz) | at most 150 | 83.49 | 117.45 | 28.41 | extracted cp and lbuf |
| lock_phase | divided-clock phase error over the last 10 REF cycles (phase_err_ps, ps) | at most 50 | 24.51 | 29.08 | 8.51 | extracted cp and lbuf |
| lock_time | loop close to 10 cycles under 50 ps (t_lock_us, us) | at most 1 | 0.5812 | 0.7640 | 0.5289 | extracted cp and lbuf |
| fsk_step | bit 1 less bit 0 with VCTRL held (fsk_khz, kHz) | 400 to 800 | 607.82 | 530.94 | 691.63 | extracted cp and lbuf |
| tx_current | supply current with the loop open (itx_ma, mA) | at most 2.6 at tt | 2.0480 | 1.4804 | 2.7745 | extracted cp and lbuf (judged at tt only) |
| model_agree | locked VCTRL, model against transistors (agree_mv, mV) | at most 15 | 3.84 | 8.17 | 2.34 | model and transistors |

### Block and model rows

The worst of each row over its corners, levels and samples, from signoff's
table of the same run. The hold rows run at fast with 20 mismatch samples.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pump up/down mismatch, systematic plus three sigma, untrimmed | at least -8, at most 8 | 5.9118 | % | fast vcp=0.7, 3sigma of 30 samples | -3.4343 | 5.9118 | met on the schematic |
| held control voltage from its locked value over 500 us, filter and varactors at the tank's DC bias | at most 1 | 0.74046 | mV | fast | 0.46882 | 0.74046 | met on the schematic |
| held control voltage over 500 us with mismatch in the pump and buffer, fast and 70 C | at most 1 | 0.75469 | mV | fast sample 17 | 0.73017 | 0.75469 | met on the schematic |
| model: locked control voltage after the search | at least 0.7, at most 0.9 | 0.83868 | V | fast | 0.80767 | 0.83868 | met on the schematic |
| model: reset to transmit enable, through search and lock | at most 25 | 14.202 | us | tt | 14.202 | 14.202 | met on the schematic |
| model: carrier drift over a 500 us packet (worst at fast and 70 C) | at most 150 | 7.4982 | kHz | tt | -9.5954 | 7.4982 | met on the schematic (stretch) |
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

### Model bench

The model bench takes its parameters from block runs at the corner (the
pump's preset level, the VCO and prescaler on every band at VMID, the
searched band's slope and FSK step, the pump's source and sink currents and
its output range, the pfd's reset pulse as cp loads it, the leakage and
capacitance on VCTRL with the tank at DC, and the filter's devices). It then
runs aucuba_cal's search, lock and a 500 us packet on the real-number loop in
Icarus.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band from the model's search | 7 | 7 | 5 |
| Locked VCTRL (vctrl_v, V) | 0.80767 | 0.81581 | 0.83868 |
| Reset to TX_READY (t_ready_us, us) | 14.2020 | 14.2020 | 14.2020 |
| Carrier drift over 500 us (drift_khz, kHz) | 7.4982 | 1.4827 | -9.5954 |
| Pump preset level (vmid_v, V) | 0.80023 | 0.78812 | 0.81297 |
| FSK step, FSK high less FSK low (fsk_step_khz, kHz) | -608.82 | -536.42 | -699.32 |
| Pump output range (V) | 0.2375 to 1.0397 | 0.2025 to 0.9873 | 0.2744 to 1.0898 |
| pfd reset pulse (pfd_reset_ps, ps) | 115.50 | 162.93 | 81.48 |
| Leakage into VCTRL at lock (leak_pa, pA) | -2.131 | -0.519 | 2.248 |

The model's drift counts only the leakage of a run with VCTRL held at VMID.
The transistor hold drifts several times further: in the hold plot at fast
VCTRL ends 0.185 mV from its value as LOOP_EN falls, about 51 kHz on band 5.

### Logic and flow

| Row | Figure | Limit | Value |
|---|---|---|---|
| logic_bench | failures of the self-checking bench around the model | 0 | 0 |
| logic_reset | outputs unknown after reset, in Icarus | 0 | 0 |
| flow_route | detailed-route violations of aucuba_cal | 0 | 0 |
| flow_derate | on-chip variation derate (%) | at least 5 | 5.00 |
| flow_setup_slow, flow_hold_slow | setup and hold slack at slow (ns) | at least 0 | 0.7987 and 0.2511 |
| flow_setup_fast, flow_hold_fast | setup and hold slack at fast (ns) | at least 0 | 1.3032 and 0.1069 |

The logic bench covers the search on every band and between every pair of
neighbouring bands at four VCO phases, the band override, reset during the
search and during LOCK, TXD high through calibration, band tables that cannot
reach the target, and a swapped pump that the lock detector must fail.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| cp | 16022 | drawn as arrays (layout/cp.tcl), `signoff run signoff/cp.toml`, local .ci/run of e5ead76 |
| lbuf | 1096 | drawn, `signoff run signoff/lbuf.toml`, local .ci/run of e5ead76 |
| aucuba_cal | 13305 (977 cells) | stock OpenROAD flow, flow bench in the CI run of d13e7f5 |
| vco | 12267 | device sum of the schematic |
| lpf | 22351 | device sum of the schematic |
| VDDV decoupling (vddv_decap) | 25624 | device sum of the netlist |
| VDD decoupling (vdd_decap) | 19224 | device sum of the netlist |
| presc, div8, pfd and the control buffers | 432 | device sum of the schematics |
| Total | 113891 | a lower bound |

The device sums come from `python3 tools/area.py LIBERTY build/netlist/*.spice
cells/aucuba_analog.spice` at 8fad73e, with the kit's typical sg13g2_stdcell
Liberty file. They count MIM plates and resistor bodies as w x l, transistors
by their gate area and standard cells at their Liberty area, and leave out
wiring, spacing, guard rings and diffusion. The vco, lpf and both decoupling
networks are almost all MIM, so their sums are close to their plate area. For
cp the same sum gives 7537 um2 against the 16022 um2 drawn at e5ead76, 2.1
times, so the transistor-heavy blocks will grow most when drawn. The loop
antenna is off the core.

## Plots

Every plot is made by tools/plots.py from the benches' own run folders:

    make plots SPEC=build/signoff/aucuba/spec

SPEC is signoff's spec folder of a whole run. MODEL_RUNS, LOOP_RUN and
HOLD_RUN name single folders instead. The plots below were made from the
spec folder of the local `.ci/run` of e5ead76, with cp and lbuf extracted.

![Carrier against VCTRL on every band](tuning.png)

Carrier against VCTRL from the model bench's band runs at tt, slow and fast:
every band at VMID (points, each read over 300 periods) and the searched band
at 60 mV either side (lines, 1000 periods), all corrected for the
trapezoidal steps. The dashed line is 2450 MHz.

![VCTRL and the divided clock's phase error through LOCK](lock_tt.png)

VCTRL (top) and the time of each DIV edge after its REF edge while the pump
runs (bottom), from the loop bench at tt on band 7. The dotted lines are
CP_EN rising and falling, and the dashed lines the 50 ps of lock_phase. That
run read a phase error of 24.51 ps, a lock time of 0.581 us, a locked VCTRL
of 0.80383 V, a carrier of -83.49 kHz and a transmit current of 2.048 mA.

![Held VCTRL over 500 us at fast](hold_fast.png)

VCTRL less its value as LOOP_EN falls, over the 500 us hold at fast, with
VCTRL at the pump's own VMID. It is one run of the hold deck made by the plot
step itself on the header and cells of the model bench's fast folder, so cp
and lbuf are extracted. That run read droop_mv 0.740 mV, and 0.185 mV at the
end of the hold. The spike as the loop switch lets go is the peak, and the
slope after it is the leakage.

![The model's carrier through a packet at fast](packet_fast.png)

The model's carrier against 2450 MHz from TX_READY to the end of a 500 us
packet, with TXD held at 0 and at 1, at fast. The model prints its carrier
only at TX_READY and at the end of the packet, so the plot step runs the
model bench's own compiled model and parameter file (model bench at fast)
once for each point with the packet shortened. The bit-0 carrier drifts by
-9.5954 kHz, and the bit-1 tone sits 699.32 kHz above it.
The model's drift counts only the leakage of a run with VCTRL held at VMID.
The transistor hold drifts several times further: in the hold plot at fast
VCTRL ends 0.185 mV from its value as LOOP_EN falls, about 51 kHz on band 5.

![Layout of lbuf](layout_lbuf.png)

![Layout of cp](layout_cp.png)

The layout pictures are made by `make pictures` from the drawing of
layout/lbuf.tcl and layout/cp.tcl.
