// Trim register with no reset branch: trim stays unknown until the first load.
module gigrail_trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [4:0] code_in,
    output logic [4:0] trim
);

    always_ff @(posedge clk)
        if (load)
            trim <= code_in;

endmodule
