// ------------------------------------------------------------------------------
// kh_model_tb.sv  sweep and sine testbench of the model
// ------------------------------------------------------------------------------

module kh_model_tb;

  import kh_model::*;

  localparam int  SWEEP_LEVELS = 1025;
  localparam int  MAX_POINTS   = 65536;
  localparam real PERIOD_NS    = 1000.0;
  localparam real FULL_SCALE   = 4000.0;
  localparam real PI           = 3.14159265358979323846;

  string   params;
  string   men_text;
  string   mode;
  string   out;
  string   hold_text;
  bit      hold_given;
  real     hold_ns;
  int      points;
  int      cycles;
  int      count;
  int      steps;
  int      file;
  real     h;
  real     i_in;
  real     i_out;
  real     cm_na;
  real     dm_na;
  kh_cell  model;

  // Whole positive number from a plusarg, or the default when it is absent.
  function automatic int whole(string name, int fallback);
    string text;
    int    value = 0;

    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (text.len() == 0 || text.len() > 9)
      $fatal(1, "kh_model_tb: +%s=%s is not a count", name, text);
    for (int k = 0; k < text.len(); k++) begin
      if (!is_digit(text.getc(k))) $fatal(1, "kh_model_tb: +%s=%s is not a count", name, text);
      value = 10 * value + int'(text.getc(k)) - int'("0");
    end
    return value;
  endfunction

  // Sine input at offset_ns from sample n. The phase is reduced to one
  // period first, so that late points keep the accuracy of early ones.
  function automatic real sine(int n, real offset_ns);
    longint turns;

    turns = (longint'(cycles) * longint'(n)) % longint'(points);
    return FULL_SCALE * $sin(2.0 * PI * (turns + cycles * offset_ns / PERIOD_NS) / points);
  endfunction

  initial begin

    // Plusargs
    if (!$value$plusargs("params=%s", params)) $fatal(1, "kh_model_tb: +params=FILE is missing");
    if (!$value$plusargs("men=%s", men_text)) $fatal(1, "kh_model_tb: +men=0|1 is missing");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "kh_model_tb: +mode=sweep|sine|inject is missing");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "kh_model_tb: +out=FILE is missing");
    if (men_text != "0" && men_text != "1") $fatal(1, "kh_model_tb: +men=%s is not 0 or 1", men_text);
    points = whole("points", 4096);
    cycles = whole("cycles", 2007);
    case (mode)
      "sweep", "inject": begin
        if ($test$plusargs("points=") || $test$plusargs("cycles="))
          $fatal(1, "kh_model_tb: +points and +cycles apply to the sine only");
        count = SWEEP_LEVELS;
      end
      "sine": begin
        if (points < 64 || points > MAX_POINTS || (points & (points - 1)) != 0)
          $fatal(1, "kh_model_tb: +points=%0d must be a power of two from 64 to %0d",
                 points, MAX_POINTS);
        if (cycles % 2 == 0 || cycles >= points / 2)
          $fatal(1, "kh_model_tb: +cycles=%0d must be odd and below %0d", cycles, points / 2);
        count = points;
      end
      default: $fatal(1, "kh_model_tb: +mode=%s is not sweep, sine or inject", mode);
    endcase
    hold_given = $value$plusargs("hold_ns=%s", hold_text);
    if (hold_given) begin
      if (mode != "sweep") $fatal(1, "kh_model_tb: +hold_ns applies to the sweep only");
      hold_ns = number(hold_text, "kh_model_tb: +hold_ns");
      if (!(hold_ns > 0.0)) $fatal(1, "kh_model_tb: +hold_ns=%s is not positive", hold_text);
    end

    model = new(params, men_text == "1");
    if (model.sample_ns >= PERIOD_NS)
      $fatal(1, "kh_model_tb: sampling window of %g ns does not fit the %g ns period",
             model.sample_ns, PERIOD_NS);
    if (!hold_given) hold_ns = model.hold_ns;

    // Table
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "kh_model_tb: %s cannot be written", out);
    $fwrite(file, "# kernelhold table model_%s\n", mode);
    if (mode == "inject") $fwrite(file, "# columns index in_na cm_na dm_na\n");
    else $fwrite(file, "# columns index in_na out_na\n");

    // Sample n is taken at n periods. A sweep level is set while the cell
    // holds and read hold_ns after S3 opens, and the sine moves through each
    // window.
    steps = int'($ceil(model.sample_ns / model.step_ns - 1.0e-9));
    h     = model.sample_ns / steps;
    for (int n = 0; n < count; n++) begin
      case (mode)
        "sweep": begin
          i_in = -FULL_SCALE + 2.0 * FULL_SCALE * n / (SWEEP_LEVELS - 1);
          void'(model.sample(i_in));
          i_out = model.held_at(hold_ns);
          $fwrite(file, "%0d %.6f %.6f\n", n, i_in, i_out);
        end
        "inject": begin
          i_in = -FULL_SCALE + 2.0 * FULL_SCALE * n / (SWEEP_LEVELS - 1);
          model.injection(i_in / 1000.0, cm_na, dm_na);
          $fwrite(file, "%0d %.6f %.6f %.6f\n", n, i_in, cm_na, dm_na);
        end
        default: begin
          model.track(sine(n, -steps * h), 0.0);
          for (int k = 1; k <= steps; k++) model.track(sine(n, -(steps - k) * h), h);
          i_in  = sine(n, 0.0);
          i_out = model.hold();
          $fwrite(file, "%0d %.6f %.6f\n", n, i_in, i_out);
        end
      endcase
    end

    $fwrite(file, "# end %0d\n", count);
    $fclose(file);
    $display("kh_model_tb: %s, %s, %0d points in %s", mode, model.summary(), count, out);
    $finish;
  end

endmodule
