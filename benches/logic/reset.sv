// Reset test of trim_ctrl: inputs unknown or random through and after reset, every output must be known
`timescale 1ns/1ps

module reset_test;

    logic       clk, rst_n, start, decision, load;
    logic [5:0] code_in;
    logic [3:0] duty_in;
    logic [5:0] sel_p, sel_n, code;
    logic [3:0] duty;
    logic       cal, wrst, hold, done, out_of_range;

    integer unknowns = 0;
    integer checks = 0;
    integer seed = 7;

    trim_ctrl dut (.*);

    task automatic check(input string step);
        checks++;
        if (^sel_p === 1'bx) report(step, "sel_p", {26'b0, sel_p});
        if (^sel_n === 1'bx) report(step, "sel_n", {26'b0, sel_n});
        if (^code === 1'bx) report(step, "code", {26'b0, code});
        if (^duty === 1'bx) report(step, "duty", {28'b0, duty});
        if (^{cal, wrst, hold, done, out_of_range} === 1'bx)
            report(step, "cal wrst hold done out_of_range", {27'b0, cal, wrst, hold, done, out_of_range});
    endtask

    task automatic report(input string step, input string name, input logic [31:0] value);
        unknowns++;
        $display("unknown output: %s, %s read %b at %0t ns", step, name, value, $time);
    endtask

    task automatic randomize_inputs;
        {start, decision, load} = $random(seed);
        code_in = $random(seed);
        duty_in = $random(seed);
    endtask

    task automatic cycle;
        #500 clk = 1'b1;
        #500 clk = 1'b0;
    endtask

    initial begin
        // reset from power-up, every input unknown
        {clk, rst_n, start, decision, load} = 'x;
        code_in = 'x;
        duty_in = 'x;
        #100 rst_n = 1'b0;
        #10 check("reset with unknown inputs");

        // clock edges while reset holds, inputs unknown, then random
        clk = 1'b0;
        repeat (3) begin
            cycle;
            check("reset held, unknown inputs");
        end
        repeat (20) begin
            randomize_inputs;
            cycle;
            check("reset held, random inputs");
        end

        // release, then random inputs on every cycle
        start = 1'b0;
        load = 1'b0;
        #200 rst_n = 1'b1;
        repeat (400) begin
            cycle;
            check("after reset, random inputs");
            randomize_inputs;
        end

        // reset again in the middle of whatever runs
        #200 rst_n = 1'b0;
        #10 check("second reset");
        repeat (3) begin
            randomize_inputs;
            cycle;
            check("second reset held");
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
