`timescale 1ns / 1ps

// d_cosim wrapper for Icarus; vectors keep the bit order fixed whatever the
// simulator does with port order; the timers are aucuba_cal's own defaults
module aucuba_cal_cosim (
    input  wire [9:0]  in,
    output wire [17:0] out
);

  aucuba_cal cal (
      .REF(in[9]),
      .PRESC(in[8]),
      .DIV(in[7]),
      .RST_N(in[6]),
      .BAND_OVR_EN(in[5]),
      .BAND_OVR(in[4:1]),
      .TXD(in[0]),
      .VCO_EN(out[17]),
      .B(out[16:13]),
      .PRESET(out[12]),
      .CP_EN(out[11]),
      .LOOP_EN(out[10]),
      .LBUF_EN(out[9]),
      .DIV_EN(out[8]),
      .DIV_RUN(out[7]),
      .FSK(out[6]),
      .TX_READY(out[5]),
      .CAL_FAIL(out[4]),
      .BAND(out[3:0])
  );

endmodule
