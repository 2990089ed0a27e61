// ------------------------------------------------------------------------------
// kh_model.sv  real-number model of the kernelhold cell
// ------------------------------------------------------------------------------

package kh_model;

  typedef string words_t[$];
  typedef real   coefficients_t[$];

  // ----------------------------------------------------------------------------
  // Parameter file helpers
  // ----------------------------------------------------------------------------

  function automatic words_t split(string line);
    words_t words;
    string  word = "";
    byte    character;

    for (int k = 0; k < line.len(); k++) begin
      character = line.getc(k);
      if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(character)};
      end
    end
    if (word.len() > 0) words.push_back(word);
    return words;
  endfunction

  function automatic string concat(words_t words);
    string text = "";

    foreach (words[k]) text = k == 0 ? words[k] : {text, " ", words[k]};
    return text;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Plain decimal or exponent form only. atoreal() alone would read "1.5x"
  // as 1.5 and "abc" as 0, so the text is checked first.
  function automatic real number(string text, string where);
    int  k        = 0;
    int  digits   = 0;
    int  exponent = 0;
    real value;

    if (k < text.len() && (text.getc(k) == "+" || text.getc(k) == "-")) k++;
    while (k < text.len() && is_digit(text.getc(k))) begin
      k++;
      digits++;
    end
    if (k < text.len() && text.getc(k) == ".") begin
      k++;
      while (k < text.len() && is_digit(text.getc(k))) begin
        k++;
        digits++;
      end
    end
    if (digits > 0 && k < text.len() && (text.getc(k) == "e" || text.getc(k) == "E")) begin
      k++;
      if (k < text.len() && (text.getc(k) == "+" || text.getc(k) == "-")) k++;
      while (k < text.len() && is_digit(text.getc(k))) begin
        k++;
        exponent++;
      end
      if (exponent == 0) digits = 0;
    end
    if (digits == 0 || k != text.len()) $fatal(1, "%s: '%s' is not a number", where, text);

    value = text.atoreal();
    if (value != value || value > 1.0e300 || value < -1.0e300)
      $fatal(1, "%s: '%s' is not a finite number", where, text);
    return value;
  endfunction

  function automatic coefficients_t coefficients(words_t words, string where);
    coefficients_t values;

    if (words.size() < 3 || words.size() > 10)
      $fatal(1, "%s: poly %s needs 1 to 8 coefficients, not %0d", where, words[1], words.size() - 2);
    for (int k = 2; k < words.size(); k++) values.push_back(number(words[k], where));
    return values;
  endfunction

  // Coefficients in ascending powers of x.
  function automatic real poly(const ref coefficients_t c, input real x);
    real sum = 0.0;

    for (int k = c.size() - 1; k >= 0; k--) sum = sum * x + c[k];
    return sum;
  endfunction

  // ----------------------------------------------------------------------------
  // Cell
  // ----------------------------------------------------------------------------

  class kh_cell;

    // Corner parameters
    string         corner;
    real           c_g_ff;
    real           s1_close_ns;
    real           s3_open_ns;
    real           hold_ns;
    real           a_dm;
    real           c1_ff;
    real           c3_ff;
    real           co1_ff;
    real           co2_ff;
    real           cg_ff;
    coefficients_t gm_p_us;
    coefficients_t gm_n_us;
    coefficients_t dq_fc;
    coefficients_t dvcm_on_uv;
    coefficients_t dvcm_off_uv;
    coefficients_t dvdm_on_uv;
    coefficients_t drift_on_na_us;
    coefficients_t drift_off_na_us;
    coefficients_t gain;

    // Static pin and state
    string         parameter_file;
    bit            men;
    real           sample_ns;
    real           c_off_ff;
    real           c_m_ff;
    real           step_ns;
    real           side_p;
    real           side_n;
    real           last_in;
    bit            fresh;
    real           held_na;
    real           drift_na_us;

    function new(string path, bit enable);
      parameter_file = path;
      load(path);
      miller(enable);

      step_ns     = 1.0;
      side_p      = 0.0;
      side_n      = 0.0;
      last_in     = 0.0;
      fresh       = 1;
      held_na     = 0.0;
      drift_na_us = 0.0;
    endfunction

    function void miller(bit enable);
      men = enable;

      // Hold capacitance with Miller on, equation (7) in section IV.B of "A Fully
      // Differential CMOS Current Memory Cell for Space-Embedded Analog-to-Digital
      // Converters". Its journal has withdrawn that article. The technique itself
      // is from "Precise CMOS Current Sample/Hold Circuits Using Differential
      // Clock Feedthrough Attenuation Techniques" (IEEE JSSC, 1995).
      // a_dm, the differential output over the differential input, is the gain
      // from a gate's X to its own Y, which the equation writes as A_d / 2. The
      // cell's gate capacitance in hold at 1 kHz agrees with that reading.
      // C_M goes to the summary only. The Miller-on step is measured in the rig
      // instead (dvdm_on_uv), because S3 restores in hold the charge that it
      // froze on X.
      c_off_ff = cg_ff + c1_ff + c3_ff;
      c_m_ff   = c_off_ff;
      if (men)
        c_m_ff += (a_dm * c3_ff - c1_ff)
                / (co1_ff + c1_ff + (1.0 + a_dm) * co2_ff) * c1_ff;
      if (!(c_off_ff > 0.0 && c_off_ff < 1.0e300))
        $fatal(1, "%s: hold capacitance %g fF with Miller off is not positive",
               parameter_file, c_off_ff);
    endfunction

    function string summary();
      return $sformatf("corner %s, men %0d, C_M %.3f fF, tau_p %.3f ns, tau_n %.3f ns at zero",
                       corner, men, c_m_ff, tau(1, 0.0), tau(0, 0.0));
    endfunction

    // --------------------------------------------------------------------------
    // Tracking
    // --------------------------------------------------------------------------

    // Time constant of one side at the differential level x (uA) that its
    // own current stands for.
    function real tau(bit p_side, real x);
      real gm;

      gm = p_side ? poly(gm_p_us, x) : poly(gm_n_us, x);
      if (!(gm > 0.0 && gm < 1.0e300))
        $fatal(1, "%s: gm_%s %g uS at %g uA is not positive",
               parameter_file, p_side ? "p" : "n", gm, x + 0.0);
      return c_g_ff / gm;
    endfunction

    // Exact first-order response to an input that moves linearly from one
    // value to the other over h.
    function real settle(real state, real from, real to, real h, real time_constant);
      real decay;

      decay = $exp(-h / time_constant);
      return to + (state - from) * decay - (to - from) * time_constant / h * (1.0 - decay);
    endfunction

    // Side p follows half the input and side n minus half. The time constant
    // is taken again at the midpoint of each sub-step.
    function real advance(bit p_side, real state, real from, real to, real h);
      real scale;
      real guess;

      scale = p_side ? 2.0e-3 : -2.0e-3;
      guess = settle(state, from, to, h, tau(p_side, scale * state));
      return settle(state, from, to, h, tau(p_side, scale * (state + guess) / 2.0));
    endfunction

    // Tracks for dt_ns while the input moves linearly from the previous
    // call's value to i_in_na, in sub-steps of step_ns at most. The first call
    // after a hold takes its input as constant, and dt_ns = 0 only sets it.
    function void track(real i_in_na, real dt_ns);
      int  count;
      real h;
      real from;
      real to;

      if (fresh) last_in = i_in_na;
      fresh = 0;
      if (!(dt_ns >= 0.0 && dt_ns < 1.0e9))
        $fatal(1, "%s: tracking step of %g ns", parameter_file, dt_ns);
      if (!(step_ns > 0.0)) $fatal(1, "%s: sub-step of %g ns", parameter_file, step_ns);

      // The small allowance keeps rounding in dt_ns from adding a sub-step.
      count = int'($ceil(dt_ns / step_ns - 1.0e-9));
      if (count > 100000000)
        $fatal(1, "%s: %g ns takes too many sub-steps", parameter_file, dt_ns);
      h = count > 0 ? dt_ns / count : 0.0;

      for (int k = 1; k <= count; k++) begin
        from   = last_in + (i_in_na - last_in) * (k - 1) / count;
        to     = last_in + (i_in_na - last_in) * k / count;
        side_p = advance(1, side_p, from / 2.0, to / 2.0, h);
        side_n = advance(0, side_n, -from / 2.0, -to / 2.0, h);
      end
      last_in = i_in_na;
    endfunction

    // --------------------------------------------------------------------------
    // Hold
    // --------------------------------------------------------------------------

    // Differential gate step in V and common-mode step in uV at the held
    // level x (uA), for the present men. With Miller off the differential
    // step is equation (4) of the same article.
    function void steps(real x, output real dv_dm, output real dv_cm);
      if (men) begin
        dv_dm = poly(dvdm_on_uv, x) * 1.0e-6;
        dv_cm = poly(dvcm_on_uv, x);
      end else begin
        dv_dm = poly(dq_fc, x) / (2.0 * c_off_ff);
        dv_cm = poly(dvcm_off_uv, x);
      end
    endfunction

    // Injection's share of the held differential current at level x, before
    // the gain, split into its common-mode and differential parts (nA).
    function void injection(real x, output real cm_na, output real dm_na);
      real gm_p;
      real gm_n;
      real dv_dm;
      real dv_cm;

      gm_p = poly(gm_p_us, x);
      gm_n = poly(gm_n_us, x);
      steps(x, dv_dm, dv_cm);
      cm_na = (gm_p - gm_n) * dv_cm / 1000.0;
      dm_na = (gm_p + gm_n) * dv_dm * 500.0;
    endfunction

    // Opens the sampling switch and returns the held output in nA at the
    // rig's reading instant, hold_ns after S3 opens. The held side currents,
    // injection included, are where the next window starts.
    function real hold();
      real x;
      real gm_p;
      real gm_n;
      real dv_dm;
      real dv_cm;
      real e_p;
      real e_n;

      x = (side_p - side_n) / 1000.0;

      // Transconductance at the held current
      gm_p = poly(gm_p_us, x);
      gm_n = poly(gm_n_us, x);

      // Gate steps, each side through its own gm. Half the differential step
      // in V gives uA against gm in uS, and the common-mode step in uV gives
      // pA.
      steps(x, dv_dm, dv_cm);
      e_p = gm_p * (dv_dm * 500.0 + dv_cm / 1000.0);
      e_n = gm_n * (-dv_dm * 500.0 + dv_cm / 1000.0);

      side_p     += e_p;
      side_n     += e_n;
      fresh       = 1;
      held_na     = poly(gain, x) * (side_p - side_n);
      drift_na_us = men ? poly(drift_on_na_us, x) : poly(drift_off_na_us, x);
      return held_na;
    endfunction

    // The last hold's output after t_ns from S3 opening. The drift is not
    // scaled by the gain, as the rig measures it at the output.
    function real held_at(real t_ns);
      return held_na + drift_na_us * (t_ns - hold_ns) / 1000.0;
    endfunction

    // One window of sample_ns at a constant input, then hold.
    function real sample(real i_in_na);
      track(i_in_na, 0.0);
      track(i_in_na, sample_ns);
      return hold();
    endfunction

    // --------------------------------------------------------------------------
    // Parameter file
    // --------------------------------------------------------------------------

    function void load(string path);
      string  keys[20] = '{"corner", "c_g_ff", "s1_close_ns", "s3_open_ns", "hold_ns", "a_dm",
                           "c1_ff", "c3_ff", "co1_ff", "co2_ff", "cg_ff", "gm_p_us",
                           "gm_n_us", "dq_fc", "dvcm_on_uv", "dvcm_off_uv", "dvdm_on_uv",
                           "drift_on_na_us", "drift_off_na_us", "gain"};
      bit     seen[string];
      int     file;
      int     line_number = 0;
      bit     ended       = 0;
      string  line;
      string  where;
      string  key;
      words_t words;

      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "%s: missing or unreadable", path);

      while ($fgets(line, file) != 0) begin
        line_number++;
        where = $sformatf("%s, line %0d", path, line_number);
        words = split(line);

        // Title line
        if (line_number == 1) begin
          if (concat(words) != "# kernelhold model parameters")
            $fatal(1, "%s: not a kernelhold parameter file", path);
          continue;
        end

        if (words.size() == 0 || words[0].getc(0) == "#") continue;
        if (ended) $fatal(1, "%s: text after the end line", where);
        if (words[0] == "end") begin
          if (words.size() != 1) $fatal(1, "%s: text after 'end'", where);
          ended = 1;
          continue;
        end

        // Polynomials
        if (words[0] == "poly") begin
          key = words.size() > 1 ? words[1] : "";
          case (key)
            "gm_p_us":         gm_p_us         = coefficients(words, where);
            "gm_n_us":         gm_n_us         = coefficients(words, where);
            "dq_fc":           dq_fc           = coefficients(words, where);
            "dvcm_on_uv":      dvcm_on_uv      = coefficients(words, where);
            "dvcm_off_uv":     dvcm_off_uv     = coefficients(words, where);
            "dvdm_on_uv":      dvdm_on_uv      = coefficients(words, where);
            "drift_on_na_us":  drift_on_na_us  = coefficients(words, where);
            "drift_off_na_us": drift_off_na_us = coefficients(words, where);
            "gain":            gain            = coefficients(words, where);
            default:           $fatal(1, "%s: no polynomial named '%s'", where, key);
          endcase

        // Scalars
        end else begin
          key = words[0];
          if (words.size() != 2) $fatal(1, "%s: %s takes exactly one value", where, key);
          case (key)
            "corner":      corner      = words[1];
            "c_g_ff":      c_g_ff      = number(words[1], where);
            "s1_close_ns": s1_close_ns = number(words[1], where);
            "s3_open_ns":  s3_open_ns  = number(words[1], where);
            "hold_ns":     hold_ns     = number(words[1], where);
            "a_dm":        a_dm        = number(words[1], where);
            "c1_ff":       c1_ff       = number(words[1], where);
            "c3_ff":       c3_ff       = number(words[1], where);
            "co1_ff":      co1_ff      = number(words[1], where);
            "co2_ff":      co2_ff      = number(words[1], where);
            "cg_ff":       cg_ff       = number(words[1], where);
            default:       $fatal(1, "%s: unknown key '%s'", where, key);
          endcase
        end

        if (seen.exists(key)) $fatal(1, "%s: %s given twice", where, key);
        seen[key] = 1;
      end
      $fclose(file);

      // Completeness
      if (line_number == 0) $fatal(1, "%s: empty", path);
      if (!ended) $fatal(1, "%s: truncated, no end line", path);
      foreach (keys[k])
        if (!seen.exists(keys[k])) $fatal(1, "%s: %s is missing", path, keys[k]);
      if (!(c_g_ff > 0.0)) $fatal(1, "%s: c_g_ff %g is not positive", path, c_g_ff);
      if (!(hold_ns > 0.0)) $fatal(1, "%s: hold_ns %g is not positive", path, hold_ns);

      // Window of the rig's 1 us clock, from S1 closing to S3 opening
      sample_ns = 500.0 - s1_close_ns + s3_open_ns;
      if (!(sample_ns > 0.0))
        $fatal(1, "%s: sampling window of %g ns (s1_close_ns %g, s3_open_ns %g) is not positive",
               path, sample_ns, s1_close_ns, s3_open_ns);
    endfunction

  endclass

endpackage
