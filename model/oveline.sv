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

endpackage

module oveline #(
  parameter real STEP_PS = 1.0
) (
  input  real inp,
  input  real inn,
  output real outp,
  output real outn
);
  import oveline_text::*;

  localparam int COUNT = 16;
  localparam real PI = 3.14159265358979323846;

  // PARAMETERS
  string names[COUNT] = '{"vos_v", "a1", "fz1_hz", "fp1_hz", "q1", "a2", "fz2_hz", "fp2_hz",
                          "q2", "lim_v", "ab", "fb_hz", "ga", "ai", "fi_hz", "vcm_out_v"};
  bit positive[COUNT] = '{0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 1, 0};
  real values[COUNT];
  int defined_on[COUNT];                       // line number, 0 until read

  real vos_v, a1, fz1_hz, fp1_hz, q1, a2, fz2_hz, fp2_hz, q2;
  real lim_v, ab, fb_hz, ga, ai, fi_hz, vcm_out_v;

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

  task automatic read_parameters(input string path);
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
        if (defined_on[index] != 0)
          $fatal(1, "oveline: %s:%0d: %s repeated, first given on line %0d",
                 path, line_number, name, defined_on[index]);
        values[index] = value;
        defined_on[index] = line_number;
      end
    end
    $fclose(file);

    foreach (names[i])
      if (defined_on[i] == 0)
        $fatal(1, "oveline: %s:%0d: end of file without %s", path, line_number, names[i]);

    vos_v = values[0];
    a1 = values[1];
    fz1_hz = values[2];
    fp1_hz = values[3];
    q1 = values[4];
    a2 = values[5];
    fz2_hz = values[6];
    fp2_hz = values[7];
    q2 = values[8];
    lim_v = values[9];
    ab = values[10];
    fb_hz = values[11];
    ga = values[12];
    ai = values[13];
    fi_hz = values[14];
    vcm_out_v = values[15];
  endtask

  task automatic check_ranges(input string path);
    foreach (names[i])
      if (positive[i] && !(values[i] > 0.0))
        $fatal(1, "oveline: %s:%0d: %s = %g, must be above zero",
               path, defined_on[i], names[i], values[i]);
    if (ga*ai > 0.0)
      $warning("oveline: %s: ga*ai > 0 makes the offset loop positive feedback", path);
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

  // RUN
  initial begin
    string path;
    if (!$value$plusargs("oveline_params=%s", path))
      $fatal(1, "oveline: no parameter file, give +oveline_params=PATH");
    if (!(STEP_PS > 0.0))
      $fatal(1, "oveline: STEP_PS = %g, must be above zero", STEP_PS);
    read_parameters(path);
    check_ranges(path);
    compute_coefficients();

    outp = vcm_out_v;
    outn = vcm_out_v;
    forever begin
      #(STEP_PS);
      vd = (inp - inn) + vos_v;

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
