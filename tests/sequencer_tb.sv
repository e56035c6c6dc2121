`timescale 1ns / 1ps

// ---------------------------------------------------------------------------
// sequencer_tb.sv  self-checking testbench for the phase sequencer
// ---------------------------------------------------------------------------

module sequencer_tb;

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam real PERIOD    = 250.0;      // ns
  localparam real QUIET     = 500_000.0;  // ns without an interval that counts as a deadlock
  localparam real IMBALANCE = 0.02;       // of the front-end parameter file
  localparam real TOLERANCE = 2.56e-4;    // M3, 200 ppm of full scale

  localparam int  OFFSET    = 3;
  localparam int  SIGNAL    = 1;
  localparam int  REFERENCE = 2;

  // start after a release
  localparam int  WAIT      = 80;         // clocks from the reset release to the first interval
  localparam real SETTLING  = 16_000.0;   // ns from the release of RST_N and EN, bias and VCM
  localparam int  RECOVERY  = 0;
  localparam int  RECOVERED = 1;
  localparam int  PRIMING   = 2;
  localparam int  RUNNING   = 3;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  // RST_N starts unknown, so its first assertion is an edge that the
  // asynchronous reset sees, as it would at power-up.
  logic clk   = 1'b0;
  logic rst_n;
  logic en    = 1'b1;
  logic fast  = 1'b1;
  logic mask = 1'b0, spike = 1'b0;
  wire  cmp_model;

  wire cmp = (cmp_model & ~mask) | spike;

  wire [18:0] out;

  sequencer dut (
    .in  ({clk, rst_n, en, fast, cmp}),
    .out (out)
  );

  wire       released = out[18];
  wire       out_pin = out[17];
  wire       ena     = !out[16];
  wire       running = dut.reset_n;
  wire       s       = out[15];
  wire       up      = !out[14];
  wire       dn      = out[13];
  wire [4:1] sel     = out[12:9];
  wire [8:0] tap     = out[8:0];

  always #(PERIOD / 2) clk = ~clk;

  int edges = 0;

  always @(posedge clk) edges++;

  // ---------------------------------------------------------------------------
  // Front end
  // ---------------------------------------------------------------------------

  // The real-number model at typical, from +frontend=FILE. The bench taps
  // its comparator output to add pulses or hold it low.
  frontend analog (
    .control (out),
    .cmp     (cmp_model)
  );

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------

  function automatic logic [4:1] expected_sel(int phase, int count);
    case (phase)
      SIGNAL:    return 4'b1111;
      REFERENCE: return 4'b0001 << (count % 4);
      default:   return 4'b0000;
    endcase
  endfunction

  function automatic logic [8:0] expected_tap(int phase, int count);
    case (phase)
      SIGNAL:    return 9'b1;
      REFERENCE: return 9'b1 << ((count % 32) / 4 + 1);
      default:   return 9'b0;
    endcase
  endfunction

  function automatic logic expected_level(int phase, int count, int n);
    if (phase == OFFSET)
      return (count < n / 4) || (count >= n / 2 && count < 3 * n / 4);
    return count < n / 2;
  endfunction

  int model_phase = OFFSET, model_count = 0, model_n = 32;

  // The recovery ends at the first clear that finds CMP low, and one
  // priming interval follows before the frame runs.
  int start_step = RECOVERY;

  // ---------------------------------------------------------------------------
  // Bookkeeping
  // ---------------------------------------------------------------------------

  int  errors = 0, step_errors = 0, sequences = 0, trips = 0, forced = 0;
  int  unknown_outputs = 0;
  int  restart = 0, seq_index = 0;
  int  trip_edge = -100, last_start = -100;
  real last_start_time = 0.0;

  // start of the present restart
  int  start_dumps = 0, framed_trips = 0;
  real request_time = 0.0, release_time = 0.0, first_edge_time = 0.0;
  bit  framed = 1'b0;

  task automatic fail(string what);
    errors++;
    if (errors <= 4)
      $display("        %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // OUT edges with the interval that each one starts
  localparam int EDGES = 4096;

  real edge_time    [EDGES];
  int  edge_index   [EDGES];
  int  edge_value   [EDGES];
  int  edge_restart [EDGES];
  int  edge_count = 0;

  always @(out_pin)
    if (edge_count < EDGES && running) begin
      edge_time[edge_count]    = $realtime;
      edge_index[edge_count]   = seq_index;
      edge_value[edge_count]   = out_pin;
      edge_restart[edge_count] = restart;
      edge_count++;
    end

  // reset and restart
  wire request = rst_n & en;

  always @(posedge request) request_time = $realtime;

  always @(running)
    if (!running) begin
      model_phase = OFFSET;
      model_count = 0;
      start_step  = RECOVERY;
    end else begin
      // the first start is due WAIT + 1 clocks after the reset release
      restart++;
      seq_index   = 0;
      start_dumps = 0;
      framed      = 1'b0;
      last_start  = edges + WAIT + 1 - 22;
      last_start_time = $realtime;
    end

  // ---------------------------------------------------------------------------
  // Continuous checks
  // ---------------------------------------------------------------------------

  // known outputs, parked while in reset
  always @(posedge clk) begin
    #1;
    if ($isunknown(out)) begin
      unknown_outputs++;
      fail($sformatf("unknown output %b", out));
    end
    else if (!running && {out[18:17], out[15:0]} !== 18'b0)
      fail($sformatf("outputs not parked in reset: %b", out));
    else if (ena !== en)
      fail($sformatf("bias enable %b with EN %b", ena, en));
  end

  // PARK ends with the first s, or on a clock that found CMP low two
  // clocks before, and never inside the settling time
  logic [1:0] cmp_history = 2'b11;

  always @(posedge clk) begin : park_check
    logic cmp_before, parked_before;

    cmp_before    = cmp_history[1];
    cmp_history   = {cmp_history[0], cmp};
    parked_before = released === 1'b0;
    #1;
    if (parked_before && released === 1'b1) begin
      release_time = $realtime;
      if ($realtime - request_time < SETTLING)
        fail($sformatf("PARK released %0.2f us after the release", ($realtime - request_time) / 1000.0));
      if (s !== 1'b1 && cmp_before !== 1'b0)
        fail("PARK released without s and with CMP high");
    end
  end

  // OUT is low from the release to the frame's first edge, which is a rise
  // no sooner than the settling time after the release
  always @(posedge out_pin)
    if (running && !framed) begin
      framed          = 1'b1;
      framed_trips    = trips - 1;
      first_edge_time = $realtime;
      if (start_step != RUNNING)
        fail($sformatf("OUT rose in start step %0d", start_step));
      if ($realtime - request_time < SETTLING)
        fail($sformatf("first edge %0.2f us after the release", ($realtime - request_time) / 1000.0));
    end

  always @(negedge out_pin)
    if (running && !framed)
      fail("OUT fell before the frame's first edge");

  // OUT takes the level of the interval that the trip starts
  always @(posedge dut.trip) begin
    trip_edge = edges;
    trips++;
    #0.5;
    if (out_pin !== (start_step == RUNNING && expected_level(model_phase, model_count, model_n)))
      fail($sformatf("OUT %b at the trip of phase %0d interval %0d, start step %0d",
                     out_pin, model_phase, model_count, start_step));
  end

  always @(posedge dut.trip_force) forced++;

  // interval sequence, counted in clock edges from the rise of s
  task automatic step_fail(string what);
    step_errors++;
    fail(what);
  endtask

  always @(posedge s) begin : sequence_check
    int         base, expected_start;
    logic [4:1] sel_held;
    logic [8:0] tap_held;
    logic       cmp_seen, want_s, want_up, want_dn;

    base = edges;
    expected_start = (trip_edge + 3 > last_start + 22) ? trip_edge + 3 : last_start + 22;
    if (base != expected_start)
      step_fail($sformatf("s rose at edge %0d, expected %0d", base, expected_start));
    last_start      = base;
    last_start_time = $realtime;
    sequences++;
    if (start_step == RUNNING)
      seq_index++;
    else
      start_dumps++;
    if (!released)
      step_fail("s rose while parked");

    if (model_phase == OFFSET && model_count == 0)
      model_n = fast ? 32 : 1024;

    #1;
    if (sel !== expected_sel(model_phase, model_count) ||
        tap !== expected_tap(model_phase, model_count))
      step_fail($sformatf("selection %b %b in phase %0d interval %0d",
                          sel, tap, model_phase, model_count));
    if (!up || dn)
      step_fail("up or dn moved with s");
    sel_held = sel;
    tap_held = tap;

    for (int k = 1; k <= 21; k++) begin
      @(posedge clk);
      if (k == 8)
        cmp_seen = cmp;
      #1;
      if (!running)
        break;

      want_s  = (k <= 10);
      want_up = (k == 1) || (k >= 13);
      want_dn = (k >= 2) && (k <= 11);
      if (s !== want_s || up !== want_up || dn !== want_dn)
        step_fail($sformatf("clock %0d: s up dn = %b%b%b, expected %b%b%b",
                            k, s, up, dn, want_s, want_up, want_dn));

      if (k == 10 && dut.trip !== cmp_seen)
        step_fail($sformatf("trip latch %b after the clear with CMP %b", dut.trip, cmp_seen));

      if (k == 10 && start_step == RECOVERY && !cmp_seen)
        start_step = RECOVERED;

      // the start keeps offset interval 0 selected
      if (k == 13) begin
        case (start_step)
          RECOVERED: start_step = PRIMING;
          PRIMING:   start_step = RUNNING;
          RUNNING: begin
            model_count++;
            if (model_count == model_n) begin
              model_count = 0;
              model_phase = (model_phase == OFFSET) ? SIGNAL :
                            (model_phase == SIGNAL) ? REFERENCE : OFFSET;
            end
          end
          default: ;
        endcase
        sel_held = expected_sel(model_phase, model_count);
        tap_held = expected_tap(model_phase, model_count);
      end

      if (sel !== sel_held || tap !== tap_held)
        step_fail($sformatf("clock %0d: selection %b %b, expected %b %b",
                            k, sel, tap, sel_held, tap_held));
    end
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  task automatic reset_and_run(real v0);
    rst_n = 1'b0;
    en    = 1'b1;
    mask  = 1'b0;
    spike = 1'b0;
    repeat (4) @(posedge clk);
    analog.set_vint(v0);
    #37.0;
    rst_n = 1'b1;
    wait (running);
  endtask

  task automatic run_to(int index);
    while (seq_index < index) begin
      #1000.0;
      if (running && $realtime - last_start_time > QUIET) begin
        fail($sformatf("no interval for %0.0f us at index %0d", QUIET / 1000.0, seq_index));
        return;
      end
    end
  endtask

  // Frame from interval base of the present restart: OUT edges exactly at
  // the phase and quarter boundaries, and the tester's ratio.
  task automatic decode(int base, int n, output int misses, output real ratio);
    int  want_index [9];
    int  want_value [9];
    real at [9];
    int  found;

    want_index = '{0, n / 4, n / 2, 3 * n / 4, n, 3 * n / 2, 2 * n, 5 * n / 2, 3 * n};
    want_value = '{1, 0, 1, 0, 1, 0, 1, 0, 1};
    misses = 0;
    found  = 0;
    for (int i = 0; i < edge_count; i++)
      if (edge_restart[i] == restart && edge_index[i] >= base && edge_index[i] <= base + 3 * n) begin
        if (found < 9 && edge_index[i] == base + want_index[found] && edge_value[i] == want_value[found])
          at[found] = edge_time[i];
        else
          misses++;
        found++;
      end
    if (found != 9)
      misses++;
    ratio = 0.0;
    if (misses == 0)
      ratio = ((at[6] - at[4]) - (at[4] - at[0])) / ((at[8] - at[6]) - (at[4] - at[0]));
  endtask

  function automatic logic ratio_ok(real ratio);
    return ratio > 32.0 * IMBALANCE - TOLERANCE && ratio < 32.0 * IMBALANCE + TOLERANCE;
  endfunction

  int    passed = 0, failed = 0;
  string current = "";

  task automatic report(string detail);
    if (errors == 0) begin
      passed++;
      $display("PASS  %-48s %s", current, detail);
    end else begin
      failed++;
      $display("FAIL  %-48s %s, %0d errors", current, detail, errors);
    end
    errors = 0;
  endtask

  // After a restart, the first frame and the next must decode with the
  // right M3.
  task automatic judge_restart(string what);
    int  misses;
    real first_ratio, ratio;

    run_to(2 * 96 + 1);
    decode(0, 32, misses, first_ratio);
    if (misses != 0 || !ratio_ok(first_ratio))
      fail($sformatf("frame 0 %s: %0d misses, ratio %0.7f", what, misses, first_ratio));
    decode(96, 32, misses, ratio);
    if (misses != 0 || !ratio_ok(ratio))
      fail($sformatf("frame 1 %s: %0d misses, ratio %0.7f", what, misses, ratio));
    report($sformatf("%0d start dumps, edge at %0.1f us, ratios %0.7f %0.7f", start_dumps,
                     (first_edge_time - request_time) / 1000.0, first_ratio, ratio));
  endtask

  // A hang counts as a failure of the case in progress.
  localparam real LIMIT = 100.0e6;  // ns

  initial begin
    #(LIMIT);
    failed++;
    $display("FAIL  %-48s timed out at %0.0f ms, later cases not run", current, LIMIT / 1.0e6);
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $stop(0);
  end

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  int   misses, trips_before, seq_before, forced_before;
  real  ratio;

  task automatic settle_on_start();
    @(posedge s);
    #1.0;
  endtask

  initial begin

    // reset and unknowns
    current = "reset: parked and no unknown output";
    #1.0 rst_n = 1'b0;
    #1.0;
    if ($isunknown(out))
      unknown_outputs++;
    if ($isunknown(out) || out !== {2'b00, !en, 16'b0000_0000_0000_0000})
      fail($sformatf("outputs at reset %b", out));
    repeat (3) @(posedge clk);
    en    = 1'b0;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1.0;
    if (out !== 19'b001_0000_0000_0000_0000)
      fail($sformatf("outputs with EN low %b", out));
    reset_and_run(analog.vcm);
    repeat (12) @(posedge clk);
    report("RST_N low, then EN low");

    // two fast frames
    current = "fast frames: offset, signal, reference";
    reset_and_run(analog.vcm);
    run_to(2 * 96);
    settle_on_start();
    if (trips - framed_trips != seq_index)
      fail($sformatf("%0d trips for %0d intervals", trips - trips_before, seq_index));
    decode(0, 32, misses, ratio);
    if (misses != 0 || !ratio_ok(ratio))
      fail($sformatf("frame 0: %0d misses, ratio %0.7f", misses, ratio));
    decode(96, 32, misses, ratio);
    if (misses != 0 || !ratio_ok(ratio))
      fail($sformatf("frame 1: %0d misses, ratio %0.7f", misses, ratio));
    report($sformatf("32 intervals a phase, ratio %0.7f", ratio));

    // double pulse at a trip
    current = "cmp double pulse 20 ns apart";
    reset_and_run(analog.vcm);
    run_to(40);
    settle_on_start();
    trips_before = trips;
    seq_before   = seq_index;
    @(posedge cmp_model);
    #10.0 mask = 1'b1;
    #10.0 mask = 1'b0;
    run_to(2 * 96);
    settle_on_start();
    if (trips - trips_before != seq_index - seq_before)
      fail($sformatf("%0d trips for %0d intervals", trips - trips_before, seq_index - seq_before));
    decode(0, 32, misses, ratio);
    if (misses != 0 || !ratio_ok(ratio))
      fail($sformatf("frame 0: %0d misses, ratio %0.7f", misses, ratio));
    report($sformatf("one interval, ratio %0.7f", ratio));

    // A trip pulse of 60 ns, after which the comparator stays low until
    // the dump, or for 10 us when no dump comes.
    current = "cmp single 60 ns pulse";
    reset_and_run(analog.vcm);
    run_to(50);
    settle_on_start();
    trips_before = trips;
    seq_before   = seq_index;
    @(posedge cmp_model);
    #60.0 mask = 1'b1;
    fork
      @(negedge cmp_model);
      #10_000.0;
    join_any
    disable fork;
    mask = 1'b0;
    run_to(2 * 96);
    settle_on_start();
    if (trips - trips_before != seq_index - seq_before)
      fail($sformatf("%0d trips for %0d intervals", trips - trips_before, seq_index - seq_before));
    decode(0, 32, misses, ratio);
    if (misses != 0 || !ratio_ok(ratio))
      fail($sformatf("frame 0: %0d misses, ratio %0.7f", misses, ratio));
    report($sformatf("one interval, ratio %0.7f", ratio));

    // spurious pulse in step 9
    current = "cmp spurious 60 ns pulse while sampling";
    reset_and_run(analog.vcm);
    run_to(45);
    settle_on_start();
    #6000.0 spike = 1'b1;
    #60.0   spike = 1'b0;
    run_to(2 * 96 + 1);
    decode(96, 32, misses, ratio);
    if (misses != 0 || !ratio_ok(ratio))
      fail($sformatf("frame 1: %0d misses, ratio %0.7f", misses, ratio));
    report($sformatf("frame 1 ratio %0.7f", ratio));

    // comparator edge while the clear is applied, then CMP high for 20 us
    current = "cmp rising inside the latch clear";
    reset_and_run(analog.vcm);
    run_to(10);
    forced_before = forced;
    @(posedge s);
    repeat (10) @(posedge clk);
    #10.0     spike = 1'b1;
    #20_000.0 spike = 1'b0;
    run_to(2 * 96 + 1);
    if (forced == forced_before)
      fail("latch was not set from the clock domain");
    decode(96, 32, misses, ratio);
    if (misses != 0 || !ratio_ok(ratio))
      fail($sformatf("frame 1: %0d misses, ratio %0.7f", misses, ratio));
    report($sformatf("frame 1 ratio %0.7f", ratio));

    // EN low for 40 us from the dump of signal interval 12. The model holds
    // Vint while the bias is off, so it is put at the low rail, the worst
    // place that the integrator can be left in.
    current = "EN pulse mid-phase, integrator at its low rail";
    reset_and_run(analog.vcm);
    run_to(32 + 12);
    @(posedge dut.trip);
    #1000.0 en = 1'b0;
    #20_000.0 analog.set_vint(analog.vint_low);
    #20_000.0;
    en = 1'b1;
    wait (running);
    judge_restart("after EN");

    // RST_N low for 2 us in signal interval 20
    current = "RST_N pulse mid-phase";
    reset_and_run(analog.vcm);
    run_to(32 + 20);
    @(posedge s);
    #3000.0 rst_n = 1'b0;
    #2000.0 rst_n = 1'b1;
    wait (running);
    judge_restart("after RST_N");

    // starts with the integrator at either rail
    current = "start with the integrator at its low rail";
    reset_and_run(analog.vint_low);
    if (!cmp)
      fail("CMP low with Vint at the low rail");
    judge_restart("after the start");

    current = "start with the integrator at its high rail";
    reset_and_run(analog.vint_high);
    judge_restart("after the start");

    // The park holds Vint at VCM, so CMP is high at the release and the
    // recovery dumps come back to back.
    current = "start with CMP high at the release";
    reset_and_run(analog.vcm);
    if (!cmp)
      fail("CMP low with Vint parked at VCM");
    judge_restart("after the start");
    if (start_dumps < 2)
      fail($sformatf("%0d start dumps, a recovery and a priming interval at least", start_dumps));

    // RST_N low for 20 us with EN high. The model's park holds Vint, so it
    // is put at the low rail, where a park without the T-switch leaves it.
    current = "start at the low rail after a long RST_N";
    rst_n = 1'b0;
    en    = 1'b1;
    #10_000.0 analog.set_vint(analog.vint_low);
    #10_000.0;
    if (released !== 1'b0)
      fail("PARK not asserted in reset");
    rst_n = 1'b1;
    wait (running);
    judge_restart("after the start");

    // EN low for 20 us with RST_N high, from a running frame
    current = "start by EN";
    reset_and_run(analog.vcm);
    run_to(20);
    @(posedge s);
    #2000.0 en = 1'b0;
    #20_000.0;
    if (released !== 1'b0 || ena !== 1'b0)
      fail("PARK not asserted or bias on with EN low");
    en = 1'b1;
    wait (running);
    judge_restart("after EN");

    // FAST toggled 3 us into the first interval of every phase
    current = "FAST toggled at each phase boundary";
    fast = 1'b1;
    reset_and_run(analog.vcm);
    fork
      forever begin
        @(posedge s);
        if (model_count == 0 && start_step == RUNNING)
          #3000.0 fast = ~fast;
      end
      run_to(96 + 3072 + 96 + 1);
    join_any
    disable fork;
    decode(0, 32, misses, ratio);
    if (misses != 0 || !ratio_ok(ratio))
      fail($sformatf("frame 0 (N = 32): %0d misses, ratio %0.7f", misses, ratio));
    decode(96, 1024, misses, ratio);
    if (misses != 0 || !ratio_ok(ratio))
      fail($sformatf("frame 1 (N = 1024): %0d misses, ratio %0.7f", misses, ratio));
    decode(96 + 3072, 32, misses, ratio);
    if (misses != 0 || !ratio_ok(ratio))
      fail($sformatf("frame 2 (N = 32): %0d misses, ratio %0.7f", misses, ratio));
    fast = 1'b1;
    report("frames of 32, 1024 and 32 intervals a phase");

    // every sequence of the cases above
    current = "interval step timing";
    errors  = step_errors;
    report($sformatf("%0d sequences", sequences));

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);

    // Run with vvp -N, which turns this $stop into a non-zero exit.
    if (failed != 0)
      $stop(0);
    $finish(0);
  end

endmodule
