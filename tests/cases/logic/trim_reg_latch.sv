// Trim register built as a latch, open while clk and load are both high.
module gigrail_trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [4:0] code_in,
    output logic [4:0] trim
);

    always_latch
        if (!rst_n)
            trim = 5'b10000;
        else if (clk && load)
            trim = code_in;

endmodule
