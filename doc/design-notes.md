# Design notes

Failures met while designing aucuba-loop, each with its cause and fix. Figures
come from schematic runs unless a note says otherwise.

## cp, lbuf and lpf

- The rppd symbol's default body (sub!) became a floating node inside the
  subcircuit, so the operating point silently fell back to a transient one.
  Every rppd body is now tied to VSS.
- xschem exits with code 10 when a port is left unconnected, which stopped
  make. UP and DNB now drive half-size dummy switches on CP, and NBIAS is taken
  from the IBIAS node through an rppd.
- Parameters in braces are not expanded inside a .control block, so a deck
  failed with "TSTOP invalid". The .tran and .meas lines of the decks are
  plain dot lines.
- The loop switch with equal N and P widths (30 um each) injected -13 fC net
  into VCTRL when it opened. Halving the NMOS to 15 um brought the net charge
  to about +1 fC at 0.8 V.
- A thin-oxide lbuf input pair large enough for a 10 mV offset leaked 4.9 pA
  through its gates at ff and 70 C, the whole input share of the hold budget.
  The pair is thick oxide (sg13_hv_nmos), which leaks about 2e-18 A.
- The first hold runs showed a doublet of about 3 mV for 20 to 40 ns on VCTRL
  as the switch opened and as lbuf turned on, although the net step was only
  -0.26 mV at tt. The transmission gate's N and P edges were not aligned and
  lbuf's tail node fell from 450 to 154 mV at enable, coupling through the
  input pair's gates.
- VMID was 35 mV low at slow, because the 10x mirror's reference device sat
  at the PMOS diode's gate voltage, not at the IBIAS diode's. A diode stacked
  on the IBIAS pin (M24) and a cascode (M25) now set its drain. The IBIAS pin
  therefore sits at about 0.66 V at tt and 0.75 V at slow.
- The 10x PMOS mirror gave 9.3x, because its two devices had different finger
  widths (4 um and 10 um) and very different drain voltages. Both now have
  4 um fingers and are 4 um long.
- The larger mirror raised the kick on VCTRL when PRESET fell to +56 mV,
  because the VMID resistor was released while the mirror still conducted and
  its 200 uA went into the filter. A wider M19 turns the mirror off faster,
  and R6 delays the release, which leaves +1.7 mV at tt. Too long a delay
  (R6 at 400 um) drained VCTRL through the resistor instead (-32 mV).
- The pump was -6.2 % at slow and VCTRL = 0.9 V, from the output conductance
  of the 1 um long up source and a current 9 % high. The up mirror is 1.5 um
  long and the pump runs at about 394 uA at tt. A 2 um length centred the
  mismatch better but settled 5 times slower after CP_EN.
- VMID still misses 0.8 V +- 10 mV by 2 to 3 mV at slow and fast, because the
  bench's IBIAS follows rsh_rppd with no temperature term while the rppd in
  cp rises about 220 ppm/K. With a reference that tracks the rppd, the same
  cp gives 803.3, 794.6 and 810.1 mV (hand runs).
- The self-biased CMOS input, with its cancelling capacitors sized at tt,
  still changed the tank by -546 aF at slow and +368 aF at fast when gated,
  because its Miller term follows the inverter gain (336 to 1610 aF before
  cancellation across corners). The input is now a resistor-loaded NMOS stage
  (225 to 325 aF before cancellation), AC-coupled into the self-biased
  inverter chain, with EN-gated NMOS capacitors that cancel it: presc_dcin_af
  reads +58.5, -31.8 and +11.4 aF at tt, slow and fast.
- With that input and two inverters the prescaler miscounted at slow and
  3 GHz (divide by 6 to 7). A third inverter restores full clock swing. Taps
  of 1.4 and 1.6 um (instead of 2 um) reduced the change but stopped the
  division at slow and 3 GHz.
- A large-signal check, both inputs driven by the full tank swing and the
  2.45 GHz component of the input current taken, shows the IN_N side still
  changing by -80 aF at slow and +65 aF at fast. The presc deck drives IN_P
  alone with a small signal about the self-bias point and does not see it.

- Making the pump's mirrors whole units of one finger each (M2 8 and M3 73 of
  10.7 um by 1.5 um, M1 2, M8 4 and M7 37 of 8.5 um by 2.8 um) moved the
  systematic mismatch up by about 4.4 %, more than the 2.5 % the review
  expected, because narrower fingers change the effective width. 76, 72 and
  73 units of M3 were compared at nominal and 73 was kept. 30 samples give
  -4.03 to +4.69 % over the corners (`signoff sim signoff/aucuba.toml pump
  --corner tt,slow,fast` at 99c6f0e), against -6.17 % before.
- With VCTRL forced to 0.9 V before the loop locks, the hold droop at fast is
  1.353 mV, and 1.16 to 1.56 mV over 20 mismatch samples, against 1 mV; at
  0.7 V it is 0.95 mV (hold bench with vlock, at 466504a and again at
  1c940d5). The peak comes about 1.5 ns after the loop switch opens, before
  R1 lets C1 share the charge, so it scales with the capacitance directly on
  VCTRL. In a copy of the netlist, C2 of 60 x 60 um (5.4 pF) brought 0.9 V
  down to 0.71 mV nominal and 0.82 mV worst of 20, but by hand the loop's
  phase margin falls from 56 to 46 degrees, and retuning R1 recovers only
  about 1 degree. C2 is unchanged. The repair is open: more C1 area with C2,
  or a cancellation of the switch's charge that tracks VCTRL.
- The hold row is missed with ss transistors at 0 C and 1.14 V when the
  passives are bcs: 1.234 mV (make crossings, doc/crossings.md), 1.061 mV
  with cap bcs alone and 1.026 mV with res bcs alone. It is the same kick of
  the loop switch. The locked corners pair ss with wcs passives, so they did
  not show it. It is not mended yet.

- The hold figure was a sub-nanosecond doublet of the loop switch's two
  halves on the 3.3 pF directly on VCTRL, before R1 lets C1 share it. R3 and
  R4 are now 2 Mohm of rhigh, so each gate ramps over about 100 ns and the
  switch's charge reaches the whole filter as it is released. In the first
  trial the pump's enable (LOOP_EN through a 100 ns RC) stopped the pump while
  the p half still conducted, and its kick through CP gave a peak of 1.04 mV
  at 0.9 V at fast. The pump now stops on a port of its own, PUMP_EN, which
  the macro drives from DIV_EN, so it stops only after lbuf holds CP.
  aucuba_cal waits RELEASE_CYCLES (16 REF cycles, 209 ns) between LOOP_EN
  falling and LBUF_EN rising. A -0.4 mV glitch 0.3 ns after LOOP_EN fell was
  the VDD bond wire ringing through the p switch's junctions, since the hold
  deck had no decoupling; it now carries the macro's vdd_decap. Schematic,
  hold bench at f057f18 (`signoff sim signoff/aucuba.toml hold --at
  vlock=0,0.7,0.9`): droop_mv 0.32, 0.30 and 0.38 mV at tt, 0.23, 0.19 and
  0.29 at slow, 0.46, 0.59 and 0.48 at fast, at most 0.606 mV over 20
  samples at fast. At 0.7 V at fast the figure is the settled error
  (end_mv 0.59 mV), a leakage into VCTRL of about 40 pA at 70 C that the
  switch no longer hides. The plan's 0.3 mV budget for the settled error is
  missed there.
