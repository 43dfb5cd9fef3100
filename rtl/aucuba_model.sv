`timescale 1ns / 1fs

// Parameter file: one quantity a line, "name value" in SI units, with
// "band B f_hz kvco_hz_per_v curvature_hz_per_v2" once for each band B
// (the frequency at VMID, df/dVCTRL and d2f/dVCTRL2 there, FSK at its table
// level). Lines starting with # are comments. Every name below must appear:
//
//   ref_hz            reference frequency
//   presc_ratio       VCO cycles per PRESC period
//   div_ratio         PRESC periods per DIV period
//   vmid_v            VMID
//   fsk_table_level   FSK level at which the band table was measured
//   fsk_step_hz       carrier change when FSK leaves that level
//   source_a          pump current into CP while DIV leads
//   sink_a            pump current out of CP while REF leads
//   pfd_reset_s       time both pump halves are on before the PFD resets
//   r1_ohm, c1_f      series branch of the filter
//   c2_f              shunt capacitor on VCTRL
//   leak_a            leakage into VCTRL (negative drains it), all that moves it in TX
//
// The file is named by +params=FILE; +vco_phase=X starts the VCO X of a PRESC
// period into its cycle (0 if absent).

module aucuba_model (
    input  logic       REF,
    input  logic       VCO_EN,
    input  logic [3:0] B,
    input  logic       PRESET,
    input  logic       CP_EN,
    input  logic       LOOP_EN,
    input  logic       DIV_EN,
    input  logic       DIV_RUN,
    input  logic       FSK,
    output logic       PRESC,
    output logic       DIV
);

  localparam int BANDS = 16;

  // parameters
  real ref_hz, presc_ratio, div_ratio, vmid_v, fsk_step_hz;
  real source_a, sink_a, pfd_reset_s, r1_ohm, c1_f, c2_f, leak_a, vco_phase;
  real band_hz[BANDS], kvco_hz_v[BANDS], curvature_hz_v2[BANDS];
  logic fsk_table_level;
  bit loaded = 0;

  // state: VCO phase in cycles, charge on C1 and C2, and VCTRL less the C1
  // voltage, all at t_state (seconds)
  real t_state = 0, phase = 0, charge = 0, split = 0, vctrl_area = 0;
  real next_toggle_phase, t_toggle = -1;
  bit vco_on = 0, presc_on = 0, preset_on = 0, loop_on = 0, fsk_level = 0;
  bit pfd_ref = 0, pfd_div = 0;
  event pfd_both;
  logic [3:0] band = '0;
  int div_edges = 0;

  // readouts, valid after advance()
  real vctrl, carrier_hz;

  initial begin
    PRESC = 1'b0;
    DIV = 1'b1;
    read_parameters();
  end

  localparam int NAMES = 13;
  string names[NAMES] = '{"ref_hz", "presc_ratio", "div_ratio", "vmid_v", "fsk_table_level",
                          "fsk_step_hz", "source_a", "sink_a", "pfd_reset_s", "r1_ohm", "c1_f",
                          "c2_f", "leak_a"};
  real values[NAMES];

  function automatic int name_index(string name);
    for (int i = 0; i < NAMES; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real value_of(string name);
    return values[name_index(name)];
  endfunction

  task automatic read_parameters();
    string path, name, line;
    int fd, items, index;
    bit seen[NAMES];
    bit band_seen[BANDS];
    real value, f, k, c;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "aucuba_model: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "aucuba_model: cannot open %s", path);

    while ($fscanf(fd, "%s", name) == 1) begin
      if (name.substr(0, 0) == "#") begin
        items = $fgets(line, fd);
        continue;
      end
      if (name == "band") begin
        items = $fscanf(fd, "%d %f %f %f", index, f, k, c);
        if (items != 4 || index < 0 || index >= BANDS)
          $fatal(1, "aucuba_model: %s: garbled band line", path);
        band_hz[index] = f;
        kvco_hz_v[index] = k;
        curvature_hz_v2[index] = c;
        band_seen[index] = 1;
        continue;
      end
      index = name_index(name);
      if (index < 0) $fatal(1, "aucuba_model: %s: unknown name %s", path, name);
      if ($fscanf(fd, "%f", value) != 1) $fatal(1, "aucuba_model: %s: no value for %s", path, name);
      values[index] = value;
      seen[index] = 1;
    end
    $fclose(fd);

    for (int i = 0; i < NAMES; i++) if (!seen[i]) $fatal(1, "aucuba_model: %s: %s missing", path, names[i]);
    for (int b = 0; b < BANDS; b++) if (!band_seen[b]) $fatal(1, "aucuba_model: %s: band %0d missing", path, b);

    ref_hz = value_of("ref_hz");
    presc_ratio = value_of("presc_ratio");
    div_ratio = value_of("div_ratio");
    vmid_v = value_of("vmid_v");
    fsk_table_level = value_of("fsk_table_level") != 0;
    fsk_step_hz = value_of("fsk_step_hz");
    source_a = value_of("source_a");
    sink_a = value_of("sink_a");
    pfd_reset_s = value_of("pfd_reset_s");
    r1_ohm = value_of("r1_ohm");
    c1_f = value_of("c1_f");
    c2_f = value_of("c2_f");
    leak_a = value_of("leak_a");

    if (!$value$plusargs("vco_phase=%f", vco_phase)) vco_phase = 0;
    loaded = 1;
  endtask

  // filter: R1 in series with C1, C2 in parallel, current i into VCTRL.
  // The total charge rises as i*t, and the difference between VCTRL and the
  // C1 voltage relaxes with tau = R1*C1*C2/(C1+C2) toward i*R1*C1/(C1+C2).
  function automatic real tau();
    return r1_ohm * c1_f * c2_f / (c1_f + c2_f);
  endfunction

  function automatic real split_final(real current);
    return current * r1_ohm * c1_f / (c1_f + c2_f);
  endfunction

  function automatic real split_after(real current, real dt);
    return split_final(current) + (split - split_final(current)) * $exp(-dt / tau());
  endfunction

  // VCTRL = (Q + C1*split) / (C1 + C2)
  function automatic real vctrl_after(real current, real dt);
    if (preset_on) return vmid_v;
    return (charge + current * dt + c1_f * split_after(current, dt)) / (c1_f + c2_f);
  endfunction

  // pump: REF leading drives the sink, since KVCO is negative
  function automatic real current_now();
    real pump;
    pump = (pfd_div ? source_a : 0) - (pfd_ref ? sink_a : 0);
    return leak_a + (loop_on ? pump : 0);
  endfunction

  // VCO: f = f0 + KVCO*(V - VMID) + curvature*(V - VMID)^2/2, plus the FSK step
  function automatic real frequency(real v);
    real dv;
    if (!vco_on) return 0;
    dv = v - vmid_v;
    return band_hz[band] + kvco_hz_v[band] * dv + curvature_hz_v2[band] * dv * dv / 2
        + (fsk_level != fsk_table_level ? fsk_step_hz : 0);
  endfunction

  // phase is the integral of f, by Simpson's rule over the interval
  function automatic real phase_after(real current, real dt);
    return phase + dt / 6 * (frequency(vctrl_after(current, 0)) + 4 * frequency(vctrl_after(current, dt / 2))
        + frequency(vctrl_after(current, dt)));
  endfunction

  task automatic advance();
    real now, dt, current, settled;
    now = $realtime / 1s;
    dt = now - t_state;
    if (dt <= 0) begin
      vctrl = vctrl_after(current_now(), 0);
      carrier_hz = frequency(vctrl);
      return;
    end
    current = current_now();
    phase = phase_after(current, dt);

    if (preset_on) begin
      vctrl_area += vmid_v * dt;
      charge = (c1_f + c2_f) * vmid_v;
      split = 0;
    end else begin
      settled = split_final(current);
      vctrl_area += (charge * dt + current * dt * dt / 2
          + c1_f * (settled * dt + (split - settled) * tau() * (1 - $exp(-dt / tau())))) / (c1_f + c2_f);
      charge += current * dt;
      split = split_after(current, dt);
    end
    t_state = now;
    vctrl = vctrl_after(current, 0);
    carrier_hz = frequency(vctrl);
  endtask

  // prescaler: PRESC toggles every presc_ratio/2 VCO cycles; the edge time is
  // predicted from the present frequency and refined once by Newton's method
  task automatic predict_toggle();
    real current, dt, f;
    t_toggle = -1;
    if (!presc_on) return;
    current = current_now();
    f = frequency(vctrl_after(current, 0));
    if (f <= 0) return;
    dt = (next_toggle_phase - phase) / f;
    if (dt < 0) dt = 0;
    f = frequency(vctrl_after(current, dt));
    if (f <= 0) return;
    dt += (next_toggle_phase - phase_after(current, dt)) / f;
    if (dt < 0) dt = 0;
    t_toggle = t_state + dt;
  endtask

  event wake;

  always begin : presc_timer
    if (t_toggle >= 0) begin
      if (t_toggle > $realtime / 1s) #((t_toggle - $realtime / 1s) * 1s);
      advance();
      PRESC = !PRESC;
      next_toggle_phase += presc_ratio / 2;
      if (PRESC) divide();
      predict_toggle();
    end else begin
      @(wake);
    end
  end

  // called by every other process that changes the frequency or the current
  task automatic retime();
    predict_toggle();
    disable presc_timer;
  endtask

  // div8: three ripple stages held at OUT high by RUN, so OUT falls on the
  // first PRESC rise after release and rises on the fifth
  task automatic divide();
    int position;
    if (DIV_RUN !== 1'b1) return;
    div_edges++;
    position = div_edges % $rtoi(div_ratio);
    if (position == 1 % $rtoi(div_ratio)) DIV = 1'b0;
    if (position == (1 + $rtoi(div_ratio) / 2) % $rtoi(div_ratio)) begin
      DIV = 1'b1;
      if (CP_EN === 1'b1) begin
        pfd_div = 1;
        if (pfd_ref) -> pfd_both;
      end
    end
  endtask

  // pfd: each input sets its flip-flop; both set starts the reset

  always @(posedge REF)
    if (loaded && CP_EN === 1'b1) begin
      advance();
      pfd_ref = 1;
      if (pfd_div) -> pfd_both;
      retime();
    end

  always @(pfd_both) begin
    #(pfd_reset_s * 1s);
    advance();
    pfd_ref = 0;
    pfd_div = 0;
    retime();
  end

  // controls from aucuba_cal; the state is brought up to date under the old ones
  always @(VCO_EN, B, PRESET, CP_EN, LOOP_EN, DIV_EN, DIV_RUN, FSK) begin
    wait (loaded);
    advance();

    if (VCO_EN === 1'b1 && !vco_on) phase = vco_phase * presc_ratio;
    vco_on = VCO_EN === 1'b1;
    band = B;
    fsk_level = FSK === 1'b1;
    loop_on = LOOP_EN === 1'b1;
    // PRESET holds VCTRL at VMID through the closed switch, taken as settled
    preset_on = loop_on && PRESET === 1'b1;
    if (preset_on) begin
      charge = (c1_f + c2_f) * vmid_v;
      split = 0;
    end

    if (CP_EN !== 1'b1) {pfd_ref, pfd_div} = '0;

    // the prescaler starts low and rises on whole PRESC periods of the VCO's phase
    if (vco_on && DIV_EN === 1'b1 && !presc_on)
      next_toggle_phase = ($floor(phase / presc_ratio) + 1) * presc_ratio;
    presc_on = vco_on && DIV_EN === 1'b1;
    if (!presc_on) PRESC = 1'b0;

    if (DIV_RUN !== 1'b1) begin
      DIV = 1'b1;
      div_edges = 0;
    end

    advance();
    retime();
  end

endmodule
