// Trim register of the Gigrail LDO.
// It holds the five-bit trim code on the macro's pins. The code loads from code_in on a rising
// clock edge while load is high, and an asynchronous active-low reset returns it to 10000, the
// middle of the trim range, where an untrimmed die sits nearest its nominal output.

module gigrail_trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [4:0] code_in,
    output logic [4:0] trim
);

    localparam logic [4:0] RESET_CODE = 5'b10000;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= RESET_CODE;
        else if (load)
            trim <= code_in;
    end

endmodule