- The varactors return their common-mode current at twice the carrier
  through a 2 pF MIM on their own node (vvar) inside vco, behind 1 kohm of
  rppd at the VCTRL pin. Whatever hangs on the VCTRL pin (C2, the closed
  switch and CP) then changes what the varactors see about 60 times less.
  The 2 pF was taken out of C2 (now 0.5 pF), so the loop's ripple pole stays
  where it was below 80 MHz. By hand (Icp 400 uA, N 32, KVCO 260 MHz/V, R1
  6 kohm, C1 33 pF, varactors 0.8 pF), the phase margin goes from 56.4 to
  54.1 degrees at about 2.8 MHz.

## pfd, div8 and aucuba_cal

- The first PFD had an 890 ps reset pulse, because the reset gate's pull-up
  was a long (l = 0.5 um) series PMOS pair hanging on UPB. The gate now takes
  the flip-flops' internal nodes, with minimum-length 1 um PMOS, a 1 um clear
  NMOS and a 2 um hold PMOS, and the pulse is 202 ps at tt.
- UP and UPB were 21 to 35 ps apart because the UPB inverter also carried the
  reset gate. With the reset gate moved to the internal nodes, a 2x UPB
  inverter and a weak pass gate on UP, the skew is under 4 ps.
- An internal net named up was shorted to the port UP, because SPICE names
  ignore case. Internal nets are named up_q and dn_q.
- d_cosim gave all-zero outputs when sim_args named the compiled file without
  its .vvp suffix. Icarus printed "Unable to open input file" and nothing else
  failed. The bench names the whole file by its absolute path, and the
  co-simulation test fails on that message.
- adc_bridge and d_cosim each add 1 ns by default, which put every control
  2.08 ns after the REF edge it was timed from. Both are set to 10 ps.
- Hand runs picked up another kit's OSDI files from the machine's PDK
  variable. The Makefile exports PDK=ihp-sg13g2 and the loop bench writes its
  own .spiceinit with absolute paths.
- The loop switch's N edge came first (about -2 mV on VCTRL) and its P edge
  followed (about +4 mV), so the two charges landed at different times on C2.
  Slowing the N edge alone made it worse, because the P charge then came
  first. The NMOS is now as wide as the PMOS, so its overlap charge cancels
  the P channel charge at 0.8 V, and rppd gate resistors (R3, R4) make the two
  gate edges overlap. The hold droop fell to 0.81 mV at tt and 0.95 mV at fast.
- Enabling lbuf by a foot switch dropped its tail node by 300 mV and pulled
  charge from VCTRL through the input gate (-2.2 mV). The tail is now always
  biased and EN switches the output (M6), which keeps the input device's
  operating point fixed and the kick under 0.25 mV. lbuf therefore draws its
  5 uA tail in every mode.
- When CP_EN fell, the up source's gate rose and its overlap lifted the up
  switch's source 84 mV above VDD, so the up switch leaked about 30 fC into CP
  while the hold window opened. A PMOS clamp (M23) holds that node at VDD
  while the pump is off.
- The first whole-loop runs locked 47 ps off at tt and never held 10 cycles
  under 50 ps at tt and slow (CI of e7c9cf8). benches/offset.sp, pfd and cp
  alone with DIV 20 ps early and 20 ps late, found the cause: the pump
  switched its sources' drains, so between pulses the 769 um up source's drain
  rose to VDD and the sink's fell to VSS, and each 200 ps pulse was mostly the
  discharge of those nodes, not the 394 uA. The net charge moved 2.5 fC per ps
  of skew instead of 0.39, and was -105 fC at zero skew. The pfd's 0.3/0.6 um
  pass gates also brought the sink switch's gate only to 0.66 V. The pump now
  steers: M4d and M5d carry both currents into a node vdump between pulses, so
  the sources never stop. The pfd's output stages are sized for their loads in
  cp (20 fF on the up side, 100 to 160 fF on the down side).
- vdump first came from a resistor divider (2 kohm at 0.8 V). It swung from
  0.40 to 1.08 V during each pulse, because the two pairs steer at different
  times, and the result still moved 27 fC per 100 mV of VCTRL: the up switch
  works in triode, so its source follows whichever drain it is on, and the
  769 um source's drain capacitance is charged by the difference. A 4 pF MIM
  on vdump and a follower of CP (an 80 uA five-transistor OTA) replaced the
  divider. The offset bench then reads a few ps at each corner at 0.8 V.
- With the pump enabled by CP_EN, the sink stopped at once and the up mirror's
  10 pF gate rose slowly, so vdump ran to VDD and the follower's input gate
  kicked CP and VCTRL (+2 mV, -0.6 mV net) while the switch was still closed.
  The pump and the follower now run from LOOP_EN, steered into vdump whenever
  the switch is closed; CP_EN only enables the pfd, and cp has no CP_EN port.
  M23 is gone: M4d holds the up source's drain on vdump while the pump is off.
- The same kick then arrived as the switch opened, and the hold bench's peak
  rose from 0.81 to 1.21 mV at tt; the enable gates' load had also slowed the
  LOOP_EN edge that times the switch, which deepened its own dip. A 200 kohm
  rhigh (rf) now feeds the follower's input, and the pump and follower take
  LOOP_EN through 100 kohm and 1 pF (pen), so they stop 100 to 300 ns after
  the switch opens, while lbuf holds CP. The hold bench then reads 0.808 mV
  at tt and 0.839 mV at fast, and 0.914 mV for the worst of 20 mismatch
  samples at fast (`signoff sim signoff/aucuba.toml hold --corner tt,fast`,
  schematic), against 0.806, 0.847 and 0.941 mV before the steered pump.
- benches/offset.sp then reads a static phase offset of 4.6, 7.5 and 3.4 ps
  (DIV lagging) at tt, slow and fast at VCTRL = 0.8 V, and a pump gain of
  604, 486 and 705 uA per unit of phase, above the 394 uA of current because
  the pulse shapes change with the skew (`signoff sim signoff/aucuba.toml
  offset --corner tt,slow,fast`, schematic).

- The band search takes N + 16 REF cycles a window: the band is applied and
  the VCO/4 counter cleared for 8 cycles, the window is open for N, and the
  count is read 8 cycles after it closes, once the ripple counter has
  settled. SEARCH is then 928 cycles, as the plan's budget. Stages 1 to 11
  of the ripple counter have no defined clock, so the flow's timing does not
  cover them; the 8-cycle read delay does.
- Without BAND_OVR_EN, CAL_FAIL used to rise one cycle after SETTLE. It now
  rises only after the whole search, when the kept band is further from the
  target than the two bracketing bands are apart, so the co-simulation test
  runs to 16.6 us and checks the band's steps down from 1000.
