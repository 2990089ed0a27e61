// ------------------------------------------------------------------------------
// kh_chain_tb.sv  two real-port cells in a chain against the class
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module kh_chain_tb #(
  parameter string PARAMS = ""
);

  import kh_model::*;

  localparam real    PERIOD_NS  = 1000.0;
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
  real    window_start;
  real    expected;
  real    worst_match;
  real    worst_chain;
  real    worst_level;
  int     checked;
  int     misses;
  bit     a_ready;
  bit     b_sampling;

  assign clk_b = ~clk;

  kh_cell_real #(.PARAMS(PARAMS)) cell_a (.clk(clk),   .men(men), .i_in(source), .i_out(a_out));
  kh_cell_real #(.PARAMS(PARAMS)) cell_b (.clk(clk_b), .men(men), .i_in(a_out),  .i_out(b_out));

  function automatic real larger(real a, real b);
    return a > b ? a : b;
  endfunction

  function automatic real absolute(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic void miss(string text);
    $display("kh_chain_tb: miss at %.0f ns: %s", $realtime, text);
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
  // and the sine moves every nanosecond.
  initial begin
    clk         = 1'b0;
    men         = 1'b1;
    source      = 0.0;
    pattern     = '{4.0e-6, -4.0e-6, 0.0, 2.5e-6};
    a_held      = 0.0;
    a_level     = 0.0;
    worst_match = 0.0;
    worst_chain = 0.0;
    worst_level = 0.0;
    checked     = 0;
    misses      = 0;
    a_ready     = 0;
    b_sampling  = 0;
    if (PARAMS == "") $fatal(1, "kh_chain_tb: parameter PARAMS names no file");
    reference = new(PARAMS, men);

    for (int n = 0; n < PERIODS; n++) begin
      #(PERIOD_NS / 2.0) clk = 1'b1;
      #(PERIOD_NS / 2.0) clk = 1'b0;
    end
    #(PERIOD_NS / 2.0) clk = 1'b1;
    #2;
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
  // Checks
  // --------------------------------------------------------------------------

  // A delivers only while clk is low, B only while it is high.
  initial forever begin
    @(posedge clk);
    a_level = source;
    #(PERIOD_NS / 4.0);
    if (a_out != 0.0) miss($sformatf("A drives %g A while it samples", a_out));
  end

  initial forever begin
    @(posedge clk_b);
    window_start = $realtime;
    b_sampling   = 1;
    #(PERIOD_NS / 4.0);
    if (b_out != 0.0) miss($sformatf("B drives %g A while it samples", b_out));
  end

  // A's held sample, and its error on the levels
  initial forever begin
    @(negedge clk);
    #1;
    a_held  = a_out;
    a_ready = 1;
    if ($realtime > 2.5 * PERIOD_NS && $realtime < (2 + LEVELS) * PERIOD_NS + PERIOD_NS / 2.0) begin
      worst_level = larger(worst_level, absolute(a_held - a_level) * 1.0e9);
      if (absolute(a_held - a_level) * 1.0e9 > GAIN_ERROR * absolute(a_level) * 1.0e9 + BUDGET_NA)
        miss($sformatf("A holds %.4f nA for %.4f nA", a_held * 1.0e9, a_level * 1.0e9));
    end
  end

  // B against the class over B's window, and against A. The class follows
  // every window of B, those before A's first sample included.
  initial forever begin
    @(negedge clk_b);
    #1;
    if (b_sampling) begin
      reference.track(a_held * 1.0e9, 0.0);
      reference.track(a_held * 1.0e9, $realtime - 1.0 - window_start);
      expected    = reference.hold();
      b_sampling  = 0;
      worst_match = larger(worst_match, absolute(b_out * 1.0e9 - expected));
      if (absolute(b_out * 1.0e9 - expected) > MATCH_NA)
        miss($sformatf("B holds %.9f nA, the class %.9f nA", b_out * 1.0e9, expected));
      if (a_ready) begin
        worst_chain = larger(worst_chain, absolute(b_out - a_held) * 1.0e9);
        if (absolute(b_out - a_held) * 1.0e9 > GAIN_ERROR * absolute(a_held) * 1.0e9 + BUDGET_NA)
          miss($sformatf("B holds %.4f nA for A's %.4f nA", b_out * 1.0e9, a_held * 1.0e9));
        checked++;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Result
  // --------------------------------------------------------------------------

  task automatic report();
    $display("kh_chain_tb: %s", reference.summary());
    $display("kh_chain_tb: %0d samples of B, worst %.3g nA from the class, %.4f nA from A",
             checked, worst_match, worst_chain);
    $display("kh_chain_tb: worst error of A on the levels %.4f nA", worst_level);
    if (checked != PERIODS) miss($sformatf("%0d samples of B checked, not %0d", checked, PERIODS));
    if (misses > 0) $fatal(1, "kh_chain_tb: %0d misses", misses);
    $display("kh_chain_tb: pass");
    $finish;
  endtask

endmodule
