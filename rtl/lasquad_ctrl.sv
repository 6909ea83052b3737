// ============================================================================
//  lasquad_ctrl.sv         control word register, loaded on one strobe
// ============================================================================

module lasquad_ctrl (
    input  logic [3:0] word,
    input  logic       load,
    input  logic       rst_n,
    output logic [3:0] b
);

    always_ff @(posedge load or negedge rst_n) begin
        if (!rst_n)
            b <= 4'b0000;
        else
            b <= word;
    end

endmodule
