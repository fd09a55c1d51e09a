// Lossless DDCC integrator, C dv/dt = i(w, d) + g v with w = x - vdac[d].
// i is the measured Z current, a cubic in w at each DAC state d, and g the residual loss
// (positive is regenerative). A DAC edge acts as an ideal step delayed by tau_edge(x), so the
// edge adds the charge -(i_after - i_before) tau_edge to C v. v is clipped to [low, high].

module integrator #(parameter string NAME = "int1");
  real cap, loss, low, high;
  real current [0:1][0:3];
  real edge_rise [0:2];
  real edge_fall [0:2];
  real v, i_now;

  function real i(input real w, input bit d);
    return current[d][0] + w * (current[d][1] + w * (current[d][2] + w * current[d][3]));
  endfunction

  function real tau_edge(input real x, input bit rising);
    if (rising)
      return edge_rise[0] + x * (edge_rise[1] + x * edge_rise[2]);
    return edge_fall[0] + x * (edge_fall[1] + x * edge_fall[2]);
  endfunction

  function real clip(input real value);
    if (value > high) return high;
    if (value < low) return low;
    return value;
  endfunction

  // i_now is the current at the start of the next step
  task start(input real w, input bit d);
    i_now = i(w, d);
  endtask

  // trapezoid step over h at a fixed DAC state, from i_now to the current at w_end
  task step(input real w_end, input bit d, input real h);
    real i_end, half;
    i_end = i(w_end, d);
    half = 0.5 * h * loss / cap;
    v = clip((v * (1.0 + half) + 0.5 * h * (i_now + i_end) / cap) / (1.0 - half));
    i_now = i_end;
  endtask

  task dac_edge(input real x, input real w_before, input real w_after, input bit d_before, input bit d_after);
    if (d_after != d_before)
      v = clip(v - (i(w_after, d_after) - i(w_before, d_before)) * tau_edge(x, d_after) / cap);
  endtask

  task load(input integer file);
    integer d, k;
    cap = setup::read_value(file, {NAME, ".cap"});
    loss = setup::read_value(file, {NAME, ".loss"});
    low = setup::read_value(file, {NAME, ".low"});
    high = setup::read_value(file, {NAME, ".high"});
    for (d = 0; d < 2; d++)
      for (k = 0; k < 4; k++)
        current[d][k] = setup::read_value(file, $sformatf("%s.current.%0d.%0d", NAME, d, k));
    for (k = 0; k < 3; k++)
      edge_rise[k] = setup::read_value(file, $sformatf("%s.edge_rise.%0d", NAME, k));
    for (k = 0; k < 3; k++)
      edge_fall[k] = setup::read_value(file, $sformatf("%s.edge_fall.%0d", NAME, k));
  endtask
endmodule
