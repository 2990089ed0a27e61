// ------------------------------------------------------------------------------
// kh_chain_tb.sv  two real-port cells in a chain against the class
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module kh_chain_tb #(
  parameter string PARAMS = ""
);

  import kh_model::*;

  // Delays taken from the parameter file may be zero, as in kh_cell_real.
  // verilator lint_off ZERODLY

  localparam real    PERIOD_NS  = 1000.0;
  localparam real    STEP_NS    = 1.0;
  localparam real    FULL_SCALE = 4.0e-6;
  localparam int     LEVELS     = 4;
  localparam int     POINTS     = 64;
  localparam int     CYCLES     = 31;
  localparam int     PERIODS    = 2 + LEVELS + POINTS;
  localparam longint SINE_NS    = 64000;
  localparam real    PI         = 3.14159265358979323846;

  // Budget of one cell: gain within 0.5 % and 6 nA of signal-dependent error.
  // B's output goes to amperes and back, which costs a few units in the last
  // place, so its match with the class is judged to a femtoampere.
  localparam real    GAIN_ERROR = 0.005;
  localparam real    BUDGET_NA  = 6.0;
  localparam real    MATCH_NA   = 1.0e-6;

  logic   clk;
  logic   clk_b;
  logic   men;
  real    source;
  real    a_out;
  real    b_out;

  kh_cell reference;
  real    pattern[LEVELS];
  real    a_held;
  real    a_level;
  real    b_level;
  real    b_reached;
  real    expected;
  real    worst_match;
  real    worst_chain;
  real    worst_level;
  int     a_holds;
  int     compared;
  int     checked;
  int     misses;
  bit     a_tracking;
  bit     a_ready;
  bit     b_sampling;
  bit     b_holding;
  bit     b_read;

  assign clk_b = ~clk;

  kh_cell_real #(.PARAMS(PARAMS), .STEP_NS(STEP_NS))
    cell_a (.clk(clk),   .men(men), .i_in(source), .i_out(a_out));
  kh_cell_real #(.PARAMS(PARAMS), .STEP_NS(STEP_NS))
    cell_b (.clk(clk_b), .men(men), .i_in(a_out),  .i_out(b_out));

  function automatic real larger(real a, real b);
    return a > b ? a : b;
  endfunction

  function automatic real absolute(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic void miss(string text);
    $display("kh_chain_tb: miss at %.1f ns: %s", $realtime, text);
    misses++;
  endfunction

  // Full-scale sine at nanosecond k, its phase reduced to one record first
  function automatic real sine(longint k);
    longint turns;

    turns = (CYCLES * k) % SINE_NS;
    return FULL_SCALE * $sin(2.0 * PI * turns / SINE_NS);
  endfunction

  // --------------------------------------------------------------------------
  // Clock and input
  // --------------------------------------------------------------------------

  // Two idle periods, the four levels of the power-up pattern, then a
  // full-scale sine of 31 cycles in 64 periods. Levels change while A holds,
  // and the sine moves every nanosecond. One more period lets B hold the
  // last sample of A, and the run ends once B has delivered it.
  initial begin
    clk         = 1'b0;
    men         = 1'b1;
    source      = 0.0;
    pattern     = '{4.0e-6, -4.0e-6, 0.0, 2.5e-6};
    a_held      = 0.0;
    a_level     = 0.0;
    b_level     = 0.0;
    b_reached   = 0.0;
    worst_match = 0.0;
    worst_chain = 0.0;
    worst_level = 0.0;
    a_holds     = 0;
    compared    = 0;
    checked     = 0;
    misses      = 0;
    a_tracking  = 0;
    a_ready     = 0;
    b_sampling  = 0;
    b_holding   = 0;
    b_read      = 0;
    if (PARAMS == "") $fatal(1, "kh_chain_tb: parameter PARAMS names no file");
    reference = new(PARAMS, men);
    reference.step_ns = STEP_NS;

    // The outputs are checked a quarter period after each rising edge, so S1
    // must have closed by then, and each cell's reading instant must fall
    // inside its own hold.
    if (reference.s1_close_ns >= PERIOD_NS / 4.0)
      $fatal(1, "kh_chain_tb: s1_close_ns %g is past the quarter period", reference.s1_close_ns);
    if (reference.s3_open_ns + reference.hold_ns + STEP_NS / 2.0
        >= PERIOD_NS / 2.0 + reference.s1_close_ns)
      $fatal(1, "kh_chain_tb: hold_ns %g runs past the next S1 closing", reference.hold_ns);

    for (int n = 0; n <= PERIODS; n++) begin
      #(PERIOD_NS / 2.0) clk = 1'b1;
      #(PERIOD_NS / 2.0) clk = 1'b0;
    end
    #(reference.s1_close_ns + STEP_NS);
    report();
  end

  initial begin
    #(2.0 * PERIOD_NS + PERIOD_NS / 4.0);
    for (int n = 0; n < LEVELS; n++) begin
      source = pattern[n];
      #(PERIOD_NS);
    end
    for (longint k = 0; k < SINE_NS; k++) begin
      source = sine(k);
      #1;
    end
  end

  // --------------------------------------------------------------------------
  // Cell A
  // --------------------------------------------------------------------------

  initial forever begin
    @(posedge clk);
    #(reference.s1_close_ns);
    a_level    = source;
    a_tracking = 1;
    #(PERIOD_NS / 4.0 - reference.s1_close_ns);
    if (a_out != 0.0) miss($sformatf("A drives %g A while it samples", a_out));
  end

  // A's output at the reading instant, and its error on the levels
  initial forever begin
    @(negedge clk);
    #(reference.s3_open_ns);
    if (a_tracking) begin
      a_tracking = 0;
      #(reference.hold_ns + STEP_NS / 2.0);
      a_held  = a_out;
      a_ready = 1;
      if (a_holds >= 2 && a_holds < 2 + LEVELS) begin
        worst_level = larger(worst_level, absolute(a_held - a_level) * 1.0e9);
        if (absolute(a_held - a_level) * 1.0e9 > GAIN_ERROR * absolute(a_level) * 1.0e9 + BUDGET_NA)
          miss($sformatf("A holds %.4f nA for %.4f nA", a_held * 1.0e9, a_level * 1.0e9));
      end
      a_holds++;
    end
  end

  // --------------------------------------------------------------------------
  // Cell B against the class
  // --------------------------------------------------------------------------

  // The class takes B's input as B does, on the same edges, so it follows
  // every window of B, those before A's first sample included.
  initial forever begin
    @(posedge clk_b);
    #(reference.s1_close_ns);
    b_holding  = 0;
    b_sampling = 1;
    b_reached  = $realtime;
    b_level    = a_out * 1.0e9;
    reference.track(b_level, 0.0);
    #(PERIOD_NS / 4.0 - reference.s1_close_ns);
    if (b_out != 0.0) miss($sformatf("B drives %g A while it samples", b_out));
  end

  initial forever begin
    @(a_out);
    if (b_sampling) begin
      reference.track(b_level, $realtime - b_reached);
      b_reached = $realtime;
      b_level   = a_out * 1.0e9;
      reference.track(b_level, 0.0);
    end
  end

  // B's output is compared with the class half a step after each of its
  // updates, and with A at the reading instant.
  initial forever begin
    @(negedge clk_b);
    #(reference.s3_open_ns);
    if (b_sampling) begin
      reference.track(b_level, $realtime - b_reached);
      void'(reference.hold());
      b_sampling = 0;
      b_holding  = 1;
      b_read     = 0;
      #(STEP_NS / 2.0);
      for (int k = 0; b_holding; k++) begin
        expected    = reference.held_at(k * STEP_NS);
        worst_match = larger(worst_match, absolute(b_out * 1.0e9 - expected));
        compared++;
        if (absolute(b_out * 1.0e9 - expected) > MATCH_NA)
          miss($sformatf("B holds %.9f nA, the class %.9f nA", b_out * 1.0e9, expected));
        if (!b_read && (k + 1) * STEP_NS > reference.hold_ns) begin
          b_read = 1;
          if (a_ready) chain();
        end
        #(STEP_NS);
      end
    end
  end

  function automatic void chain();
    worst_chain = larger(worst_chain, absolute(b_out - a_held) * 1.0e9);
    if (absolute(b_out - a_held) * 1.0e9 > GAIN_ERROR * absolute(a_held) * 1.0e9 + BUDGET_NA)
      miss($sformatf("B holds %.4f nA for A's %.4f nA", b_out * 1.0e9, a_held * 1.0e9));
    checked++;
  endfunction

  // --------------------------------------------------------------------------
  // Result
  // --------------------------------------------------------------------------

  task automatic report();
    $display("kh_chain_tb: %s", reference.summary());
    $display("kh_chain_tb: %0d samples of B, worst %.3g nA from the class, %.4f nA from A",
             checked, worst_match, worst_chain);
    $display("kh_chain_tb: %0d held outputs of B compared with the class", compared);
    $display("kh_chain_tb: worst error of A on the levels %.4f nA", worst_level);
    if (checked != PERIODS) miss($sformatf("%0d samples of B checked, not %0d", checked, PERIODS));
    if (misses > 0) $fatal(1, "kh_chain_tb: %0d misses", misses);
    $display("kh_chain_tb: pass");
    $finish;
  endtask

  // verilator lint_on ZERODLY

endmodule
