// Timed real-number model of the Oveline post-amplifier.
`timescale 1ps/1fs

// TEXT FILE READING
// Shared with the benches. Lines hold "name value", "#" starts a comment.
package oveline_text;

  // Tab, line feed and carriage return go by code, because Icarus 13 reads "\r" as "r".
  function automatic bit is_space(byte character);
    return character == " " || character == 9 || character == 10 || character == 13;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string uncommented(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#")
        return line.substr(0, i - 1);
    return line;
  endfunction

  // Words are cut out with substr(), because appending line[i] to a string inside an
  // automatic task crashes Icarus 13.
  task automatic split(input string line, output string first, output string second,
                       output int count);
    int start;
    first = "";
    second = "";
    count = 0;
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i < line.len() && !is_space(line[i])) begin
        if (start < 0)
          start = i;
      end else if (start >= 0) begin
        if (count == 0)
          first = line.substr(start, i - 1);
        if (count == 1)
          second = line.substr(start, i - 1);
        count++;
        start = -1;
      end
    end
  endtask

  // Decimal number only, so inf, nan and hex are refused
  function automatic bit is_number(string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  // $abs is an Icarus extension that Verilator refuses
  function automatic real absolute(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // One "name value" line. The reason stays empty when it parses, and count is 0 when blank.
  task automatic parse_line(input string line, output string name, output real value,
                            output int count, output string reason);
    string text;
    value = 0.0;
    reason = "";
    split(uncommented(line), name, text, count);
    if (count == 0)
      return;
    if (count != 2) begin
      reason = $sformatf("expected a name and a value, found %0d words", count);
      return;
    end
    if (!is_number(text)) begin
      reason = $sformatf("value of %s is not a number: \"%s\"", name, text);
      return;
    end
    value = text.atoreal();
    if (!is_finite(value))
      reason = $sformatf("value of %s is not a finite number: \"%s\"", name, text);
  endtask

  // GAIN MODE
  // The benches drive gsel from +gsel=1 (high gain, the default) or +gsel=0.
  function automatic logic gsel_argument(string bench);
    string text;
    if (!$value$plusargs("gsel=%s", text))
      return 1'b1;
    if (text != "0" && text != "1")
      $fatal(1, "%s: gsel = \"%s\", must be 0 or 1", bench, text);
    return text == "1";
  endfunction

endpackage

module oveline #(
  parameter real STEP_PS = 1.0
) (
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  input  logic gsel,                           // 1 high gain, 0 low gain
  input  logic pd                              // 1 powered down
);
  import oveline_text::*;

  localparam int COUNT = 18;
  localparam real PI = 3.14159265358979323846;
  localparam int LOW = 0;
  localparam int HIGH = 1;

  // PARAMETERS
  // One full set for each gain mode, indexed by the value of gsel
  string names[COUNT] = '{"vos_v", "a1", "fz1_hz", "fp1_hz", "q1", "a2", "fz2_hz", "fp2_hz",
                          "q2", "lim_v", "ab", "fb_hz", "ga", "ai", "fi_hz", "vcm_out_v",
                          "vpd_v", "wake_s"};
  bit positive[COUNT] = '{0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 1, 0, 0, 0};
  bit nonnegative[COUNT] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1};
  string plusargs[2] = '{"oveline_params_low", "oveline_params"};
  string mode_names[2] = '{"low", "high"};
  real values[2][COUNT];
  int defined_on[2][COUNT];                    // line number, 0 until read
  string paths[2];                             // empty when the mode has no set
  int mode;                                    // set in use, -1 before the first step

  real vos_v, a1, fz1_hz, fp1_hz, q1, a2, fz2_hz, fp2_hz, q2;
  real lim_v, ab, fb_hz, ga, ai, fi_hz, vcm_out_v;
  real vpd_v, wake_s;

  // COEFFICIENTS
  real stage1_num0, stage1_num1, stage1_num2, stage1_den1, stage1_den2;
  real stage2_num0, stage2_num1, stage2_num2, stage2_den1, stage2_den2;
  real buffer_num, buffer_den1;
  real integrator_num, integrator_den1;

  // STATE
  real vd, w1, x1, v2, x2, y, c;               // w1 and v2 enter the stage filters
  real w1_1, w1_2, x1_1, x1_2;                 // one and two steps back
  real v2_1, v2_2, x2_1, x2_2;
  real y_1;
  bit powered_down;                            // pd seen high, not yet seen low
  bit awake;                                   // the normal path drives the outputs
  real wake_end_ps;                            // end of the last wake-up

  task automatic read_parameters(input int set, input string path);
    int file;
    int line_number;
    int count;
    int index;
    string line;
    string name;
    string reason;
    real value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "oveline: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      parse_line(line, name, value, count, reason);
      if (count != 0) begin
        if (reason != "")
          $fatal(1, "oveline: %s:%0d: %s", path, line_number, reason);
        index = -1;
        foreach (names[i])
          if (names[i] == name)
            index = i;
        if (index < 0)
          $fatal(1, "oveline: %s:%0d: unknown name %s", path, line_number, name);
        if (defined_on[set][index] != 0)
          $fatal(1, "oveline: %s:%0d: %s repeated, first given on line %0d",
                 path, line_number, name, defined_on[set][index]);
        values[set][index] = value;
        defined_on[set][index] = line_number;
      end
    end
    $fclose(file);

    foreach (names[i])
      if (defined_on[set][i] == 0)
        $fatal(1, "oveline: %s:%0d: end of file without %s", path, line_number, names[i]);
    paths[set] = path;
  endtask

  function automatic real value_of(int set, string name);
    foreach (names[i])
      if (names[i] == name)
        return values[set][i];
    $fatal(1, "oveline: no parameter named %s", name);
  endfunction

  task automatic check_ranges(input int set);
    foreach (names[i])
      if (positive[i] && !(values[set][i] > 0.0))
        $fatal(1, "oveline: %s:%0d: %s = %g, must be above zero",
               paths[set], defined_on[set][i], names[i], values[set][i]);
    foreach (names[i])
      if (nonnegative[i] && !(values[set][i] >= 0.0))
        $fatal(1, "oveline: %s:%0d: %s = %g, must be at least zero",
               paths[set], defined_on[set][i], names[i], values[set][i]);
    if (value_of(set, "ga")*value_of(set, "ai") > 0.0)
      $warning("oveline: %s: ga*ai > 0 makes the offset loop positive feedback", paths[set]);
  endtask

  // BILINEAR TRANSFORM
  // s = k (z - 1)/(z + 1) with k = 2/h, no prewarping. Every section is normalized to a0 = 1.

  // (1 + s/wz) / (1 + s/(q wp) + s^2/wp^2)
  task automatic second_order(input real k, input real wz, input real wp, input real q,
                              output real num0, output real num1, output real num2,
                              output real den1, output real den2);
    real den0;
    den0 = 1.0 + k/(q*wp) + (k/wp)**2;
    num0 = (1.0 + k/wz)/den0;
    num1 = 2.0/den0;
    num2 = (1.0 - k/wz)/den0;
    den1 = (2.0 - 2.0*(k/wp)**2)/den0;
    den2 = (1.0 - k/(q*wp) + (k/wp)**2)/den0;
  endtask

  // gain / (1 + s/w)
  task automatic first_order(input real k, input real gain, input real w,
                             output real num, output real den1);
    num = gain/(1.0 + k/w);
    den1 = (1.0 - k/w)/(1.0 + k/w);
  endtask

  task automatic compute_coefficients();
    real k;
    k = 2.0/(STEP_PS*1.0e-12);
    second_order(k, 2.0*PI*fz1_hz, 2.0*PI*fp1_hz, q1,
                 stage1_num0, stage1_num1, stage1_num2, stage1_den1, stage1_den2);
    second_order(k, 2.0*PI*fz2_hz, 2.0*PI*fp2_hz, q2,
                 stage2_num0, stage2_num1, stage2_num2, stage2_den1, stage2_den2);
    first_order(k, ab, 2.0*PI*fb_hz, buffer_num, buffer_den1);
    first_order(k, ai, 2.0*PI*fi_hz, integrator_num, integrator_den1);
  endtask

  // GAIN MODE
  // A change of set swaps the coefficients only. The filters and the offset integrator keep
  // their past inputs and outputs, so the output moves to the new gain through the new poles.
  task automatic use_set(input int set);
    vos_v = values[set][0];
    a1 = values[set][1];
    fz1_hz = values[set][2];
    fp1_hz = values[set][3];
    q1 = values[set][4];
    a2 = values[set][5];
    fz2_hz = values[set][6];
    fp2_hz = values[set][7];
    q2 = values[set][8];
    lim_v = values[set][9];
    ab = values[set][10];
    fb_hz = values[set][11];
    ga = values[set][12];
    ai = values[set][13];
    fi_hz = values[set][14];
    vcm_out_v = values[set][15];
    vpd_v = values[set][16];
    wake_s = values[set][17];
    compute_coefficients();
    mode = set;
  endtask

  task automatic follow_gsel();
    int set;
    if ($isunknown(gsel))
      $fatal(1, "oveline: gsel is %b at %g ps", gsel, $realtime);
    set = gsel ? HIGH : LOW;
    if (set == mode)
      return;
    if (paths[set] == "")
      $fatal(1, "oveline: gsel is %0d at %g ps and no %s-gain parameter file was given, give +%s=PATH",
             set, $realtime, mode_names[set], plusargs[set]);
    use_set(set);
  endtask

  // POWER-DOWN
  // The wake-up is counted from the first step that sees pd low and ends on the step nearest
  // to wake_s after it.
  task automatic follow_pd();
    if ($isunknown(pd))
      $fatal(1, "oveline: pd is %b at %g ps", pd, $realtime);
    if (pd) begin
      powered_down = 1'b1;
    end else if (powered_down) begin
      powered_down = 1'b0;
      wake_end_ps = $realtime + 1.0e12*wake_s;
    end
    awake = !powered_down && $realtime >= wake_end_ps - STEP_PS/2.0;
  endtask

  // RUN
  initial begin
    string path;
    if (!(STEP_PS > 0.0))
      $fatal(1, "oveline: STEP_PS = %g, must be above zero", STEP_PS);
    foreach (plusargs[set])
      if ($value$plusargs({plusargs[set], "=%s"}, path)) begin
        read_parameters(set, path);
        check_ranges(set);
      end
    if (paths[HIGH] == "" && paths[LOW] == "")
      $fatal(1, "oveline: no parameter file, give +oveline_params=PATH");

    // Until the first step the outputs rest at a common mode, the high set's when it is given.
    mode = -1;
    outp = value_of(paths[HIGH] == "" ? LOW : HIGH, "vcm_out_v");
    outn = outp;
    forever begin
      #(STEP_PS);
      follow_gsel();
      follow_pd();
      vd = (inp - inn) + vos_v;

      if (awake) begin
        // Stage 1 takes c from the previous step, which keeps the offset loop causal.
        w1 = a1*vd + ga*c;
        x1 = stage1_num0*w1 + stage1_num1*w1_1 + stage1_num2*w1_2
             - stage1_den1*x1_1 - stage1_den2*x1_2;

        // Stage 2
        v2 = lim_v*$tanh(a2*x1/lim_v);
        x2 = stage2_num0*v2 + stage2_num1*v2_1 + stage2_num2*v2_2
             - stage2_den1*x2_1 - stage2_den2*x2_2;

        // Buffer
        y = buffer_num*(x2 + x2_1) - buffer_den1*y_1;

        // Offset integrator
        c = integrator_num*(y + y_1) - integrator_den1*c;

        outp = vcm_out_v + y/2.0;
        outn = vcm_out_v - y/2.0;
      end else begin
        // The integrator holds c. The filters sit at their DC solution for the present input
        // on that c, with every past value equal to it, so the output returns at the end of
        // the wake-up without a transient of its own.
        w1 = a1*vd + ga*c;
        x1 = w1;
        v2 = lim_v*$tanh(a2*x1/lim_v);
        x2 = v2;
        y = ab*x2;
        w1_1 = w1;
        x1_1 = x1;
        v2_1 = v2;
        x2_1 = x2;

        outp = vpd_v;
        outn = vpd_v;
      end

      // Delays
      w1_2 = w1_1;
      w1_1 = w1;
      x1_2 = x1_1;
      x1_1 = x1;
      v2_2 = v2_1;
      v2_1 = v2;
      x2_2 = x2_1;
      x2_1 = x2;
      y_1 = y;
    end
  end

endmodule
