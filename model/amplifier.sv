// Instrumentation amplifier from the bridge to VA. A DC input goes through the cubic DC transfer.
// The specification's tone goes through the Fourier series of the transistor amplifier's own
// response to that tone, and the noise on top of it through the small-signal gain a1.

module amplifier;
  localparam integer HARMONICS = 10;
  real a0, a1, a2, a3;
  real tone_amplitude, tone_frequency;
  real tone_cosine [0:HARMONICS];
  real tone_sine [0:HARMONICS];

  function real out(input real u);
    return a0 + a1 * u + a2 * u * u + a3 * u * u * u;
  endfunction

  function real tone_out(input real t, input real u);
    real sum, phase;
    integer k;
    sum = tone_cosine[0] + a1 * u;
    for (k = 1; k <= HARMONICS; k++) begin
      phase = 2.0 * 3.14159265358979323846 * k * tone_frequency * t;
      sum += tone_cosine[k] * $cos(phase) + tone_sine[k] * $sin(phase);
    end
    return sum;
  endfunction

  task load(input integer file, input integer with_tone);
    integer k;
    a0 = setup::read_value(file, "amplifier.a0");
    a1 = setup::read_value(file, "amplifier.a1");
    a2 = setup::read_value(file, "amplifier.a2");
    a3 = setup::read_value(file, "amplifier.a3");
    if (with_tone) begin
      tone_amplitude = setup::read_value(file, "amplifier.tone.amplitude");
      tone_frequency = setup::read_value(file, "amplifier.tone.frequency");
      for (k = 0; k <= HARMONICS; k++)
        tone_cosine[k] = setup::read_value(file, $sformatf("amplifier.tone.cosine.%0d", k));
      for (k = 0; k <= HARMONICS; k++)
        tone_sine[k] = setup::read_value(file, $sformatf("amplifier.tone.sine.%0d", k));
    end
  endtask
endmodule
