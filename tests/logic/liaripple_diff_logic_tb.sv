// =============================================================================
// liaripple_diff_logic_tb.sv : self-checking testbench of the ring difference
// =============================================================================

`timescale 1ps/1ps

module liaripple_diff_logic_tb;

    localparam int PERIOD = 5000;
    localparam int CLOCKS = 4000;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic [15:0]       ph_a = '0;
    logic [15:0]       ph_b = '0;
    logic signed [4:0] code;
    logic [3:0]        code_a;
    logic [3:0]        code_b;
    logic [15:0]       phase;
    logic              rejected;
    logic              valid;

    liaripple_diff_logic dut (.clk, .rst_n, .ph_a, .ph_b, .code, .code_a, .code_b, .phase,
                              .rejected, .valid);

    // The single core has its own testbench, so two independent copies of it
    // serve as the reference for the difference.
    logic [3:0]  reference_code_a, reference_code_b;
    logic [15:0] reference_phase_a, reference_phase_b;
    logic        reference_rejected_a, reference_rejected_b, reference_valid_a, reference_valid_b;

    liaripple_logic reference_a (.clk, .rst_n, .ph(ph_a), .code(reference_code_a),
                                 .phase(reference_phase_a), .rejected(reference_rejected_a),
                                 .valid(reference_valid_a));
    liaripple_logic reference_b (.clk, .rst_n, .ph(ph_b), .code(reference_code_b),
                                 .phase(reference_phase_b), .rejected(reference_rejected_b),
                                 .valid(reference_valid_b));

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [15:0] thermometer(input int p);
        logic [15:0] w;
        w = '0;
        for (int i = 0; i < 8; i++) w[((p - i) % 16 + 16) % 16] = 1'b1;
        return w;
    endfunction

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // Ring a sweeps its advance up while ring b sweeps down, so the code
    // takes both signs, and a few words of either ring are illegal.
    int position_a = 0;
    int position_b = 5;
    int seed = 20261223;
    int cycle = 0;

    initial begin
        #(3 * PERIOD + 1000) rst_n = 1'b1;
    end

    always @(posedge clk) begin
        #(PERIOD / 5);
        position_a = position_a + 1 + (cycle / 250) % 14;
        position_b = position_b + 15 - (cycle / 190) % 14;
        ph_a = ($urandom(seed) % 97 == 0) ? 16'h0f0f : thermometer(position_a);
        ph_b = ($urandom(seed) % 89 == 0) ? 16'h0000 : thermometer(position_b);
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int checks = 0;
    int failures = 0;
    int negative_codes = 0;
    int rejected_codes = 0;

    always @(negedge clk) begin
        cycle++;
        if (rst_n && reference_valid_a !== 1'bx) begin
            checks++;
            if (valid !== (reference_valid_a & reference_valid_b)) failures++;
            if (rejected !== (reference_rejected_a | reference_rejected_b)) failures++;
            if (code_a !== reference_code_a || code_b !== reference_code_b) failures++;
            if (code !== 5'(int'(reference_code_a) - int'(reference_code_b))) failures++;
            if (phase !== 16'(reference_phase_a - reference_phase_b)) failures++;
            if (valid && code < 0) negative_codes++;
            if (valid && rejected) rejected_codes++;
        end
        if (cycle == CLOCKS) begin
            $display("checks = %0d", checks);
            $display("failures = %0d", failures);
            $display("negative_codes = %0d", negative_codes);
            $display("rejected_codes = %0d", rejected_codes);
            $finish;
        end
    end

endmodule
