// Duty calibration cases for the search replay

`timescale 1ns / 1ps

module duty_search_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        dd_s;
  logic [39:0] trim;
  logic [2:0]  dd_sel;
  logic        dd_chop;
  logic        busy;
  logic        done;

  // Crossing of each phase and comparator offset, in tenths of a code
  int crossing [8];
  int offset;
  int code;

  mpclk_dutycal dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .abort      (1'b0),
    .dd_s       (dd_s),
    .trim_we    (8'd0),
    .trim_wdata (5'd0),
    .trim       (trim),
    .dd_sel     (dd_sel),
    .dd_chop    (dd_chop),
    .busy       (busy),
    .done       (done)
  );

  always #2 clk = ~clk;

  // Comparator: the duty reads above 50% past the crossing, moved by the offset, and chop inverts the output
  always_comb begin
    code = int'(trim[5*dd_sel +: 5]);
    dd_s = ((code * 10 > crossing[dd_sel] + (dd_chop ? -offset : offset)) ? 1'b1 : 1'b0) ^ dd_chop;
  end

  task automatic calibrate(input int number, input int first, input int spread, input int shift);
    for (int k = 0; k < 8; k++) crossing[k] = first + k * spread;
    offset = shift;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (done);
    @(negedge clk);
    $write("case %0d offset %0d:", number, offset);
    for (int k = 0; k < 8; k++) $write(" %0d/%0d", crossing[k], trim[5*k +: 5]);
    $write("\n");
  endtask

  initial begin
    offset = 0;
    for (int k = 0; k < 8; k++) crossing[k] = 160;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    calibrate(1, 145, 0, 0);
    calibrate(2, 150, 0, 12);
    calibrate(3, 3, 41, 7);
    calibrate(4, -5, 57, -23);
    calibrate(5, 400, 0, 0);
    calibrate(6, 12, 37, 31);
    $display("done");
    $finish;
  end

endmodule
