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
    localparam real SETTLE_CHECK = 20.0;    // ns from a load edge to the phase check
    localparam real STATE_LIMIT  = 11.25;   // deg, state error of a settled word
    localparam real SETTLE_LIMIT = 5.0;     // deg, distance from final 20 ns after a load
    localparam int  SETTLE_STEPS = 1000;    // 1 ns polls before a word counts as never settled

    logic [3:0] word  = 4'b0000;
    logic       load  = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] b;

    int failures = 0;
    int checks   = 0;

    real  phase_deg;
    real  gain_db;
    logic settled;

    lasquad_ctrl dut (
        .word  (word),
        .load  (load),
        .rst_n (rst_n),
        .b     (b)
    );

    // chain model driven by the register, block file given by +blocks=PATH
    lasquad_model chain (
        .b         (b),
        .phase_deg (phase_deg),
        .gain_db   (gain_db),
        .settled   (settled)
    );

    real final_phase [16];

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

    function automatic real wrap_deg(input real angle);
        while (angle > 180.0)
            angle -= 360.0;
        while (angle <= -180.0)
            angle += 360.0;
        return angle;
    endfunction

    task automatic expect_phase(input logic [3:0] value);
        real distance = wrap_deg(phase_deg - final_phase[value]);
        checks++;
        if (distance > SETTLE_LIMIT || distance < -SETTLE_LIMIT) begin
            failures++;
            $display("FAIL at %0t ps, %b: model phase %.2f deg from final %0d ns after the load",
                     $time, value, distance, int'(SETTLE_CHECK));
        end
    endtask

    task automatic wait_settled(input logic [3:0] value);
        int steps = 0;
        while (!settled && steps < SETTLE_STEPS) begin
            #1.0;
            steps++;
        end
        checks++;
        if (!settled) begin
            failures++;
            $display("FAIL at %0t ps, %b: the model never settled", $time, value);
        end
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
        #(SETTLE_CHECK - STROBE_HIGH - CHECK_DELAY);
        expect_phase(value);
        #(HOLD_TIME - SETTLE_CHECK - STROBE_HIGH / 2);
        check_state(value);
    endtask

    // The settled phase of every word, and its state error against word
    // 0000, before any phase is checked 20 ns after a load.
    task automatic learn_final_phases();
        real error;
        for (int number = 0; number < 16; number++) begin
            word = 4'(number);
            #(STROBE_HIGH / 2);
            load = 1'b1;
            #(STROBE_HIGH);
            load = 1'b0;
            wait_settled(4'(number));
            final_phase[number] = phase_deg;
            error = wrap_deg(final_phase[number] - final_phase[0] + 22.5 * number);
            checks++;
            if (error > STATE_LIMIT || error < -STATE_LIMIT) begin
                failures++;
                $display("FAIL: word %b settles %.2f deg from its ideal step", 4'(number), error);
            end
            $display("word %b settles at %.3f deg, %.3f dB, state error %.3f deg", 4'(number),
                     phase_deg, gain_db, error);
        end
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

        learn_final_phases();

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
