// =============================================================================
// liaripple_logic.sv : phase decoder, unwrapping accumulator and difference
// =============================================================================

module liaripple_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] ph,
    output logic [3:0]  code,
    output logic [15:0] phase,
    output logic        valid
);

    // -------------------------------------------------------------------------
    // Sampler word
    // -------------------------------------------------------------------------

    // Captured on the falling edge, half a period after the samplers decide.
    // The path from here to the rising-edge registers is a half-cycle path.
    logic [15:0] word;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) word <= '0;
        else        word <= ph;

    // -------------------------------------------------------------------------
    // Decoder
    // -------------------------------------------------------------------------

    logic [15:0] clean;
    logic [15:0] edges;
    logic [7:0]  mismatch;
    logic [3:0]  position;
    logic        one_edge;
    logic        balanced;
    logic        legal;

    // bubble removal
    always_comb
        for (int k = 0; k < 16; k++)
            clean[k] = (word[(k + 15) % 16] & word[k])
                     | (word[k] & word[(k + 1) % 16])
                     | (word[(k + 15) % 16] & word[(k + 1) % 16]);

    // leading edge of the run of ones
    always_comb
        for (int k = 0; k < 16; k++)
            edges[k] = clean[k] & ~clean[(k + 1) % 16];

    // complement check
    always_comb
        for (int k = 0; k < 8; k++)
            mismatch[k] = ~(clean[k] ^ clean[k + 8]);

    always_comb begin
        position = '0;
        for (int k = 0; k < 16; k++)
            if (edges[k]) position = position | 4'(k);
    end

    // A run of 7 or 9 ones is one unequal pair and comes from a sampler
    // at its threshold, so it is accepted. Anything else is rejected.
    assign one_edge = (edges != '0) && ((edges & (edges - 16'd1)) == '0);
    assign balanced = (mismatch & (mismatch - 8'd1)) == '0;
    assign legal    = one_edge && balanced;

    // -------------------------------------------------------------------------
    // Unwrapping and difference
    // -------------------------------------------------------------------------

    // phase[3:0] always holds the last accepted or bridged position.
    logic [3:0] advance;
    logic       primed;
    logic       bridged;

    assign advance = position - phase[3:0];

    // One rejected word is bridged by repeating the last advance, so the
    // unwrapping keeps its count. A second one in a row clears valid and the
    // pipeline refills, to avoid hiding a stopped ring.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase   <= '0;
            code    <= '0;
            valid   <= 1'b0;
            primed  <= 1'b0;
            bridged <= 1'b0;
        end else if (legal) begin
            if (!primed) begin
                phase  <= {phase[15:4], position};
                primed <= 1'b1;
            end else begin
                phase  <= phase + 16'(advance);
                code   <= advance;
                valid  <= 1'b1;
            end
            bridged <= 1'b0;
        end else if (valid && !bridged) begin
            phase   <= phase + 16'(code);
            bridged <= 1'b1;
        end else begin
            primed  <= 1'b0;
            valid   <= 1'b0;
            bridged <= 1'b0;
        end

endmodule