- The lock detector compares 16-cycle windows with their target within one
  count, so it sees the frequency only to about 19 MHz. In the real-number
  model (hand runs of model_example.par with both pump currents changed),
  pumps of 40, 20 and 10 uA agreed in every window, and the loop opened at
  LOCK_CYCLES while still 1.68, 0.97 and 0.68 MHz off the target. Only a loop
  held far from the target fails it, such as the swapped pump of the logic
  bench, which runs VCTRL to the end of the pump's range. The model had no
  such end, so its pump now stops driving outside cp_min_v to cp_max_v.

## Layout

- The kit's Magic MOS generator breaks DRC in two ways. With the gate contact
  on one side only, the guard ring's pSD comes too close to the gate, so both
  contacts are kept. Its gate via at 0.13 um length lands within metal2
  spacing of the source and drain stripes, so the gate via is left off and
  each gate pad gets its own via and a metal1 patch for the area rule.
- Magic leaves EXTBlock, and rhigh's nSD, out of its GDS. layout/marks.py
  adds them after make layout.
- Extracted, CP carries 268 fF of wiring against the schematic's 20 fF
  estimate, 50 fF of it to VCTRL inside the loop switch's interleaved
  fingers, and VCTRL couples 0.72 fF to ngate and 0.64 fF to pgate_sw
  against the 0.3 fF aimed at. With both drawn cells switched in at tt (a
  copy of the configuration outside the repository), the hold bench read
  2.13 mV against 1 mV (0.81 mV on the schematics), and lbuf's unity-gain
  frequency fell from 25.8 to 11.4 MHz with its phase margin at 83.6
  degrees. The switch and the tracks on CP must be redrawn before the whole
  macro's benches move to the layouts.
- In the resistor channel, pen's track runs beside the follower's input and
  couples 17.4 fF into it. Those tracks are to be split apart.

- With both drawn cells switched in, the hold bench read 2.13 mV at tt, and
  most of the excess came from LOOP_EN's own wiring. Its track ran 40 um
  beside ngate's in the resistor channel (4.3 fF) and coupled 1.7 fF to CP, so
  its fast edge reached the switch gate and CP past r3 while the switch was
  still closed (1.06 mV without that wiring). LOOP_EN and pen now run between
  grounded tracks and VCTRL lies on the lowest track of its channel under
  ground. pen to fin fell from 17.4 to 0.16 fF, and the hold bench reads
  1.18 mV at tt on the drawn core.
- The first redraw put r6 at the far end of the resistor row, so preset_slow
  carried 56 fF of wiring. m20 then released late after PRESET fell, and VCTRL
  sagged by 15 mV before the loop opened. With r6 beside m20 it carries 12 fF
  and the sag is gone.
- What remains on the drawn core (1.18 mV against 0.81 mV on the schematics)
  comes from the kit's post-layout device mode. Extracted transistors run with
  pre_layout = 0, which shortens lov by about 9 nm and changes dlq, so the
  loop switch's N overlap charge no longer cancels its P channel charge at
  VMID. With pre_layout = 1 on every device and no wiring the drawn core reads
  0.832 mV (hand-edited netlists of the tt run). The cancellation moved toward
  0.9 V: at fast it reads 1.66 mV locked at 0.7 V and 0.94 mV at 0.9 V. The
  whole macro stays on the schematics until the switch's cancellation is
  redone for the extracted devices.
- The drawn pump's static phase offset is 37.6 ps at tt against 7.3 ps on the
  schematic: 27.2 ps without CP's wiring, 28.4 ps without that of upsrc, dnsrc
  and dnsw, and 15.3 ps without any wiring capacitance.
- The redraw for the ramped loop switch still read 36.9, 35.9 and 9.8 ps at
  tt, slow and fast. The wiring on CP, upsrc, dnsrc and dnsw all adds to the
  offset, so balancing the two sides' capacitance cannot remove it. M21, the
  dummy on CP gated by UP, was widened from 27.5 to 99 um (18 fingers), so it
  returns more charge to CP as UP rises and takes it back as UP falls. The
  extracted cp then reads 5.5, 8.1 and -4.7 ps (`signoff sim
  signoff/aucuba.toml offset --corner tt,slow,fast`, extracted cp).
