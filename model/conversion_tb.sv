`timescale 1ns / 1ps

// ---------------------------------------------------------------------------
// conversion_tb.sv  sequencer RTL around the front-end model
// ---------------------------------------------------------------------------

module conversion_tb;

  localparam real PERIOD = 250.0;  // ns, 4 MHz

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic en    = 1'b1;
  logic fast;
  logic cmp;

  wire [18:0] control;

  sequencer dut (
    .in  ({clk, rst_n, en, fast, cmp}),
    .out (control)
  );

  frontend analog (
    .control (control),
    .cmp     (cmp)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // OUT and trips
  // ---------------------------------------------------------------------------

  // Times in seconds, for the same decoding as the transistor benches.
  // Intervals count from the frame's first edge. The dumps before it
  // belong to the start.
  int intervals = 0, start_dumps = 0;
  bit framed = 1'b0;

  always @(posedge control[18])
    $display("released %.12e", $realtime * 1.0e-9);

  realtime last_rise = 0.0;

  always @(posedge control[17]) begin
    framed = 1'b1;
    last_rise = $realtime;
    $display("rise %.12e", $realtime * 1.0e-9);
  end

  always @(posedge cmp)
    $display("trip %.12e", $realtime * 1.0e-9);

  always @(posedge control[15])
    if (framed) intervals++;
    else        start_dumps++;

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  // The first frame after the reset release and the start of the next, as
  // the reduced-conversion bench. RST_N is released at 1 us, as in that
  // bench.
  int n, fast_arg;

  initial begin
    if (!$value$plusargs("fast=%d", fast_arg))
      $fatal(1, "conversion_tb: no +fast=0|1");
    fast = fast_arg[0];
    n    = fast ? 32 : 1024;

    // A run that stalls is a failure, never a short frame. OUT rises at
    // least once every phase, n intervals of at most about 12 us, so a gap
    // of 25 us an interval with no rise is a stall.
    fork
      forever begin
        #(n * 25.0e3);
        if ($realtime - last_rise > n * 25.0e3)
          $fatal(1, "conversion_tb: no rise of OUT for %0.1f ms, %0d intervals", ($realtime - last_rise) * 1.0e-6, intervals);
      end
    join_none
    fork
      begin
        #1000.0 rst_n = 1'b1;
        wait (intervals == 3 * n + 2);
      end
      #(n * 200.0e3);
    join_any
    if (intervals != 3 * n + 2)
      $fatal(1, "conversion_tb: %0d intervals by %0.1f ms", intervals, $realtime * 1.0e-6);
    $display("start_dumps %0d", start_dumps);
    $display("intervals %0d", intervals);
    $finish(0);
  end

endmodule
