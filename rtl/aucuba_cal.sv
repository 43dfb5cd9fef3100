`timescale 1ns / 1ps

module aucuba_cal #(
    // SETTLE covers the VCO's start and PRESET pulling VCTRL back to VMID as the
    // swing grows; LOCK covers the slowest lock (0.88 us at slow, 67 cycles) plus
    // ten cycles with a third in hand, since at 77 the loop opened before its
    // frequency had settled (carrier +48.7 kHz at tt against +0.6 at 104)
    parameter int SETTLE_CYCLES = 24,
    parameter int LOCK_CYCLES = 104,
    parameter int STEP_CYCLES = 4,
    // the loop switch's gates ramp through high-value resistors when LOOP_EN
    // falls, so the buffer waits until both halves have let go of VCTRL
    parameter int RELEASE_CYCLES = 16,
    // pending the VCO measurement of the FSK varactor sign
    parameter bit FSK_HIGH_TONE_LEVEL = 1'b0
) (
    input  logic       REF,
    input  logic       PRESC,
    input  logic       DIV,
    input  logic       RST_N,
    input  logic       BAND_OVR_EN,
    input  logic [3:0] BAND_OVR,
    input  logic       TXD,
    output logic       VCO_EN,
    output logic [3:0] B,
    output logic       PRESET,
    output logic       CP_EN,
    output logic       LOOP_EN,
    output logic       LBUF_EN,
    output logic       DIV_EN,
    output logic       DIV_RUN,
    output logic       FSK,
    output logic       TX_READY,
    output logic       CAL_FAIL,
    output logic [3:0] BAND
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SEARCH,
    LOCK,
    OPEN,
    TX,
    FAIL
  } state_t;

  localparam int OPEN_CYCLES = 3 * STEP_CYCLES + RELEASE_CYCLES;
  localparam int COUNT_MAX = (SETTLE_CYCLES > LOCK_CYCLES) ? SETTLE_CYCLES : LOCK_CYCLES;
  localparam int COUNT_WIDTH = $clog2(COUNT_MAX > OPEN_CYCLES ? COUNT_MAX : OPEN_CYCLES) + 1;
  localparam logic [3:0] FIRST_TRIAL = 4'b1000;

  // search windows, B3 to B0 and then the two bracketing bands; each applies
  // its band and clears the counter, opens SETUP_CYCLES later for
  // window_cycles(stage) REF cycles, and is read READ_CYCLES after it closes
  localparam int CLEAR_CYCLES = 4;
  localparam int SETUP_CYCLES = 8;
  localparam int READ_CYCLES = 8;
  localparam int PRESC_PER_REF = 8;
  localparam int COUNT_BITS = 12;
  localparam int WINDOW_WIDTH = 9;
  localparam logic [2:0] LAST_BIT_STAGE = 3'd3;
  localparam logic [2:0] LOWER_STAGE = 3'd4;

  function automatic int window_cycles(logic [2:0] stage);
    case (stage)
      3'd0, 3'd1, 3'd2: return 64;
      3'd3: return 128;
      default: return 256;
    endcase
  endfunction

  state_t state;
  logic [COUNT_WIDTH-1:0] count;
  logic [3:0] band;
  logic [1:0] reset_sync;
  logic reset_n;

  logic [2:0] stage;
  logic [WINDOW_WIDTH-1:0] window_count;
  logic window_open, counter_clear;
  logic [COUNT_BITS-1:0] presc_count, lower_count;

  // reset synchroniser
  always_ff @(posedge REF or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // search arithmetic, on a count frozen since the window closed
  logic [WINDOW_WIDTH-1:0] window_length;
  logic [COUNT_BITS-1:0] target;
  logic window_last, above_target;
  logic [COUNT_BITS:0] lower_distance, upper_distance, band_distance;
  logic upper_nearer, out_of_range;
  logic [3:0] trial_bit, decided_band, lower_band;

  function automatic logic [COUNT_BITS:0] distance(logic [COUNT_BITS-1:0] a, logic [COUNT_BITS-1:0] b);
    return (a > b) ? {1'b0, a - b} : {1'b0, b - a};
  endfunction

  always_comb begin
    window_length = WINDOW_WIDTH'(window_cycles(stage));
    target = COUNT_BITS'(PRESC_PER_REF * window_cycles(stage));
    window_last = window_count == window_length + WINDOW_WIDTH'(SETUP_CYCLES + READ_CYCLES - 1);

    // a count above target means the VCO is fast, and a higher band adds
    // bank capacitance, so the trial bit is kept
    above_target = presc_count > target;
    trial_bit = 4'b1000 >> stage;
    decided_band = above_target ? band : (band & ~trial_bit);
    lower_band = (decided_band == 4'd15) ? 4'd14 : decided_band;

    lower_distance = distance(lower_count, target);
    upper_distance = distance(presc_count, target);
    band_distance = distance(lower_count, presc_count);
    upper_nearer = upper_distance < lower_distance;

    // a band further from the target than the two bands are apart is past
    // the end of the bank
    out_of_range = (upper_nearer ? upper_distance : lower_distance) > band_distance;
  end

  // sequencer
  always_ff @(posedge REF or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      count <= '0;
      band  <= FIRST_TRIAL;
      stage <= '0;
      window_count <= '0;
      lower_count <= '0;
    end else begin
      count <= count + 1'b1;
      case (state)
        IDLE: begin
          state <= SETTLE;
          count <= '0;
        end
        SETTLE:
        if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
          state <= SEARCH;
          count <= '0;
          stage <= '0;
          window_count <= '0;
        end
        SEARCH: begin
          count <= '0;
          window_count <= window_count + 1'b1;
          if (BAND_OVR_EN && stage == '0 && window_count == '0) begin
            band  <= BAND_OVR;
            state <= LOCK;
          end else if (window_last) begin
            window_count <= '0;
            stage <= stage + 1'b1;
            if (stage < LAST_BIT_STAGE) begin
              band <= decided_band | (trial_bit >> 1);
            end else if (stage == LAST_BIT_STAGE) begin
              band <= lower_band;
            end else if (stage == LOWER_STAGE) begin
              lower_count <= presc_count;
              band <= band + 1'b1;
            end else begin
              if (!upper_nearer) band <= band - 1'b1;
              if (out_of_range) state <= FAIL;
              else state <= LOCK;
            end
          end
        end
        LOCK:
        if (count == COUNT_WIDTH'(LOCK_CYCLES - 1)) begin
          state <= OPEN;
          count <= '0;
        end
        OPEN: if (count == COUNT_WIDTH'(OPEN_CYCLES - 1)) state <= TX;
        default: count <= count;
      endcase
    end
  end

  // window and clear, registered so that each enters the VCO/4 domain
  // from one flip-flop
  always_ff @(posedge REF or negedge reset_n) begin
    if (!reset_n) begin
      window_open <= 1'b0;
      counter_clear <= 1'b1;
    end else begin
      window_open <= state == SEARCH && window_count >= WINDOW_WIDTH'(SETUP_CYCLES - 1)
          && window_count < window_length + WINDOW_WIDTH'(SETUP_CYCLES - 1);
      counter_clear <= state != SEARCH || window_count < WINDOW_WIDTH'(CLEAR_CYCLES - 1)
          || window_last;
    end
  end

  // VCO/4 counter: a window synchroniser and a ripple count, so that no
  // carry chain runs at 612.5 MHz; the count settles within a few ns of the
  // window closing and is read READ_CYCLES later
  logic [1:0] window_sync;

  always_ff @(posedge PRESC or posedge counter_clear)
    if (counter_clear) window_sync <= 2'b00;
    else window_sync <= {window_sync[0], window_open};

  always_ff @(posedge PRESC or posedge counter_clear)
    if (counter_clear) presc_count[0] <= 1'b0;
    else if (window_sync[1]) presc_count[0] <= !presc_count[0];

  for (genvar k = 1; k < COUNT_BITS; k++) begin : ripple
    always_ff @(negedge presc_count[k-1] or posedge counter_clear)
      if (counter_clear) presc_count[k] <= 1'b0;
      else presc_count[k] <= !presc_count[k];
  end

  // output decode
  logic vco_en, preset, cp_en, loop_en, lbuf_en, div_en, div_run, tx_ready, cal_fail;

  always_comb begin
    {vco_en, preset, cp_en, loop_en, lbuf_en, div_en, div_run, tx_ready, cal_fail} = '0;
    case (state)
      SETTLE, SEARCH: {vco_en, div_en, preset, loop_en} = '1;
      LOCK: {vco_en, div_en, div_run, cp_en, loop_en} = '1;
      OPEN: begin
        vco_en  = 1'b1;
        loop_en = count < COUNT_WIDTH'(STEP_CYCLES);
        lbuf_en = count >= COUNT_WIDTH'(STEP_CYCLES + RELEASE_CYCLES);
        div_en  = count < COUNT_WIDTH'(2 * STEP_CYCLES + RELEASE_CYCLES);
        div_run = div_en;
      end
      TX: {vco_en, lbuf_en, tx_ready} = '1;
      FAIL: cal_fail = 1'b1;
      default: ;
    endcase
  end

  // Every control leaves on the falling edge of REF, half a cycle away from the
  // PFD pulses that follow the rising edge, so the pump is never cut mid-pulse.
  always_ff @(negedge REF or negedge reset_n) begin
    if (!reset_n) begin
      {VCO_EN, PRESET, CP_EN, LOOP_EN, LBUF_EN, DIV_EN, DIV_RUN, TX_READY, CAL_FAIL} <= '0;
      B <= FIRST_TRIAL;
    end else begin
      {VCO_EN, PRESET, CP_EN, LOOP_EN, LBUF_EN, DIV_EN, DIV_RUN, TX_READY, CAL_FAIL} <=
          {vco_en, preset, cp_en, loop_en, lbuf_en, div_en, div_run, tx_ready, cal_fail};
      B <= band;
    end
  end

  assign BAND = B;

  // hold the bit-0 level until the loop is open
  assign FSK = (TX_READY && TXD) ? FSK_HIGH_TONE_LEVEL : !FSK_HIGH_TONE_LEVEL;

endmodule
