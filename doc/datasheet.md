# aucuba-loop datasheet

aucuba-loop is a 2.45 GHz BFSK transmitter macro in IHP SG13G2 for a wearable
sensor patch. It runs from 1.2 V (1.14 to 1.26 V) over 0 to 70 C and sends
300 kbps by open-loop direct modulation of an LC VCO whose inductor is the
patch's loop antenna. Every figure below comes from a schematic simulation
(no block is drawn yet), names the run that made it, and is at typical
(tt, 1.2 V, 27 C) unless a corner is named.

## Operation

After RST_N rises, aucuba_cal starts the VCO with VCTRL preset to VMID
(10 x IBIAS into a 4 kohm rppd, 0.8 V), takes a band (BAND_OVR in this
release, since the band search is not built yet), closes the loop with the
divider released on a REF edge, and after LOCK opens the loop in four steps of
four REF cycles: the phase detector is disabled, the loop switch opens, the
leakage buffer takes the pump side of the switch, and the divider chain is
gated off. The charge pump steers its currents into a node held at CP between
pulses; it runs while the loop switch is closed and stops 100 to 300 ns after
the switch opens.
TX_READY then rises and TXD keys the FSK varactor. FSK is held at its bit-0
level from reset until TX_READY, whatever TXD does.

| State | VCO_EN | DIV_EN | DIV_RUN | PRESET | CP_EN | LOOP_EN | LBUF_EN |
|---|---|---|---|---|---|---|---|
| IDLE (RST_N low) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| SETTLE | 1 | 1 | 0 | 1 | 0 | 1 | 0 |
| LOCK | 1 | 1 | 1 | 0 | 1 | 1 | 0 |
| TX | 1 | 0 | 0 | 0 | 0 | 0 | 1 |

During LOCK, aucuba_cal counts VCO/4 periods over windows of 16 REF cycles,
one window in every 32 cycles from the start of LOCK, and compares each count
with its target of 128. A count within one of the target agrees, because a
locked loop puts a PRESC edge on every REF edge and the window synchroniser can
take it on either side. The loop opens once two successive windows agree, but
never before LOCK_CYCLES (104 REF cycles), so a loop that locks opens exactly
104 cycles after LOCK began. When no two successive windows agree within
LOCK_TIMEOUT_CYCLES (256 REF cycles), CAL_FAIL is asserted and the sequencer
stays in its failed state until RST_N falls. The VCO, pump, loop switch,
leakage buffer and dividers are then off, TX_READY stays low, and BAND shows
the band on which the loop failed. One count in a window is 0.8 % of the
carrier, so the detector catches a loop held at the end of the pump's range or
a VCO or prescaler that does not run. A weak pump, or a dead one on a band
close to the target, is not detected.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDV | supply | the VCO's own 1.2 V pin, with its control buffers, bonded apart from VDD so that the other blocks' currents reach the VCO only through the shared board path; the VCO's 14.7 pF and 38 pF of damped decoupling on chip |
| VDD, VSS | supply | 1.2 V (1.14 to 1.26 V), every other block, with 29 pF of damped decoupling on chip |
| LA_P, LA_N | analog | loop antenna terminals (6.0 nH, Q of 8 at 2.45 GHz) |
| IBIAS | analog input | 20 uA sunk, of the bandgap-over-rppd kind; the pin sits at about 0.66 V |
| REF | input | 76.5625 MHz reference |
| RST_N | input | low holds the macro idle with the VCO off; its rising edge starts calibration |
| TXD | input | data bit, live while TX_READY is high; 1 sends the higher tone |
| BAND_OVR_EN, BAND_OVR[3:0] | input | lock on this band without a search |
| TX_READY | output | loop open and TXD live |
| CAL_FAIL | output | no band found (always, without BAND_OVR_EN, in this release) |
| BAND[3:0] | output | band in use |

## Performance

The figures of every row at tt, slow and fast are in the README's results, with the runs that made them.

The VCO's supply pushing carries no limit and is quoted here. The on-chip
impedance of both rails is judged by rows of the project's own (at most
10 ohm up to 5 GHz), not by the specification. Pushing is the carrier's change for
a 5 mV step of VDDV from a stiff source, on band 7 with VCTRL held at 0.8 V
(`signoff sim signoff/aucuba.toml pushing --corner tt,slow,fast`). The rail
impedance is the peak up to 5 GHz seen from the die through the bond wires
and the shared board path, with every block running as in LOCK (`signoff sim
signoff/aucuba.toml rails --corner tt,slow,fast`). Both are schematic runs of
commit 8eca090.

| Figure | tt | slow | fast |
|---|---|---|---|
| Supply pushing (pushing_khz_mv, kHz/mV) | -309.7 | -255.5 | -320.7 |
| VDD peak impedance (zpeak_vdd_ohm, ohm) | 7.80 at 1140 MHz | 7.37 at 1140 MHz | 8.16 at 1222 MHz |
| VDDV peak impedance (zpeak_vddv_ohm, ohm) | 7.82 at 864 MHz | 7.64 at 864 MHz | 8.10 at 884 MHz |

![VCO frequency at VMID against band code](bands_tt.png)

The plot is made by tools/plots.py from the band runs of `signoff sim
signoff/aucuba.toml loop --corner tt` (VCO and prescaler, VCTRL at 0.8 V,
1000 cycles or more each, corrected by each record's own steps).

![VCTRL and the divided clock's phase error through SETTLE, LOCK and OPEN](lock_tt.png)

The lock plot is made by tools/plots.py from the loop run of the same
command at commit 74cc92b's cells (schematic): VCTRL at the top, and below,
the time of each DIV edge after its REF edge while the divider runs. The
loop closes at 0.374 us and opens at 1.43 us; the phase error stays under
50 ps from 1.03 us.

## Area

No block is drawn yet, so the area is not known. cp and lbuf are the first
blocks to be drawn (see signoff/pending).
