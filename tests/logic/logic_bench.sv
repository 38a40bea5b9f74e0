// =============================================================================
// logic_bench.sv : self-checking bench of the logic around the model
// =============================================================================

`timescale 1ps/1ps

module logic_bench;

    localparam int PERIOD       = 5000;
    localparam int DECISION     = 1000;
    localparam int CHECK_DELAY  = 100;
    localparam int STEPS        = 16;
    localparam int MODULUS      = 65536;
    localparam int LATENCY      = 3;
    localparam int HISTORY      = 64;
    localparam int MODEL_CLOCKS = 10500;
    localparam int WRAP_CLOCKS  = 6000;
    localparam int MAX_CLOCKS   = 40000;
    localparam int SHOWN        = 30;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        from_model = 1'b0;
    logic        model_running = 1'b0;
    logic        model_clk;
    logic [15:0] directed = 'x;
    logic [15:0] ph;
    logic [3:0]  code;
    logic [15:0] phase;
    logic        rejected;
    logic        valid;

    logic [15:0] model_ph;
    longint      model_count;
    real         model_steps;
    logic        model_metastable;

    // The model is clocked only around its stretch, to save simulation time.
    // Its phase is integrated in closed form over the gap, so the ring
    // carries on as if it had been sampled throughout.
    assign model_clk = clk & model_running;

    liaripple_model model (.clk(model_clk), .ph(model_ph), .count(model_count), .phase_steps(model_steps),
                           .metastable(model_metastable));

    assign ph = from_model ? model_ph : directed;

    liaripple_logic dut (.clk, .rst_n, .ph, .code, .phase, .rejected, .valid);

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Tallies
    // -------------------------------------------------------------------------

    int failures            = 0;
    int checks              = 0;
    int model_checks        = 0;
    int unknown_bits        = 0;
    int clocks              = 0;
    int rejected_words      = 0;
    int after_rejected      = 0;
    int single_bubble_words = 0;
    int edge_bubble_words   = 0;
    int double_bubble_words = 0;
    int two_run_words       = 0;
    int wraps_directed      = 0;
    int wraps_model         = 0;
    int known_checks        = 0;
    int seed                = 20270114;
    int positions_seen [STEPS];
    int codes_directed [STEPS];
    int codes_model    [STEPS];

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN) $display("FAIL at %0t ps: %s", $time, what);
    endtask

    // -------------------------------------------------------------------------
    // Reference decoder
    // -------------------------------------------------------------------------

    // Each bit is replaced by the majority of itself and its two circular
    // neighbours. The position is the single k with a one at k and a zero at
    // k + 1, and at most one k of 0 to 7 may have bit k equal to bit k + 8.
    // Returns the position, or -1 for a rejected word.
    function automatic int expected_position(input logic [15:0] word);
        bit clean [STEPS];
        int votes;
        int edges;
        int equal_pairs;
        int position;

        for (int k = 0; k < STEPS; k++) begin
            votes = 0;
            for (int offset = -1; offset <= 1; offset++)
                if (word[(k + offset + STEPS) % STEPS] === 1'b1) votes++;
            clean[k] = votes >= 2;
        end

        edges = 0;
        position = -1;
        for (int k = 0; k < STEPS; k++)
            if (clean[k] && !clean[(k + 1) % STEPS]) begin
                edges++;
                position = k;
            end

        equal_pairs = 0;
        for (int k = 0; k < STEPS / 2; k++)
            if (clean[k] == clean[k + STEPS / 2]) equal_pairs++;

        return (edges == 1 && equal_pairs <= 1) ? position : -1;
    endfunction

    // Run of ones ending at bit p
    function automatic logic [15:0] run(input int p, input int ones = 8);
        logic [15:0] word;
        word = '0;
        for (int i = 0; i < ones; i++) word[((p - i) % STEPS + STEPS) % STEPS] = 1'b1;
        return word;
    endfunction

    // Answers worked by hand, so that a slip in the reference shows here
    task automatic known(input logic [15:0] word, input int position, input string what);
        known_checks++;
        if (expected_position(word) != position)
            fail($sformatf("reference decodes %h (%s) as %0d, not %0d", word, what,
                           expected_position(word), position));
    endtask

    task automatic known_answers();
        known(16'h00ff, 7,  "run of 8");
        known(16'hff00, 15, "run of 8 at the top");
        known(16'h807f, 6,  "run of 8 across bit 0");
        known(16'h7f80, 14, "run of 8");
        known(16'h007f, 6,  "run of 7");
        known(16'h01ff, 8,  "run of 9");
        known(16'h003f, -1, "run of 6");
        known(16'h03ff, -1, "run of 10");
        known(16'h0000, -1, "all zeros");
        known(16'hffff, -1, "all ones");
        known(16'h0f0f, -1, "two runs of 4");
        known(16'h0cff, -1, "run of 8 and run of 2");
        known(16'h8001, -1, "run of 2");
        known(16'h0100, -1, "single one");
        known(16'hfeff, -1, "single zero");
        known(16'h00f7, 7,  "bubble inside the run");
        known(16'h10ff, 7,  "bubble outside the run");
        known(16'h00df, 7,  "bubble two behind the edge");
        known(16'h00bf, 6,  "bubble one behind the edge");
        known(16'h01ff, 8,  "bubble one ahead of the edge");
        known(16'h02ff, 8,  "bubble two ahead of the edge");
        known(16'h00e7, -1, "two adjacent bubbles inside the run");
        known(16'h00f5, -1, "two bubbles two apart inside the run");
    endtask

    // -------------------------------------------------------------------------
    // Expected accumulator
    // -------------------------------------------------------------------------

    bit expect_anchored;
    bit expect_primed;
    bit expect_rejected;
    bit expect_valid;
    int expect_stored;
    int expect_code;
    int expect_phase;

    task automatic expect_reset();
        expect_anchored = 1'b0;
        expect_primed   = 1'b0;
        expect_rejected = 1'b0;
        expect_valid    = 1'b0;
        expect_stored   = 0;
        expect_code     = 0;
        expect_phase    = 0;
    endtask

    // A rejected word repeats the last advance and moves the stored position
    // on by it (DR16). The first accepted word after reset only loads the
    // position, and valid rises with the second word.
    task automatic accumulate(input int position);
        int advance;
        if (position < 0) begin
            expect_phase    = (expect_phase + expect_code) % MODULUS;
            expect_stored   = (expect_stored + expect_code) % STEPS;
            expect_rejected = 1'b1;
        end else if (!expect_anchored) begin
            expect_phase    = expect_phase - expect_phase % STEPS + position;
            expect_stored   = position;
            expect_anchored = 1'b1;
            expect_rejected = 1'b1;
        end else begin
            advance         = (position - expect_stored + STEPS) % STEPS;
            expect_phase    = (expect_phase + advance) % MODULUS;
            expect_stored   = position;
            expect_code     = advance;
            expect_rejected = 1'b0;
        end
        expect_valid  = expect_primed;
        expect_primed = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Monitor
    // -------------------------------------------------------------------------

    // Words captured by the logic and not yet at its outputs, oldest first
    logic [15:0] flight_word     [$];
    int          flight_position [$];
    int          flight_serial   [$];
    bit          flight_model    [$];
    bit          flight_settled  [$];
    longint      flight_count    [$];

    bit          started = 1'b0;
    int          released_edges = 0;
    int          serial = 0;
    bit          newest_fresh = 1'b0;
    int          newest_position;
    logic [15:0] newest_word;
    logic [15:0] phase_of [HISTORY];

    bit          last_rejected = 1'b0;
    bit          last_settled = 1'b0;
    longint      last_count;
    bit          stretch_anchored = 1'b0;
    int          stretch_offset;
    int          last_phase;

    // Assertion clears the logic at once, without a clock.
    always @(negedge rst_n) begin
        started = 1'b1;
        released_edges = 0;
        newest_fresh = 1'b0;
        last_rejected = 1'b0;
        last_settled = 1'b0;
        stretch_anchored = 1'b0;
        flight_word.delete();
        flight_position.delete();
        flight_serial.delete();
        flight_model.delete();
        flight_settled.delete();
        flight_count.delete();
        expect_reset();
    end

    // The synchroniser releases the pipeline at the second rising edge after
    // rst_n rises, and the word captured at the next falling edge is the
    // first one decoded. The model's count and flag belong to the same
    // sampling edge as its word.
    always @(negedge clk) begin
        newest_fresh = 1'b0;
        if (started && rst_n === 1'b1 && released_edges >= 2) begin
            if ($isunknown(ph)) fail("unknown word captured after the release");
            newest_word     = ph;
            newest_position = expected_position(ph);
            newest_fresh    = 1'b1;
            flight_word.push_back(ph);
            flight_position.push_back(newest_position);
            flight_serial.push_back(serial);
            flight_model.push_back(from_model);
            flight_settled.push_back(from_model && model_metastable === 1'b0);
            flight_count.push_back(model_count);
            serial++;
            if (!from_model && newest_position >= 0) positions_seen[newest_position]++;
        end
    end

    task automatic check_outputs();
        logic [21:0] outputs;
        outputs = {code, phase, rejected, valid};
        checks++;
        if ($isunknown(outputs) || $isunknown({dut.legal, dut.accepted})) begin
            foreach (outputs[i]) if ($isunknown(outputs[i])) unknown_bits++;
            fail($sformatf("unknown output or decision (code %b phase %b rejected %b valid %b legal %b)",
                           code, phase, rejected, valid, dut.legal));
        end else if (code !== 4'(expect_code) || phase !== 16'(expect_phase)
                     || rejected !== expect_rejected || valid !== expect_valid)
            fail($sformatf("code %0d phase %0d rejected %b valid %b, expected %0d %0d %b %b",
                           code, phase, rejected, valid, expect_code, expect_phase,
                           expect_rejected, expect_valid));
    endtask

    // Code against the model's count difference, and the phase against its
    // absolute count, for words that no sampler was near deciding
    task automatic check_model(input int position, input longint count);
        longint advance;
        if (position != int'(((count % STEPS) + STEPS) % STEPS))
            fail($sformatf("model word decodes to %0d, its count is %0d", position, count));
        if (last_settled) begin
            advance = count - last_count;
            if (advance < 1 || advance > STEPS - 1)
                fail($sformatf("model advanced %0d steps, outside 1 to 15", advance));
            else begin
                model_checks++;
                codes_model[advance]++;
                if (code !== 4'(advance) || rejected !== 1'b0)
                    fail($sformatf("code %0d rejected %b, the model advanced %0d", code, rejected, advance));
            end
        end
        if (!stretch_anchored) begin
            stretch_offset = int'(((longint'(expect_phase) - count) % MODULUS + MODULUS) % MODULUS);
            stretch_anchored = 1'b1;
        end else if (phase !== 16'((count + stretch_offset) % MODULUS))
            fail($sformatf("phase %0d, the model's count gives %0d", phase,
                           (count + stretch_offset) % MODULUS));
        last_settled = 1'b1;
        last_count = count;
    endtask

    always @(posedge clk) begin
        int     position;
        int     number;
        bit     modelled;
        bit     settled;
        longint count;

        clocks++;
        if (clocks > MAX_CLOCKS) begin
            fail("clock limit reached");
            finish_run();
        end
        if (rst_n === 1'b1) released_edges++;
        #(CHECK_DELAY);

        if (flight_word.size() >= LATENCY) begin
            void'(flight_word.pop_front());
            position = flight_position.pop_front();
            number   = flight_serial.pop_front();
            modelled = flight_model.pop_front();
            settled  = flight_settled.pop_front();
            count    = flight_count.pop_front();

            last_phase = expect_phase;
            accumulate(position);
            check_outputs();
            phase_of[number % HISTORY] = phase;

            if (expect_valid && expect_phase < last_phase && position >= 0) begin
                if (modelled) wraps_model++;
                else wraps_directed++;
            end
            if (position < 0) rejected_words++;
            else if (last_rejected) after_rejected++;
            last_rejected = position < 0;
            if (!modelled && expect_valid && !expect_rejected) codes_directed[expect_code]++;

            if (settled) check_model(position, count);
            else begin
                last_settled = 1'b0;
                if (!modelled) stretch_anchored = 1'b0;
            end
        end else if (started)
            check_outputs();

        // held now carries the word captured at the last falling edge
        if (newest_fresh) begin
            checks++;
            if (dut.legal !== (newest_position >= 0))
                fail($sformatf("decoder legal %b for %h, expected %b", dut.legal, newest_word,
                               newest_position >= 0));
        end
    end

    // -------------------------------------------------------------------------
    // Directed words
    // -------------------------------------------------------------------------

    int truth = 0;

    // One word from the next rising edge, settled a decision time after it
    // as the samplers' are. Returns the serial number that it will carry.
    task automatic drive(input logic [15:0] word, output int number);
        @(posedge clk);
        #(DECISION);
        from_model = 1'b0;
        directed = word;
        number = serial;
    endtask

    task automatic put(input logic [15:0] word);
        int number;
        drive(word, number);
    endtask

    task automatic advance_by(input int steps);
        truth = (truth + steps) % STEPS;
        put(run(truth));
    endtask

    task automatic reset_logic(input int release_ps);
        directed = 'x;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(release_ps);
        rst_n = 1'b1;
    endtask

    // Every code from every position
    task automatic every_code();
        for (int steps = 1; steps < STEPS; steps++)
            for (int n = 0; n < STEPS; n++) advance_by(steps);
    endtask

    // A clean word before and after each changed word, 5 steps apart
    task automatic framed(input logic [15:0] flips, input bit from_edge);
        advance_by(5);
        truth = (truth + 5) % STEPS;
        if (from_edge) flips = {flips, flips} >> (STEPS - truth);
        put(run(truth) ^ flips);
        advance_by(5);
    endtask

    // Each bubble offset from the edge at each of the 16 positions
    task automatic single_bubbles();
        for (int offset = 0; offset < STEPS; offset++)
            for (int n = 0; n < STEPS; n++) begin
                framed(16'(1 << offset), 1'b1);
                single_bubble_words++;
                if (offset <= 2 || offset == STEPS - 1) edge_bubble_words++;
            end
    endtask

    task automatic double_bubbles();
        for (int first = 0; first < STEPS; first++)
            for (int second = first + 1; second < STEPS; second++)
                for (int n = 0; n < STEPS; n++) begin
                    framed(16'((1 << first) | (1 << second)), 1'b1);
                    double_bubble_words++;
                end
    endtask

    // Runs of every length, two runs, and rejected words in a row
    task automatic odd_words();
        int gaps [3] = '{1, 2, 3};
        for (int ones = 0; ones <= STEPS; ones++)
            for (int n = 0; n < STEPS; n++) begin
                advance_by(3);
                truth = (truth + 3) % STEPS;
                put(run(truth, ones));
                advance_by(3);
            end

        for (int first = 2; first <= 8; first++)
            for (int g = 0; g < 3; g++)
                for (int second = 2; first + gaps[g] + second < STEPS; second++) begin
                    advance_by(7);
                    truth = (truth + 7) % STEPS;
                    put(run(truth, first) | run(truth + gaps[g] + second, second));
                    two_run_words++;
                    advance_by(7);
                end

        for (int steps = 1; steps < STEPS; steps++) begin
            advance_by(steps);
            advance_by(steps);
            truth = (truth + 3 * steps) % STEPS;
            put(16'h0000);
            put(16'hffff);
            put(run(truth, 4) | run(truth + 8, 4));
            advance_by(steps);
            advance_by(steps);
        end
    endtask

    // At an advance of 8 a held position would give codes of 8, 0 and 8 and
    // leave the phase 8 steps short for good (DR16). The phase must gain
    // exactly 8 a word across two rejected words.
    task automatic rejected_at_half_turn();
        int number [5];
        int latest;
        for (int n = 0; n < 3; n++) advance_by(8);
        for (int n = 0; n < 5; n++) begin
            truth = (truth + 8) % STEPS;
            if (n == 1) drive(16'h0000, latest);
            else if (n == 2) drive(16'hffff, latest);
            else drive(run(truth), latest);
            number[n] = latest;
        end
        repeat (LATENCY + 1) advance_by(8);
        for (int n = 1; n < 5; n++) begin
            known_checks++;
            if (phase_of[number[n] % HISTORY] - phase_of[number[n - 1] % HISTORY] !== 16'd8)
                fail($sformatf("phase moved %0d across word %0d at an advance of 8",
                               phase_of[number[n] % HISTORY] - phase_of[number[n - 1] % HISTORY], n));
        end
    endtask

    task automatic directed_wraps();
        for (int n = 0; n < WRAP_CLOCKS; n++)
            advance_by(10 + ({$random(seed)} % 6));
    endtask

    // The model's clock starts and stops while clk is low, and the model
    // has sampled once before its words are used.
    task automatic model_stretch(input int length);
        @(negedge clk);
        model_running = 1'b1;
        @(posedge clk);
        @(posedge clk);
        #(DECISION);
        from_model = 1'b1;
        repeat (length) @(posedge clk);
        #(DECISION);
        truth = (truth + 3) % STEPS;
        from_model = 1'b0;
        directed = run(truth);
        @(negedge clk);
        model_running = 1'b0;
    endtask

    // No position is known before the first accepted word.
    task automatic rejected_first_word();
        reset_logic(PERIOD / 4);
        repeat (2) put(16'h0000);
        put(16'hffff);
        truth = 11;
        put(run(truth));
        repeat (20) advance_by(6);
    endtask

    task automatic reset_mid_run();
        @(posedge clk);
        #(PERIOD * 3 / 10);
        rst_n = 1'b0;
        #(PERIOD / 50);
        checks++;
        if (code !== '0 || phase !== '0 || rejected !== 1'b0 || valid !== 1'b0)
            fail("asynchronous reset did not clear the outputs");
        reset_logic(PERIOD * 3 / 4);
        truth = 2;
        repeat (40) advance_by(9);
    endtask

    // -------------------------------------------------------------------------
    // Coverage and result
    // -------------------------------------------------------------------------

    task automatic require(input int found, input int least, input string what);
        if (found < least) fail($sformatf("%s: %0d, at least %0d needed", what, found, least));
    endtask

    task automatic finish_run();
        for (int k = 0; k < STEPS; k++)
            require(positions_seen[k], 1, $sformatf("accepted words at position %0d", k));
        for (int steps = 1; steps < STEPS; steps++) begin
            require(codes_directed[steps], 1, $sformatf("directed codes of %0d", steps));
            require(codes_model[steps], 1, $sformatf("model advances of %0d", steps));
        end
        require(single_bubble_words, STEPS * STEPS, "single bubble words");
        require(edge_bubble_words, 4 * STEPS, "single bubbles at the edge");
        require(double_bubble_words, STEPS * (STEPS - 1) / 2 * STEPS, "double bubble words");
        require(two_run_words, 50, "words with two runs");
        require(after_rejected, 100, "accepted words after a rejected one");
        require(wraps_directed, 1, "phase wraps on directed words");
        require(wraps_model, 1, "phase wraps on the model");
        require(model_checks, MODEL_CLOCKS / 2, "codes checked against the model");

        $display("checks = %0d", checks);
        $display("known_checks = %0d", known_checks);
        $display("model_checks = %0d", model_checks);
        $display("rejected_words = %0d", rejected_words);
        $display("single_bubble_words = %0d", single_bubble_words);
        $display("double_bubble_words = %0d", double_bubble_words);
        $display("two_run_words = %0d", two_run_words);
        $display("phase_wraps_directed = %0d", wraps_directed);
        $display("phase_wraps_model = %0d", wraps_model);
        $display("unknown_output_bits = %0d", unknown_bits);
        $display("failures = %0d", failures);
        $display("end of logic_bench");
        $finish;
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    // Reset falls after time zero, so that the asynchronous reset sees an
    // edge, and the registers start unknown.
    initial begin
        known_answers();
        #1;
        reset_logic(PERIOD / 4);
        truth = 5;
        repeat (8) advance_by(6);
        every_code();
        single_bubbles();
        double_bubbles();
        odd_words();
        rejected_at_half_turn();
        directed_wraps();
        model_stretch(MODEL_CLOCKS);
        every_code();
        reset_mid_run();
        rejected_first_word();
        every_code();
        repeat (LATENCY + 1) advance_by(4);
        finish_run();
    end

endmodule