- Magic writes one MOS instance a finger, so the extracted cp had 280
  transistors against the schematic's 41, and the opening bench at fast on the
  drawn core had passed 51 CPU minutes against 35 on the schematics when it
  was stopped. Magic also gives a shared diffusion's area to one finger and
  as=0 to the others, and the kit's subcircuit then computes both junctions of
  those fingers again, so 24 fingers of cp (M21's among them) were counted
  twice, about 60 fF more junction on CP. make pex now merges the fingers of
  each device (tools/merge_fingers.py) with their areas summed, and keeps a
  zero area off the recount. On the merged netlist the pump's static currents
  agree with the unmerged one (388.6 against 388.4 uA up at 0.8 V, tt), but
  the offset bench read 15.07, 16.48 and -2.93 ps at tt, slow and fast, since
  the double count had been cancelling about 10 ps.
- M21 is now 121 um (22 fingers). The merged extracted cp reads 8.35, 10.04
  and -5.04 ps (`signoff sim signoff/aucuba.toml offset --corner
  tt,slow,fast`, merged extracted cp).
- The merged netlist still counted CP's junction twice. M21's source and
  drain are both CP, so merge_fingers took the two terminals as one and wrote
  CP's whole diffusion from the extraction (as = 82.15 um2, ps = 624.8 um)
  onto its first finger, while the devices on CP already carried 86.1 um2 of
  their own: about 56 fF more on CP, which M21's 121 um had been sized
  against. A device whose terminals share a net now takes its junctions from
  its own stripes, and an area larger than those stripes is refused
  (tests/test_merge_fingers.py has the cp case).
- M21 is back to half of M4 (27.5 um, 5 fingers), and the mirrors are drawn
  as one device a row with the units interleaved finger by finger
  (layout/cp.tcl, rows checked by tools/rows.py). On that extraction the
  offset bench read 38.8, 25.0 and 5.8 ps at 0.7, 0.8 and 0.9 V at tt, 57.3,
  33.6 and 5.7 at slow, 26.0, 22.7 and 14.5 at fast (`signoff sim
  signoff/aucuba.toml offset --corner tt,slow,fast --at vcp=0.7,0.8,0.9`,
  extracted cp, on top of bfa67b4), and 23.4, 10.7 and -6.8 ps at tt on the
  schematic. The spread across VCTRL was in the schematic too, so its cause
  was not the drawing.
- The spread moves with the pfd's down side, which drives cp's up switch:
  its pass gate (15u/30u) drives m4d and m21 on UP, and the dnb inverter
  (30u/15u) drives m4 on UPB. Widening the pass gate to 33u/66u, 44u/88u
  and 55u/110u (hand edits of the offset bench's run folders, extracted cp)
  took the spread across 0.7 to 0.9 V at slow from 51.6 ps to 43.1, 37.7 and
  18.9 ps, and with the up side's third inverter halved as
  well (2u/1u to 1u/0.5u) the bench read -9.6 to 4.7 ps at every corner and
  level. That sizing was not kept (doc/attempts/offset-2.md): its charge
  against lag is no longer a line. Between the bench's two copies (DIV 16 ps
  early and 25 ps late) it gains 870 to 1770 uA where the pump gives about
  400 uA; from copies 5 and 10 ps either side of the edge at fast and 0.8 V
  the zero lies near -11 ps, not at the -4.7 ps that the 20 ps copies
  interpolate. There the charge a cycle runs from -34 to -47 fC as DIV goes
  from 1 ps early to 23 ps late (the pump's own slope, about 540 uA), but
  from +19.6 to -34 fC over the 15 ps before: the up switch hardly conducts
  in its reset-length pulse and comes in steeply as that pulse widens, a
  soft dead zone on the up side. The same pfd on the cp of d13e7f5 (M21 at
  121 um) reads -84.7 ps at tt and 0.8 V. In the local `.ci/run` of
  8ad4dd2, which carried it, the loop bench did not finish within its
  120 minutes at any corner (110 CPU minutes each when stopped, against 75 to
  90 at d13e7f5), so lock_phase was not judged. The machine was the likelier cause: the
  offset deck takes the same CPU time (2.4 to 2.6 minutes at tt and 0.8 V,
  four runs side by side) with either pfd and either cp, while benches whose
  circuits had not changed since d13e7f5 took 1.6 to 1.9 times their CPU
  minutes in that run, and the first 0.5 us of the loop deck at tt took the
  same 1131 to 1143 CPU seconds with either pfd and either cp (README,
  Continuous integration).
- A larger dnb inverter or a smaller up-side third inverter alone moved the
  offset by 30 to 50 ps and did not narrow the spread.
- VCTRL couples 0.650 fF to ngate and 0.649 fF to pgate_sw in the drawn cp
  (tools/couplings.py on build/pex/cp.spice), against the plan's 0.3 fF to a
  switching net. Drawing m11 and m12 with their gate contact at the top only
  (the generator's botc 0) took it to 0.431 fF on a trial extraction, but the
  gates' lower ends then came within 0.3 um of the guard ring's implant
  (pSD.i and pSD.j), the generator fault of the first bullet, so the bottom
  pads stay. The figure is on signoff/pending.
- cp drawn as arrays is 19,592 um2 (signoff's cp.area_um2), against a device
  sum of 7,537 um2 (tools/area.py) and 43,154 um2 before. The up mirror is
  one row of 82 fingers (80 units and 2 dummies, about 160 um) and the down
  mirror one of 42 fingers at 2.8 um length (about 135 um); the cell is as
  wide as the up row, and the switch band and the rows of the VMID mirror
  and resistors leave much of that width empty. Folding both mirror rows in
  two is the next step. The 2x aim (15,074 um2) is on signoff/pending.
- lbuf's phase margin depends on its mirror pole, not on the input pair's
  fingers. The mirror diode m3 at l = 10 um drops the margin from about 80 to
  39 to 41 degrees at every corner, while m3 or m4 alone at 10 um wide never
  fails the row, since the mirror ratio then lowers the unity-gain frequency
  with the pole. The planted circuit fault is that length.
- `signoff run --only faults` on the whole macro also reruns every clean row,
  the loop bench included, to show it passes without the fault. A new fault
  is checked by hand on a patched copy with `signoff sim ... BENCH`. A whole
  run judges the faults against the rows it has just run.

- Folding cp's up mirror into two facing rows (16,022 um2 from 19,592) moved
  the dnsrc link against the bgate link at 70.0 um, which claim refused; it
  sits at 68.6 um. The planted faults cp_switch_gate and cp_preset_resistor
  are patches with context in layout/cp.tcl, and neither applied to the
  folded script. The first was rebased with the fold, the second only after
  the local `.ci/run` of e5ead76 failed on it. Any edit near the r1, rf, r3 and
  r4 lines needs both patches rebased in the same commit.
- The local `.ci/run` of b9ad343 failed on the fault cp_preset_resistor,
  whose build stopped in layout/bent.py with the kit's
  /tmp/via_stack_code_pre.py already gone. The kit's PCell library writes
  that file under a fixed name in the temp folder and deletes it once
  loaded, so two builds at once (sign-off's fault copies beside the cp and
  lbuf configurations) race on it. Eight bent.py runs at once failed 4
  times. bent.py now gives the library a temp folder of its own, and three
  rounds of eight at once all passed with the same GDS and Tcl as before.

## vco and presc

- The first cross-coupled pair (6 um NMOS, 12 um PMOS) did not start and drew
  only 0.26 mA. It was widened to 20 um and 40 um.
- The kit's MOS w is the total width, not the width of a finger. The first
  varactor was 10 um^2 and gave -12 MHz/V, and the bank switches did not scale
  with ng. Both now scale w.
- The band bank's switch nodes floated up, because the tank swing is
  rectified by the junctions, so the on switches lost gate drive and band 15
  died. Each switch node has a 20 um rppd to VSS.
- With three inverter stages the TSPC dividers got too small a clock swing at
  slow and 2.3 GHz. A fourth stage was added.
- A 2.5 um / 5 um prescaler input moved the tank by 301 aF when gated (about
  260 kHz of carrier), because its Miller term makes the input about 65 fF on
  and 11 fF off. A smaller input behind a 15 fF cap_cmim gives -14 aF.
- In a ngspice .control block, < is taken as a redirection, so the decks use
  lt. A single-point AC result is a scalar and cannot be indexed.
- The VCO did not start on any band at slow without an initial kick, because
  Vtn + |Vtp| is close to 1.14 V at ss and 0 C and the pair's start-up bias
  was only 0.23 mA. The pair is 1.5 times wider (30 um NMOS, 60 um PMOS) and
  the fixed tank capacitor was trimmed back to put 2450 MHz on band 7. A tail
  resistor to hold the typical current was tried and rejected, because it
  left band 15 barely starting at slow. Wider band switches did not help,
  since band 15's extra loss is the antenna's, not the switches'.
- The self-biased prescaler input sat near threshold at ss and 0 C, with a
  gain of 0.26 at 2.3 GHz on its 0.1 V input, and did not divide. The tap is
  larger (about 6 fF), the swamp capacitors are gone and the input inverters
  are three times wider. Two MOS capacitors driven from EN cancel the input's
  change of capacitance when it is gated at tt (+4 aF). Narrow cancelling
  capacitors (0.3 to 1 um) made the change larger; only 3 um and wider ones
  cancel it.

- The VCO's own 14.7 pF rang with the 1 nH bond wire at 1.31 GHz, and VDDV
  reached 66 ohm there (rails bench, tt). A damped network the size of
  VDD's (three 80 um MIM plates behind an rsil) left VDDV at 9.2 to 9.9
  ohm, because the undamped 14.7 pF stays in parallel and its resonance is
  held down only by the series resistor. A wider resistor raised the low
  resonance (10.8 to 12.9 ohm at 8 to 12 um) and a narrower one let the
  upper resonance through (11.4 ohm at 3 um). Four plates behind rsil w=6u
  l=4u bring the peak to 7.6 to 8.1 ohm at the three cap corners. The
  14.7 pF stays in the VCO as the return of its twice-carrier current.
- The pushing deck read -310.82, -309.68 and -313.56 kHz/mV at tt for VDDV
  steps of 2.5, 5 and 10 mV. The three are not monotonic, so the figure
  resolves only to about 1 to 4 kHz/mV (the zero-crossing measure over
  420 ns windows). 5 mV is kept.

## Loop bench

- The first whole-loop run at tt (4 ps step, default reltol) locked on band 7
  with a phase error of 48.8 ps and a lock time of 0.96 us, but VCTRL rose
  about 0.6 mV/us after the loop opened, 150 kHz/us of carrier. The VCO alone
  on a floating 35 pF VCTRL showed the same rise, which fell from 2.5 mV/us to
  0.46 mV/us at reltol = 1e-4 and to 0.04 mV/us at 1e-5, while the step size
  moved it without order. The cause is numerical: the main varactors carry
  milliamps of tank current into VCTRL, and at the default reltol a Newton
  solution may leave VCTRL 0.8 mV off at each step. The loop bench runs at
  reltol = 1e-5, which costs about 12 % more time.
- The same run showed a static phase offset of -47 ps (DIV leading), far above
  the 25 ps budget, and a VCTRL step of -0.94 mV when CP_EN fell with the loop
  switch still closed, which alone moves the carrier by about 230 kHz.
- With reltol = 1e-5 the whole loop took over 90 minutes a corner and hit
  the bench's time limit. XSPICE devices cut trtol to 1, which with the
  tighter reltol made the truncation-error control three times stricter than
  at the default reltol. Setting xtrtol = 7 keeps the usual trtol (a 120 ns
  window went from over 97 s to 120 s of CPU, against 97 s at the default
  reltol), while the Newton tolerance that held VCTRL still is kept. The VCO
  runs now go four at a time and the maximum step is 5 ps.
- At reltol = 1e-5 alone the slow corner's operating point failed with NaN.
  A 1 Tohm shunt on every node (rshunt, 0.8 pA on VCTRL) lets it converge;
  easing abstol and vntol instead also converged but let VCTRL drift
  0.27 mV/us again.
- With the steered pump, the loop bench at 74cc92b's cells locked with 9.15,
  26.29 and 16.28 ps of phase error in 0.66, 0.88 and 0.54 us at tt, slow and
  fast, but the carrier after opening read -319.5, +9.3 and -343.1 kHz. The
  first cut's pass at tt (CI of e7c9cf8) had come from the old pump's -0.94 mV
  step at CP_EN cancelling most of the prescaler's gating shift. The gating
  bench (benches/gating.py: VCO on band 7, VCTRL held, the prescaler's EN
  falling halfway) reads -383, -219 and -455 kHz at tt, slow and fast, while
  the small-signal presc deck reads +58.5, -31.8 and +11.4 aF. A hand run with
  the prescaler left on and a 0.474 mA supply step instead read -72 kHz, so
  most of the shift is the input stage's capacitance under the full swing.
  This is open (doc/attempts/main_tt-1.md, main-1.md).
- When the VCO starts at SETTLE, VCTRL falls from 0.81 to 0.32 V within
  40 ns at tt and VMID brings it back to 0.78 V in about 250 ns. The loop
  bench's SETTLE is 24 REF cycles (313 ns) against the plan's 1 us, to save
  CPU time, so LOCK starts 20 to 40 mV from VMID and the slow corner still
  settles in frequency when CP_EN falls.
- The loop bench at half the step (`make loop-halfstep`, 2.5 ps, tt, 103 CPU
  minutes) read a carrier of -340.62 kHz against -319.48 kHz at 5 ps, with
  9.36 ps of phase error, a lock time of 0.6465 us and an FSK step of
  654.9 kHz (against 9.15 ps, 0.6595 us and 660.2 kHz). The raw open-loop
  offsets agree within 4 kHz (-341.3 and -345.2 kHz); the difference is the
  step correction between the locked and the open windows, +25.70 kHz at
  5 ps and +0.64 kHz at 2.5 ps: at 5 ps the locked window takes shorter
  steps than the open one, where no pfd or pump edge limits them. The 5 ps carrier figure is therefore good to
  about 20 kHz, against the plan's 10 kHz for numerical error.
- Hand runs of the gating bench's deck at tt with the prescaler changed in a
  copy of the netlist (not committed) split its -383 kHz: with MCP and MCN
  at 0.15 um it reads -246 kHz, with the prescaler on an ideal supply of its
  own -141 kHz, and with both +1.6 kHz. The input stage itself barely changes
  the tank under the full swing; the small-signal-sized cancelling capacitors
  add about -140 kHz, and the prescaler's GHz current through the shared
  supply fixture (1 nH) pulls the VCO by about -240 kHz. With MCP and MCN
  at 0.15 um and the prescaler fed through an ideal 20 ohm and 20 pF, it
  reads -61.8 kHz at tt, close to the supply pushing of its DC current
  alone, and -106.3 and -67.2 kHz at slow and fast.
  This is the next attempt at main_tt and main: a filtered supply for the
  prescaler inside the macro and cancelling capacitors sized on the gating
  bench.
- The VCO now has its own supply pin, VDDV, and the bench fixture is one
  source behind a 50 mohm board path shared by both pins, then 0.5 ohm and
  1 nH to each. The VCO's own control buffers (VCO_EN, B[3:0], FSK) run from
  VDDV too. With that alone the gating bench read -320.8, -240.3 and
  -184.2 kHz at tt, slow and fast. VDD had no capacitance left on it once
  the VCO's 14.7 pF went to VDDV, so the prescaler ran on a bare bond wire.
  VDD now has 29 pF of MIM behind a 6 by 4 um rsil (vdd_decap in
  aucuba_analog.spice), whose impedance peaks at 7.5 to 8.5 ohm near 1.2 GHz
  over the cap corners at res typical (hand .ac run of the rail alone). The
  gating bench then read -98.9, -139.4 and -74.3 kHz. The path by which the
  ringing VDD reached the tank was not isolated.
- The prescaler's cancelling capacitors had been sized on the small-signal
  presc deck and over-cancel under the full tank swing. On the gating bench
  (band 7, VCTRL held at 0.8 V, `signoff sim signoff/aucuba.toml gating
  --corner tt,slow,fast` in copies of the project with only the widths
  changed, schematic), MCP and MCN at 1.06 and 0.69 um read -98.9, -139.4
  and -74.3 kHz, at 0.15 um both +42.5, +2.9 and +62.0 kHz, and at 0.38 and
  0.29 um +2.5, -40.0 and +20.3 kHz, which is kept: every corner is inside
  the plan's 60 kHz share for gating. The small-signal presc deck now reads
  +212.6, +117.2 and +151.1 aF (presc_dcin_af), so it no longer tells the
  gating shift and is kept only as a record of the input's capacitance.
- The loop bench's carrier figure is now the open record's raw frequency
  less 2450 MHz. The loop pulls the simulated tank onto the target with its
  step error, and the raw open figures of the 5 ps and 2.5 ps runs agreed
  within 4 kHz, while the difference of the step corrections added 25.7 and
  0.6 kHz. The difference is still printed (step_shift_khz) and not added.
- With those changes the loop bench at 684c823 read a carrier of +52.84,
  +181.43 and +152.96 kHz at tt, slow and fast (`signoff sim
  signoff/aucuba.toml loop --corner tt,slow,fast`, schematic). Read in 40 ns
  windows, the carrier at tt and fast rises by 100 to 220 kHz between CP_EN
  falling and LBUF_EN rising, with VCTRL within 0.2 mV, and settles 60 to
  140 kHz above where it was locked. The gating of the prescaler is a small
  part of that. The cause is open (doc/attempts/main-2.md).
- The same bench at 2.5 ps (`make loop-halfstep`, tt) read +56.00 kHz, so
  the raw carrier at 5 ps is good to about 3 kHz. Its step_shift_khz was
  0.05 kHz against 26.40 kHz at 5 ps.
- The bias source of the benches hangs on the chip's VDD, so the supply
  current already holds IBIAS. The loop bench added i(vibias) to it and
  counted the 20 uA twice in itx_ma. It now takes the supply current alone.
- The IDLE current is now a run of its own (the macro with every control
  low and REF running, 1 us at 50 ps). At slow its operating point did not
  converge until the 1 Tohm shunts of the loop run were added. At tt it
  reads 24.8 uA, of which 20 uA is IBIAS.
- ngspice lowercases the strings of a .model line, so d_cosim's path to the
  logic broke in a copy of the project under a folder with capitals. The run
  went on with the logic absent and failed only at its measures. The bench
  now stops on ngspice's "Unable to open".

- With LOCK at 77 cycles the loop has not settled in frequency when it
  opens: the CI run of 6f39539 read +48.66, +198.08 and +155.51 kHz at tt,
  slow and fast. A run at tt with LOCK 104 (4 ps, cells before the VDDV and
  pump changes) read +0.86 kHz, and its opening steps moved the carrier by
  at most +62 kHz for about 80 ns. Most of the rise through the opening
  that attempt 2 saw was the unfinished settling. LOCK stays at 77 until
  the bench can carry the longer run (doc/attempts/main-3.md).
- A maximum step of 8 ps saved no CPU in the loop run: beside it, a 4 ps run
  finished first, since the truncation error at reltol = 1e-5 sets the step.
  The LOCK 104 runs at 8 ps passed the bench's 120-minute time-out on a
  shared machine and gave no figure.
- In CI the gating bench ran at a lower priority beside the loop and hit its
  30-minute time-out at every corner (about 20 CPU minutes a corner). Its
  time-out is now 90 minutes, and it starts first of the unjudged benches.
- The loop deck was run at tt with reltol 1e-5, 3e-5 and 1e-4 side by side
  (LOCK 77, cells of ebc4fc6, 5 ps maximum). The loop run alone took about
  62, 49.8 and 42.0 CPU minutes. Its accepted and rejected points came to
  254, 222 and 204 thousand per microsecond, against the 200 thousand of the
  5 ps maximum, so the maximum sets most of the step and a looser reltol
  saves mostly Newton iterations. The held VCTRL's slope over the bit-0
  window read 0.051, 0.075 and 0.120 mV/us, so against 1e-5 the numerical
  part is 0.024 mV/us at 3e-5 and 0.069 at 1e-4. The carrier read +48.66,
  +55.02 and +48.64 kHz. The bench now runs at 3e-5, the loosest of the
  three under 0.05 mV/us.
- With LOCK at 104 cycles the same deck read a carrier of -3.74 kHz at
  1e-4 and +0.63 kHz at 3e-5 (the latter with the recentred FSK varactor),
  against +48.64 and +55.02 kHz at LOCK 77. Its locked record read -11.4
  and -11.2 kHz, and the bit-0 record's four quarters stay within 5 kHz of
  each other. LOCK is now 104, a third over the slowest lock plus ten
  cycles.
- Taking the bit-1 tone from a run of the VCO and its hold path alone
  (presc gated, cp with the switch open, lbuf on, lpf), started from the
  loop's held VCTRL, did not work. With VCTRL set by .ic, or forced for the
  first 30 ns and then released, the tank's start moved VCTRL by 5 to 20 mV
  through the varactors during the record, and the FSK step read 748 kHz
  against the whole loop's 652. The bit-1 tone stays in the loop run.
- The FSK varactor was 0.77 x 0.3 um, which gave 662, 569 and 752 kHz at tt,
  slow and fast, centred on about 660. At 0.70 x 0.3 um the step scales to
  about 600 at tt; the loop deck at tt with LOCK 104 and reltol 3e-5 read
  594.0 kHz.
- A 6 ps maximum step saved no CPU at reltol 3e-5 either: the loop deck at
  tt with LOCK 104 took 56.5 CPU minutes against 56.1 at 5 ps, with 12 %
  fewer points but more Newton iterations at each. Its carrier read
  -0.75 kHz against +0.63. The step stays at 5 ps.
- With LOCK 104 the loop settles before it opens at every corner (locked
  records of -11.2, -64.5 and -1.3 kHz at tt, slow and fast), and the carrier
  then moves in two steps: about +60, +45 and +215 kHz as LOOP_EN falls, and
  about -55, -95 and 0 kHz as DIV_EN gates the prescaler. At fast VCTRL moves
  by only 0.1 to 0.3 mV through the opening, so the switch's step does not
  come through VCTRL's DC level (doc/attempts/main-4.md).

- Two copies of the loop run side by side, one for each tone, shortened
  the run by 15 % but doubled its CPU. In the CI run of 8fad73e the six
  copies, the model bench and the opening runs kept 17 to 30 processes
  running on 8 cores, and the gating bench, started at nice 10, hit its
  90-minute time-out at every corner. The loop bench is one run again
  (doc/attempts/ci_time-3.md).
- Between f057f18 and 8fad73e the only change to the loop's circuit was M21
  in cp, widened from 27.5 to 99 um to bring the extracted cp's static
  offset under 15 ps. Over that change the schematic loop's phase error over
  the last 10 REF cycles rose from 2.52, 3.62 and 1.81 ps (f057f18) to 36.76, 40.85 and 42.54 ps at tt,
  slow and fast (CI run of 8fad73e, the model's bands 7, 7 and 5), against
  a limit of 50 ps. The offset bench reads -9.20, -6.53 and -11.65 ps on
  the schematic, so most of the rise is not the static offset of pfd and
  cp. It has not been traced yet. On the extracted cp and lbuf with M21 at
  121 um the loop reads 16.82, 19.88 and 23.46 ps (CI run of d13e7f5). In
  the local .ci/run of 8ad4dd2 (M21 at 27.5 um, the wide pfd pass gate of
  doc/attempts/offset-2.md) the loop bench did not finish within its 120
  minutes at any corner, so there is no phase error to set beside the
  offset bench's figures.

- With every VCO level read over 1000 periods, the loop bench's band table
  takes about 20 CPU minutes a corner. In a local `.ci/run` of 8869007 the
  three loop benches, the model bench's three corners (four workers each)
  and the gating bench's band walks ran side by side, with 30 to 42
  processes on 8 cores, and the loop runs started 20 minutes into CI. That
  run was stopped. The loop bench's IDLE run now goes beside the loop run
  instead of before it. The model bench lowered its own priority for the CI
  run of d13e7f5; that choice belongs to CI, so .ci/run's raise of the loop
  bench (below) has replaced it.
- That was not enough: the loop runs of e8b60a8 started 15 minutes into CI,
  and with about 95 CPU minutes of loop run at fast and the faults check
  after it the run would pass 120 minutes. The band tables of the loop and
  model benches are now read over 300 periods (143 ns at 7 ps). Over 48
  records of that run (the loop bench's 16 bands at each corner and the
  model bench's first four), a 300-period read from the record's start lay
  within 0.79 kHz of the 1000-period read of the same record. The searched
  band's slope and FSK runs keep 1000 periods. The specification's 1000
  periods for the table stay on signoff/pending (model).
- With the short tables the loop runs of d13e7f5 started 9
  minutes into CI, but ran at 86 % of a core: about 25 processes at nice 10
  (model block runs, cp's pump samples, the gating bench) took a third of
  the machine between them. .ci/run now raises the loop bench and its runs to
  nice -10 as they start, where it may (root), since they are CI's longest
  path.
- This kernel groups processes by session (sched_autogroup_enabled = 1), so
  nice only orders processes within one session. Runs started at nice 19 from
  another shell took about a third of the machine from a local `.ci/run`,
  and were stopped. Within `.ci/run`, one session, the priorities hold.
- On a machine about 1.5 times slower per core (the pushing bench at tt took
  1.93 CPU minutes alone against 1.31), the local `.ci/run` of 8ad4dd2 ran
  out of the loop bench's 120 minutes at every corner. The loop deck's first
  0.4 us at fast (cells of 2a7a46f, eight runs side by side) took 375.6
  thousand Newton iterations over 102.2 thousand points, 12.6 thousand of
  them rejected, and 90 % of its time went to loading the devices: 290 PSP
  instances, of which div8's three stdcell flops are 102 and the fifteen
  kit buffers 60. Beside that run, KLU instead of Sparse took the same
  iterations in 4 % less time, vntol = 1e-5 changed nothing, and
  abstol = 1e-10 saved 6 % of the iterations (left out, since easing abstol
  had let VCTRL drift before). reltol = 1e-4 took 300.6 thousand iterations
  over 84.6 thousand points (2.8 thousand rejected), and with it a 6 ps and
  a 7 ps maximum step 272.8 and 260.8 thousand. An option set between
  `stop` and `resume` does not take effect (a small LC deck read the same
  points either way), so reltol cannot be eased for the lock alone.
- The loop run now ends with the bit-0 record, 455 ns earlier. The FSK step
  is read as its row states it, with VCTRL held at the loop's locked level:
  after the loop run, two runs of the VCO and prescaler on the loop's band
  (the model bench's VCO deck, 1000 periods at 7 ps with the trapezoidal
  correction), one at each FSK level. The prescaler is enabled in those
  runs, as in every band run, where in TX it is gated; it loads both tones
  alike. At fast on band 5 with VCTRL held at the model's 0.83868 V the two
  runs read 690.95 kHz in 3.49 CPU minutes, against 683.52 kHz from the
  whole loop's two tones in the CI run of d13e7f5.
- The loop bench's block runs for the model (pump, range, pfd, hold, lpf)
  now go beside its band runs, six at a time, where they had waited for the
  band table. The gating bench has left CI (`make gating`): its circuit
  (vco, presc, div8, lpf) is unchanged since the local `.ci/run` of 8ad4dd2,
  whose figures the README keeps, and it took 108 CPU minutes of that run.
- The loop run is now at reltol 1e-4 with a 6 ps maximum step and KLU. The
  bench at tt (cells of d5a10a9, the cp before its up mirror was folded)
  read a carrier of -83.55 kHz, a phase error of 24.50 ps, a lock time of
  0.5812 us and an FSK step of 607.82 kHz in 94.36 CPU minutes, its loop
  run about 70 of them. At half the reltol (`make loop-halftol`, 5e-5) the
  same bench read -78.91 kHz, 24.42 ps, 0.5812 us and 607.79 kHz in 101.95
  CPU minutes, so reltol 1e-4 costs 4.6 kHz of carrier. At half the step
  (`make loop-halfstep`, 3 ps) it read -91.60 kHz, 23.87 ps, 0.5812 us and
  606.27 kHz in 135.17 CPU minutes, with the locked VCTRL 4.3 mV higher
  (0.80815 against 0.80383 V), since the loop pulls the tank's step error
  onto the target. The 6 ps step costs 8.05 kHz of carrier, and the two
  together up to 12.7 kHz against the plan's 10 kHz share for numerical
  error; the carrier's margin to its 150 kHz limit carries that. All three
  ran side by side with three to five other runs on the eight cores.
- In the local `.ci/run` of e5ead76 (the folded cp, extracted) the loop's
  phase error over its last 10 REF cycles read 24.51, 29.08 and 8.51 ps at
  tt, slow and fast, locked at 0.804, 0.808 and 0.836 V. The offset bench,
  read between its levels, gives about 24.3, 31.9 and 19.6 ps there. At
  fast the loop reads 11.1 ps less than the bench. Not traced yet. The
  bench holds VCTRL with an ideal source and interpolates the zero of one
  REF cycle's net charge between copies with DIV 20 ps late and early,
  where in the loop VCTRL rides on the filter and its ripple.
- In the local `.ci/run` of e5ead76 the offset bench's tt runs, started at
  nice 10 while the three loop benches ran their band and block runs at
  nice -10 beside the model bench, got about 5 % of a core and ran out of
  their 30 minutes. The bench now has 90, as the gating bench had when it
  ran in CI.

## Opening bench

- The first opening runs on the cells of f057f18 read 323 and 507 kHz at
  fast for vlock 0.7 and 0.9 V, and VCTRL stood 7.6 and 10.1 mV below vlock
  when LOOP_EN fell. The force on VCTRL let go together with PRESET, so the
  preset switch's charge kicked VCTRL down by about 25 mV and the filter was
  still sharing it out over the record before the opening. With a KVCO of
  about -290 MHz/V, that drift alone accounted for the step. The force now
  lets go 100 ns after PRESET falls and the first record starts 30 ns later.
  The same runs then read 35.09 and 41.09 kHz, with VCTRL 0.5 and 0.6 mV
  from vlock at the opening.
- On the drawn core (CI run of d13e7f5, cp and lbuf extracted) open_step at
  fast reads 140.1 kHz locked at 0.7 V against 35.09 on the schematics, and
  3.05 kHz at 0.9 V. Most of it is the loop switch's step (step_loop -105.5
  kHz against +4.0). It was on signoff/pending and was not traced. With M21
  back at half of M4 (27.5 um) the same runs read 29.74 and 2.56 kHz, the
  loop switch's step +14.64 and +12.03 kHz (local .ci/run of 8ad4dd2, drawn
  cp and lbuf extracted), so M21's 121 um had been most of it.
- The same bench at tt and slow on the drawn core refuses its own cases:
  VCTRL falls 8 to 14 mV below vlock between the force's release and
  LOOP_EN (doc/opening.md).
- At fast with vlock 0.7 V (cells of d5a10a9, 6 ps maximum step, KLU),
  open_step read 44.23 kHz at reltol 1e-4 in 42.6 CPU minutes and 34.09 kHz
  at 5e-5 in 45.7, against 29.74 kHz at 3e-5 and 5 ps in about 67 (local
  `.ci/run` of 8ad4dd2). The bench runs at 5e-5, since 1e-4 moved the figure
  by 10.1 kHz for 7 % of its time. At 2.5e-5 the same case read 55.18 kHz
  in 48.1 CPU minutes (gating step -61.18 kHz against -37.30 at 5e-5), so
  the figure does not settle as reltol tightens and is good to about
  +-11 kHz, within its 100 kHz limit. Its 6 ps step is the loop bench's;
  the opening bench itself has not been run at 3 ps.

## Model bench

- The band search runs with VCTRL at the pump's preset level, not at 0.8 V.
  That level (cp, lbuf and lpf in the search state) reads 0.78812 V at slow
  and 0.81296 V at fast, so the bench takes it first and runs the band table
  around it. At fast the model's search then takes band 5 (2458.46 MHz at
  VMID), where the loop bench, which picks the band nearest 2450 MHz at
  0.8 V, takes band 6. The model locked on band 6 (band override) reads
  0.76806 V, against 0.765 V for the transistor loop on that band.
- Each VCO run reads its level over 477 ns after 20 ns of start-up, which
  holds 1000 whole periods down to 2.1 GHz (LEVEL_FLOOR). A band below that
  fails its record rather than being read over fewer periods. The band table
  has one run at VMID for each band. The search holds VCTRL at VMID, so only
  the searched band needs its slope and FSK step, which three more runs give
  (VMID - 60 mV, VMID + 60 mV, and VMID with FSK high). The search is then
  repeated with that FSK step, because aucuba_cal searches with FSK high; a
  band that moves gets its own three runs. Three levels on every band at
  1000 periods would have cost about 64 CPU minutes a corner.
- At tt on band 7 the frequency was still 90 kHz off 10 ns after a 60 mV
  step and within 10 kHz after 15 ns, so runs with more than one level
  settle 30 ns between them.
- The trapezoidal correction leaves an error that grows as the square of the
  step. Extrapolated to zero step, the corrected frequency at 10 ps is about
  0.6 MHz high, so the correction overshoots by about an eighth. The step
  was chosen on band 7 at tt, three levels of 1000 periods each, against
  the same run at half the step (`make model-step`, which runs `signoff sim
  signoff/aucuba.toml model_step --corner tt`). The largest step whose levels agree within the
  0.3 MHz a band table needs, and whose KVCO agrees within 2 %, is 7 ps.

  | Step | Half step | Worst level difference | KVCO at the step | KVCO at half the step | KVCO difference |
  |---|---|---|---|---|---|
  | 10 ps | 5 ps | 0.475 MHz | -252.480 MHz/V | -252.622 MHz/V | 0.06 % |
  | 8 ps | 4 ps | 0.305 MHz | -252.506 MHz/V | -252.588 MHz/V | 0.03 % |
  | 7 ps | 3.5 ps | 0.236 MHz | -252.516 MHz/V | -252.594 MHz/V | 0.03 % |

  At 7 ps the three levels read 2467.304, 2452.494 and 2437.002 MHz against
  2467.077, 2452.260 and 2436.765 MHz at 3.5 ps.
- The 7 ps step and the 1000 periods took the model bench from 11.62 to
  24.06 CPU minutes of ngspice at tt and from 11.24 to 26.06 at fast (the
  sum of the run folder's ngspice.cpu files, with tools/cpu first on PATH;
  `signoff sim signoff/aucuba.toml model --corner tt` and `--corner fast`).
  The loop bench's band runs are the same runs. In a tt run of the loop
  bench, stopped once the transistor loop had started, they took 19.62 CPU
  minutes and the model's block and slope runs 4.23, against about 6 and
  1.5 for the 180 ns band runs at 10 ps before. With four workers that
  adds about 5 minutes of wall time to the loop bench's serial path. The
  model's figures moved as follows, mostly because each band reads about
  0.3 MHz lower at 7 ps:

  | Figure | tt before | tt after | fast before | fast after |
  |---|---|---|---|---|
  | Band | 7 | 7 | 5 | 5 |
  | Locked VCTRL (vctrl_v, V) | 0.80890 | 0.80767 | 0.84087 | 0.83868 |
  | Reset to TX_READY (t_ready_us, us) | 14.2020 | 14.2020 | 14.2020 | 14.2020 |
  | Carrier drift over 500 us (drift_khz, kHz) | 10.4315 | 10.2680 | 22.4588 | 19.5523 |
  | Pump range (cp_min_v to cp_max_v, V) | 0.2 to 1.0 | 0.2385 to 1.0386 | 0.2 to 1.0 | 0.2753 to 1.0889 |
  | pfd reset pulse (pfd_reset_ps, ps) | 200 | 87.47 | 200 | 57.71 |

  The drift at fast fell with the leakage, which is taken at the locked
  VCTRL (-4.581 pA at 0.83868 V against -5.259 pA at 0.84087 V).
- The pump's range in the model ends where its current has fallen to 90 %
  of its value at VMID. cp alone sources while VCTRL is ramped from VMID to
  VDD through the closed switch, then sinks while it is ramped from VMID to
  0 (benches/model_range.sp).
- The pfd's reset pulse in the model is the time for which UP and DN are
  both above half supply with REF and DIV edges together at the pfd's
  inputs and its outputs loaded by cp (benches/model_pfd.sp). At tt UP is
  206 ps wide, but DN rises 118 ps after it and is 133 ps wide, so the two
  overlap for 87.5 ps, not the 202 ps of UP alone. A 5 ps maximum step and
  six REF cycles read within 0.1 ps of a 2 ps step and eight cycles, at a
  quarter of the CPU time.
- The leakage on VCTRL is the current of a source that holds VCTRL with the
  loop open and the tank at DC (antenna_dc). At tt it read -2.595 pA and the
  capacitance on VCTRL 36.079 pF with abstol 1e-12 to 1e-14 and reltol 1e-4
  to 1e-5 alike. With abstol 1e-16 the run stopped on a timestep too small.
  Everything on VCTRL but the C1 branch is taken as C2 (3.07 pF at tt, of
  which 0.53 pF is the lpf's own), because the varactors' 2 pF return sits
  behind 1 kohm, far above the loop's bandwidth.
- The model locks a little above the transistor loop at every corner
  (2.9 mV at tt, 6.2 mV at slow, 3.1 mV at fast on band 6). The loop pulls
  the raw, trapezoid-slowed frequency of its 5 ps run onto 2450 MHz, so its
  tank truly runs 0.8 to 1.2 MHz high, 3 to 5 mV of VCTRL lower. These
  figures are from band tables read at 10 ps, whose residual step error
  (about 0.6 MHz) added about 2.4 mV in the same direction. At 7 ps that
  error is about 0.3 MHz.
- In the faults check of the CI run of d13e7f5 the patched copy of
  cp_preset_resistor stopped at slow in the pfd block run, whose operating
  point did not converge ("timestep too small" at the supply's mid node) with
  VCTRL pulled down by the slip. The pfd deck now has 1 Tohm shunts. They move
  the reset pulse at tt from 90.16257 to 90.16263 ps, and the patched copy at
  slow then locks the model at 0.17833 V on band 8, so model_vctrl fails as
  it should.
