// =============================================================================
// liaripple_model_top.sv : model, logic and records for Python runs
// =============================================================================

`timescale 1ps/1ps

module liaripple_model_top;

    localparam longint PERIOD_PS  = 5000;
    localparam longint FIRST_PS   = 2500;
    localparam longint RELEASE_PS = 23000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [15:0] ph;
    longint      count;
    real         phase_steps;
    logic        metastable;
    logic [5:0]  outputs;
    longint      clocks;
    integer      record;
    longint      edge_count = 0;

    // Same clock and reset as the transistor benches, and the same record
    // writer, so that both records line up clock for clock.
    liaripple_model ring (.clk, .ph, .count, .phase_steps, .metastable);
    liaripple_cosim logic_top (.din({clk, rst_n, ph}), .dout(outputs));

    initial begin
        if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "no +clocks=N");
        record = $fopen("model.txt", "w");
        $fdisplay(record, "# time_ps count phase_steps metastable ph");
        #(FIRST_PS);
        forever begin
            clk = 1'b1;
            #(PERIOD_PS / 2) clk = 1'b0;
            #(PERIOD_PS / 2);
        end
    end

    // asserted from an unknown level, so that the reset has an edge
    initial begin
        rst_n = 1'b0;
        #(RELEASE_PS) rst_n = 1'b1;
    end

    // Written at the falling edge, where the sampled word has settled
    always @(negedge clk) begin
        $fdisplay(record, "%0d %0d %.17e %0d %04h", $time - PERIOD_PS / 2, count, phase_steps,
                  metastable, ph);
        edge_count++;
        if (edge_count >= clocks) begin
            $fclose(record);
            $finish;
        end
    end

endmodule
