// ------------------------------------------------------------------------------
// kh_cell_real.sv  kernelhold cell with real ports
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module kh_cell_real #(
  parameter string PARAMS  = "",
  parameter real   STEP_NS = 1.0
) (
  input  logic clk,
  input  logic men,
  input  real  i_in,
  output real  i_out
);

  import kh_model::*;

  // The switch instants come from the parameter file and may be zero. The
  // build treats every such delay as a possible #0 and schedules it
  // correctly, so its warning is switched off.
  // verilator lint_off ZERODLY

  kh_cell model;
  bit     tracking;
  bit     holding;
  real    level;
  real    reached;
  real    opened;

  function automatic kh_cell loaded();
    if (model == null) begin
      if (PARAMS == "") $fatal(1, "kh_cell_real %m: parameter PARAMS names no file");
      if (!(STEP_NS > 0.0)) $fatal(1, "kh_cell_real %m: STEP_NS %g is not positive", STEP_NS);
      model         = new(PARAMS, men);
      model.step_ns = STEP_NS;

      // Both instants are delays from a clock edge, which cannot be negative.
      if (model.s1_close_ns < 0.0 || model.s3_open_ns < 0.0)
        $fatal(1, "kh_cell_real %m: s1_close_ns %g and s3_open_ns %g must not be negative",
               model.s1_close_ns, model.s3_open_ns);
    end
    return model;
  endfunction

  initial begin
    tracking = 0;
    holding  = 0;
    level    = 0.0;
    reached  = 0.0;
    opened   = 0.0;
    i_out    = 0.0;
    void'(loaded());
  end

  // S1 closes, the output switch is open
  initial forever begin
    @(posedge clk);
    #(loaded().s1_close_ns);
    if (clk !== 1'b1) $fatal(1, "kh_cell_real %m: S1 closes after clk has fallen");
    holding  = 0;
    i_out    = 0.0;
    tracking = 1;
    reached  = $realtime;
    level    = i_in * 1.0e9;
    model.track(level, 0.0);
  end

  // The input holds each value until it changes, so the cell tracks the old
  // value up to the change. A change at the instant S3 opens then never
  // reaches the held sample, whichever process runs first.
  initial forever begin
    @(i_in);
    if (tracking) begin
      loaded().track(level, $realtime - reached);
      reached = $realtime;
      level   = i_in * 1.0e9;
      loaded().track(level, 0.0);
    end
  end

  // S3 opens. men is a static pin, read again at every hold, so a change
  // takes effect from the next held sample.
  initial forever begin
    @(negedge clk);
    #(loaded().s3_open_ns);
    if (clk !== 1'b0) $fatal(1, "kh_cell_real %m: S3 opens after clk has risen");
    if (tracking) begin
      model.track(level, $realtime - reached);
      if (men != model.men) model.miller(men);
      void'(model.hold());
      tracking = 0;
      holding  = 1;
      opened   = $realtime;
    end
  end

  // Held output with its drift, until S1 closes again
  initial forever begin
    wait (holding);
    while (holding) begin
      i_out = model.held_at($realtime - opened) * 1.0e-9;
      #(STEP_NS);
    end
  end

  // verilator lint_on ZERODLY

endmodule
