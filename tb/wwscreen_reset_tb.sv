// Reset test of the weak-write screen sequencer with unknown and random inputs.
`timescale 1ns / 1ps

module wwscreen_reset_tb;

    localparam real PERIOD_NS   = 20.0;
    localparam int  CYCLE_LIMIT = 200;
    localparam int  WIDTH       = 47;           // output bits

    logic        clk = 1'b0;
    logic        rst, start;
    logic [15:0] q;

    logic        ce, we, tm_ww, done, fail, fail_pass;
    logic [3:0]  a, fail_address;
    logic [15:0] d, fail_mask;
    logic [WIDTH-1:0] outputs;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    wwscreen dut (
        .clk, .rst, .start, .ce, .we, .tm_ww, .a, .d, .q,
        .done, .fail, .fail_pass, .fail_address, .fail_mask
    );

    assign outputs = {ce, we, tm_ww, a, d, done, fail, fail_pass, fail_address, fail_mask};

    int seed = 7;
    int failures = 0;
    int checks = 0;
    logic [WIDTH-1:0] unknown = '0;

    // CHECKS
    // Each output bit that is ever unknown once reset has been taken counts once.
    task automatic check_known(input string phase);
        checks++;
        for (int b = 0; b < WIDTH; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1 && !unknown[b]) begin
                unknown[b] = 1'b1;
                $display("output bit %0d unknown %s, %0t", b, phase, $realtime);
            end
    endtask

    task automatic check_reset_values(input string phase);
        checks++;
        if (outputs !== '0) begin
            $display("outputs %b not at their reset values %s", outputs, phase);
            failures++;
        end
    endtask

    task automatic randomize_inputs(input bit with_start);
        start = with_start ? $random(seed) : 1'b0;
        q = $random(seed);
    endtask

    // STIMULUS
    // Inputs change at a falling edge, and the outputs are checked at the next one.
    initial begin
        rst = 1'bx;
        start = 1'bx;
        q = 'x;
        repeat (4) @(negedge clk);

        rst = 1'b1;
        @(negedge clk);
        repeat (3) begin
            @(negedge clk);
            check_known("in reset with unknown inputs");
        end
        check_reset_values("after reset with unknown inputs");

        repeat (8) begin
            randomize_inputs(1'b1);
            @(negedge clk);
            check_known("in reset with random inputs");
            check_reset_values("in reset with random inputs");
        end

        rst = 1'b0;
        repeat (10) begin
            randomize_inputs(1'b0);
            @(negedge clk);
            check_known("idle after reset");
        end

        // A screen against random read data must finish with every output known.
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        for (int cycle = 0; cycle < CYCLE_LIMIT && done !== 1'b1; cycle++) begin
            q = $random(seed);
            @(negedge clk);
            check_known("in a screen");
        end
        checks++;
        if (done !== 1'b1) begin
            $display("done not asserted within %0d cycles", CYCLE_LIMIT);
            failures++;
        end

        // Reset taken in the middle of a screen, with the inputs unknown again.
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (20) @(negedge clk);
        rst = 1'b1;
        start = 1'bx;
        q = 'x;
        @(negedge clk);
        check_known("in reset during a screen");
        check_reset_values("in reset during a screen");

        rst = 1'b0;
        start = 1'b0;
        repeat (10) begin
            @(negedge clk);
            check_known("idle after a second reset");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
