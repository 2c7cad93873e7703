// Self-checking testbench of the weak-write screen sequencer around the macro model.
`timescale 1ns / 1ps

module wwscreen_tb;

    localparam int    RUNS          = 16;
    localparam int    MARKS         = 35;
    localparam int    CYCLE_LIMIT   = 200;
    localparam real   PERIOD_NS     = 20.0;
    localparam real   PIN_DELAY_NS  = 2.0;      // clock to output and wire, outside the 0.3 ns hold
    localparam logic [15:0] PATTERN = 16'hAAAA; // word 0, first pass
    localparam bit    Q_SIDE        = 1'b0;
    localparam bit    QB_SIDE       = 1'b1;

    typedef struct packed {
        logic [4:0] run;
        logic [3:0] word;
        logic [3:0] bit_index;
        logic       qb_side;
    } mark_t;

    // WEAK CELLS
    // Runs 1 to 8 put several bits of word 0 or 15 on one side, caught by one pass. Runs 9 and
    // 10 check that the first failing word is reported (address order within a pass, then the
    // pattern pass before the inverse one), and runs 14 and 15 show the cells they hide.
    function automatic mark_t mark(input int index);
        case (index)
            0:  return {5'd1,  4'd0,  4'd1,  Q_SIDE};
            1:  return {5'd1,  4'd0,  4'd7,  Q_SIDE};
            2:  return {5'd1,  4'd0,  4'd15, Q_SIDE};
            3:  return {5'd2,  4'd0,  4'd0,  Q_SIDE};
            4:  return {5'd2,  4'd0,  4'd6,  Q_SIDE};
            5:  return {5'd3,  4'd15, 4'd0,  Q_SIDE};
            6:  return {5'd3,  4'd15, 4'd14, Q_SIDE};
            7:  return {5'd4,  4'd15, 4'd3,  Q_SIDE};
            8:  return {5'd4,  4'd15, 4'd15, Q_SIDE};
            9:  return {5'd5,  4'd0,  4'd0,  QB_SIDE};
            10: return {5'd5,  4'd0,  4'd2,  QB_SIDE};
            11: return {5'd5,  4'd0,  4'd14, QB_SIDE};
            12: return {5'd6,  4'd0,  4'd9,  QB_SIDE};
            13: return {5'd6,  4'd0,  4'd15, QB_SIDE};
            14: return {5'd7,  4'd15, 4'd1,  QB_SIDE};
            15: return {5'd7,  4'd15, 4'd5,  QB_SIDE};
            16: return {5'd7,  4'd15, 4'd13, QB_SIDE};
            17: return {5'd8,  4'd15, 4'd0,  QB_SIDE};
            18: return {5'd8,  4'd15, 4'd10, QB_SIDE};
            19: return {5'd9,  4'd9,  4'd2,  Q_SIDE};
            20: return {5'd9,  4'd6,  4'd8,  QB_SIDE};
            21: return {5'd10, 4'd12, 4'd5,  Q_SIDE};
            22: return {5'd10, 4'd2,  4'd3,  QB_SIDE};
            23: return {5'd11, 4'd7,  4'd0,  Q_SIDE};
            24: return {5'd11, 4'd7,  4'd1,  QB_SIDE};
            25: return {5'd12, 4'd8,  4'd4,  Q_SIDE};
            26: return {5'd12, 4'd8,  4'd11, QB_SIDE};
            27: return {5'd13, 4'd5,  4'd0,  Q_SIDE};
            28: return {5'd13, 4'd5,  4'd6,  Q_SIDE};
            29: return {5'd13, 4'd5,  4'd12, Q_SIDE};
            30: return {5'd13, 4'd5,  4'd3,  QB_SIDE};
            31: return {5'd13, 4'd5,  4'd9,  QB_SIDE};
            32: return {5'd13, 4'd5,  4'd15, QB_SIDE};
            33: return {5'd14, 4'd9,  4'd2,  Q_SIDE};
            34: return {5'd15, 4'd2,  4'd3,  QB_SIDE};
            default: return {5'd31, 4'd0, 4'd0, Q_SIDE};    // no run
        endcase
    endfunction

    // EXPECTED SCREEN
    // A cell flips in the pass that stores a 1 on its weak side.
    function automatic logic [15:0] stored(input int word, input bit inverse);
        return PATTERN ^ {16{word[0] ^ inverse}};
    endfunction

    function automatic bit caught(input mark_t defect, input bit inverse);
        logic [15:0] word = stored(defect.word, inverse);
        return word[defect.bit_index] ^ defect.qb_side;
    endfunction

    function automatic logic [15:0] flips(input int run, input int word, input bit inverse);
        mark_t defect;
        logic [15:0] mask = '0;
        for (int k = 0; k < MARKS; k++) begin
            defect = mark(k);
            if (defect.run == run && defect.word == word && caught(defect, inverse))
                mask[defect.bit_index] = 1'b1;
        end
        return mask;
    endfunction

    // CLOCK AND RESET
    logic clk = 1'b0;
    logic rst = 1'b1;
    logic start = 1'b0;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    int failures = 0;
    int checks = 0;
    logic [RUNS-1:0] finished = '0;
    logic [MARKS-1:0] shown = '0;

    // RUNS
    for (genvar n = 0; n < RUNS; n++) begin : run
        logic        ce, we, tm_ww;
        logic [3:0]  a;
        logic [15:0] d, q;
        logic        done, fail, fail_pass;
        logic [3:0]  fail_address;
        logic [15:0] fail_mask;
        logic        pin_ce, pin_we, pin_tm_ww;
        logic [3:0]  pin_a;
        logic [15:0] pin_d;

        wwscreen dut (
            .clk, .rst, .start, .ce, .we, .tm_ww, .a, .d, .q,
            .done, .fail, .fail_pass, .fail_address, .fail_mask
        );

        assign #(PIN_DELAY_NS) pin_ce    = ce;
        assign #(PIN_DELAY_NS) pin_we    = we;
        assign #(PIN_DELAY_NS) pin_tm_ww = tm_ww;
        assign #(PIN_DELAY_NS) pin_a     = a;
        assign #(PIN_DELAY_NS) pin_d     = d;

        kunqcell macro (
            .CLK(clk), .CE(pin_ce), .WE(pin_we), .TM_WW(pin_tm_ww), .A(pin_a), .D(pin_d), .Q(q)
        );

        // ACCESS MONITOR
        // Every word gets two writes, two weak writes of the inverse and two reads, and Q is
        // known in the low phase after every read.
        int        writes [16];
        int        weak_writes [16];
        int        reads [16];
        logic [15:0] written [16];
        bit        after_read = 1'b0;

        initial
            for (int w = 0; w < 16; w++) begin
                writes[w] = 0;
                weak_writes[w] = 0;
                reads[w] = 0;
            end

        always @(posedge clk) begin
            after_read <= 1'b0;
            if (!rst && pin_ce === 1'b1) begin
                // Icarus 13 gives $isunknown of a concatenation as 1 for some known values.
                if (^{pin_we, pin_tm_ww, pin_a} === 1'bx) begin
                    $display("run %0d: unknown control at an access, %0t", n, $realtime);
                    failures++;
                end else if (!pin_we) begin
                    reads[pin_a]++;
                    after_read <= 1'b1;
                end else if (!pin_tm_ww) begin
                    writes[pin_a]++;
                    written[pin_a] = pin_d;
                end else begin
                    weak_writes[pin_a]++;
                    if (pin_d !== ~written[pin_a]) begin
                        $display("run %0d: weak write of %h to word %0d after a write of %h",
                                 n, pin_d, pin_a, written[pin_a]);
                        failures++;
                    end
                end
            end
        end

        always @(negedge clk)
            if (after_read && $isunknown(q)) begin
                $display("run %0d: Q unknown after a read, %0t", n, $realtime);
                failures++;
            end

        // SCREEN
        initial begin : screen
            mark_t       defect;
            logic [15:0] mask;
            bit          expect_fail = 1'b0;
            bit          expect_pass = 1'b0;
            int          expect_address = 0;
            logic [15:0] expect_mask = '0;
            int          cycles = 0;

            for (int k = 0; k < MARKS; k++) begin
                defect = mark(k);
                if (defect.run == n)
                    macro.mark_weak(defect.word, defect.bit_index, defect.qb_side);
            end

            for (int pass = 0; pass < 2 && !expect_fail; pass++)
                for (int word = 0; word < 16 && !expect_fail; word++) begin
                    mask = flips(n, word, pass);
                    if (mask != 0) begin
                        expect_fail = 1'b1;
                        expect_pass = pass;
                        expect_address = word;
                        expect_mask = mask;
                    end
                end

            wait (start);
            @(posedge clk);
            while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
                @(posedge clk);
                cycles++;
            end
            #1;

            checks++;
            if (done !== 1'b1) begin
                $display("run %0d: done not asserted within %0d cycles", n, CYCLE_LIMIT);
                failures++;
            end else if (ce !== 1'b0) begin
                $display("run %0d: CE still high at done", n);
                failures++;
            end

            checks++;
            if (fail !== expect_fail ||
                    (expect_fail && {fail_pass, fail_address, fail_mask} !==
                                    {expect_pass, 4'(expect_address), expect_mask})) begin
                $display("run %0d: fail %b pass %b word %0d mask %h, expected fail %b pass %b word %0d mask %h",
                         n, fail, fail_pass, fail_address, fail_mask,
                         expect_fail, expect_pass, expect_address, expect_mask);
                failures++;
            end else begin
                $display("run %0d: fail %b pass %b word %0d mask %h, as expected",
                         n, fail, fail_pass, fail_address, fail_mask);
                for (int k = 0; k < MARKS; k++) begin
                    defect = mark(k);
                    if (defect.run == n && fail && defect.word == fail_address &&
                            fail_mask[defect.bit_index] && caught(defect, fail_pass))
                        shown[k] = 1'b1;
                end
            end

            for (int w = 0; w < 16; w++) begin
                checks++;
                if (writes[w] != 2 || weak_writes[w] != 2 || reads[w] != 2) begin
                    $display("run %0d: word %0d had %0d writes, %0d weak writes and %0d reads",
                             n, w, writes[w], weak_writes[w], reads[w]);
                    failures++;
                end
            end

            finished[n] = 1'b1;
        end
    end

    // STIMULUS
    initial begin : stimulus
        mark_t defect, other;

        repeat (3) @(negedge clk);
        rst = 1'b0;
        repeat (2) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        wait (finished == '1);
        for (int k = 0; k < MARKS; k++) begin
            defect = mark(k);
            for (int j = 0; j < MARKS; j++) begin
                other = mark(j);
                if (shown[j] && {other.word, other.bit_index, other.qb_side} ==
                                {defect.word, defect.bit_index, defect.qb_side})
                    shown[k] = 1'b1;
            end
            checks++;
            if (!shown[k]) begin
                $display("weak cell %0d (word %0d bit %0d, %s side) is caught by no run",
                         k, defect.word, defect.bit_index, defect.qb_side ? "qb" : "q");
                failures++;
            end
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
