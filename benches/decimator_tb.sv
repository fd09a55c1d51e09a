// Self-checking bench of the decimator: bits from +bits=FILE, every word to +words=FILE
`timescale 1ns / 1ps

module decimator_tb;

    localparam real PERIOD = 976.5625;
    localparam int TAIL = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        din = 1'b0;
    logic [24:0] word;
    logic        valid;

    sinc3_decimator dut (.clk(clk), .rst_n(rst_n), .din(din), .word(word), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    string bits_name, words_name;
    int    bits_file, words_file, bit_value, count;

    // words, read half a period after the edge that sets them
    always @(negedge clk) begin
        if (valid === 1'b1)
            $fdisplay(words_file, "%0d", word);
        else if (valid !== 1'b0)
            $fdisplay(words_file, "valid is %b", valid);
    end

    initial begin
        if (!$value$plusargs("bits=%s", bits_name) || !$value$plusargs("words=%s", words_name))
            $fatal(1, "usage: vvp decimator_tb.vvp +bits=FILE +words=FILE");
        bits_file = $fopen(bits_name, "r");
        if (bits_file == 0)
            $fatal(1, "can't read %s", bits_name);
        words_file = $fopen(words_name, "w");
        if (words_file == 0)
            $fatal(1, "can't write %s", words_name);

        repeat (3) @(posedge clk);

        // DOUT changes on the falling DCLK edge, so each bit is applied there, together with
        // the reset release, and taken by the rising edge after it
        @(negedge clk);
        rst_n = 1'b1;
        count = 0;
        while ($fscanf(bits_file, "%d\n", bit_value) == 1) begin
            if (bit_value != 0 && bit_value != 1)
                $fatal(1, "%s: bit %0d is %0d", bits_name, count, bit_value);
            din = bit_value[0];
            count++;
            @(negedge clk);
        end
        if (!$feof(bits_file))
            $fatal(1, "%s: unreadable line after %0d bits", bits_name, count);

        // a few more edges let the last word out
        din = 1'b0;
        repeat (TAIL) @(negedge clk);
        $fclose(words_file);
        $display("bits applied = %0d", count);
        $finish;
    end

endmodule
