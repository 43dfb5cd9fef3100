Design review
=============

The plan of aucuba-loop was reviewed before design work by reviewers who had no
part in it. They worked concrete cases through the plan by hand and with short
behavioural calculations, without circuit simulation. A second reading of the
plan and the specification added three cases (R1 to R3). Findings 9 to 16
come from the review of the first cut, 17 to 21 from the review of the
drawn core, and 22 to 25 from the review of the built specification. Each case that held is
kept here with its fix and the test or run that covers it. "Later" names the
part of the project that will carry the test once it is built; such parts are on
the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Search windows of 32, 64 and 128 REF cycles counting DIV make one count
       worth up to 2.4 band steps, so a trial band 30 to 50 MHz high can clear
       B3 and leave the loop 50 to 76 MHz to pull, beyond the pump's reach.
     - high
     - Count VCO/4 periods over 64, 64, 64 and 128 REF cycles for B3 to B0,
       then 256 cycles on each of the two bracketing bands, keeping the nearer.
     - The logic bench (benches/logic.py) on the real-number model: the
       target on each band, midway between neighbours, each at four VCO
       start phases. Later: model_vctrl at every corner, once the model
       bench's block runs are built.
   * - 2
     - VMID taken as 2/3 VDD moves with the supply, so the lock lands at 0.65
       to 0.69 V at slow and 0.91 to 0.94 V at fast.
     - high
     - VMID = 10 x IBIAS into 4 kohm rppd in cp, with IBIAS of the
       bandgap-over-rppd kind, so VMID is 0.8 V at every corner. Band step at
       most 27 MHz.
     - cp (PRESET path); the loop bench prints vctrl_v at each corner. Later:
       model_vctrl and model_agree, and the crossings at 1.14 V and 1.26 V.
   * - 3
     - Gating the prescaler after the loop opens changes its input capacitance
       by 0.8 to 3 fF, which a 3 to 5 fF tap passes on as 0.1 to 0.9 MHz of
       carrier.
     - high
     - A tap of about 2 fF into an input stage ten times larger, so the tank
       sees the change reduced by the square of the ratio.
     - main_tt and main (carrier after opening); the presc deck prints the
       tank-side capacitance with EN high and low (presc_dcin_af), and the
       gating bench the carrier shift with VCTRL held (gate_khz). The
       cancelling capacitors are sized on the gating bench, which reads
       +2.5, -40.0 and +20.3 kHz at tt, slow and fast (finding 9 below).
   * - 4
     - The pfet varactor gives a negative KVCO, so the conventional PFD-to-pump
       wiring runs VCTRL to a rail. The FSK varactor's sign is likewise
       unknown until measured.
     - high
     - KVCO is measured with its sign (kvco_mhz_v in the loop bench). The PFD
       output raised by REF leading drives the pump's sink in aucuba_analog.
       FSK is held at its bit-0 level while locking and the logic maps
       TXD = 1 to the measured higher tone.
     - lock_phase and lock_time at every corner; fsk_step, printed signed
       (bit 1 minus bit 0).
   * - 5
     - At 0.9 V and 1.14 V the up path has 0.24 V for source, switch and loop
       switch. A small loop switch drops 0.12 to 0.19 V at ss and 0 C, and a
       thin-oxide dummy or the off switch's overlaps tunnel onto VCTRL.
     - high
     - Headroom split 0.12, 0.06 and 0.06 V, a transmission-gate loop switch of
       at most 150 ohm whose N and P charges cancel at 0.8 V, no on thin-oxide
       device on VCTRL, and the off switch's tunnelling in the hold budget.
     - pump_mismatch through the switch at 0.7, 0.8 and 0.9 V at every corner
       (1.14 V at slow); hold and hold_mismatch at fast.
   * - 6
     - With the PFD and divider free-running through the search the loop
       closes at a random phase, and 4 of 18 starting phases take 1.07 to
       1.29 us to lock.
     - medium
     - div8 held in reset until LOCK and released on a REF edge.
     - lock_time and lock_phase at every corner, from the transistor loop.
   * - 7
     - Trapezoidal integration slows the tank by (wh)^2/12, 774 kHz at 4 ps,
       and a small change of step between windows moves the simulated carrier
       by the whole numerical share of the main row. The loop bench also
       threatens its CPU budget.
     - medium
     - tools/freq.py corrects a record by its own steps on request and prints
       the correction. The loop bench runs at a 5 ps maximum step, and its
       carrier figure is the raw one (see R1 and 13). One run at half the
       step shows the numerical error. Each long bench's CPU time is
       recorded.
     - tests/test_freq.py (ideal LC tank in ngspice at 2 ps and 4 ps); the
       CPU minutes in the README; the half-step run (make loop-halfstep) at
       tt, recorded in doc/design-notes.md and the README. At 74cc92b's cells
       the raw open-loop offset read -341.3 kHz at 2.5 ps against -345.2 kHz
       at 5 ps.
   * - 8
     - With no enable, the VCO runs at about 2.2 mA in IDLE with VCTRL
       floating, outside the band.
     - medium
     - VCO_EN from aucuba_cal, low in IDLE, through a low-resistance switch.
     - vco_startup, measured from VCO_EN; the loop bench prints the IDLE
       supply current (idle_ua).
   * - 9
     - The macro's only decoupling was the VCO's 14.7 pF, which rings with the
       fixture's 1 nH at 1.31 GHz. The VCO pushes by about -300 kHz per mV of
       supply, so the currents that stop at opening moved the carrier, and
       the gating bench read -383, -219 and -455 kHz.
     - high
     - The VCO and its own control buffers on a supply pin of their own,
       VDDV, with the fixture's 50 mohm board path shared with VDD. VDD
       decoupled by 29 pF behind a damping rsil, and VDDV by 38 pF behind
       another beside the VCO's own 14.7 pF. The prescaler's cancelling
       capacitors sized on the gating bench.
     - rail_impedance_vdd and rail_impedance_vddv (benches/rails.sp, at most
       10 ohm up to 5 GHz at every corner); benches/pushing.sp prints the
       pushing; the gating bench runs on each corner's own band, loaded by
       div8; the loop bench on the split fixture, main_tt and main.
   * - 10
     - The hold deck opened the switch only from VMID, where the switch's N
       overlap charge cancels its P channel charge. Away from VMID the peak on
       the 3.3 pF directly on VCTRL grows by 0.6 to 1.2 mV.
     - high
     - Open. More capacitance directly on VCTRL (C2) or a cancellation that
       follows VCTRL.
     - benches/hold.sp forces VCTRL to vlock until PRESET falls; hold_range
       and hold_range_mismatch at 0.7 and 0.9 V at fast, on
       signoff/pending.
   * - 11
     - The loop bench built aucuba_cal with SETTLE 23 and LOCK 77 cycles
       while the product's defaults were 77 and 154, and at slow the loop
       opened while still settling.
     - high
     - One set of timers, aucuba_cal's defaults: SETTLE 24 and LOCK 104 REF
       cycles (0.31 and 1.36 us), with the reasons beside them in the RTL.
       The loop bench and tests/test_cal_cosim.py read the counts from the
       RTL (tools/cal_timers.py) and run the one build. LOCK is slow's lock
       time plus ten cycles with a third in hand; at 77 the loop opened
       before its frequency had settled (doc/attempts/main-4.md).
     - The loop bench at every corner; tests/test_cal_cosim.py and
       tests/test_cal_timers.py. Later: model_ready with the same timers.
   * - 12
     - CI took 106 of its 120 minutes, with the loop bench at 74 to 94 CPU
       minutes a corner.
     - high
     - The loop bench's band runs were cut to 150 ns (since read over 1000
       periods, as the model bench's are), and the benches that no row
       judges and the drawn cells' configurations run beside the whole
       macro's sign-off. The loop runs at reltol 3e-5, the loosest whose
       numerical slope on the held VCTRL stays under 0.05 mV/us, which
       saves about a fifth of the loop run; LOCK 104 spends most of it
       again. Neither 6 nor 8 ps of maximum step saved CPU, so the step stays
       at 5 ps. CI took 82 minutes for e36fd4e (doc/attempts/ci_time-2.md).
     - .ci/run prints each bench's CPU minutes at each corner
       (tools/cpu/ngspice records each ngspice run's time); the half-step
       pair in doc/design-notes.md and the README; ci_time on
       signoff/pending while CI is over 60 minutes.
   * - 13
     - The step correction is contradicted by the half-step run: the raw open
       offsets at 5 and 2.5 ps agree within 4 kHz, while the corrections
       applied differ by 25 kHz.
     - medium
     - The correction is tested on an ideal tank beside a pulse source that
       forces breakpoints every 13.06 ns. The carrier figure stays the raw
       one, because in the loop the half-step pairs agree better raw than
       corrected.
     - tests/test_freq.py (test_step_correction_with_forced_breakpoints:
       5 and 2.5 ps agree within 0.7 kHz after correction, about 900 kHz
       apart raw); benches/loop.py (carrier_err_khz, raw).
   * - 14
     - Drawing cp threatens VCTRL with coupling from the full-swing nets
       beside it, the mirrors' unequal finger widths, and IR drop on M3's
       source bus.
     - medium
     - The pump's mirrors are whole units of one finger each (M2 8 and M3
       73 of 10.7 um, M1 2, M8 4 and M7 37 of 8.5 um), which recentres the
       systematic error. The layout is still to come.
     - pump_mismatch at every corner (worst 4.69 % at fast and 0.7 V, against
       6.17 % before). Later: hold and pump on the extracted core, and the
       layout fault.
   * - 15
     - The README's test command failed on a fresh machine with "No module
       named pytest", because only .ci/run installed the Python packages.
     - medium
     - make test makes a virtual environment in build/venv, installs pytest,
       numpy and matplotlib there from PyPI, and builds the netlists and the
       logic before it runs.
     - make test in a fresh clone with an empty HOME and a python3 that had
       no pytest (33 passed).
   * - 16
     - Margins at the worst corner were thin: fsk_step 6 %, hold_mismatch
       9 %, lock_time 12 %.
     - medium
     - Each row's margin at its worst corner is given in the README's
       table. The FSK varactor is 0.70 x 0.3 um, down from 0.77, which
       centres the step on about 600 kHz over the corners.
     - The README's results tables.
   * - 17
     - The hold figure was a sub-nanosecond doublet of the loop switch's n
       and p halves on the 3.3 pF directly on VCTRL, cancelled by width at
       one VCTRL and one device model only: 1.353 mV at 0.9 V at fast on the
       schematic, 1.18 to 1.66 mV on the extracted cp and lbuf.
     - high
     - R3 and R4 are 2 Mohm of rhigh, so both gates ramp over about 100 ns;
       lbuf takes CP over RELEASE_CYCLES (209 ns) after LOOP_EN falls, and
       the pump stops with DIV_EN through a port of its own (PUMP_EN). LOOP_EN,
       LOOP_ENB and PUMP_EN are drawn away from CP and VCTRL. No dummy is
       left on VCTRL.
     - hold, hold_mismatch, hold_range and hold_range_mismatch, with end_mv
       printed beside droop_mv, on the extracted cp and lbuf.
   * - 18
     - At fast the carrier stepped by +215 kHz as LOOP_EN fell, with VCTRL's
       DC level nearly still: the varactors return their twice-carrier
       current into VCTRL, and the closed switch hung CP on that node.
     - high
     - Inside vco the varactors sit on a node of their own with a 2 pF MIM
       to ground, behind 1 kohm of rppd at the VCTRL pin (16 ohm against
       1 kohm at 4.9 GHz). The 2 pF came out of C2, so the loop's phase
       margin falls only from 56.4 to 54.1 degrees by hand.
     - The opening bench and the loop bench print VCTRL's 4.9 GHz ripple
       before and after the opening; main at every corner.
   * - 19
     - main passed at tt and slow because the switch's step and the
       prescaler's gating step cancelled near VMID, and the loop had locked
       only at 0.80 to 0.83 V.
     - high
     - Each step at opening is measured on its own at 0.7, 0.8 and 0.9 V.
     - The opening bench's rows (open_step at 0.7 and 0.9 V at fast in CI),
       doc/opening.md. On the schematics they read 35.09 and 41.09 kHz; in
       the CI run of d13e7f5 on the extracted cp and lbuf, 140.1 kHz at 0.7 V
       and 3.05 kHz at 0.9 V; with M21 at half of M4 (local .ci/run of
       8ad4dd2) 29.74 and 2.56 kHz, met.
   * - 20
     - The block benches held VCTRL with an ideal source, which shorted the
       varactors' return and pinned VCTRL.
     - medium
     - The gating, pushing and startup benches drive VCTRL through an lpf
       instance from the source behind a large resistor.
     - The gating bench at three corners against the opening bench's DIV_EN
       share.
   * - 21
     - The drawn pump's static phase offset was 37.6, 36.7 and 9.2 ps at tt,
       slow and fast, against 7.3, 13.6 and 3.7 on the schematic.
     - medium
     - Matching the two sides' wiring could not bring it down, since every
       part of the wiring adds to it. M21 was made 121 um wide instead of
       27.5 um (schematic and drawing), so it returned more charge to CP as
       UP rose (undone under finding 23). The benches simulate Magic's
       extraction with each device's fingers merged (make pex), which no
       longer counts shared junctions twice.
     - The offset bench on the merged extracted cp: 8.35, 10.04 and -5.04 ps
       at tt, slow and fast. lock_phase on the extracted core in CI.
   * - 22
     - The merged extraction of cp counted CP's junction twice: M21's
       source and drain are both CP, and its first finger carried CP's whole
       diffusion (82.15 um2, 624.8 um) beside the 86.1 um2 that the devices
       on CP carry of their own. The offset had been trimmed against it.
     - high
     - A device whose source and drain share a net takes its junctions from
       its own stripes, and an area larger than those stripes is refused
       (tools/merge_fingers.py). Every cp figure is rerun on the corrected
       netlist.
     - tests/test_merge_fingers.py with the cp case; the offset, pump, hold
       and loop benches on the corrected netlist in CI.
   * - 23
     - M21 was 121 um, 2.2 times the up switch it mirrors, sized against the
       double count of finding 22; the offset spread 40 ps across the lock
       range at slow.
     - high
     - M21 is half of M4 (27.5 um) in the schematic and the drawing. With
       it the extracted cp reads 38.8 to 5.8 ps at tt and 57.3 to 5.7 ps at
       slow from 0.7 to 0.9 V, and the spread is the schematic's too. A
       wider pfd pass gate brought the bench's figures within 10 ps but only
       by a soft dead zone on the up side, and was not kept
       (doc/attempts/offset-1.md and offset-2.md). Unmet, on
       signoff/pending (offset).
     - The offset bench at 0.7, 0.8 and 0.9 V at every corner in CI, on the
       extracted cp; lock_phase on the extracted core, not judged in the
       local .ci/run of 8ad4dd2, whose loop bench did not finish.
   * - 24
     - The mirrors were common-centroid block by block only, each unit in
       its own ring, with no shared diffusion at the end dummies, M1 in two
       islands, no dummies in lbuf's pair and m17 at one end of m18.
     - medium
     - Each mirror is drawn as one device a row from a finger list (units
       interleaved, a dummy finger at each end, one ring), lbuf's pair and
       m17 within m18 likewise. cp is 19,592 um2 against 43,154 before; the
       aim of twice its device sum (15,074 um2) is not met and is on
       signoff/pending (cp_area).
     - tools/rows.py and tests/test_rows.py, which read the row lists of
       layout/cp.tcl and layout/lbuf.tcl for centroids and end dummies and
       refuse tests/cases/rows_misordered.tcl; DRC and LVS of cp and lbuf.
   * - 25
     - VCTRL coupled 0.641 fF to each of the loop switch's ramped gates;
       the layout script routed links by search; a Tcl error in Magic exited
       0, so a stale GDS could pass make layout.
     - medium
     - cp's links are drawn explicitly. make layout deletes both GDS first
       and fails on "Error" in Magic's log, which core.tcl prints for any
       script error. VCTRL's largest coupling to a switching net is printed
       by .ci/run: 0.650 fF to ngate, still over 0.3 fF and on
       signoff/pending (vctrl_coupling); leaving out the switch's bottom gate
       pads broke the implant rules.
     - tests/test_layout_errors.py (a planted error in the first and the
       last script); tools/couplings.py and tests/test_couplings.py.
   * - R1
     - Correcting the open record by its own steps adds a false slowing back
       after the loop has already pulled the simulated tank to 2450 MHz, so a
       perfect circuit would read about +193 kHz at 2 ps.
     - high
     - No correction is added to the open record, since the loop has pulled
       the simulated tank, step error included, onto the target. The
       difference of the two records' corrections, first added, is only
       printed since the half-step run (finding 13). Free-running VCO runs
       keep the full correction.
     - benches/loop.py (carrier_err_khz from the raw frequency,
       step_shift_khz printed); main_tt and main.
   * - R2
     - CP_EN switching just after a REF edge cuts a PFD pulse, leaving about
       10 fC on the filter, and at LOCK the PFD can see DIV first.
     - high
     - CP_EN and DIV_RUN change on the falling edge of REF in aucuba_cal, and
       div8 is released so that its first edge follows the next REF edge.
     - tests/test_cal_cosim.py (edges of CP_EN and DIV_RUN); the loop bench
       runs the same logic through d_cosim.
   * - R3
     - No cell held FSK at its bit-0 level while the loop locked, so a TXD
       idling high would lock the bit-1 capacitance and put both tones 600 kHz
       low.
     - high
     - aucuba_cal takes TXD and drives FSK, held at the bit-0 level until
       TX_READY.
     - tests/test_cal_cosim.py holds TXD high through calibration; the loop
       bench holds TXD high through SETTLE and LOCK and prints fsk_held.

