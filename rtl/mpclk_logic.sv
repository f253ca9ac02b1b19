// mpclk logic top

`timescale 1ns / 1ps

module mpclk_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        early,
  input  logic        late,
  input  logic        dd_out,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic [6:0]  band,
  output logic        bias_en,
  output logic        vc_preset,
  output logic        cp_en,
  output logic        pfd_rst,
  output logic        div_rst,
  output logic [1:0]  div_n,
  output logic [79:0] trim_n,
  output logic [2:0]  dd_sel,
  output logic        dd_chop,
  output logic        locked,
  output logic        cal_fail
);

  logic        early_s;
  logic        late_s;
  logic        dd_s;
  logic        auto_relock;
  logic        duty_enable;
  logic        restart;
  logic        clear_lost;
  logic        clear_losses;
  logic [7:0]  trim_we;
  logic [5:0]  trim_wdata;
  logic [47:0] trim;
  logic [2:0]  state;
  logic        loop_closed;
  logic        search_start;
  logic        search_abort;
  logic        search_hold;
  logic        search_busy;
  logic        search_done;
  logic        detect_enable;
  logic        lock_seen;
  logic        loss_seen;
  logic        duty_start;
  logic        duty_abort;
  logic        duty_busy;
  logic        duty_done;
  logic        duty_finished;
  logic        lost_lock;
  logic [1:0]  retries;
  logic [7:0]  loss_count;
  logic [7:0]  lock_time;

  // Synchronise the analog inputs
  mpclk_sync #(.WIDTH(3)) sync (
    .clk   (clk_ref),
    .rst_n (rst_n),
    .d     ({dd_out, late, early}),
    .q     ({dd_s, late_s, early_s})
  );

  mpclk_regs regs (
    .clk          (clk_ref),
    .rst_n        (rst_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .div_n        (div_n),
    .auto_relock  (auto_relock),
    .duty_enable  (duty_enable),
    .restart      (restart),
    .clear_lost   (clear_lost),
    .clear_losses (clear_losses),
    .trim_we      (trim_we),
    .trim_wdata   (trim_wdata),
    .locked       (locked),
    .cal_fail     (cal_fail),
    .lost_lock    (lost_lock),
    .duty_done    (duty_finished),
    .retries      (retries),
    .loop_closed  (loop_closed),
    .searching    (search_busy),
    .state        (state),
    .duty_busy    (duty_busy),
    .dd_sel       (dd_sel),
    .dd_chop      (dd_chop),
    .band         (band),
    .loss_count   (loss_count),
    .lock_time    (lock_time),
    .early_s      (early_s),
    .late_s       (late_s),
    .dd_s         (dd_s),
    .trim         (trim)
  );

  mpclk_sequencer sequencer (
    .clk           (clk_ref),
    .rst_n         (rst_n),
    .restart       (restart),
    .auto_relock   (auto_relock),
    .duty_enable   (duty_enable),
    .clear_lost    (clear_lost),
    .clear_losses  (clear_losses),
    .search_done   (search_done),
    .lock_seen     (lock_seen),
    .loss_seen     (loss_seen),
    .duty_done     (duty_done),
    .state         (state),
    .bias_en       (bias_en),
    .vc_preset     (vc_preset),
    .loop_closed   (loop_closed),
    .search_start  (search_start),
    .search_abort  (search_abort),
    .detect_enable (detect_enable),
    .duty_start    (duty_start),
    .duty_abort    (duty_abort),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .lost_lock     (lost_lock),
    .duty_finished (duty_finished),
    .retries       (retries),
    .loss_count    (loss_count),
    .lock_time     (lock_time)
  );

  mpclk_search search (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .start      (search_start),
    .abort      (search_abort),
    .early_s    (early_s),
    .late_s     (late_s),
    .code       (band),
    .hold_reset (search_hold),
    .busy       (search_busy),
    .done       (search_done)
  );

  mpclk_lockdet lockdet (
    .clk       (clk_ref),
    .rst_n     (rst_n),
    .enable    (detect_enable),
    .early_s   (early_s),
    .late_s    (late_s),
    .lock_seen (lock_seen),
    .loss_seen (loss_seen)
  );

  mpclk_dutycal dutycal (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .start      (duty_start),
    .abort      (duty_abort),
    .dd_s       (dd_s),
    .trim_we    (trim_we),
    .trim_wdata (trim_wdata),
    .trim       (trim),
    .dd_sel     (dd_sel),
    .dd_chop    (dd_chop),
    .busy       (duty_busy),
    .done       (duty_done)
  );

  mpclk_trimdec trimdec (
    .trim   (trim),
    .trim_n (trim_n)
  );

  // Loop controls
  // Each reset is one gate of two flops that never change on the same edge, so it cannot glitch.
  assign cp_en   = loop_closed;
  assign pfd_rst = search_hold & ~loop_closed;
  assign div_rst = search_hold & ~loop_closed;

endmodule
