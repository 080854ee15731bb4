// Trim register that does not compile: the reset branch lacks its semicolon.
module gigrail_trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [4:0] code_in,
    output logic [4:0] trim
);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            trim <= 5'b10000
        else if (load)
            trim <= code_in;

endmodule
