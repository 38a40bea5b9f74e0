// =============================================================================
// liaripple_logic.sv : phase decoder, unwrapping accumulator and difference
// =============================================================================

module liaripple_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] ph,
    output logic [3:0]  code,
    output logic [15:0] phase,
    output logic        rejected,
    output logic        valid
);

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Sampler word
    // -------------------------------------------------------------------------

    // Captured on the falling edge, half a period after the samplers decide,
    // and registered again on the rising edge. Keep any logic out of this
    // half-cycle path, which has no time to spare at the slow library.
    logic [15:0] word;
    logic [15:0] held;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) word <= '0;
        else          word <= ph;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) held <= '0;
        else          held <= word;

    // -------------------------------------------------------------------------
    // Decoder
    // -------------------------------------------------------------------------

    logic [15:0] clean;
    logic [15:0] edges;
    logic [7:0]  mismatch;
    logic [3:0]  decoded;
    logic        one_edge;
    logic        balanced;
    logic        legal;

    // bubble removal
    always_comb
        for (int k = 0; k < 16; k++)
            clean[k] = (held[(k + 15) % 16] & held[k])
                     | (held[k] & held[(k + 1) % 16])
                     | (held[(k + 15) % 16] & held[(k + 1) % 16]);

    // leading edge of the run of ones
    always_comb
        for (int k = 0; k < 16; k++)
            edges[k] = clean[k] & ~clean[(k + 1) % 16];

    // complement check
    always_comb
        for (int k = 0; k < 8; k++)
            mismatch[k] = ~(clean[k] ^ clean[k + 8]);

    always_comb begin
        decoded = '0;
        for (int k = 0; k < 16; k++)
            if (edges[k]) decoded = decoded | 4'(k);
    end

    // A run of 7 or 9 ones is one unequal pair and comes from a sampler
    // at its threshold, so it is accepted. Anything else is rejected.
    assign one_edge = (edges != '0) && ((edges & (edges - 16'd1)) == '0);
    assign balanced = (mismatch & (mismatch - 8'd1)) == '0;
    assign legal    = one_edge && balanced;

    logic [3:0] position;
    logic       accepted;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            position <= '0;
            accepted <= 1'b0;
        end else begin
            position <= decoded;
            accepted <= legal;
        end

    // -------------------------------------------------------------------------
    // Unwrapping and difference
    // -------------------------------------------------------------------------

    // fill[1] marks the first word registered after the reset release at
    // this stage, and valid follows two clocks later, whatever the words.
    logic [2:0] fill;
    logic [3:0] advance;
    logic       anchored;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) fill <= '0;
        else          fill <= {fill[1:0], 1'b1};

    // phase[3:0] always holds the last accepted or predicted position.
    assign advance = position - phase[3:0];

    // A rejected word repeats the last advance, and the stored position moves
    // on by it, so that the next word is differenced against where the ring
    // should be. Holding the old position would shift the phase for good.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase    <= '0;
            code     <= '0;
            rejected <= 1'b0;
            valid    <= 1'b0;
            anchored <= 1'b0;
        end else if (fill[1]) begin
            valid <= fill[2];
            if (!accepted) begin
                phase    <= phase + 16'(code);
                rejected <= 1'b1;
            end else if (!anchored) begin
                phase    <= {phase[15:4], position};
                rejected <= 1'b1;
                anchored <= 1'b1;
            end else begin
                phase    <= phase + 16'(advance);
                code     <= advance;
                rejected <= 1'b0;
            end
        end

endmodule
