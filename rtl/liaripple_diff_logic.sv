// =============================================================================
// liaripple_diff_logic.sv : two ring cores and their signed difference
// =============================================================================

module liaripple_diff_logic (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [15:0]       ph_a,
    input  logic [15:0]       ph_b,
    output logic signed [4:0] code,
    output logic [3:0]        code_a,
    output logic [3:0]        code_b,
    output logic [15:0]       phase,
    output logic              rejected,
    output logic              valid
);

    logic [15:0] phase_a;
    logic [15:0] phase_b;
    logic        rejected_a;
    logic        rejected_b;
    logic        valid_a;
    logic        valid_b;

    // -------------------------------------------------------------------------
    // Ring cores
    // -------------------------------------------------------------------------

    liaripple_logic core_a (.clk, .rst_n, .ph(ph_a), .code(code_a), .phase(phase_a),
                            .rejected(rejected_a), .valid(valid_a));

    liaripple_logic core_b (.clk, .rst_n, .ph(ph_b), .code(code_b), .phase(phase_b),
                            .rejected(rejected_b), .valid(valid_b));

    // -------------------------------------------------------------------------
    // Difference
    // -------------------------------------------------------------------------

    // Both cores leave reset on the same edge, so their outputs belong to the
    // same clock and the difference needs no register of its own.
    assign code     = $signed({1'b0, code_a}) - $signed({1'b0, code_b});
    assign phase    = phase_a - phase_b;
    assign rejected = rejected_a | rejected_b;
    assign valid    = valid_a & valid_b;

endmodule
