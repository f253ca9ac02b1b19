// Duty calibration

`timescale 1ns / 1ps

module mpclk_dutycal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        dd_s,
  input  logic [7:0]  trim_we,
  input  logic [4:0]  trim_wdata,
  output logic [39:0] trim,
  output logic [2:0]  dd_sel,
  output logic        dd_chop,
  output logic        busy,
  output logic        done
);

  localparam logic [6:0] WAIT_END = 7'd127;

  logic [2:0] bit_index;
  logic [6:0] wait_count;
  logic [4:0] sar;
  logic [4:0] first_result;
  logic [4:0] saved;
  logic [4:0] trial_bit;
  logic       above;
  logic [4:0] kept;
  logic [5:0] rounded;
  logic [4:0] mean;

  // Read the comparator, undoing the chop swap
  assign above     = dd_s ^ dd_chop;
  assign trial_bit = 5'd1 << bit_index;
  assign kept      = above ? (sar & ~trial_bit) : sar;

  // Mean of both chop results
  // Each result lies up to one code below its crossing, so half a code is added and a tie rounds up.
  // The sum takes seven bits, so two results of 31 reach the cap instead of wrapping to 0.
  assign rounded = 6'(({2'b0, first_result} + {2'b0, kept} + 7'd2) >> 1);
  assign mean    = rounded[5] ? 5'd31 : rounded[4:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim         <= {8{5'd16}};
      dd_sel       <= 3'd0;
      dd_chop      <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      bit_index    <= 3'd4;
      wait_count   <= 7'd0;
      sar          <= 5'd16;
      first_result <= 5'd0;
      saved        <= 5'd16;
    end else begin
      done <= 1'b0;
      if (busy && abort) begin
        // Restore the phase under trial
        trim[5*dd_sel +: 5] <= saved;
        busy                <= 1'b0;
        dd_chop             <= 1'b0;
      end else if (start && !busy) begin
        busy                <= 1'b1;
        dd_sel              <= 3'd0;
        dd_chop             <= 1'b0;
        bit_index           <= 3'd4;
        wait_count          <= 7'd0;
        sar                 <= 5'd16;
        saved               <= trim[4:0];
        trim[4:0]           <= 5'd16;
      end else if (busy) begin
        wait_count <= wait_count + 7'd1;
        if (wait_count == WAIT_END) begin
          wait_count <= 7'd0;
          if (bit_index != 3'd0) begin
            // Next trial bit
            sar                 <= kept | (trial_bit >> 1);
            trim[5*dd_sel +: 5] <= kept | (trial_bit >> 1);
            bit_index           <= bit_index - 3'd1;
          end else if (!dd_chop) begin
            // Same phase, other chop state
            first_result        <= kept;
            dd_chop             <= 1'b1;
            bit_index           <= 3'd4;
            sar                 <= 5'd16;
            trim[5*dd_sel +: 5] <= 5'd16;
          end else begin
            // Keep the mean, then the next phase
            trim[5*dd_sel +: 5] <= mean;
            dd_chop             <= 1'b0;
            bit_index           <= 3'd4;
            sar                 <= 5'd16;
            if (dd_sel == 3'd7) begin
              busy <= 1'b0;
              done <= 1'b1;
            end else begin
              dd_sel                    <= dd_sel + 3'd1;
              saved                     <= trim[5*(dd_sel+3'd1) +: 5];
              trim[5*(dd_sel+3'd1) +: 5] <= 5'd16;
            end
          end
        end
      end else begin
        // Register writes while idle
        for (int k = 0; k < 8; k++) begin
          if (trim_we[k]) trim[5*k +: 5] <= trim_wdata;
        end
      end
    end
  end

endmodule
