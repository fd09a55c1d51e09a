// Difference with the previous decimated sample, modulo 2**WIDTH
module sinc3_comb #(
    parameter int WIDTH = 25
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] delayed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            delayed <= '0;
        else if (enable)
            delayed <= in;
    end

    assign out = in - delayed;

endmodule
