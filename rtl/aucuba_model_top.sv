`timescale 1ns / 1fs

// aucuba_cal around the real-number loop. Plusargs (times in ns or us as named):
//   +params=FILE        the model's parameters (see aucuba_model)
//   +release_ns=T       RST_N rises at T; inputs other than REF are X until then
//   +packet_us=T        run T after TX_READY, then report the carrier's drift
//   +stop_us=T          end the run at T whatever happened
//   +txd=0|1            TXD from release on
//   +band_ovr=N         BAND_OVR_EN high with BAND_OVR = N
//   +reset_at_us=T +reset_ns=W   a second reset pulse of W starting at T
// Every change of aucuba_cal's outputs is printed as an "out" line, and the
// figures as "name = value" lines.

module aucuba_model_top;

  localparam int AVERAGE_CYCLES = 8;

  logic REF = 1'b0, RST_N = 1'b0, BAND_OVR_EN, TXD;
  logic [3:0] BAND_OVR;
  logic known_inputs = 1'b0;
  logic VCO_EN, PRESET, CP_EN, LOOP_EN, LBUF_EN, DIV_EN, DIV_RUN, FSK, TX_READY, CAL_FAIL;
  logic [3:0] B, BAND;
  logic PRESC, DIV;

  aucuba_cal cal (
      .REF(REF),
      .PRESC(known_inputs ? PRESC : 1'bx),
      .DIV(known_inputs ? DIV : 1'bx),
      .RST_N(RST_N),
      .BAND_OVR_EN(BAND_OVR_EN),
      .BAND_OVR(BAND_OVR),
      .TXD(TXD),
      .VCO_EN(VCO_EN),
      .B(B),
      .PRESET(PRESET),
      .CP_EN(CP_EN),
      .LOOP_EN(LOOP_EN),
      .LBUF_EN(LBUF_EN),
      .DIV_EN(DIV_EN),
      .DIV_RUN(DIV_RUN),
      .FSK(FSK),
      .TX_READY(TX_READY),
      .CAL_FAIL(CAL_FAIL),
      .BAND(BAND)
  );

  aucuba_model model (
      .REF(REF),
      .VCO_EN(VCO_EN),
      .B(B),
      .PRESET(PRESET),
      .CP_EN(CP_EN),
      .LOOP_EN(LOOP_EN),
      .DIV_EN(DIV_EN),
      .DIV_RUN(DIV_RUN),
      .FSK(FSK),
      .PRESC(PRESC),
      .DIV(DIV)
  );

  wire [23:0] outputs = {VCO_EN, B, PRESET, CP_EN, LOOP_EN, LBUF_EN, DIV_EN, DIV_RUN, FSK, TX_READY,
                         CAL_FAIL, BAND};

  function automatic int unknown_bits(logic [23:0] value);
    int count = 0;
    for (int i = 0; i < 24; i++) if (value[i] === 1'bx || value[i] === 1'bz) count++;
    return count;
  endfunction

  // settings
  real release_ns, packet_us, stop_us, reset_at_us, reset_ns;
  int txd, band_ovr;
  bit override, second_reset;

  initial begin
    if (!$value$plusargs("release_ns=%f", release_ns)) $fatal(1, "no +release_ns");
    if (!$value$plusargs("packet_us=%f", packet_us)) $fatal(1, "no +packet_us");
    if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "no +stop_us");
    if (!$value$plusargs("txd=%d", txd)) $fatal(1, "no +txd");
    override = $value$plusargs("band_ovr=%d", band_ovr);
    second_reset = $value$plusargs("reset_at_us=%f", reset_at_us);
    if (second_reset && !$value$plusargs("reset_ns=%f", reset_ns)) $fatal(1, "no +reset_ns");
  end

  // reference
  initial begin
    wait (model.loaded);
    forever #(0.5 / model.ref_hz * 1s) REF = !REF;
  end

  // reset, with every other input unknown until release
  real released_at;

  initial begin
    {BAND_OVR_EN, BAND_OVR, TXD} = 'x;
    #(release_ns * 1ns);
    $display("reset_x = %0d", unknown_bits(outputs));
    BAND_OVR_EN = override;
    BAND_OVR = override ? band_ovr[3:0] : 4'd0;
    TXD = txd[0];
    known_inputs = 1'b1;
    RST_N = 1'b1;
    released_at = $realtime;
    if (second_reset) begin
      #(reset_at_us * 1us - $realtime);
      RST_N = 1'b0;
      #(reset_ns * 1ns);
      RST_N = 1'b1;
      released_at = $realtime;
    end
  end

  initial begin
    #(stop_us * 1us);
    $display("stopped = 1");
    $finish;
  end

  // event log
  always @(outputs) $display("out %.4f %b %b %b %b %b %b %b %b %b %b %b %b", $realtime, VCO_EN, B, PRESET, CP_EN,
                             LOOP_EN, LBUF_EN, DIV_EN, DIV_RUN, FSK, TX_READY, CAL_FAIL, BAND);

  int unknown_after_release = 0;

  always @(negedge REF)
    if (RST_N === 1'b1)
      unknown_after_release += unknown_bits(outputs);

  // locked VCTRL: the mean over the last cycles of LOCK
  real area[AVERAGE_CYCLES], area_time[AVERAGE_CYCLES];
  int area_index = 0;

  always @(posedge REF) begin
    model.advance();
    area[area_index] = model.vctrl_area;
    area_time[area_index] = $realtime / 1s;
    area_index = (area_index + 1) % AVERAGE_CYCLES;
  end

  real target_hz;

  always @(negedge CP_EN) if (RST_N === 1'b1) begin
    model.advance();
    target_hz = model.presc_ratio * model.div_ratio * model.ref_hz;
    $display("band = %0d", B);
    $display("vctrl_v = %.6f", (model.vctrl_area - area[area_index]) / ($realtime / 1s - area_time[area_index]));
    $display("locked_offset_khz = %.3f", (model.carrier_hz - target_hz) / 1e3);
  end

  // ready, drift over the packet
  real ready_hz;

  always @(posedge TX_READY) begin
    model.advance();
    ready_hz = model.carrier_hz;
    $display("t_ready_us = %.4f", ($realtime - released_at) / 1us);
    $display("ready_offset_khz = %.3f", (ready_hz - target_hz) / 1e3);
    #(packet_us * 1us);
    model.advance();
    $display("drift_khz = %.4f", (model.carrier_hz - ready_hz) / 1e3);
    $display("unknown_after_release = %0d", unknown_after_release);
    $finish;
  end

  always @(posedge CAL_FAIL) begin
    $display("cal_fail = 1");
    #(packet_us * 1us);
    $display("unknown_after_release = %0d", unknown_after_release);
    $finish;
  end

endmodule
