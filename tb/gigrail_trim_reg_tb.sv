// Self-checking bench of the trim register and the output model that its code drives.

`timescale 1ns / 1ps

`ifndef GIGRAIL_VREF_UV
`include "gigrail_fit_tt.svh"
`endif

module gigrail_trim_reg_tb;

    localparam logic [4:0] RESET_CODE = 5'b10000;
    localparam int WINDOW_LOW_UV = 580000;
    localparam int WINDOW_HIGH_UV = 620000;
    localparam int RANDOM_CYCLES = 64;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic load = 1'b0;
    logic pd = 1'b0;
    logic [4:0] code_in = 5'b00000;
    logic [4:0] trim;
    logic signed [31:0] vout_uv;

    logic [4:0] expected = 'x;
    logic signed [31:0] vout_of_code [32];
    integer seed = 1729;
    int failures = 0;
    int unknown_after_reset = 0;

    gigrail_trim_reg dut (
        .clk(clk),
        .rst_n(rst_n),
        .load(load),
        .code_in(code_in),
        .trim(trim)
    );

    gigrail_model model (
        .pd(pd),
        .trim(trim),
        .vout_uv(vout_uv)
    );

    // rising edges at 5, 15, 25 ns
    always #5 clk = ~clk;

    // our own sum of the fit
    function automatic int weight_uv(int bit_index);
        case (bit_index)
            0: return `GIGRAIL_WEIGHT0_UV;
            1: return `GIGRAIL_WEIGHT1_UV;
            2: return `GIGRAIL_WEIGHT2_UV;
            3: return `GIGRAIL_WEIGHT3_UV;
            default: return `GIGRAIL_WEIGHT4_UV;
        endcase
    endfunction

    function automatic int summed_uv(logic [4:0] code);
        int total = (`GIGRAIL_VREF_UV) + (`GIGRAIL_VOS_UV);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (code[bit_index])
                total += weight_uv(bit_index);
        return total;
    endfunction

    // checks
    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    task automatic check(input string step);
        if (trim !== expected)
            fail($sformatf("%s: trim %b, expected %b", step, trim, expected));
        else if (pd === 1'b1 && vout_uv !== 0)
            fail($sformatf("%s: the model gives %0d uV in power-down, expected 0", step, vout_uv));
        else if (pd !== 1'b1 && vout_uv !== summed_uv(expected))
            fail($sformatf("%s: the model gives %0d uV for %b, the fit sums to %0d uV",
                           step, vout_uv, expected, summed_uv(expected)));
    endtask

    task automatic check_window(input string step);
        if ($isunknown(vout_uv) || vout_uv < WINDOW_LOW_UV || vout_uv > WINDOW_HIGH_UV)
            fail($sformatf("%s: untrimmed output %0d uV, outside %0d..%0d uV",
                           step, vout_uv, WINDOW_LOW_UV, WINDOW_HIGH_UV));
    endtask

    // One clock cycle, entered 2 ns after a rising edge. Trim is checked once just after the
    // falling edge, where a falling-edge or transparent register has already moved, and once
    // just after the rising edge.
    task automatic cycle(input logic load_value, input logic [4:0] code, input string step);
        load = load_value;
        code_in = code;
        @(negedge clk);
        #1 check({step, ", before the rising edge"});
        @(posedge clk);
        #1;
        if (load_value)
            expected = code;
        check(step);
        #1;
    endtask

    // Power-down over a rising edge with load low: the output is 0 while the register keeps its
    // code, and it is back at the code's value once pd falls.
    task automatic power_down(input logic [4:0] code);
        cycle(1'b1, code, $sformatf("load %b before power-down", code));
        pd = 1'b1;
        #1 check($sformatf("power-down at %b", code));
        cycle(1'b0, ~code, $sformatf("power-down at %b, code_in inverted", code));
        pd = 1'b0;
        #1 check($sformatf("power-down at %b released", code));
    endtask

    // With reset low: reset holds over a rising edge with load high, then releases after a
    // falling edge, and the first rising edge with load low keeps 10000.
    task automatic hold_and_release_reset(input logic [4:0] code, input string after);
        load = 1'b1;
        code_in = code;
        @(posedge clk);
        #1 check("reset held over a rising edge with load high");
        @(negedge clk);
        #2;
        rst_n = 1'b1;
        load = 1'b0;
        @(posedge clk);
        #1 check({"first rising edge after ", after, ", load low"});
        #1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset between edges, before the first one
        #2 rst_n = 1'b0;
        #1;
        expected = RESET_CODE;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if ($isunknown(trim[bit_index]))
                unknown_after_reset++;
        check("reset before any clock edge");
        check_window("reset before any clock edge");

        // reset holds over an edge with load high
        hold_and_release_reset(5'b00111, "reset");

        // every code, loaded and then held while code_in moves
        for (int code = 0; code < 32; code++) begin
            cycle(1'b1, code[4:0], $sformatf("load %b", code[4:0]));
            vout_of_code[code] = vout_uv;
            cycle(1'b0, ~code[4:0], $sformatf("hold %b, code_in inverted", code[4:0]));
            cycle(1'b0, code[4:0] ^ 5'b10101, $sformatf("hold %b, code_in changed again", code[4:0]));
        end

        // monotonic output
        for (int code = 0; code < 31; code++)
            if ($isunknown(vout_of_code[code]) || $isunknown(vout_of_code[code + 1])
                    || vout_of_code[code + 1] <= vout_of_code[code])
                fail($sformatf("step from %b to %b: %0d uV to %0d uV is not a rise", code[4:0],
                               5'(code + 1), vout_of_code[code], vout_of_code[code + 1]));

        // unknown power-down level
        pd = 1'bx;
        #1;
        if (!$isunknown(vout_uv))
            fail($sformatf("pd unknown: the model gives %0d uV, expected an unknown output", vout_uv));
        pd = 1'b0;
        #1 check("pd low again after an unknown level");

        // power-down at both ends and the middle of the code range
        power_down(5'b00000);
        power_down(RESET_CODE);
        power_down(5'b11111);

        // load high only between rising edges
        load = 1'b1;
        code_in = 5'b01010;
        @(negedge clk);
        #1 check("load pulse over the falling edge");
        load = 1'b0;
        @(posedge clk);
        #1 check("load pulse between rising edges");
        #1;

        // load and code_in both move
        for (int count = 0; count < RANDOM_CYCLES; count++)
            cycle($random(seed) & 1, $random(seed) & 5'h1f, $sformatf("random cycle %0d", count));

        // reset in mid-sequence, with load high
        cycle(1'b1, 5'b00101, "load 00101 before a reset");
        load = 1'b1;
        code_in = 5'b11011;
        #1 rst_n = 1'b0;
        #1;
        expected = RESET_CODE;
        check("reset asserted between edges");
        check_window("reset asserted between edges");
        hold_and_release_reset(5'b11011, "a reset");
        cycle(1'b1, 5'b01100, "load 01100 after a reset");

        // reset pulse that ends before the next edge
        load = 1'b0;
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        expected = RESET_CODE;
        #0.5 check("short reset pulse between edges");
        @(posedge clk);
        #1 check("short reset pulse, held over the next edge");
        #1;
        cycle(1'b1, 5'b11111, "load 11111 after a short reset");

        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

endmodule
