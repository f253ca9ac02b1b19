// Logic wrapper for d_cosim

`timescale 1ns / 1ps

// vlnggen orders a module's ports its own way, so the logic is reached through one input vector and one
// output vector. The first node of each vector in the deck is its most significant bit.
module mpclk_cosim (
  input  wire [17:0] din,
  output wire [15:0] dout
);
  wire [7:0]  reg_rdata;
  wire [79:0] trim_n;
  wire [2:0]  dd_sel;
  wire        dd_chop;

  mpclk_logic logic_core (
    .clk_ref(din[17]),
    .rst_n(din[16]),
    .early(din[15]),
    .late(din[14]),
    .dd_out(din[13]),
    .reg_we(din[12]),
    .reg_addr(din[11:8]),
    .reg_wdata(din[7:0]),
    .reg_rdata(reg_rdata),
    .band(dout[15:9]),
    .bias_en(dout[8]),
    .vc_preset(dout[7]),
    .cp_en(dout[6]),
    .pfd_rst(dout[5]),
    .div_rst(dout[4]),
    .div_n(dout[3:2]),
    .trim_n(trim_n),
    .dd_sel(dd_sel),
    .dd_chop(dd_chop),
    .locked(dout[1]),
    .cal_fail(dout[0])
  );
endmodule
