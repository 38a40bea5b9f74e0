// =============================================================================
// liaripple_cosim.sv : logic top for ngspice d_cosim, with phase record
// =============================================================================

`timescale 1ps/1ps

// With Icarus the first node of each port vector in the d_cosim instance is
// the most significant bit: [clk rst_n ph15 .. ph0] and
// [valid rejected code3 .. code0].
module liaripple_cosim (
    input  logic [17:0] din,
    output logic [5:0]  dout
);

    logic        clk;
    logic        rst_n;
    logic [15:0] ph;
    logic [3:0]  code;
    logic [15:0] phase;
    logic        rejected;
    logic        valid;

    assign {clk, rst_n, ph} = din;
    assign dout = {valid, rejected, code};

    liaripple_logic logic_core (.clk, .rst_n, .ph, .code, .phase, .rejected, .valid);

    // -------------------------------------------------------------------------
    // Phase record
    // -------------------------------------------------------------------------

    // A code leaves the logic two rising edges after the edge that follows
    // its word's capture. Each line is stamped with that earlier edge and
    // carries its word, so the record lines up with a decoder of one clock.
    localparam int ALIGN = 2;

    integer      record;
    logic        started = 1'b0;
    longint      rise_ps [ALIGN + 1];
    logic [15:0] captured [ALIGN + 1];

    initial begin
        foreach (rise_ps[i]) rise_ps[i] = -1;
        record = $fopen("phase.txt", "w");
        $fdisplay(record, "# time_ps ph phase code valid rejected");
        $fflush(record);
    end

    always @(posedge clk) begin
        for (int i = ALIGN; i > 0; i--) begin
            rise_ps[i]  = rise_ps[i - 1];
            captured[i] = captured[i - 1];
        end
        rise_ps[0]  = $time;
        captured[0] = logic_core.word;
    end

    // Written half a period after each rising edge, where its outputs are
    // settled. Every clock is written once the outputs are known, valid or
    // not, and a later unknown prints as x so that the record fails to read.
    // Icarus 13 can return 1 from $isunknown of a concatenation whose bits
    // are all known, so the reduction is tested for x instead.
    always @(negedge clk) begin
        if ((^{valid, rejected, code, phase}) !== 1'bx && rise_ps[ALIGN] >= 0)
            started = 1'b1;
        if (started) begin
            $fdisplay(record, "%0d %04h %0d %0d %0d %0d", rise_ps[ALIGN], captured[ALIGN],
                      phase, code, valid, rejected);
            $fflush(record);
        end
    end

endmodule
