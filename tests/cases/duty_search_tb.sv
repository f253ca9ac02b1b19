// Duty calibration cases for the search replay
// 14 cases, one line each, then done

`timescale 1ns / 1ps

module duty_search_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        dd_s;
  logic [47:0] trim;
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
    .trim_wdata (6'd0),
    .trim       (trim),
    .dd_sel     (dd_sel),
    .dd_chop    (dd_chop),
    .busy       (busy),
    .done       (done)
  );

  always #2 clk = ~clk;

  // Comparator: the duty reads above 50% past the crossing, moved by the offset, and chop inverts the output
  always_comb begin
    code = int'(trim[6*dd_sel +: 6]);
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
    for (int k = 0; k < 8; k++) $write(" %0d/%0d", crossing[k], trim[6*k +: 6]);
    $write("\n");
  endtask

  initial begin
    offset = 0;
    for (int k = 0; k < 8; k++) crossing[k] = 320;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // Middle and spread over the range
    calibrate(1, 313, 1, 0);
    calibrate(2, 320, 0, 12);
    calibrate(3, 3, 89, 7);
    calibrate(4, -5, 90, -23);
    calibrate(5, 12, 83, 31);

    // Near both ends, small and large offsets
    calibrate(6, 2, 3, 4);
    calibrate(7, 608, 3, -4);
    calibrate(8, 5, 8, 40);
    calibrate(9, 625, -8, -40);

    // Beyond both ends
    calibrate(10, 800, 0, 0);
    calibrate(11, -8, -9, 6);
    calibrate(12, 636, 11, -9);

    // Crossings on whole codes, so that decisions tie
    calibrate(13, 0, 90, 0);
    calibrate(14, 630, -90, 10);
    $display("done");
    $finish;
  end

endmodule
