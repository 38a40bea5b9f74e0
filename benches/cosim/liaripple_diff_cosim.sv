// =============================================================================
// liaripple_diff_cosim.sv : revision's logic top for d_cosim, phase record
// =============================================================================

`timescale 1ps/1ps

// The d_cosim instance's input vector [clk rst_n ph_a15 .. ph_a0 ph_b15 ..
// ph_b0] fills these ports in order, each with its most significant bit
// first, and its output vector is [valid rejected code4 .. code0]. Keep
// every port within 32 bits: the Icarus shim wraps wider ports modulo 32,
// so a single 34-bit port put clk on the bit of ph_b1.
module liaripple_diff_cosim (
    input  logic [1:0]  control,
    input  logic [15:0] word_a,
    input  logic [15:0] word_b,
    output logic [6:0]  dout
);

    logic              clk;
    logic              rst_n;
    logic [15:0]       ph_a;
    logic [15:0]       ph_b;
    logic signed [4:0] code;
    logic [3:0]        code_a;
    logic [3:0]        code_b;
    logic [15:0]       phase;
    logic              rejected;
    logic              valid;

    assign {clk, rst_n} = control;
    assign ph_a = word_a;
    assign ph_b = word_b;
    assign dout = {valid, rejected, code};

    liaripple_diff_logic logic_pair (.clk, .rst_n, .ph_a, .ph_b, .code, .code_a, .code_b,
                                     .phase, .rejected, .valid);

    // -------------------------------------------------------------------------
    // Phase record
    // -------------------------------------------------------------------------

    // As in the product's record, each line is stamped with the edge that
    // follows its words' capture, two rising edges before the codes leave.
    localparam int ALIGN = 2;

    integer      record;
    logic        started = 1'b0;
    longint      rise_ps    [ALIGN + 1];
    logic [15:0] captured_a [ALIGN + 1];
    logic [15:0] captured_b [ALIGN + 1];

    initial begin
        foreach (rise_ps[i]) rise_ps[i] = -1;
        record = $fopen("phase.txt", "w");
        $fdisplay(record, "# time_ps ph_a ph_b phase_a phase_b code_a code_b phase code valid rejected");
        $fflush(record);
    end

    always @(posedge clk) begin
        for (int i = ALIGN; i > 0; i--) begin
            rise_ps[i]    = rise_ps[i - 1];
            captured_a[i] = captured_a[i - 1];
            captured_b[i] = captured_b[i - 1];
        end
        rise_ps[0]    = $time;
        captured_a[0] = logic_pair.core_a.word;
        captured_b[0] = logic_pair.core_b.word;
    end

    // Written half a period after each rising edge. Icarus 13 can return 1
    // from $isunknown of a concatenation whose bits are all known, so the
    // reduction is tested for x instead.
    always @(negedge clk) begin
        if ((^{valid, rejected, code, code_a, code_b, phase, logic_pair.phase_a,
               logic_pair.phase_b}) !== 1'bx && rise_ps[ALIGN] >= 0)
            started = 1'b1;
        if (started) begin
            $fdisplay(record, "%0d %04h %04h %0d %0d %0d %0d %0d %0d %0d %0d", rise_ps[ALIGN],
                      captured_a[ALIGN], captured_b[ALIGN], logic_pair.phase_a, logic_pair.phase_b,
                      code_a, code_b, phase, code, valid, rejected);
            $fflush(record);
        end
    end

endmodule
