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

  state_t state;
  logic [COUNT_WIDTH-1:0] count;
  logic [3:0] band;
  logic [1:0] reset_sync;
  logic reset_n;

  // reset synchroniser
  always_ff @(posedge REF or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // sequencer
  always_ff @(posedge REF or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      count <= '0;
      band  <= FIRST_TRIAL;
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
        end
        SEARCH: begin
          count <= '0;
          if (BAND_OVR_EN) begin
            band  <= BAND_OVR;
            state <= LOCK;
          end else begin
            state <= FAIL;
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
