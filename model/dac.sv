// 1-bit DAC, the two levels of each integrator as they arrive at Y2

module dac;
  real int1 [0:1];
  real int2 [0:1];

  function real level(input integer stage, input bit d);
    return stage == 1 ? int1[d] : int2[d];
  endfunction

  task load(input integer file);
    int1[0] = setup::read_value(file, "dac.int1.0");
    int1[1] = setup::read_value(file, "dac.int1.1");
    int2[0] = setup::read_value(file, "dac.int2.0");
    int2[1] = setup::read_value(file, "dac.int2.1");
  endtask
endmodule
