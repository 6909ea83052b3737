// ============================================================================
//  ctrl_bench.sv           self-checking bench of the word register
// ============================================================================

`timescale 1ns / 1ps

module ctrl_bench;

    localparam int  WORD_SEED    = 7411;
    localparam int  RANDOM_LOADS = 256;
    localparam real STROBE_HIGH  = 10.0;    // ns
    localparam real HOLD_TIME    = 40.0;    // ns from a load to the next one
    localparam real CHECK_DELAY  = 1.0;     // ns after an edge

    logic [3:0] word  = 4'b0000;
    logic       load  = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] b;

    int failures = 0;
    int checks   = 0;

    lasquad_ctrl dut (
        .word  (word),
        .load  (load),
        .rst_n (rst_n),
        .b     (b)
    );

    // ------------------------------------------------------------------------
    //  Checks
    // ------------------------------------------------------------------------

    task automatic expect_b(input logic [3:0] expected, input string step);
        checks++;
        if (b !== expected) begin
            failures++;
            $display("FAIL at %0t ps, %s: b = %b, expected %b", $time, step, b, expected);
        end
    endtask

    // Every state the register holds is checked here, once settled and
    // before the next strobe.
    task automatic check_state(input logic [3:0] expected);
        expect_b(expected, "state held");
    endtask

    // ------------------------------------------------------------------------
    //  Stimulus
    // ------------------------------------------------------------------------

    // One strobe: word is set half a strobe ahead, and changes again while b
    // must hold.
    task automatic load_word(input logic [3:0] value, input logic [3:0] distraction);
        word = value;
        #(STROBE_HIGH / 2);
        load = 1'b1;
        #(CHECK_DELAY);
        expect_b(value, "after the load edge");

        word = distraction;
        #(STROBE_HIGH - CHECK_DELAY);
        load = 1'b0;
        #(CHECK_DELAY);
        expect_b(value, "after the falling strobe");

        word = ~distraction;
        #(HOLD_TIME - STROBE_HIGH - STROBE_HIGH / 2 - CHECK_DELAY);
        check_state(value);
    endtask

    logic [3:0] value;

    initial begin
        void'($urandom(WORD_SEED));

        // Every variable starts at zero in this simulator, so the first
        // reset is an edge of its own to show the reset value.
        #(CHECK_DELAY);
        rst_n = 1'b0;
        #(CHECK_DELAY);
        expect_b(4'b0000, "first reset");
        #(HOLD_TIME);
        rst_n = 1'b1;
        #(CHECK_DELAY);
        expect_b(4'b0000, "reset released");

        // every word in turn, then the settle bench's sequence
        for (int number = 0; number < 16; number++)
            load_word(4'(number), 4'(~number));
        load_word(4'b0111, 4'b1000);
        load_word(4'b1000, 4'b0111);
        load_word(4'b0111, 4'b1111);
        load_word(4'b0000, 4'b1111);
        load_word(4'b1111, 4'b0000);
        load_word(4'b0000, 4'b1111);

        // seeded random words
        for (int number = 0; number < RANDOM_LOADS; number++) begin
            value = 4'($urandom);
            load_word(value, 4'($urandom));
        end

        // asynchronous reset between strobes, with load edges while it is low
        load_word(4'b1111, 4'b0000);
        #(STROBE_HIGH);
        rst_n = 1'b0;
        #(0.1);
        expect_b(4'b0000, "at once after rst_n falls");
        word = 4'b1011;
        load = 1'b1;
        #(CHECK_DELAY);
        expect_b(4'b0000, "load edge during reset");
        load = 1'b0;
        #(STROBE_HIGH);
        rst_n = 1'b1;
        #(CHECK_DELAY);
        expect_b(4'b0000, "reset released without a load");
        load_word(4'b1011, 4'b0100);

        if (checks == 0) begin
            failures++;
            $display("FAIL: no check ran");
        end
        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
