// Instrumentation amplifier, cubic DC transfer from the bridge to VA

module amplifier;
  real a0, a1, a2, a3;

  function real out(input real u);
    return a0 + a1 * u + a2 * u * u + a3 * u * u * u;
  endfunction

  task load(input integer file);
    a0 = setup::read_value(file, "amplifier.a0");
    a1 = setup::read_value(file, "amplifier.a1");
    a2 = setup::read_value(file, "amplifier.a2");
    a3 = setup::read_value(file, "amplifier.a3");
  endtask
endmodule
