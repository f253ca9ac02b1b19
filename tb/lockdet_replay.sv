// Lock detector replay

`timescale 1ns / 1ps

module lockdet_replay;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       early = 1'b0;
  logic       late = 1'b0;
  logic       early_s;
  logic       late_s;
  logic       enable;
  logic       lock_seen;
  logic       loss_seen;
  logic [1:0] timer;

  string path;
  string line;
  string early_text;
  string late_text;
  string extra;
  int    file;
  int    count;
  int    cycle;
  int    cycles = 0;

  mpclk_sync #(.WIDTH(2)) sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({late, early}),
    .q     ({late_s, early_s})
  );

  mpclk_lockdet lockdet (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (enable),
    .early_s   (early_s),
    .late_s    (late_s),
    .lock_seen (lock_seen),
    .loss_seen (loss_seen)
  );

  always #2 clk = ~clk;

  // Enable as the sequencer's detect_enable: its timer is 0 after the closing edge and enables from 3 on.
  // The enable then stays high, as it does in LOCKED, so that every loss after the first lock is seen.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) timer <= 2'd0;
    else if (timer != 2'd3) timer <= timer + 2'd1;
  end
  assign enable = (timer == 2'd3);

  // Replay one sample a cycle: cycle number, early, late
  initial begin
    if (!$value$plusargs("samples=%s", path)) $fatal(1, "no +samples=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    // Reset on a falling rst_n, before the first edge
    #1 rst_n = 1'b0;
    #0.5 rst_n = 1'b1;

    while ($fgets(line, file) != 0) begin
      count = $sscanf(line, "%d %s %s %s", cycle, early_text, late_text, extra);
      if (count != 3 || cycle != cycles + 1 || !(early_text == "0" || early_text == "1") ||
          !(late_text == "0" || late_text == "1"))
        $fatal(1, "garbled sample line after cycle %0d: %s", cycles, line);
      early = (early_text == "1");
      late = (late_text == "1");

      // Show the detector's outputs after this edge
      @(posedge clk);
      @(negedge clk);
      cycles++;
      $display("cycle %0d lock_seen %0d loss_seen %0d", cycles, lock_seen, loss_seen);
    end
    $fclose(file);
    $display("cycles = %0d", cycles);
    $finish(0);
  end

endmodule