Changes to the plan made in design
----------------------------------

These changes were made while the cells were designed and have not been
reviewed yet.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Block
     - Change
     - Reason
   * - lbuf
     - The tail is always biased and EN switches the output onto CP through a
       PMOS, instead of gating the tail.
     - Gating the tail stepped the input device's source by 300 mV and kicked
       VCTRL by -2.2 mV through its gate. lbuf now draws its 5 uA tail in
       every mode.
   * - presc
     - The input is a resistor-loaded NMOS stage behind a 2 um by 2 um MIM tap,
       AC-coupled into the self-biased inverter chain, with EN-gated MOS
       capacitors that cancel its change of capacitance when gated.
     - A self-biased CMOS input behind the planned 2 fF tap did not divide at
       slow, and with a larger tap its change of capacitance followed the
       corner (-546 aF at slow).
   * - cp
     - The IBIAS pin carries a stacked diode, so it sits at about 0.66 V at tt
       and 0.75 V at slow.
     - It sets the drain of the VMID mirror's reference, which held VMID
       within 12 mV of 0.8 V over corners instead of 35 mV.
   * - loop bench
     - The maximum step is 5 ps instead of 2 ps, with reltol = 1e-5.
     - The loop bench costs about 3 to 4 ms of CPU a timepoint with about 270
       transistors, so 2 ps would be about 70 minutes a corner against a 30
       CPU-minute budget. The run at half the step (make loop-halfstep)
       shows the numerical error of the raw carrier figure.
   * - vco bank
     - The band steps run from 28.3 MHz (band 0) to 18.6 MHz (band 15) and
       cover -7.0 % to +7.5 % about 2450 MHz at tt.
     - With a binary bank each step scales with the cube of the frequency, so
       steps of at most 27 MHz cannot reach +-8.5 %. 2450 MHz lies inside
       bands 0 to 15 at tt, slow and fast.
   * - cp
     - The pump steers: between pulses M4d and M5d carry the up and down
       currents into a node vdump, held at CP by a five-transistor follower
       (80 uA tail) and a 4 pF MIM. The pump and the follower run from
       LOOP_EN through a 100 ns RC, CP_EN enables only the pfd, and cp has no
       CP_EN port.
     - The switched-drain pump locked 47 ps off at tt, because each pulse was
       mostly the discharge of the sources' drain nodes (see
       doc/design-notes.md). The steered pump draws its 394 uA and the
       follower its 80 uA from SETTLE to OPEN, about 0.5 mA more than the
       plan's lock-mode budget for pfd and cp (0.1 mA); no row judges that
       current, and TX and IDLE are unchanged.
   * - pfd
     - Each side's outputs have a three-inverter taper sized for its load in
       cp: about 20 fF on the up side and 100 to 160 fF on the down side.
     - The 0.3/0.6 um pass gates brought the sink switch's gate only to
       0.66 V in a 200 ps pulse. benches/offset.sp prints the static phase
       offset of pfd and cp alone at each corner (plan budget 25 ps).
