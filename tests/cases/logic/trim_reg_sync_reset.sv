// Trim register whose reset waits for a rising clock edge.
module gigrail_trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [4:0] code_in,
    output logic [4:0] trim
);

    always_ff @(posedge clk)
        if (!rst_n)
            trim <= 5'b10000;
        else if (load)
            trim <= code_in;

endmodule
