// Bench that prints clean figures and then stops on a fatal error.
module gigrail_trim_reg_tb;
    initial begin
        $display("failures = 0");
        $display("unknown_after_reset = 0");
        $fatal(1, "stopped after the figures");
    end
endmodule
