// Start-up sequencer

`timescale 1ns / 1ps

module mpclk_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       auto_relock,
  input  logic       duty_enable,
  input  logic       clear_lost,
  input  logic       clear_losses,
  input  logic       search_done,
  input  logic       lock_seen,
  input  logic       loss_seen,
  input  logic       duty_done,
  output logic [2:0] state,
  output logic       bias_en,
  output logic       vc_preset,
  output logic       loop_closed,
  output logic       search_start,
  output logic       search_abort,
  output logic       detect_enable,
  output logic       duty_start,
  output logic       duty_abort,
  output logic       locked,
  output logic       cal_fail,
  output logic       lost_lock,
  output logic       duty_finished,
  output logic [1:0] retries,
  output logic [7:0] loss_count,
  output logic [7:0] lock_time
);

  // States
  localparam logic [2:0] OFF    = 3'd0;
  localparam logic [2:0] PRESET = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] CLOSED = 3'd3;
  localparam logic [2:0] LOCKED = 3'd4;
  localparam logic [2:0] FAIL   = 3'd5;

  // Cycle counts
  localparam logic [8:0] FIRST_PRESET  = 9'd48;
  localparam logic [8:0] REPEAT_PRESET = 9'd32;
  localparam logic [8:0] LOCK_TIMEOUT  = 9'd255;
  localparam logic [1:0] MOST_RETRIES  = 2'd3;

  logic [8:0] timer;
  logic       duty_started;
  logic       timed_out;
  logic       lost;

  assign search_start  = (state == PRESET) && (timer == 9'd1) && !restart;
  assign search_abort  = restart;
  // The first comparison after closing reaches the detector on the third cycle.
  assign detect_enable = ((state == CLOSED) && (timer >= 9'd3)) || (state == LOCKED);
  assign timed_out     = (state == CLOSED) && (timer == LOCK_TIMEOUT) && !lock_seen;
  assign lost          = (state == LOCKED) && loss_seen;
  assign duty_start    = (state == LOCKED) && duty_enable && !duty_started && !lost && !restart;
  assign duty_abort    = restart || lost;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= OFF;
      timer         <= 9'd0;
      bias_en       <= 1'b0;
      vc_preset     <= 1'b0;
      loop_closed   <= 1'b0;
      locked        <= 1'b0;
      cal_fail      <= 1'b0;
      lost_lock     <= 1'b0;
      duty_started  <= 1'b0;
      duty_finished <= 1'b0;
      retries       <= 2'd0;
      loss_count    <= 8'd0;
      lock_time     <= 8'd0;
    end else begin
      if (clear_lost) lost_lock <= 1'b0;
      if (clear_losses) loss_count <= 8'd0;
      if (duty_done) duty_finished <= 1'b1;

      if (restart && (state != OFF)) begin
        // Restart from preset, keeping a longer first preset
        state         <= PRESET;
        timer         <= ((state == PRESET) && (timer > REPEAT_PRESET)) ? timer - 9'd1 : REPEAT_PRESET;
        vc_preset     <= 1'b1;
        loop_closed   <= 1'b0;
        locked        <= 1'b0;
        cal_fail      <= 1'b0;
        retries       <= 2'd0;
        duty_started  <= 1'b0;
        duty_finished <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            state     <= PRESET;
            timer     <= FIRST_PRESET;
            bias_en   <= 1'b1;
            vc_preset <= 1'b1;
          end

          PRESET: begin
            timer <= timer - 9'd1;
            if (timer == 9'd1) state <= SEARCH;
          end

          SEARCH: begin
            if (search_done) begin
              state       <= CLOSED;
              timer       <= 9'd0;
              vc_preset   <= 1'b0;
              loop_closed <= 1'b1;
            end
          end

          CLOSED: begin
            timer <= timer + 9'd1;
            if (lock_seen) begin
              state        <= LOCKED;
              locked       <= 1'b1;
              cal_fail     <= 1'b0;
              duty_started <= 1'b0;
              lock_time    <= (timer >= 9'd255) ? 8'd255 : timer[7:0] + 8'd1;
            end else if (timed_out) begin
              cal_fail <= 1'b1;
              if (auto_relock && (retries != MOST_RETRIES)) begin
                // Retry from preset
                retries     <= retries + 2'd1;
                state       <= PRESET;
                timer       <= REPEAT_PRESET;
                vc_preset   <= 1'b1;
                loop_closed <= 1'b0;
              end else begin
                state <= FAIL;
              end
            end
          end

          LOCKED: begin
            if (duty_start) begin
              duty_started  <= 1'b1;
              duty_finished <= 1'b0;
            end
            if (lost) begin
              locked    <= 1'b0;
              lost_lock <= 1'b1;
              retries   <= 2'd0;
              if (loss_count != 8'd255) loss_count <= loss_count + 8'd1;
              if (auto_relock) begin
                // Search again from preset
                state       <= PRESET;
                timer       <= REPEAT_PRESET;
                vc_preset   <= 1'b1;
                loop_closed <= 1'b0;
              end else begin
                state <= CLOSED;
                timer <= 9'd0;
              end
            end
          end

          default: begin
            // Stop with cal_fail until a restart
            state <= FAIL;
          end
        endcase
      end
    end
  end

endmodule
