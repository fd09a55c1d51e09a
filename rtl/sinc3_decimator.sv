// sinc3 decimator by 256 for the modulator's bitstream, giving one 25-bit word every 256 input bits.
// Three integrators add up the input on every rising clock edge, and once in 256 edges the third
// one's value passes through three combs into the output register, with valid high for one cycle.
// All sums wrap modulo 2**25, which is exact because a word never exceeds 2**24.
module sinc3_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        din,
    output logic [24:0] word,
    output logic        valid
);

    localparam int WIDTH = 25;

    // reset release
    logic [1:0] release_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // decimation phase
    logic [7:0] phase;
    logic       strobe;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n)
            phase <= '0;
        else
            phase <= phase + 8'd1;
    end

    assign strobe = phase == 8'd255;

    // integrators
    logic [WIDTH-1:0] integral1, integral2, integral3;

    sinc3_integrator #(.WIDTH(WIDTH)) integrator1 (
        .clk(clk), .rst_n(run_n), .in({{(WIDTH-1){1'b0}}, din}), .sum(integral1));
    sinc3_integrator #(.WIDTH(WIDTH)) integrator2 (
        .clk(clk), .rst_n(run_n), .in(integral1), .sum(integral2));
    sinc3_integrator #(.WIDTH(WIDTH)) integrator3 (
        .clk(clk), .rst_n(run_n), .in(integral2), .sum(integral3));

    // combs at the word rate
    logic [WIDTH-1:0] difference1, difference2, difference3;

    sinc3_comb #(.WIDTH(WIDTH)) comb1 (
        .clk(clk), .rst_n(run_n), .enable(strobe), .in(integral3), .out(difference1));
    sinc3_comb #(.WIDTH(WIDTH)) comb2 (
        .clk(clk), .rst_n(run_n), .enable(strobe), .in(difference1), .out(difference2));
    sinc3_comb #(.WIDTH(WIDTH)) comb3 (
        .clk(clk), .rst_n(run_n), .enable(strobe), .in(difference2), .out(difference3));

    // output word
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            word  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= strobe;
            if (strobe)
                word <= difference3;
        end
    end

endmodule
