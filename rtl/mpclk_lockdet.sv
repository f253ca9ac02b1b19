// Lock detector

`timescale 1ns / 1ps

module mpclk_lockdet (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic early_s,
  input  logic late_s,
  output logic lock_seen,
  output logic loss_seen
);

  localparam logic [5:0] CLEAN_CYCLES = 6'd32;
  localparam int         LOSS_FLAGS   = 4;

  logic [5:0]  clean;
  logic [15:0] window;
  logic        flag;
  logic [4:0]  flagged;

  assign flag = early_s | late_s;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean  <= 6'd0;
      window <= 16'd0;
    end else if (!enable) begin
      clean  <= 6'd0;
      window <= 16'd0;
    end else begin
      window <= {window[14:0], flag};
      if (flag) clean <= 6'd0;
      else if (clean != CLEAN_CYCLES) clean <= clean + 6'd1;
    end
  end

  // Count flagged cycles of the last 16
  always_comb begin
    flagged = 5'd0;
    for (int i = 0; i < 16; i++) flagged = flagged + {4'd0, window[i]};
  end

  assign lock_seen = (clean == CLEAN_CYCLES);
  assign loss_seen = (flagged >= 5'(LOSS_FLAGS));

endmodule
