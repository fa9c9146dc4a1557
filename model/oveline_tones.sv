// Tone-response testbench that prints the Oveline model's gain at each listed tone.
`timescale 1ps/1fs

module oveline_tones;
  import oveline_text::*;

  parameter real STEP_PS = 1.0;

  localparam real PI = 3.14159265358979323846;

  real inp, inn, outp, outn;
  logic gsel;

  oveline #(.STEP_PS(STEP_PS)) dut (.inp(inp), .inn(inn), .outp(outp), .outn(outn), .gsel(gsel),
                                    .pd(1'b0));

  // TONE LIST
  real frequencies[$];
  real amplitudes[$];

  task automatic read_tones(input string path);
    int file;
    int line_number;
    int count;
    string line;
    string frequency;
    string amplitude;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "oveline_tones: cannot open tone list %s", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      split(uncommented(line), frequency, amplitude, count);
      if (count != 0) begin
        if (count != 2)
          $fatal(1, "oveline_tones: %s:%0d: expected a frequency and an amplitude, found %0d words",
                 path, line_number, count);
        if (!is_number(frequency) || !is_finite(frequency.atoreal())
            || !(frequency.atoreal() > 0.0))
          $fatal(1, "oveline_tones: %s:%0d: frequency is not a positive number: \"%s\"",
                 path, line_number, frequency);
        if (!is_number(amplitude) || !is_finite(amplitude.atoreal())
            || !(amplitude.atoreal() > 0.0))
          $fatal(1, "oveline_tones: %s:%0d: amplitude is not a positive number: \"%s\"",
                 path, line_number, amplitude);
        frequencies.push_back(frequency.atoreal());
        amplitudes.push_back(amplitude.atoreal());
      end
    end
    $fclose(file);
    if (frequencies.size() == 0)
      $fatal(1, "oveline_tones: %s: no tones", path);
  endtask

  // MEASUREMENT
  // Sine from phase 0 for a whole number of periods: at least 5 ns and 5 periods to settle,
  // then at least 2 ns and one period to measure. The tone ends at phase 0, so the next one
  // starts without a step. The drive for a grid point is set half a step early and the
  // output read half a step late, so the bench never races the model on the grid.
  task automatic measure(input real frequency, input real amplitude, output real gain);
    real period_ps;
    real phase_step;
    real sine;
    real y;
    real in_phase;
    real quadrature;
    int settle_periods;
    int measure_periods;
    int settle_count;
    int count;

    period_ps = 1.0e12/frequency;
    phase_step = 2.0*PI*STEP_PS/period_ps;
    if (phase_step > PI/2.0)
      $fatal(1, "oveline_tones: %g Hz has fewer than 4 steps of %g ps a period",
             frequency, STEP_PS);
    if (6.0*period_ps/STEP_PS > 1.0e9)
      $fatal(1, "oveline_tones: %g Hz needs over 1e9 steps of %g ps", frequency, STEP_PS);
    settle_periods = $rtoi($ceil(5000.0/period_ps));
    if (settle_periods < 5)
      settle_periods = 5;
    measure_periods = $rtoi($ceil(2000.0/period_ps));
    settle_count = $rtoi(settle_periods*period_ps/STEP_PS + 0.5);
    count = $rtoi((settle_periods + measure_periods)*period_ps/STEP_PS + 0.5);

    in_phase = 0.0;
    quadrature = 0.0;
    for (int n = 0; n < count; n++) begin
      sine = $sin(phase_step*n);
      inp = amplitude*sine/2.0;
      inn = -amplitude*sine/2.0;
      #(STEP_PS);
      if (n >= settle_count) begin
        y = outp - outn;
        in_phase += y*sine;
        quadrature += y*$cos(phase_step*n);
      end
    end
    gain = 2.0*$hypot(in_phase, quadrature)/(count - settle_count)/amplitude;
  endtask

  // RUN
  initial begin
    string path;
    real gain;
    if (!$value$plusargs("tones=%s", path))
      $fatal(1, "oveline_tones: no tone list, give +tones=PATH");
    read_tones(path);
    gsel = gsel_argument("oveline_tones");

    inp = 0.0;
    inn = 0.0;
    #(STEP_PS/2.0);
    foreach (frequencies[i]) begin
      measure(frequencies[i], amplitudes[i], gain);
      $display("tone %.9g %.9g %.9g", frequencies[i], amplitudes[i], gain);
    end
    $finish(0);
  end

endmodule
