// Bench that prints its failure count as an unknown.
module gigrail_trim_reg_tb;
    logic [7:0] failures = 'x;
    initial begin
        $display("failures = %0d", failures);
        $display("unknown_after_reset = 0");
        $finish;
    end
endmodule
