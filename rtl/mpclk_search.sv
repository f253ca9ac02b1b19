// Band search

`timescale 1ns / 1ps

module mpclk_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic       early_s,
  input  logic       late_s,
  output logic [6:0] code,
  output logic       hold_reset,
  output logic       busy,
  output logic       done
);

  // Trial timing
  localparam logic [4:0] SETTLE_END = 5'd3;
  localparam logic [4:0] COUNT_END  = 5'd19;
  localparam logic [4:0] TRIAL_END  = 5'd21;

  // Flags of this trial's comparisons reach the synchroniser's output from cycle 7 on.
  localparam logic [4:0] FLAGS_FROM = 5'd7;

  logic [2:0] bit_index;
  logic [4:0] cycle;
  logic [6:0] decided;
  logic       last_late;
  logic       last_late_next;
  logic       counting_flags;
  logic [6:0] trial_bit;
  logic [6:0] kept;

  // The sequencer closes the loop on the edge of the last decision
  assign done = busy && !abort && !start && (cycle == TRIAL_END) && (bit_index == 3'd0);

  assign counting_flags = busy && (cycle >= FLAGS_FROM);

  // Track the last flag of the count
  always_comb begin
    last_late_next = last_late;
    if (counting_flags) begin
      if (late_s) last_late_next = 1'b1;
      else if (early_s) last_late_next = 1'b0;
    end
  end

  // Keep the trial bit when the ring reads slow
  assign trial_bit = 7'd1 << bit_index;
  assign kept      = last_late_next ? (decided | trial_bit) : decided;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_index  <= 3'd6;
      cycle      <= 5'd0;
      decided    <= 7'd0;
      last_late  <= 1'b0;
      code       <= 7'd64;
      hold_reset <= 1'b1;
      busy       <= 1'b0;
    end else begin
      if (abort) begin
        busy       <= 1'b0;
        hold_reset <= 1'b1;
        cycle      <= 5'd0;
      end else if (start) begin
        bit_index  <= 3'd6;
        cycle      <= 5'd0;
        decided    <= 7'd0;
        last_late  <= 1'b0;
        code       <= 7'd64;
        hold_reset <= 1'b1;
        busy       <= 1'b1;
      end else if (busy) begin
        last_late <= last_late_next;
        cycle     <= cycle + 5'd1;

        // Release detector and divider for the count
        if (cycle == SETTLE_END) hold_reset <= 1'b0;
        if (cycle == COUNT_END) hold_reset <= 1'b1;

        // Decide this bit, then start the next trial
        if (cycle == TRIAL_END) begin
          decided   <= kept;
          cycle     <= 5'd0;
          last_late <= 1'b0;
          if (bit_index == 3'd0) begin
            code <= kept;
            busy <= 1'b0;
          end else begin
            code      <= kept | (trial_bit >> 1);
            bit_index <= bit_index - 3'd1;
          end
        end
      end
    end
  end

endmodule
