// Bench whose clock runs forever, with no $finish.
module gigrail_trim_reg_tb;
    logic clk = 1'b0;
    always #1 clk = ~clk;
endmodule
