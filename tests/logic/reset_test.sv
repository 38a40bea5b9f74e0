// =============================================================================
// reset_test.sv : unknown outputs of the logic after reset
// =============================================================================

`timescale 1ps/1ps

module reset_test;

    localparam int PERIOD   = 5000;
    localparam int DECISION = 1000;
    localparam int SETTLE   = 100;
    localparam int WATCH    = 40;
    localparam int STATES   = 5;
    localparam int OFFSETS  = 12;
    localparam int STEPS    = 16;

    // Rising edges are at 2500 + n * 5000 ps. Rst_n starts low with no edge,
    // as at power-up, and the registers start unknown.
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] ph = 'x;
    logic [3:0]  code;
    logic [15:0] phase;
    logic        rejected;
    logic        valid;

    liaripple_logic dut (.clk, .rst_n, .ph, .code, .phase, .rejected, .valid);

    always #(PERIOD / 2) clk = ~clk;

    int unknown = 0;
    int trials  = 0;
    int seed;

    // Release offsets from a rising edge: close to it, mid-high, close to
    // the falling edge and mid-low
    function automatic int offset_of(input int index);
        case (index)
            0:       return -2;
            1:       return -1;
            2:       return 0;
            3:       return 1;
            4:       return 2;
            5:       return PERIOD / 4;
            6:       return PERIOD / 2 - 2;
            7:       return PERIOD / 2 - 1;
            8:       return PERIOD / 2;
            9:       return PERIOD / 2 + 1;
            10:      return PERIOD / 2 + 2;
            default: return PERIOD * 3 / 4;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Register states
    // -------------------------------------------------------------------------

    // A force and release leaves the value in the register until its next
    // assignment, as a power-up state would be. Icarus forces only from
    // whole static variables.
    logic [1:0]  start_sync;
    logic [15:0] start_word;
    logic [15:0] start_held;
    logic [3:0]  start_position;
    logic        start_accepted;
    logic [2:0]  start_fill;
    logic [15:0] start_phase;
    logic [3:0]  start_code;
    logic        start_rejected;
    logic        start_valid;
    logic        start_anchored;

    task automatic set_state(input bit random);
        if (random) begin
            {start_sync, start_word, start_held, start_position, start_accepted, start_fill}
                = {$random(seed), $random(seed)};
            {start_phase, start_code, start_rejected, start_valid, start_anchored} = $random(seed);
        end else begin
            {start_sync, start_word, start_held, start_position, start_accepted, start_fill} = 'x;
            {start_phase, start_code, start_rejected, start_valid, start_anchored} = 'x;
        end
        force dut.reset_sync = start_sync;
        force dut.word       = start_word;
        force dut.held       = start_held;
        force dut.position   = start_position;
        force dut.accepted   = start_accepted;
        force dut.fill       = start_fill;
        force dut.phase      = start_phase;
        force dut.code       = start_code;
        force dut.rejected   = start_rejected;
        force dut.valid      = start_valid;
        force dut.anchored   = start_anchored;
        #1;
        release dut.reset_sync;
        release dut.word;
        release dut.held;
        release dut.position;
        release dut.accepted;
        release dut.fill;
        release dut.phase;
        release dut.code;
        release dut.rejected;
        release dut.valid;
        release dut.anchored;
    endtask

    // -------------------------------------------------------------------------
    // Words and watch
    // -------------------------------------------------------------------------

    bit driving = 1'b0;
    int word_number = 0;

    function automatic logic [15:0] run(input int p);
        logic [15:0] word;
        word = '0;
        for (int i = 0; i < 8; i++) word[((p - i) % STEPS + STEPS) % STEPS] = 1'b1;
        return word;
    endfunction

    // Clean words 5 steps apart with a rejected word among them, from the
    // first rising edge after the release
    always @(posedge clk) begin
        #(DECISION);
        if (driving) begin
            ph = (word_number % 9 == 4) ? 16'h0000 : run(5 * word_number);
            word_number++;
        end
    end

    task automatic count_unknown();
        logic [21:0] outputs;
        outputs = {code, phase, rejected, valid};
        foreach (outputs[i]) if ($isunknown(outputs[i])) unknown++;
    endtask

    task automatic watch();
        count_unknown();
        repeat (WATCH) begin
            @(posedge clk);
            #(SETTLE);
            count_unknown();
            @(negedge clk);
            #(SETTLE);
            count_unknown();
        end
    endtask

    // -------------------------------------------------------------------------
    // Trials
    // -------------------------------------------------------------------------

    // Wait to offset ps after a rising edge, the next one for a negative
    // offset.
    task automatic at_offset(input int offset);
        @(posedge clk);
        if (offset < 0) #(PERIOD + offset);
        else if (offset > 0) #(offset);
    endtask

    task automatic release_at(input int offset);
        at_offset(offset);
        rst_n = 1'b1;
        word_number = trials;
        driving = 1'b1;
        trials++;
        watch();
    endtask

    // The registers run from their state for two clocks before reset is
    // asserted, with ph unknown from the assertion until after the release.
    task automatic trial(input bit random, input int assert_offset, input int release_offset);
        driving = 1'b0;
        ph = random ? 16'($random(seed)) : 'x;
        @(posedge clk);
        #(SETTLE);
        set_state(random);
        repeat (2) @(posedge clk);
        at_offset(assert_offset);
        rst_n = 1'b0;
        ph = 'x;
        repeat (3) @(posedge clk);
        release_at(release_offset);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        release_at(PERIOD / 4);

        for (int state = 0; state < STATES; state++) begin
            seed = 7919 * (state + 1);
            for (int index = 0; index < OFFSETS; index++)
                trial(state > 0, offset_of((index * 5 + 3) % OFFSETS), offset_of(index));
        end

        $display("trials = %0d", trials);
        $display("unknown_outputs = %0d", unknown);
        $display("end of reset_test");
        $finish;
    end

endmodule
