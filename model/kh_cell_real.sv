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

  kh_cell model;
  bit     tracking;
  real    level;
  real    reached;
  real    held;

  function automatic kh_cell loaded();
    if (model == null) begin
      if (PARAMS == "") $fatal(1, "kh_cell_real %m: parameter PARAMS names no file");
      model         = new(PARAMS, men);
      model.step_ns = STEP_NS;
    end
    return model;
  endfunction

  initial begin
    tracking = 0;
    level    = 0.0;
    reached  = 0.0;
    held     = 0.0;
    i_out    = 0.0;
    void'(loaded());
  end

  // Sampling starts
  initial forever begin
    @(posedge clk);
    i_out    = 0.0;
    tracking = 1;
    reached  = $realtime;
    level    = i_in * 1.0e9;
    loaded().track(level, 0.0);
  end

  // The input holds each value until it changes, so the cell tracks the old
  // value up to the change. A change on the falling edge then never reaches
  // the held sample, whichever process runs first, as the previous cell's
  // output switch opens after this cell's sampling switch.
  initial forever begin
    @(i_in);
    if (tracking) begin
      loaded().track(level, $realtime - reached);
      reached = $realtime;
      level   = i_in * 1.0e9;
      loaded().track(level, 0.0);
    end
  end

  // Hold and deliver. men is a static pin, read again at every hold, so a
  // change takes effect from the next held sample.
  initial forever begin
    @(negedge clk);
    if (tracking) begin
      loaded().track(level, $realtime - reached);
      if (men != model.men) model.miller(men);
      held     = model.hold();
      tracking = 0;
    end
    i_out = held * 1.0e-9;
  end

endmodule
