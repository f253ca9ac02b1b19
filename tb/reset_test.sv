// Reset test with unknown inputs

`timescale 1ns / 1ps

module reset_test;

  localparam int CHECK_CYCLES = 1200;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        early;
  logic        late;
  logic        dd_out;
  logic [3:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic        reg_we;
  logic [7:0]  reg_rdata;
  logic [6:0]  band;
  logic        bias_en;
  logic        vc_preset;
  logic        cp_en;
  logic        pfd_rst;
  logic        div_rst;
  logic [1:0]  div_n;
  logic [79:0] trim_n;
  logic [2:0]  dd_sel;
  logic        dd_chop;
  logic        locked;
  logic        cal_fail;

  mpclk_logic dut (.*);

  always #2 clk_ref = ~clk_ref;

  // Every output bit, in port order
  localparam int OUTPUT_BITS = 108;

  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {reg_rdata, band, bias_en, vc_preset, cp_en, pfd_rst, div_rst, div_n, trim_n, dd_sel, dd_chop,
                    locked, cal_fail};

  logic [OUTPUT_BITS-1:0] unknown = '0;
  integer      count;

  initial begin
    // Unknown inputs during reset
    rst_n     = 1'b0;
    early     = 1'bx;
    late      = 1'bx;
    dd_out    = 1'bx;
    reg_addr  = 4'bx;
    reg_wdata = 8'bx;
    reg_we    = 1'bx;
    repeat (5) @(posedge clk_ref);

    // Known inputs, then release between edges
    @(negedge clk_ref);
    early     = 1'b0;
    late      = 1'b0;
    dd_out    = 1'b0;
    reg_addr  = 4'h0;
    reg_wdata = 8'h00;
    reg_we    = 1'b0;
    #1 rst_n = 1'b1;
    $display("reset released at %0t ps", $time);

    // Sample every output bit, reading every register in turn
    for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
      @(negedge clk_ref);
      reg_addr = 4'(cycle);
      early    = (cycle % 7) == 3;
      late     = (cycle % 11) == 5;
      dd_out   = (cycle % 13) < 6;
      #1;
      for (int i = 0; i < OUTPUT_BITS; i++) begin
        if ($isunknown(outputs[i]) && !unknown[i]) begin
          unknown[i] = 1'b1;
          $display("unknown output bit %0d at cycle %0d: %b", i, cycle, outputs[i]);
        end
      end
      if (cycle % 400 == 0) $display("cycle %0d checked", cycle);
    end

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) count += unknown[i];
    $display("%0d output bits checked over %0d cycles after reset", OUTPUT_BITS, CHECK_CYCLES);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
