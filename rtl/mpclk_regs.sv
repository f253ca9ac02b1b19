// Control and status registers

`timescale 1ns / 1ps

module mpclk_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,

  // Control
  output logic [1:0]  div_n,
  output logic        auto_relock,
  output logic        duty_enable,
  output logic        restart,
  output logic        clear_lost,
  output logic        clear_losses,
  output logic [7:0]  trim_we,
  output logic [5:0]  trim_wdata,

  // Status
  input  logic        locked,
  input  logic        cal_fail,
  input  logic        lost_lock,
  input  logic        duty_done,
  input  logic [1:0]  retries,
  input  logic        loop_closed,
  input  logic        searching,
  input  logic [2:0]  state,
  input  logic        duty_busy,
  input  logic [2:0]  dd_sel,
  input  logic        dd_chop,
  input  logic [6:0]  band,
  input  logic [7:0]  loss_count,
  input  logic [7:0]  lock_time,
  input  logic        early_s,
  input  logic        late_s,
  input  logic        dd_s,
  input  logic [47:0] trim
);

  // Addresses
  localparam logic [3:0] ADDR_DIVIDE  = 4'h0;
  localparam logic [3:0] ADDR_CONTROL = 4'h1;
  localparam logic [3:0] ADDR_STATUS  = 4'h2;
  localparam logic [3:0] ADDR_STATE   = 4'h3;
  localparam logic [3:0] ADDR_BAND    = 4'h4;
  localparam logic [3:0] ADDR_LOSSES  = 4'h5;
  localparam logic [3:0] ADDR_FLAGS   = 4'h6;
  localparam logic [3:0] ADDR_LOCKT   = 4'h7;

  logic       write_divide;
  logic       write_control;
  logic [2:0] trim_index;
  logic [5:0] trim_read;
  logic [1:0] unused_wdata;

  assign unused_wdata = reg_wdata[7:6];
  assign trim_index   = reg_addr[2:0];
  assign trim_read    = trim[6*trim_index +: 6];

  assign write_divide  = reg_we && (reg_addr == ADDR_DIVIDE);
  assign write_control = reg_we && (reg_addr == ADDR_CONTROL);

  // Write strobes
  assign restart      = (write_divide && (reg_wdata[1:0] != div_n)) || (write_control && reg_wdata[2]);
  assign clear_lost   = reg_we && (reg_addr == ADDR_STATUS) && reg_wdata[2];
  assign clear_losses = reg_we && (reg_addr == ADDR_LOSSES);
  assign trim_wdata   = reg_wdata[5:0];

  always_comb begin
    for (int k = 0; k < 8; k++) trim_we[k] = reg_we && (reg_addr == 4'(8 + k));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      div_n       <= 2'd3;
      auto_relock <= 1'b1;
      duty_enable <= 1'b1;
    end else begin
      if (write_divide) div_n <= reg_wdata[1:0];
      if (write_control) begin
        auto_relock <= reg_wdata[0];
        duty_enable <= reg_wdata[1];
      end
    end
  end

  // Read back
  always_comb begin
    case (reg_addr)
      ADDR_DIVIDE:  reg_rdata = {6'd0, div_n};
      ADDR_CONTROL: reg_rdata = {6'd0, duty_enable, auto_relock};
      ADDR_STATUS:  reg_rdata = {searching, loop_closed, retries, duty_done, lost_lock, cal_fail, locked};
      ADDR_STATE:   reg_rdata = {dd_chop, dd_sel, duty_busy, state};
      ADDR_BAND:    reg_rdata = {1'b0, band};
      ADDR_LOSSES:  reg_rdata = loss_count;
      ADDR_FLAGS:   reg_rdata = {5'd0, dd_s, late_s, early_s};
      ADDR_LOCKT:   reg_rdata = lock_time;
      default:      reg_rdata = {2'd0, trim_read};
    endcase
  end

endmodule
