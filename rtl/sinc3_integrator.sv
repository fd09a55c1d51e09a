// Running sum at the input rate, wrapping modulo 2**WIDTH
module sinc3_integrator #(
    parameter int WIDTH = 25
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] sum
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sum <= '0;
        else
            sum <= sum + in;
    end

endmodule
