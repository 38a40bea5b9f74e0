// =============================================================================
// liaripple_logic_tb.sv : self-checking testbench of the logic
// =============================================================================

`timescale 1ps/1ps

module liaripple_logic_tb;

    localparam int PERIOD        = 5000;
    localparam int UNWRAP_CLOCKS = 30000;
    localparam int PIPELINE      = 2;
    localparam int VALID_EDGES   = 6;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] ph = 'x;
    logic [3:0]  code;
    logic [15:0] phase;
    logic        rejected;
    logic        valid;

    liaripple_logic dut (.clk, .rst_n, .ph, .code, .phase, .rejected, .valid);

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Reference state
    // -------------------------------------------------------------------------

    int          failures = 0;
    int          unknown = 0;
    int          checks = 0;
    int          rejected_codes = 0;
    int          seed = 20261221;
    int          truth = 0;
    int          wraps = 0;
    int          latency[2];
    logic [15:0] model_phase;
    logic [3:0]  model_code;
    logic        model_rejected;
    logic        model_valid;
    logic        model_anchored;
    logic        model_primed;

    // Words captured but not yet unwrapped, oldest first.
    bit          pending_legal[$];
    int          pending_position[$];

    // Run of eight ones ending at position p.
    function automatic logic [15:0] thermometer(input int p, input int ones = 8);
        logic [15:0] w;
        w = '0;
        for (int i = 0; i < ones; i++) w[((p - i) % 16 + 16) % 16] = 1'b1;
        return w;
    endfunction

    task automatic model_reset();
        model_phase    = '0;
        model_code     = '0;
        model_rejected = 1'b0;
        model_valid    = 1'b0;
        model_anchored = 1'b0;
        model_primed   = 1'b0;
        pending_legal.delete();
        pending_position.delete();
    endtask

    // The first word after reset only sets the position, and valid rises
    // with the second.
    task automatic model_unwrap(input bit legal, input int position);
        logic [3:0] advance;
        if (!legal) begin
            model_phase    = model_phase + 16'(model_code);
            model_rejected = 1'b1;
        end else if (!model_anchored) begin
            model_phase[3:0] = 4'(position);
            model_rejected   = 1'b1;
            model_anchored   = 1'b1;
        end else begin
            advance        = 4'(position) - model_phase[3:0];
            model_phase    = model_phase + 16'(advance);
            model_code     = advance;
            model_rejected = 1'b0;
        end
        model_valid  = model_primed;
        model_primed = 1'b1;
    endtask

    task automatic model_step(input bit legal, input int position);
        pending_legal.push_back(legal);
        pending_position.push_back(position);
        if (pending_legal.size() > PIPELINE)
            model_unwrap(pending_legal.pop_front(), pending_position.pop_front());
    endtask

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s (code %0d phase %0d rejected %b valid %b, expected %0d %0d %b %b)",
                     $time, what, code, phase, rejected, valid,
                     model_code, model_phase, model_rejected, model_valid);
    endtask

    task automatic check(input string what);
        logic [21:0] outputs;
        outputs = {code, phase, rejected, valid};
        checks++;
        // The decisions are checked too, because Icarus takes the else branch
        // of an unknown if and would hide an unreset register.
        if ($isunknown(outputs) || $isunknown({dut.legal, dut.accepted, dut.reset_n})) begin
            foreach (outputs[i]) if ($isunknown(outputs[i])) unknown++;
            fail({what, ": unknown output"});
        end else if (valid !== model_valid || phase !== model_phase || code !== model_code
                     || rejected !== model_rejected)
            fail(what);
        if (valid && rejected) rejected_codes++;
    endtask

    // Drive one word before the falling edge that captures it, and check the
    // outputs after the next rising edge.
    task automatic step(input logic [15:0] word, input bit legal, input int position,
                        input string what);
        #(PERIOD / 5 - PERIOD / 50);
        ph = word;
        @(posedge clk);
        #(PERIOD / 50);
        model_step(legal, position);
        check(what);
    endtask

    // Advance the true phase and drive its clean word.
    task automatic advance_by(input int steps, input string what);
        truth = (truth + steps) % 16;
        step(thermometer(truth), 1'b1, truth, what);
    endtask

    // -------------------------------------------------------------------------
    // Sequences
    // -------------------------------------------------------------------------

    // The synchroniser holds the pipeline in reset for two rising edges after
    // the release, wherever in the cycle it falls, and ph stays unknown until
    // the word register leaves reset.
    task automatic reset_sequence(input bit release_low, output int edges);
        ph = 'x;
        rst_n = 1'b0;
        model_reset();
        repeat (3) begin
            @(posedge clk);
            #(PERIOD / 50);
            check("held in reset");
        end

        if (release_low) #(PERIOD * 3 / 5);
        else #(PERIOD / 10);
        rst_n = 1'b1;

        @(posedge clk);
        #(PERIOD / 50);
        check("first edge after the release");
        if (dut.reset_n !== 1'b0) fail("reset released by the first edge");
        @(posedge clk);
        #(PERIOD / 50);
        check("second edge after the release");
        if (dut.reset_n !== 1'b1) fail("reset not released by the second edge");

        edges = 2;
        truth = 5;
        step(thermometer(truth), 1'b1, truth, "first word after reset");
        edges++;
        while (valid !== 1'b1 && edges < 10) begin
            advance_by(6, "filling after reset");
            edges++;
        end
        advance_by(6, "first valid codes");
        advance_by(6, "first valid codes");
    endtask

    task automatic every_code();
        for (int round = 0; round < 4; round++)
            for (int steps = 1; steps <= 15; steps++)
                advance_by(steps, $sformatf("code %0d", steps));
    endtask

    task automatic single_bubbles();
        logic [15:0] word;
        int          position;
        for (int round = 0; round < 3; round++)
            for (int bit_index = 0; bit_index < 16; bit_index++) begin
                truth = (truth + 3 + round) % 16;
                word = thermometer(truth);
                word[bit_index] = ~word[bit_index];

                // A flip within two bits of the leading edge moves it by
                // one step, because the majority then sees 1 0 1 or 0 1 0.
                if (bit_index == truth || bit_index == (truth + 15) % 16)
                    position = (truth + 15) % 16;
                else if (bit_index == (truth + 1) % 16 || bit_index == (truth + 2) % 16)
                    position = (truth + 1) % 16;
                else
                    position = truth;

                step(word, 1'b1, position, $sformatf("bubble at bit %0d, phase %0d", bit_index, truth));
                truth = position;
            end
    endtask

    task automatic complement_check();
        logic [15:0] word;

        // one unequal pair is accepted
        truth = (truth + 4) % 16;
        step(thermometer(truth, 7), 1'b1, truth, "run of 7");
        truth = (truth + 4) % 16;
        step(thermometer(truth, 9), 1'b1, truth, "run of 9");

        // runs of any other length are rejected
        for (int ones = 1; ones <= 15; ones++) begin
            if (ones >= 7 && ones <= 9) continue;
            advance_by(5, "before a rejected word");
            truth = (truth + 5) % 16;
            step(thermometer(truth, ones), 1'b0, 0, $sformatf("run of %0d rejected", ones));
            advance_by(5, "after a rejected word");
        end

        // two runs, all zeros and all ones, in a row
        advance_by(7, "before rejected words in a row");
        truth = (truth + 7) % 16;
        word = thermometer(truth) | thermometer((truth + 8) % 16, 2);
        step(word, 1'b0, 0, "two runs rejected");
        truth = (truth + 7) % 16;
        step(16'h0000, 1'b0, 0, "all zeros rejected");
        truth = (truth + 7) % 16;
        step(16'hffff, 1'b0, 0, "all ones rejected");
        advance_by(7, "after rejected words in a row");
        advance_by(3, "after rejected words in a row");
    endtask

    // Rejected words at an advance of 8, where a held position would read
    // codes of 8, 0 and 8 and leave the phase 8 steps short (DR16). The
    // phase must gain exactly 8 a word across them.
    task automatic repeated_advance();
        logic [15:0] phase_after[7];
        for (int n = 0; n < 3; n++) advance_by(8, "advance of 8");
        for (int n = 0; n < 7; n++) begin
            truth = (truth + 8) % 16;
            if (n == 1 || n == 2) step(16'h0000, 1'b0, 0, "rejected at an advance of 8");
            else step(thermometer(truth), 1'b1, truth, "advance of 8 around rejected words");
            phase_after[n] = phase;
        end
        checks++;
        if (phase_after[PIPELINE + 3] - phase_after[PIPELINE] !== 16'd24)
            fail("phase across rejected words at an advance of 8");
    endtask

    task automatic many_wraps();
        int          steps;
        logic [15:0] last;
        for (int n = 0; n < UNWRAP_CLOCKS; n++) begin
            steps = 7 + ($random(seed) & 32'h7) + ((n / 1000) % 2);
            last = model_phase;
            advance_by(steps, "unwrapping");
            if (model_phase < last) wraps++;
        end
    endtask

    // Assertion does not wait for a clock.
    task automatic reset_mid_run();
        #(PERIOD / 10);
        rst_n = 1'b0;
        #(PERIOD / 50);
        model_reset();
        checks++;
        if (valid !== 1'b0 || phase !== '0 || code !== '0 || rejected !== 1'b0 || dut.reset_n !== 1'b0)
            fail("asynchronous reset");
        @(posedge clk);
        #(PERIOD / 50);
        check("reset held");
    endtask

    // A word rejected while the logic fills leaves no position, so the first
    // accepted word only sets it and its code is marked.
    task automatic rejected_first_word();
        int edges;
        ph = 'x;
        rst_n = 1'b0;
        model_reset();
        @(posedge clk);
        #(PERIOD / 10);
        rst_n = 1'b1;
        repeat (2) begin
            @(posedge clk);
            #(PERIOD / 50);
            check("releasing before a rejected first word");
        end
        step(16'h0000, 1'b0, 0, "rejected first word");
        truth = 9;
        step(thermometer(truth), 1'b1, truth, "word after a rejected first word");
        for (int n = 0; n < 6; n++) advance_by(4, "after a rejected first word");
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    // Reset falls after time zero, so that the asynchronous reset sees an edge.
    initial begin
        #1;
        reset_sequence(1'b0, latency[0]);
        every_code();
        single_bubbles();
        complement_check();
        repeated_advance();
        many_wraps();
        reset_mid_run();
        reset_sequence(1'b1, latency[1]);
        every_code();
        rejected_first_word();
        every_code();

        if (latency[0] != VALID_EDGES || latency[1] != VALID_EDGES)
            fail($sformatf("valid after %0d and %0d edges", latency[0], latency[1]));

        $display("checks = %0d", checks);
        $display("phase_wraps = %0d", wraps);
        $display("rejected_codes = %0d", rejected_codes);
        $display("valid_edges_high_release = %0d", latency[0]);
        $display("valid_edges_low_release = %0d", latency[1]);
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
