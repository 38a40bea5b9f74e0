// =============================================================================
// liaripple_cosim.sv : logic top for ngspice d_cosim, with phase record
// =============================================================================

`timescale 1ps/1ps

// With Icarus the first node of each port vector in the d_cosim instance is
// the most significant bit: [clk rst_n ph15 .. ph0] and [valid code3 .. code0].
module liaripple_cosim (
    input  logic [17:0] din,
    output logic [4:0]  dout
);

    logic        clk;
    logic        rst_n;
    logic [15:0] ph;
    logic [3:0]  code;
    logic [15:0] phase;
    logic        valid;

    assign {clk, rst_n, ph} = din;
    assign dout = {valid, code};

    liaripple_logic logic_core (.clk, .rst_n, .ph, .code, .phase, .valid);

    // -------------------------------------------------------------------------
    // Phase record
    // -------------------------------------------------------------------------

    // Each rising edge is written half a period later, on the falling edge,
    // where its outputs are settled and the word it decoded is still held.
    integer   record;
    longint   rise_ps = -1;

    initial begin
        record = $fopen("phase.txt", "w");
        $fdisplay(record, "# time_ps ph phase code valid");
        $fflush(record);
    end

    always @(posedge clk) rise_ps = $time;

    always @(negedge clk)
        if (valid === 1'b1 && rise_ps >= 0) begin
            $fdisplay(record, "%0d %04h %0d %0d %0d", rise_ps, logic_core.word, phase, code, valid);
            $fflush(record);
        end

endmodule
