// Read testbench of the model: rising edge of CLK to the last Q bit in the model bench's reads.
`timescale 1ns / 1ps

module model_read;

    localparam real PERIOD_NS = 20.0;
    localparam real FIRST_NS  = 40.0;   // start of cycle 0, CLK low for its first half
    localparam real CHANGE_NS = 11.0;   // inputs change this long after the rising edge before

    logic        CLK = 1'b0;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic        TM_WW = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    logic [15:0] Q;

    kunqcell dut (.*);

    // CLOCK
    // Stopped low in cycle 0, rising edges at 70, 90, ... 150 ns, then stopped low again, as in
    // the macro run.
    initial begin
        #(FIRST_NS + PERIOD_NS + PERIOD_NS / 2.0);
        repeat (5) begin
            CLK = 1'b1;
            #(PERIOD_NS / 2.0) CLK = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // PROGRAM
    // CE high with CLK stopped low, W 0 0x0000, W 15 0xffff, R 0, R 15, R 0, and CE high with CLK
    // stopped low again
    task automatic cycle_inputs(input logic ce, input logic we, input logic [3:0] addr,
                                input logic [15:0] data);
        CE = ce;
        WE = we;
        A = addr;
        D = data;
    endtask

    real rise_ns;
    real fall_ns;

    // Waits for Q to reach the word after the rising edge of cycle k, and returns the time taken.
    task automatic timed_read(input int k, input logic [15:0] word, output real delay_ns);
        real edge_ns;
        edge_ns = FIRST_NS + k * PERIOD_NS + PERIOD_NS / 2.0;
        #(edge_ns - $realtime);
        fork
            wait (Q === word);
            #(PERIOD_NS - 0.5);
        join_any
        disable fork;
        if (Q !== word)
            $fatal(1, "model_read: the read of cycle %0d gave %h, not %h", k, Q, word);
        delay_ns = $realtime - edge_ns;
    endtask

    initial begin
        #(FIRST_NS - PERIOD_NS + CHANGE_NS + PERIOD_NS / 2.0);
        cycle_inputs(1'b1, 1'b0, 4'd0, 16'h0000);
        #(PERIOD_NS) cycle_inputs(1'b1, 1'b1, 4'd0, 16'h0000);
        #(PERIOD_NS) cycle_inputs(1'b1, 1'b1, 4'd15, 16'hffff);
        #(PERIOD_NS) cycle_inputs(1'b1, 1'b0, 4'd0, 16'hffff);
        #(PERIOD_NS) cycle_inputs(1'b1, 1'b0, 4'd15, 16'hffff);
        #(PERIOD_NS) cycle_inputs(1'b1, 1'b0, 4'd0, 16'hffff);
    end

    initial begin
        real first_ns;
        timed_read(3, 16'h0000, first_ns);
        timed_read(4, 16'hffff, rise_ns);
        timed_read(5, 16'h0000, fall_ns);
        $display("model_q_rise_ns = %0.4f", rise_ns);
        $display("model_q_fall_ns = %0.4f", fall_ns);
        $finish;
    end

endmodule
