// Bench that ends without printing its figures.
module gigrail_trim_reg_tb;
    initial $finish;
endmodule
