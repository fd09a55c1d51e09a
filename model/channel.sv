// Real-number model of the kitad channel, read from model.txt and noise.txt, writing bits.txt.
// The run starts from the transistor channel's defined state and advances one clock period at a
// time. At each rising edge the comparator decides on int2 and the DAC edge's charge is added to
// both integrators. The period is then integrated in equal trapezoid sub-steps at the new state.

module channel;
  amplifier amp ();
  integrator #(.NAME("int1")) int1 ();
  integrator #(.NAME("int2")) int2 ();
  comparator comp ();
  dac fb ();

  integer cycles, substeps, with_noise, with_tone;
  real period, first_edge, dc, amplitude, frequency;
  real noise;
  bit d;
  real int1_min, int1_max, int2_min, int2_max;

  function real vin(input real t);
    return dc + amplitude * $sin(2.0 * 3.14159265358979323846 * frequency * t);
  endfunction

  function real va(input real t);
    if (with_tone)
      return amp.tone_out(t, noise);
    return amp.out(vin(t) + noise);
  endfunction

  task track;
    if (int1.v != int1.v || int2.v != int2.v)
      $fatal(1, "integrator state is not a number");
    if (int1.v < int1_min) int1_min = int1.v;
    if (int1.v > int1_max) int1_max = int1.v;
    if (int2.v < int2_min) int2_min = int2.v;
    if (int2.v > int2_max) int2_max = int2.v;
  endtask

  // both integrators over [start, start + length) at a fixed DAC state
  task advance(input real start, input real length, input integer steps);
    integer j;
    real h, level1, level2;
    h = length / steps;
    level1 = fb.level(1, d);
    level2 = fb.level(2, d);
    int1.start(va(start) - level1, d);
    int2.start(int1.v - level2, d);
    for (j = 1; j <= steps; j++) begin
      int1.step(va(start + j * h) - level1, d, h);
      int2.step(int1.v - level2, d, h);
    end
    track;
  endtask

  task clock_edge(input real t);
    bit decided;
    real x1, x2;
    decided = comp.decide(int2.v);
    x1 = va(t);
    x2 = int1.v;
    int1.dac_edge(x1, x1 - fb.level(1, d), x1 - fb.level(1, decided), d, decided);
    int2.dac_edge(x2, x2 - fb.level(2, d), x2 - fb.level(2, decided), d, decided);
    d = decided;
  endtask

  initial begin
    integer setup_file, noise_file, bits_file, k, count;
    real t;

    // setup
    setup_file = $fopen("model.txt", "r");
    if (setup_file == 0) $fatal(1, "no model.txt");
    cycles = $rtoi(setup::read_value(setup_file, "run.cycles"));
    substeps = $rtoi(setup::read_value(setup_file, "run.substeps"));
    period = setup::read_value(setup_file, "run.period");
    first_edge = setup::read_value(setup_file, "run.first_edge");
    dc = setup::read_value(setup_file, "run.dc");
    amplitude = setup::read_value(setup_file, "run.amplitude");
    frequency = setup::read_value(setup_file, "run.frequency");
    with_noise = $rtoi(setup::read_value(setup_file, "run.noise"));
    with_tone = $rtoi(setup::read_value(setup_file, "run.tone_response"));
    amp.load(setup_file, with_tone);
    int1.load(setup_file);
    int2.load(setup_file);
    comp.load(setup_file);
    fb.load(setup_file);
    $fclose(setup_file);
    if (cycles < 1 || substeps < 1) $fatal(1, "run of %0d cycles in %0d sub-steps", cycles, substeps);
    if (with_tone && (dc != 0.0 || amplitude != amp.tone_amplitude || frequency != amp.tone_frequency))
      $fatal(1, "the amplifier's response is for %g V at %g Hz, not this input", amp.tone_amplitude, amp.tone_frequency);

    noise_file = 0;
    if (with_noise) begin
      noise_file = $fopen("noise.txt", "r");
      if (noise_file == 0) $fatal(1, "no noise.txt");
    end
    bits_file = $fopen("bits.txt", "w");
    if (bits_file == 0) $fatal(1, "cannot write bits.txt");

    // defined start, int1 at b2 times the ideal amplifier output
    noise = 0.0;
    int1.v = int1.clip(0.25 * 10.0 * vin(0.0));
    int2.v = 0.0;
    d = 0;
    int1_min = int1.high;
    int1_max = int1.low;
    int2_min = int2.high;
    int2_max = int2.low;

    // lead-in before the first edge, without noise
    advance(0.0, first_edge, 1 + $rtoi(substeps * first_edge / period));

    for (k = 0; k < cycles; k++) begin
      t = first_edge + k * period;
      if (with_noise) begin
        count = $fscanf(noise_file, "%g\n", noise);
        if (count != 1) $fatal(1, "noise.txt ends at sample %0d", k);
      end
      clock_edge(t);
      $fdisplay(bits_file, "%0d", d);
      advance(t, period, substeps);
    end

    $fclose(bits_file);
    if (with_noise) $fclose(noise_file);
    $display("int1_min = %.6g", int1_min);
    $display("int1_max = %.6g", int1_max);
    $display("int2_min = %.6g", int2_min);
    $display("int2_max = %.6g", int2_max);
    $finish;
  end
endmodule
