// ============================================================================
//  ctrl_reset.sv           reset test of the word register, Icarus
// ============================================================================

`timescale 1ns / 1ps

module ctrl_reset;

    localparam logic [3:0] RESET_WORD = 4'b0000;
    localparam int         STROBES    = 8;

    logic [3:0] word;
    logic       load;
    logic       rst_n;
    wire  [3:0] b;

    // A bit is counted once, whether it is x, z or simply not at its reset
    // value, so a wrong reset value fails here as an unknown does.
    logic [3:0] bad = 4'b0000;
    int         samples = 0;

    lasquad_ctrl dut (
        .word  (word),
        .load  (load),
        .rst_n (rst_n),
        .b     (b)
    );

    task automatic sample(input string step);
        samples++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (b[bit_index] !== RESET_WORD[bit_index]) begin
                if (!bad[bit_index])
                    $display("b[%0d] = %b %s, at %0t ps", bit_index, b[bit_index], step, $time);
                bad[bit_index] = 1'b1;
            end
    endtask

    // rst_n is driven from an initial block so that time zero carries its
    // falling edge, as the supply ramp does in silicon.
    initial begin
        rst_n = 1'b0;
        load  = 1'b0;
        word  = 4'b1111;

        #1;
        sample("before any strobe");

        // strobes and word changes while rst_n is held
        for (int strobe = 0; strobe < STROBES; strobe++) begin
            word = 4'(strobe * 5 + 3);
            #4 load = 1'b1;
            #1 sample("after a load edge in reset");
            word = ~word;
            #4 load = 1'b0;
            #1 sample("after a falling strobe in reset");
        end

        // released with word and load still moving
        word = 4'b1111;
        #2 rst_n = 1'b1;
        #1 sample("after release");
        word = 4'b1010;
        #2 sample("after release, word changed");

        $display("%0d samples of b", samples);
        $display("reset_unknowns = %0d", $countones(bad));
        $finish;
    end

endmodule
