// Weak-write screen sequencer for the kunqcell macro.
module wwscreen #(
    parameter logic [15:0] PATTERN = 16'hAAAA    // even words in the first pass, odd words take its inverse
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,

    output logic        ce,
    output logic        we,
    output logic        tm_ww,
    output logic [3:0]  a,
    output logic [15:0] d,
    input  logic [15:0] q,

    output logic        done,
    output logic        fail,
    output logic        fail_pass,                // 0 for the pattern pass, 1 for the inverse pass
    output logic [3:0]  fail_address,
    output logic [15:0] fail_mask
);

    typedef enum logic [2:0] {IDLE, WRITE, WEAK, READ, FINISH} phase_t;

    phase_t      phase;          // access on the macro pins, taken at the next edge
    logic        pass;
    logic [3:0]  address;
    logic        checking;       // Q holds the read of the last edge
    logic        check_pass;
    logic [3:0]  check_address;
    logic        last_word;
    logic        next_pass;
    logic [15:0] flipped;

    function automatic logic [15:0] pattern(input logic odd_word, input logic inverse);
        return PATTERN ^ {16{odd_word ^ inverse}};
    endfunction

    assign last_word = address == 4'd15;
    assign next_pass = pass ^ last_word;
    assign flipped   = q ^ pattern(check_address[0], check_pass);

    always_ff @(posedge clk) begin
        if (rst) begin
            phase         <= IDLE;
            pass          <= 1'b0;
            address       <= 4'd0;
            checking      <= 1'b0;
            check_pass    <= 1'b0;
            check_address <= 4'd0;
            ce            <= 1'b0;
            we            <= 1'b0;
            tm_ww         <= 1'b0;
            a             <= 4'd0;
            d             <= 16'd0;
            done          <= 1'b0;
            fail          <= 1'b0;
            fail_pass     <= 1'b0;
            fail_address  <= 4'd0;
            fail_mask     <= 16'd0;
        end else begin
            checking <= 1'b0;

            // COMPARE
            // Q is taken one edge after its read. That edge is a write or the first edge of
            // sleep, and neither moves Q.
            if (checking && !fail && flipped != 16'd0) begin
                fail         <= 1'b1;
                fail_pass    <= check_pass;
                fail_address <= check_address;
                fail_mask    <= flipped;
            end

            // ACCESS SEQUENCE
            // CE rises with the first write on the pins, a whole cycle ahead of the edge that
            // takes it, which gives the macro its wake time.
            case (phase)
                IDLE:
                    if (start) begin
                        phase        <= WRITE;
                        pass         <= 1'b0;
                        address      <= 4'd0;
                        ce           <= 1'b1;
                        we           <= 1'b1;
                        tm_ww        <= 1'b0;
                        a            <= 4'd0;
                        d            <= pattern(1'b0, 1'b0);
                        done         <= 1'b0;
                        fail         <= 1'b0;
                        fail_pass    <= 1'b0;
                        fail_address <= 4'd0;
                        fail_mask    <= 16'd0;
                    end

                WRITE: begin
                    phase <= WEAK;
                    tm_ww <= 1'b1;
                    d     <= ~pattern(address[0], pass);
                end

                WEAK: begin
                    phase <= READ;
                    we    <= 1'b0;
                    tm_ww <= 1'b0;
                end

                READ: begin
                    checking      <= 1'b1;
                    check_pass    <= pass;
                    check_address <= address;
                    if (last_word && pass) begin
                        phase <= FINISH;
                        ce    <= 1'b0;
                    end else begin
                        phase   <= WRITE;
                        pass    <= next_pass;
                        address <= address + 4'd1;
                        we      <= 1'b1;
                        a       <= address + 4'd1;
                        d       <= pattern(~address[0], next_pass);
                    end
                end

                FINISH: begin
                    phase <= IDLE;
                    done  <= 1'b1;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
