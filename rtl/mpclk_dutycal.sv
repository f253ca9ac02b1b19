// Duty calibration

`timescale 1ns / 1ps

module mpclk_dutycal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        dd_s,
  input  logic [7:0]  trim_we,
  input  logic [5:0]  trim_wdata,
  output logic [47:0] trim,
  output logic [2:0]  dd_sel,
  output logic        dd_chop,
  output logic        busy,
  output logic        done
);

  localparam logic [6:0] WAIT_END = 7'd127;
  localparam logic [5:0] MID      = 6'd32;

  logic [2:0] bit_index;
  logic [6:0] wait_count;
  logic [5:0] sar;
  logic [5:0] first_result;
  logic [5:0] saved;
  logic       confirming;
  logic       first_above;
  logic [5:0] trial_bit;
  logic       above;
  logic [5:0] kept;
  logic [6:0] rounded;
  logic [5:0] mean;
  logic [5:0] confirmed;

  // Read the comparator, undoing the chop swap
  assign above     = dd_s ^ dd_chop;
  assign trial_bit = 6'd1 << bit_index;
  assign kept      = above ? (sar & ~trial_bit) : sar;

  // Mean of both chop results
  // Each result lies up to one code below its crossing, so half a code is added and a tie rounds up.
  // The sum takes eight bits, so two results of 63 reach the cap instead of wrapping to 0.
  assign rounded = 7'(({2'b0, first_result} + {2'b0, kept} + 8'd2) >> 1);
  assign mean    = rounded[6] ? 6'd63 : rounded[5:0];

  // Step the mean once when both chop states agree
  always_comb begin
    confirmed = sar;
    if (first_above && above && sar != 6'd0) confirmed = sar - 6'd1;
    if (!first_above && !above && sar != 6'd63) confirmed = sar + 6'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim         <= {8{MID}};
      dd_sel       <= 3'd0;
      dd_chop      <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      bit_index    <= 3'd5;
      wait_count   <= 7'd0;
      sar          <= MID;
      first_result <= 6'd0;
      saved        <= MID;
      confirming   <= 1'b0;
      first_above  <= 1'b0;
    end else begin
      done <= 1'b0;
      if (busy && abort) begin
        // Restore the phase under trial
        trim[6*dd_sel +: 6] <= saved;
        busy                <= 1'b0;
        dd_chop             <= 1'b0;
        confirming          <= 1'b0;
      end else if (start && !busy) begin
        busy                <= 1'b1;
        dd_sel              <= 3'd0;
        dd_chop             <= 1'b0;
        bit_index           <= 3'd5;
        wait_count          <= 7'd0;
        sar                 <= MID;
        confirming          <= 1'b0;
        saved               <= trim[5:0];
        trim[5:0]           <= MID;
      end else if (busy) begin
        wait_count <= wait_count + 7'd1;
        if (wait_count == WAIT_END) begin
          wait_count <= 7'd0;
          if (!confirming && bit_index != 3'd0) begin
            // Next trial bit
            sar                 <= kept | (trial_bit >> 1);
            trim[6*dd_sel +: 6] <= kept | (trial_bit >> 1);
            bit_index           <= bit_index - 3'd1;
          end else if (!confirming && !dd_chop) begin
            // Same phase, other chop state
            first_result        <= kept;
            dd_chop             <= 1'b1;
            bit_index           <= 3'd5;
            sar                 <= MID;
            trim[6*dd_sel +: 6] <= MID;
          end else if (!confirming) begin
            // Set the mean and confirm it in both chop states
            sar                 <= mean;
            trim[6*dd_sel +: 6] <= mean;
            dd_chop             <= 1'b0;
            confirming          <= 1'b1;
          end else if (!dd_chop) begin
            first_above <= above;
            dd_chop     <= 1'b1;
          end else begin
            // Keep the confirmed code, then the next phase
            trim[6*dd_sel +: 6] <= confirmed;
            dd_chop             <= 1'b0;
            confirming          <= 1'b0;
            bit_index           <= 3'd5;
            sar                 <= MID;
            if (dd_sel == 3'd7) begin
              busy <= 1'b0;
              done <= 1'b1;
            end else begin
              dd_sel                     <= dd_sel + 3'd1;
              saved                      <= trim[6*(dd_sel+3'd1) +: 6];
              trim[6*(dd_sel+3'd1) +: 6] <= MID;
            end
          end
        end
      end else begin
        // Register writes while idle
        for (int k = 0; k < 8; k++) begin
          if (trim_we[k]) trim[6*k +: 6] <= trim_wdata;
        end
      end
    end
  end

endmodule
