// Reset test of the decimator: every register starts unknown, and no output bit may be x or z
// from the first clock edge with reset asserted until the end of the run
`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam real PERIOD = 976.5625;
    localparam int WORDS = 5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        din = 1'bx;
    logic [24:0] word;
    logic        valid;

    sinc3_decimator dut (.clk(clk), .rst_n(rst_n), .din(din), .word(word), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    logic checking = 1'b0;
    int   unknown = 0;
    int   checked = 0;
    int   strobes = 0;
    int   seed = 1;

    // outputs, read half a period after each rising edge
    always @(negedge clk) begin
        if (checking) begin
            checked++;
            for (int i = 0; i < 25; i++)
                if (word[i] !== 1'b0 && word[i] !== 1'b1)
                    unknown++;
            if (valid !== 1'b0 && valid !== 1'b1)
                unknown++;
            if (valid === 1'b1)
                strobes++;
        end
    end

    task automatic run_random(int cycles);
        repeat (cycles) begin
            din = $random(seed);
            @(negedge clk);
        end
    endtask

    initial begin
        // unknown start, input unknown as well
        repeat (4) @(posedge clk);

        // reset asserted between edges, checks from the first edge under reset
        #(PERIOD / 4) rst_n = 1'b0;
        @(posedge clk);
        checking = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        run_random(WORDS * 256 + 10);

        // asserted again from a running state, released on a falling edge
        #(PERIOD / 3) rst_n = 1'b0;
        din = 1'bx;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        run_random(2 * 256 + 10);

        $display("checked cycles = %0d", checked);
        $display("valid strobes = %0d", strobes);
        $display("unknown bits = %0d", unknown);
        $finish;
    end

endmodule
