// ------------------------------------------------------------------------------
// kh_model_tb.sv  sweep and sine testbench of the model
// ------------------------------------------------------------------------------

module kh_model_tb;

  import kh_model::*;

  localparam int  SWEEP_LEVELS = 1025;
  localparam int  SINE_POINTS  = 4096;
  localparam int  SINE_CYCLES  = 2007;
  localparam real FULL_SCALE   = 4000.0;
  localparam real PI           = 3.14159265358979323846;

  string   params;
  string   men_text;
  string   mode;
  string   out;
  int      count;
  int      file;
  real     i_in;
  real     i_out;
  kh_cell  model;

  initial begin

    // Plusargs
    if (!$value$plusargs("params=%s", params)) $fatal(1, "kh_model_tb: +params=FILE is missing");
    if (!$value$plusargs("men=%s", men_text)) $fatal(1, "kh_model_tb: +men=0|1 is missing");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "kh_model_tb: +mode=sweep|sine is missing");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "kh_model_tb: +out=FILE is missing");
    if (men_text != "0" && men_text != "1") $fatal(1, "kh_model_tb: +men=%s is not 0 or 1", men_text);
    case (mode)
      "sweep":  count = SWEEP_LEVELS;
      "sine":   count = SINE_POINTS;
      default:  $fatal(1, "kh_model_tb: +mode=%s is not sweep or sine", mode);
    endcase

    model = new(params, men_text == "1");

    // Table
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "kh_model_tb: %s cannot be written", out);
    $fwrite(file, "# kernelhold table model_%s\n", mode);
    $fwrite(file, "# columns index in_na out_na\n");

    // The sine phase is reduced to one period first, so that late points
    // keep the accuracy of early ones.
    for (int n = 0; n < count; n++) begin
      if (mode == "sweep")
        i_in = -FULL_SCALE + 2.0 * FULL_SCALE * n / (SWEEP_LEVELS - 1);
      else
        i_in = FULL_SCALE * $sin(2.0 * PI * ((SINE_CYCLES * n) % SINE_POINTS) / SINE_POINTS);
      i_out = model.sample(i_in);
      $fwrite(file, "%0d %.6f %.6f\n", n, i_in, i_out);
    end

    $fwrite(file, "# end %0d\n", count);
    $fclose(file);
    $display("kh_model_tb: %s, %s, %0d points in %s", mode, model.summary(), count, out);
    $finish;
  end

endmodule
