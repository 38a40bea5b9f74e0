// =============================================================================
// liaripple_logic_tb.sv : self-checking testbench of the logic
// =============================================================================

`timescale 1ps/1ps

module liaripple_logic_tb;

    localparam int PERIOD        = 5000;
    localparam int UNWRAP_CLOCKS = 30000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] ph = 'x;
    logic [3:0]  code;
    logic [15:0] phase;
    logic        valid;

    liaripple_logic dut (.clk, .rst_n, .ph, .code, .phase, .valid);

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Reference state
    // -------------------------------------------------------------------------

    int          failures = 0;
    int          unknown = 0;
    int          checks = 0;
    int          seed = 20261221;
    int          truth = 0;
    int          wraps = 0;
    logic [15:0] model_phase;
    logic [3:0]  model_code;
    logic        model_valid;
    logic        model_primed;
    logic        model_bridged;

    // Run of eight ones ending at position p.
    function automatic logic [15:0] thermometer(input int p, input int ones = 8);
        logic [15:0] w;
        w = '0;
        for (int i = 0; i < ones; i++) w[((p - i) % 16 + 16) % 16] = 1'b1;
        return w;
    endfunction

    task automatic model_reset();
        model_phase   = '0;
        model_code    = '0;
        model_valid   = 1'b0;
        model_primed  = 1'b0;
        model_bridged = 1'b0;
    endtask

    task automatic model_step(input bit legal, input int position);
        logic [3:0] advance;
        if (legal) begin
            advance = 4'(position) - model_phase[3:0];
            if (!model_primed) begin
                model_phase[3:0] = 4'(position);
                model_primed = 1'b1;
            end else begin
                model_phase = model_phase + 16'(advance);
                model_code  = advance;
                model_valid = 1'b1;
            end
            model_bridged = 1'b0;
        end else if (model_valid && !model_bridged) begin
            model_phase   = model_phase + 16'(model_code);
            model_bridged = 1'b1;
        end else begin
            model_primed  = 1'b0;
            model_valid   = 1'b0;
            model_bridged = 1'b0;
        end
    endtask

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s (code %0d phase %0d valid %b, expected %0d %0d %b)",
                     $time, what, code, phase, valid, model_code, model_phase, model_valid);
    endtask

    task automatic check(input string what);
        logic [20:0] outputs;
        outputs = {code, phase, valid};
        checks++;
        // The decision is checked too, because Icarus takes the else branch
        // of an unknown if and would hide an unreset word.
        if ($isunknown(outputs) || $isunknown(dut.legal)) begin
            foreach (outputs[i]) if ($isunknown(outputs[i])) unknown++;
            fail({what, ": unknown output"});
        end else if (valid !== model_valid || phase !== model_phase || code !== model_code)
            fail(what);
    endtask

    // Drive one word after the decision and check the outputs after the
    // rising edge that decodes it.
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

    // Released while clk is high, valid rises at the second rising edge.
    // Released while clk is low, the first edge still sees the reset word
    // and valid rises at the third.
    task automatic reset_sequence(input bit release_low);

        // outputs known while reset is held and ph unknown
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
        truth = 5;
        ph = thermometer(truth);
        if (release_low) begin
            @(posedge clk);
            #(PERIOD / 50);
            model_step(1'b0, 0);
            check("reset word after a release while clk is low");
        end
        @(posedge clk);
        #(PERIOD / 50);
        model_step(1'b1, truth);
        check("first word after reset");
        if (valid !== 1'b0) fail("valid one word after reset");
        advance_by(6, "second word after reset");
        if (valid !== 1'b1) fail("valid two words after reset");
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

        // one rejected word is bridged
        for (int ones = 1; ones <= 15; ones++) begin
            if (ones >= 7 && ones <= 9) continue;
            advance_by(5, "before a rejected word");
            truth = (truth + 5) % 16;
            step(thermometer(truth, ones), 1'b0, 0, $sformatf("run of %0d bridged", ones));
            advance_by(5, "after a bridged word");
        end

        // two runs, all zeros and all ones
        advance_by(7, "before two runs");
        word = thermometer(truth) | thermometer((truth + 8) % 16, 2);
        step(word, 1'b0, 0, "two runs bridged");
        step(16'h0000, 1'b0, 0, "all zeros after a bridge drops valid");
        step(16'hffff, 1'b0, 0, "all ones stays empty");
        advance_by(3, "refill, primed");
        advance_by(3, "refill, valid");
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

    task automatic reset_mid_run();
        #(PERIOD / 10);
        rst_n = 1'b0;
        #(PERIOD / 50);
        model_reset();
        checks++;
        if (valid !== 1'b0 || phase !== '0 || code !== '0)
            fail("asynchronous reset");
        @(posedge clk);
        #(PERIOD / 50);
        check("reset held");
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    // Reset falls after time zero, so that the asynchronous reset sees an edge.
    initial begin
        #1;
        reset_sequence(1'b0);
        every_code();
        single_bubbles();
        complement_check();
        many_wraps();
        reset_mid_run();
        reset_sequence(1'b1);
        every_code();

        $display("checks = %0d", checks);
        $display("phase_wraps = %0d", wraps);
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
