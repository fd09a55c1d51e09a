// StrongARM comparator with its SR latch, one decision per rising clock edge

module comparator;
  real offset;

  function bit decide(input real v);
    return v > offset;
  endfunction

  task load(input integer file);
    offset = setup::read_value(file, "comparator.offset");
  endtask
endmodule
