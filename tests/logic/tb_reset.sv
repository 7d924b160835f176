// Every sequencer output bit known during and after reset, and in a power-down without a clock
`timescale 1ns/1ps

module tb_reset;

    localparam real HALF_PERIOD = 500.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'bx;
    logic        start = 1'bx;
    logic        mode = 1'bx;
    logic [1:0]  len = 2'bxx;
    logic        bs = 1'bx;

    logic        int_rst, ref_sel, chop, done, busy;
    logic [12:0] count;

    integer unknown_outputs = 0;
    integer checks = 0;
    integer seed = 7;

    pirel_seq dut (
        .clk, .rst_n, .pd, .start, .mode, .len, .bs,
        .int_rst, .ref_sel, .chop, .done, .busy, .count
    );

    // Second sequencer, whose clock never runs
    logic        stopped_rst_n = 1'bx;
    logic        stopped_pd = 1'bx;
    logic [17:0] stopped_outputs;

    pirel_seq stopped (
        .clk     (1'b0),
        .rst_n   (stopped_rst_n),
        .pd      (stopped_pd),
        .start, .mode, .len, .bs,
        .int_rst (stopped_outputs[17]),
        .ref_sel (stopped_outputs[16]),
        .chop    (stopped_outputs[15]),
        .done    (stopped_outputs[14]),
        .busy    (stopped_outputs[13]),
        .count   (stopped_outputs[12:0])
    );

    always #(HALF_PERIOD) clk = ~clk;

    task automatic count_unknown_in(input logic [17:0] outputs);
        for (int bit_index = 0; bit_index < 18; bit_index++) begin
            checks = checks + 1;
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown_outputs = unknown_outputs + 1;
        end
    endtask

    task automatic count_unknown;
        count_unknown_in({int_rst, ref_sel, chop, done, busy, count});
    endtask

    // Reset, release between clock edges with pd at the given level, and run idle
    task automatic release_and_idle(input logic level);
        @(negedge clk);
        rst_n = 1'b0;
        pd = level;
        start = 1'b0;
        count_unknown();
        #(HALF_PERIOD / 2);
        rst_n = 1'b1;
        repeat (4) begin
            @(negedge clk);
            {mode, len, bs} = $random(seed);
            count_unknown();
        end
    endtask

    // Power-up without a clock, pd rising while rst_n is still unknown
    initial begin
        #(HALF_PERIOD / 4);
        stopped_pd = 1'b1;
        repeat (4) begin
            #(HALF_PERIOD);
            count_unknown_in(stopped_outputs);
        end

        stopped_rst_n = 1'b1;
        repeat (4) begin
            #(HALF_PERIOD);
            count_unknown_in(stopped_outputs);
        end

        // Released with no edge to load anything
        stopped_pd = 1'b0;
        repeat (4) begin
            #(HALF_PERIOD);
            count_unknown_in(stopped_outputs);
        end
    end

    initial begin
        // Reset with unknown inputs
        #(5 * HALF_PERIOD + 100.0);
        count_unknown();

        // Reset with random inputs
        repeat (8) begin
            @(negedge clk);
            {pd, start, mode, len, bs} = $random(seed);
            count_unknown();
        end

        // Release with pd low, then power down
        release_and_idle(1'b0);
        pd = 1'b1;
        repeat (4) begin
            @(negedge clk);
            count_unknown();
        end

        // Release with pd high, then power up
        release_and_idle(1'b1);
        pd = 1'b0;
        repeat (4) begin
            @(negedge clk);
            count_unknown();
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
