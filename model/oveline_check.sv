// Self-checking testbench of the Oveline model against closed-form answers.
`timescale 1ps/1fs

module oveline_check;
  import oveline_text::*;

  parameter real STEP_PS = 1.0;

  localparam real PI = 3.14159265358979323846;
  localparam int COUNT = 39;

  typedef enum int {OFFSET, GAIN, COMPRESSION, SETTLE, OVERSHOOT, TOGGLE, POWER_DOWN, RUN} group_t;

  real inp, inn, outp, outn;
  logic gsel;
  logic pd;

  oveline #(.STEP_PS(STEP_PS)) dut (.inp(inp), .inn(inn), .outp(outp), .outn(outn), .gsel(gsel),
                                    .pd(pd));

  // EXPECTATIONS
  string names[COUNT] = '{
    "offset_settle_ns", "expect_offset_v", "offset_tolerance_v",
    "gain_hz", "gain_amplitude_v", "expect_gain_db", "gain_tolerance_db",
    "compression_hz", "compression_amplitude_v", "expect_peak_v", "peak_tolerance_v",
    "settle_step_v", "settle_band", "settle_window_ns", "expect_settle_ps", "settle_tolerance_ps",
    "overshoot_step_v", "overshoot_window_ns", "expect_overshoot", "overshoot_tolerance",
    "toggle_hz", "toggle_amplitude_v", "expect_low_gain_db", "expect_high_gain_db",
    "toggle_tolerance_db", "toggle_jump_limit_v",
    "pd_settle_ns", "pd_ns", "expect_pd_v", "pd_tolerance_v", "expect_wake_ps",
    "wake_tolerance_ps", "wake_offset_tolerance_v",
    "nan_input_ps", "inf_input_ps", "unknown_gsel_ps", "unknown_pd_ps", "floating_pd_ps",
    "run_ns"};
  group_t group_of[COUNT] = '{
    OFFSET, OFFSET, OFFSET,
    GAIN, GAIN, GAIN, GAIN,
    COMPRESSION, COMPRESSION, COMPRESSION, COMPRESSION,
    SETTLE, SETTLE, SETTLE, SETTLE, SETTLE,
    OVERSHOOT, OVERSHOOT, OVERSHOOT, OVERSHOOT,
    TOGGLE, TOGGLE, TOGGLE, TOGGLE,
    TOGGLE, TOGGLE,
    POWER_DOWN, POWER_DOWN, POWER_DOWN, POWER_DOWN, POWER_DOWN,
    POWER_DOWN, POWER_DOWN,
    RUN, RUN, RUN, RUN, RUN,
    RUN};
  bit positive[COUNT] = '{
    1, 0, 1,
    1, 1, 0, 1,
    1, 1, 0, 1,
    0, 1, 1, 0, 1,
    0, 1, 0, 1,
    1, 1, 0, 0,
    1, 1,
    1, 1, 0, 1, 0,
    1, 1,
    1, 1, 1, 1, 1,
    1};
  real values[COUNT];
  int defined_on[COUNT];                       // line number, 0 until read
  bit wanted[RUN:OFFSET];

  string path;

  // RUN STATE
  real y;                                      // outp - outn at the last grid point
  int samples, nonfinite;
  int checks, failures;
  real response[];                             // recorded output, one entry a grid point
  real outp_response[], outn_response[];       // each side of the same points
  real fundamental, half_swing;                // of the last tone's output
  real largest_jump;                           // of the output between grid points

  function automatic int index_of(string name);
    foreach (names[i])
      if (names[i] == name)
        return i;
    $fatal(1, "oveline_check: no expectation named %s", name);
  endfunction

  function automatic real value_of(string name);
    return values[index_of(name)];
  endfunction

  task automatic read_expectations();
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
      $fatal(1, "oveline_check: cannot open expectation file %s", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      parse_line(line, name, value, count, reason);
      if (count != 0) begin
        if (reason != "")
          $fatal(1, "oveline_check: %s:%0d: %s", path, line_number, reason);
        index = -1;
        foreach (names[i])
          if (names[i] == name)
            index = i;
        if (index < 0)
          $fatal(1, "oveline_check: %s:%0d: unknown name %s", path, line_number, name);
        if (defined_on[index] != 0)
          $fatal(1, "oveline_check: %s:%0d: %s repeated, first given on line %0d",
                 path, line_number, name, defined_on[index]);
        values[index] = value;
        defined_on[index] = line_number;
        if (group_of[index] != RUN)
          wanted[group_of[index]] = 1;
      end
    end
    $fclose(file);

    // Complete groups only
    foreach (names[i])
      if (group_of[i] != RUN && wanted[group_of[i]] && defined_on[i] == 0)
        $fatal(1, "oveline_check: %s:%0d: end of file without %s", path, line_number, names[i]);
    foreach (names[i])
      if (defined_on[i] != 0 && positive[i] && !(values[i] > 0.0))
        $fatal(1, "oveline_check: %s:%0d: %s = %g, must be above zero",
               path, defined_on[i], names[i], values[i]);
    if (wanted[SETTLE] && value_of("settle_step_v") == 0.0)
      $fatal(1, "oveline_check: %s: settle_step_v must not be zero", path);
    if (wanted[OVERSHOOT] && value_of("overshoot_step_v") == 0.0)
      $fatal(1, "oveline_check: %s: overshoot_step_v must not be zero", path);
    if (wanted[SETTLE] && value_of("settle_band") >= 1.0)
      $fatal(1, "oveline_check: %s: settle_band must be below 1", path);
    if (wanted[POWER_DOWN] && value_of("expect_wake_ps") < 0.0)
      $fatal(1, "oveline_check: %s: expect_wake_ps must not be below zero", path);
    if (!(wanted[OFFSET] || wanted[GAIN] || wanted[COMPRESSION] || wanted[SETTLE]
          || wanted[OVERSHOOT] || wanted[TOGGLE] || wanted[POWER_DOWN]
          || defined_on[index_of("run_ns")] != 0))
      $fatal(1, "oveline_check: %s: no check and no run_ns", path);
  endtask

  // STIMULUS
  // The drive for a grid point is set half a step early and the output read half a step
  // late, so the bench never races the model on the grid. Both loops step inline, because
  // Icarus starts a thread for every task call.
  task automatic hold(input real level, input real duration_ps, input bit record);
    int count;
    count = $rtoi(duration_ps/STEP_PS + 0.5);
    if (record) begin
      response = new[count];
      outp_response = new[count];
      outn_response = new[count];
    end
    for (int n = 0; n < count; n++) begin
      inp = level/2.0;
      inn = -level/2.0;
      #(STEP_PS);
      y = outp - outn;
      samples++;
      if ((outp - outp) + (outn - outn) != 0.0)
        nonfinite++;
      if (record) begin
        response[n] = y;
        outp_response[n] = outp;
        outn_response[n] = outn;
      end
    end
  endtask

  // Sine from phase 0 over a whole number of periods: at least 5 ns and one period to
  // settle, then at least 2 ns and one period to measure the fundamental by I/Q correlation
  // and the extremes. One settling period is enough, because the poles settle within
  // nanoseconds and the loop's slow offset drift falls out of both measures.
  task automatic tone(input real frequency, input real amplitude);
    real period_ps;
    real phase_step;
    real sine;
    real in_phase;
    real quadrature;
    real highest;
    real lowest;
    real previous;
    int settle_periods;
    int measure_periods;
    int settle_count;
    int count;

    period_ps = 1.0e12/frequency;
    settle_periods = $rtoi($ceil(5000.0/period_ps));
    measure_periods = $rtoi($ceil(2000.0/period_ps));
    settle_count = $rtoi(settle_periods*period_ps/STEP_PS + 0.5);
    count = $rtoi((settle_periods + measure_periods)*period_ps/STEP_PS + 0.5);
    phase_step = 2.0*PI*STEP_PS/period_ps;

    in_phase = 0.0;
    quadrature = 0.0;
    highest = -1.0e300;
    lowest = 1.0e300;
    for (int n = 0; n < count; n++) begin
      sine = $sin(phase_step*n);
      inp = amplitude*sine/2.0;
      inn = -amplitude*sine/2.0;
      #(STEP_PS);
      previous = y;
      y = outp - outn;
      samples++;
      if ((outp - outp) + (outn - outn) != 0.0)
        nonfinite++;
      if (absolute(y - previous) > largest_jump)
        largest_jump = absolute(y - previous);
      if (n >= settle_count) begin
        in_phase += y*sine;
        quadrature += y*$cos(phase_step*n);
        if (y > highest)
          highest = y;
        if (y < lowest)
          lowest = y;
      end
    end
    fundamental = 2.0*$hypot(in_phase, quadrature)/(count - settle_count);
    half_swing = (highest - lowest)/2.0;
  endtask

  // REPORT
  task automatic report(input string name, input real measured, input real expected,
                        input real tolerance);
    bit pass;
    pass = measured - expected <= tolerance && expected - measured <= tolerance;
    checks++;
    if (!pass)
      failures++;
    $display("check %s %s %.6g %.6g", name, pass ? "PASS" : "FAIL", measured, expected);
  endtask

  // Mean of count recorded points from first
  function automatic real mean(int first, int count);
    real sum;
    sum = 0.0;
    for (int n = first; n < first + count; n++)
      sum += response[n];
    return sum/count;
  endfunction

  // CHECKS
  task automatic check_offset();
    hold(0.0, 1000.0*value_of("offset_settle_ns") - 1000.0, 0);
    hold(0.0, 1000.0, 1);
    report("offset", mean(0, response.size()), value_of("expect_offset_v"),
           value_of("offset_tolerance_v"));
  endtask

  task automatic check_gain();
    tone(value_of("gain_hz"), value_of("gain_amplitude_v"));
    report("gain", 20.0*$log10(fundamental/value_of("gain_amplitude_v")),
           value_of("expect_gain_db"), value_of("gain_tolerance_db"));
  endtask

  task automatic check_compression();
    tone(value_of("compression_hz"), value_of("compression_amplitude_v"));
    report("compression", half_swing, value_of("expect_peak_v"), value_of("peak_tolerance_v"));
  endtask

  // Settling time runs from the drive's change, half a step before the first grid point
  // that sees it, to the last entry into the band, interpolated between grid points.
  task automatic check_settle();
    real start;
    real final_value;
    real band;
    real error_out;
    real error_in;
    real settle_ps;
    int last;

    hold(0.0, 1000.0*value_of("settle_window_ns"), 0);
    start = y;
    hold(value_of("settle_step_v"), 1000.0*value_of("settle_window_ns"), 1);
    final_value = response[response.size() - 1];
    band = value_of("settle_band")*absolute(final_value - start);
    last = -1;
    for (int n = response.size() - 1; n >= 0 && last < 0; n--)
      if (absolute(response[n] - final_value) > band)
        last = n;
    if (last < 0) begin
      settle_ps = 0.0;
    end else if (last >= response.size() - 2) begin
      settle_ps = 1000.0*value_of("settle_window_ns");
    end else begin
      error_out = absolute(response[last] - final_value);
      error_in = absolute(response[last + 1] - final_value);
      settle_ps = STEP_PS*(last + 0.5 + (error_out - band)/(error_out - error_in));
    end
    report("settle", settle_ps, value_of("expect_settle_ps"), value_of("settle_tolerance_ps"));
  endtask

  task automatic check_overshoot();
    real start;
    real final_value;
    real excess;

    hold(0.0, 1000.0*value_of("overshoot_window_ns"), 0);
    start = y;
    hold(value_of("overshoot_step_v"), 1000.0*value_of("overshoot_window_ns"), 1);
    final_value = response[response.size() - 1];
    excess = 0.0;
    foreach (response[n])
      if ((response[n] - final_value)/(final_value - start) > excess)
        excess = (response[n] - final_value)/(final_value - start);
    report("overshoot", excess, value_of("expect_overshoot"), value_of("overshoot_tolerance"));
  endtask

  // The tone runs on across both changes of gsel, each made at the end of a whole period, and
  // every gain is measured after the tone's own settling. The largest change of the output
  // from one grid point to the next is taken from the first change of gsel on.
  task automatic check_toggle();
    real frequency;
    real amplitude;

    frequency = value_of("toggle_hz");
    amplitude = value_of("toggle_amplitude_v");
    gsel = 1'b1;
    tone(frequency, amplitude);
    largest_jump = 0.0;

    gsel = 1'b0;
    tone(frequency, amplitude);
    report("toggle_low", 20.0*$log10(fundamental/amplitude), value_of("expect_low_gain_db"),
           value_of("toggle_tolerance_db"));
    gsel = 1'b1;
    tone(frequency, amplitude);
    report("toggle_high", 20.0*$log10(fundamental/amplitude), value_of("expect_high_gain_db"),
           value_of("toggle_tolerance_db"));
    report("toggle_jump", largest_jump, 0.0, value_of("toggle_jump_limit_v"));
  endtask

  // Larger distance of either side from level over count recorded points from first
  function automatic real departure(real level, int first, int count);
    real worst;
    worst = 0.0;
    for (int n = first; n < first + count; n++) begin
      if (absolute(outp_response[n] - level) > worst)
        worst = absolute(outp_response[n] - level);
      if (absolute(outn_response[n] - level) > worst)
        worst = absolute(outn_response[n] - level);
    end
    return worst;
  endfunction

  // The input stays at zero, so the output before pd rises and after the wake-up is the
  // settled offset on the loop's correction. The wake time runs from the first grid point
  // that sees pd low to the first with either side off expect_pd_v, in whole steps.
  task automatic check_power_down();
    real level;
    real tolerance;
    real settled;
    int wake_steps;
    int window_steps;
    int woken;

    level = value_of("expect_pd_v");
    tolerance = value_of("pd_tolerance_v");
    wake_steps = $rtoi(value_of("expect_wake_ps")/STEP_PS + 0.5);
    window_steps = $rtoi(1000.0/STEP_PS + 0.5);

    hold(0.0, 1000.0*value_of("pd_settle_ns") - 1000.0, 0);
    hold(0.0, 1000.0, 1);
    settled = mean(0, window_steps);

    pd = 1'b1;
    hold(0.0, 1000.0*value_of("pd_ns"), 1);
    report("pd_level", departure(level, 0, response.size()), 0.0, tolerance);

    pd = 1'b0;
    hold(0.0, STEP_PS*(wake_steps + window_steps), 1);
    report("wake_hold", departure(level, 0, wake_steps), 0.0, tolerance);
    woken = 0;
    while (woken < response.size() && departure(level, woken, 1) <= tolerance)
      woken++;
    report("wake_time", STEP_PS*woken, value_of("expect_wake_ps"), value_of("wake_tolerance_ps"));
    report("wake_offset", mean(wake_steps, window_steps), settled,
           value_of("wake_offset_tolerance_v"));
  endtask

  // FAULTS
  // A fault is written a quarter step after the bench's own drive, so the model reads it at
  // one grid point. A non-finite input is overwritten by the bench before the next. The wait
  // is whole steps and then a fixed part of one, because Verilator refuses a delay that it
  // cannot prove non-zero.
  task automatic wait_for(input string name);
    repeat ($rtoi(value_of(name)/STEP_PS + 0.5) - 1)
      #(STEP_PS);
    #(0.75*STEP_PS);
  endtask

  task automatic inject(input string name, input real value);
    if (defined_on[index_of(name)] != 0) begin
      wait_for(name);
      inp = value;
    end
  endtask

  task automatic inject_unknown_gsel();
    if (defined_on[index_of("unknown_gsel_ps")] != 0) begin
      wait_for("unknown_gsel_ps");
      gsel = 1'bx;
    end
  endtask

  task automatic inject_unknown_pd();
    if (defined_on[index_of("unknown_pd_ps")] != 0) begin
      wait_for("unknown_pd_ps");
      pd = 1'bx;
    end
  endtask

  // A tristate value cannot be a task argument under Verilator, so the floating pin has its
  // own task.
  task automatic inject_floating_pd();
    if (defined_on[index_of("floating_pd_ps")] != 0) begin
      wait_for("floating_pd_ps");
      pd = 1'bz;
    end
  endtask

  // RUN
  initial begin
    real zero;
    if (!$value$plusargs("oveline_expect=%s", path))
      $fatal(1, "oveline_check: no expectation file, give +oveline_expect=PATH");
    read_expectations();

    zero = 0.0;
    fork
      inject("nan_input_ps", zero/zero);
      inject("inf_input_ps", 1.0/zero);
      inject_unknown_gsel();
      inject_unknown_pd();
      inject_floating_pd();
    join_none

    inp = 0.0;
    inn = 0.0;
    gsel = gsel_argument("oveline_check");
    pd = 1'b0;
    #(STEP_PS/2.0);

    if (wanted[OFFSET])
      check_offset();
    if (wanted[GAIN])
      check_gain();
    if (wanted[COMPRESSION])
      check_compression();
    if (wanted[SETTLE])
      check_settle();
    if (wanted[OVERSHOOT])
      check_overshoot();
    if (wanted[TOGGLE])
      check_toggle();
    if (wanted[POWER_DOWN])
      check_power_down();
    if (defined_on[index_of("run_ns")] != 0 && $realtime < 1000.0*value_of("run_ns"))
      hold(0.0, 1000.0*value_of("run_ns") - $realtime, 0);

    checks++;
    if (nonfinite != 0 || samples == 0)
      failures++;
    $display("check finite %s %0d 0", nonfinite == 0 && samples > 0 ? "PASS" : "FAIL", nonfinite);

    // The block runs on past $finish in Verilator, so the two ends are exclusive.
    if (failures == 0) begin
      $display("oveline_check: PASS");
      $finish(0);
    end else begin
      $display("oveline_check: FAIL");
      $fatal(0, "oveline_check: %0d of %0d checks failed", failures, checks);
    end
  end

endmodule
