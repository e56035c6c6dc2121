// ---------------------------------------------------------------------------
// sequencer.sv  phase sequencer and trip latch
// ---------------------------------------------------------------------------

module sequencer (
  input  logic [4:0]  in,
  output logic [18:0] out
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  // phase numbers
  localparam logic [1:0] SIGNAL    = 2'd1;
  localparam logic [1:0] REFERENCE = 2'd2;
  localparam logic [1:0] OFFSET    = 2'd3;

  // clocks after s rises
  localparam logic [4:0] DUMP      = 5'd2;
  localparam logic [4:0] CLEAR     = 5'd10;
  localparam logic [4:0] SAMPLE    = 5'd11;
  localparam logic [4:0] RELEASE   = 5'd12;
  localparam logic [4:0] SELECT    = 5'd13;
  localparam logic [4:0] READY     = 5'd21;

  // Clocks from the reset release to the first interval. 80 clocks are
  // 18.2 us even with the clock 10 % fast, past the 16 us that the bias and
  // VCM need to settle after EN.
  localparam logic [6:0] WAIT      = 7'd80;

  // start steps after a release
  localparam logic [1:0] RECOVERY  = 2'd0;
  localparam logic [1:0] RECOVERED = 2'd1;
  localparam logic [1:0] PRIMING   = 2'd2;
  localparam logic [1:0] RUNNING   = 2'd3;

  // ---------------------------------------------------------------------------
  // Ports
  // ---------------------------------------------------------------------------

  logic clk, rst_n, en, fast, cmp;

  assign {clk, rst_n, en, fast, cmp} = in;

  logic       released, out_pin, power_down, s, up_open, dn;
  logic [4:1] sel;
  logic [8:0] tap;

  // UP is kept and sent as its complement, and PARK as released, so every
  // output of the parked state is zero. d_cosim and Verilator start from
  // zeros before the first reset edge, and the analog side then sees no
  // glitch.
  assign out = {released, out_pin, power_down, s, up_open, dn, sel, tap};

  // ---------------------------------------------------------------------------
  // Reset
  // ---------------------------------------------------------------------------

  // EN low is a reset like RST_N. Both assert at once and release on the
  // second clock. The bias power-down follows EN alone, unclocked, so a
  // reset by RST_N keeps the integrator biased near its operating point.
  // It is active high so that an all-zero output word leaves the bias on.
  logic reset_request_n, reset_meta_n, reset_n;

  assign reset_request_n = rst_n & en;

  always_ff @(posedge clk or negedge reset_request_n)
    if (!reset_request_n) {reset_n, reset_meta_n} <= 2'b00;
    else                  {reset_n, reset_meta_n} <= {reset_meta_n, 1'b1};

  assign power_down = ~en;

  // ---------------------------------------------------------------------------
  // Trip latch and OUT
  // ---------------------------------------------------------------------------

  logic trip_edge, trip_force, trip, clear_n, level_next;

  // set by the comparator edge itself, so later edges find it set
  always_ff @(posedge cmp or negedge clear_n)
    if (!clear_n) trip_edge <= 1'b0;
    else          trip_edge <= 1'b1;

  // A comparator edge that arrives while the clear is applied is lost, and
  // so is one that came during reset. trip_force sets the latch from the
  // clock domain when CMP is found high with the latch clear, so the
  // sequencer cannot wait for an edge that will never come.
  assign trip = trip_edge | trip_force;

  // OUT loads a prepared level and never toggles. level_next moves only with
  // the selection, well before the trip that reads it, so OUT sees a settled
  // level.
  always_ff @(posedge trip or negedge reset_n)
    if (!reset_n) out_pin <= 1'b0;
    else          out_pin <= level_next;

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  logic [1:0] trip_sync, cmp_sync, fast_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trip_sync <= 2'b00;
      cmp_sync  <= 2'b00;
      fast_sync <= 2'b00;
    end else begin
      trip_sync <= {trip_sync[0], trip};
      cmp_sync  <= {cmp_sync[0],  cmp};
      fast_sync <= {fast_sync[0], fast};
    end

  // ---------------------------------------------------------------------------
  // Interval selection
  // ---------------------------------------------------------------------------

  logic [1:0] phase, phase_next, start_step;
  logic [9:0] count, count_next;
  logic       fast_mode, last_interval, recovering;

  assign last_interval = fast_mode ? &count[4:0] : &count;
  assign recovering    = start_step == RECOVERY || start_step == RECOVERED;

  // Until the frame runs, every selection is that of offset interval 0.
  always_comb begin
    phase_next = phase;
    count_next = count + 10'd1;
    if (start_step != RUNNING) begin
      phase_next = OFFSET;
      count_next = '0;
    end else if (last_interval) begin
      count_next = '0;
      case (phase)
        OFFSET:  phase_next = SIGNAL;
        SIGNAL:  phase_next = REFERENCE;
        default: phase_next = OFFSET;
      endcase
    end
  end

  // pair k = count mod 32 picks Ci k mod 4 + 1 and piece k div 4 + 1
  function automatic logic [4:1] select_caps(logic [1:0] p, logic [1:0] cap);
    case (p)
      SIGNAL:    return 4'b1111;
      REFERENCE: return 4'b0001 << cap;
      default:   return 4'b0000;
    endcase
  endfunction

  function automatic logic [8:0] select_tap(logic [1:0] p, logic [2:0] piece);
    case (p)
      SIGNAL:    return 9'b0_0000_0001;
      REFERENCE: return 9'b0_0000_0010 << piece;
      default:   return 9'b0_0000_0000;
    endcase
  endfunction

  // offset intervals flip OUT every N/4, the others every N/2
  logic half_next, quarter_next, level_new;

  assign half_next    = fast_mode ? count_next[4] : count_next[9];
  assign quarter_next = fast_mode ? count_next[3] : count_next[8];
  assign level_new    = (phase_next == OFFSET) ? !quarter_next : !half_next;

  // ---------------------------------------------------------------------------
  // Interval sequence
  // ---------------------------------------------------------------------------

  logic [4:0] seq_clock, seq_clock_next;
  logic [6:0] wait_count;
  logic       start, clearing, waiting, waited;

  assign seq_clock_next = seq_clock + 5'd1;
  assign waited         = wait_count == WAIT;
  assign start          = trip_sync[1] && seq_clock == READY && waited;
  assign waiting        = seq_clock > SELECT;

  // The clear is skipped while CMP is still high, so an integrator below
  // threshold gets back-to-back dumps instead of a deadlock.
  assign clearing = seq_clock_next == CLEAR && !cmp_sync[1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      seq_clock  <= SELECT;
      wait_count <= '0;
      released   <= 1'b0;
      start_step <= RECOVERY;
      s          <= 1'b0;
      up_open    <= 1'b0;
      dn         <= 1'b0;
      sel        <= '0;
      tap        <= '0;
      phase      <= OFFSET;
      count      <= '0;
      fast_mode  <= 1'b1;
      level_next <= 1'b0;
      clear_n    <= 1'b0;
      trip_force <= 1'b0;
    end else begin

      // wait and park
      if (!waited)
        wait_count <= wait_count + 7'd1;

      // PARK falls with the first s, so VINT has no time to ramp down
      // before S2 first closes. With CMP already low the wait ends at once.
      if (start || (waited && !cmp_sync[1]))
        released <= 1'b1;

      // step counter
      if (start)
        seq_clock <= '0;
      else if (seq_clock != READY)
        seq_clock <= seq_clock_next;

      // switch steps
      if (start)
        s <= 1'b1;

      if (seq_clock_next == DUMP) begin
        up_open <= 1'b1;
        dn <= 1'b1;
      end

      if (seq_clock_next == SAMPLE)
        s <= 1'b0;

      // DOWN opens a clock before the selection moves. A plate still held
      // by DOWN would follow its lower node to VSS and kick X below VSS.
      if (seq_clock_next == RELEASE)
        dn <= 1'b0;

      // UP closes with the selection, so every plate moves to its new
      // upper node in one step while S1 holds X
      if (seq_clock_next == SELECT) begin
        up_open    <= 1'b0;
        phase      <= phase_next;
        count      <= count_next;
        sel        <= select_caps(phase_next, count_next[1:0]);
        tap        <= select_tap(phase_next, count_next[4:2]);
        level_next <= level_new && !recovering;
      end

      // The recovery dumps hold OUT low and count nothing. The first
      // interval whose clear finds CMP low ends them, and its trip starts
      // one priming interval, so the frame's first edge comes from a
      // genuine trip after an ordinary dump and ramp.
      if (clearing && start_step == RECOVERY)
        start_step <= RECOVERED;

      if (seq_clock_next == SELECT)
        case (start_step)
          RECOVERED: start_step <= PRIMING;
          PRIMING:   start_step <= RUNNING;
          default:   ;
        endcase

      // trip latch control
      clear_n <= !clearing;

      if (clearing)
        trip_force <= 1'b0;
      else if (waiting && cmp_sync[1] && !trip_sync[1])
        trip_force <= 1'b1;

      // FAST is followed until the first interval of the frame starts
      if (phase == OFFSET && count == '0 && waiting)
        fast_mode <= fast_sync[1];
    end

endmodule
