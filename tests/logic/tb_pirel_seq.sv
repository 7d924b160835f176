// Sequencer against a cycle model, random bs and random controls
`timescale 1ns/1ps

module tb_pirel_seq;

    localparam real HALF_PERIOD = 500.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        mode = 1'b0;
    logic [1:0]  len = 2'd0;
    logic        bs = 1'b0;

    logic        int_rst, ref_sel, chop, done, busy;
    logic [12:0] count;

    integer failures = 0;
    integer checks = 0;
    integer seed = 20261222;

    pirel_seq dut (
        .clk, .rst_n, .start, .mode, .len, .bs,
        .int_rst, .ref_sel, .chop, .done, .busy, .count
    );

    always #(HALF_PERIOD) clk = ~clk;

    // Cycle model
    bit     model_active;
    integer model_cycle;
    integer model_length;
    bit     model_mode;
    integer model_ones;
    bit     model_done;
    bit     model_chop_idle;

    function integer length_of(input logic [1:0] code);
        case (code)
            2'd0: length_of = 128;
            2'd1: length_of = 1024;
            default: length_of = 4096;
        endcase
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_active    = 0;
            model_cycle     = 0;
            model_length    = 128;
            model_mode      = 0;
            model_ones      = 0;
            model_done      = 0;
            model_chop_idle = 0;
        end else if (model_active) begin
            model_cycle = model_cycle + 1;
            if (model_cycle >= 2)
                model_ones = model_ones + bs;
            if (model_cycle == model_length + 1) begin
                model_active    = 0;
                model_done      = 1;
                model_chop_idle = 1;
            end
        end else if (start) begin
            model_active    = 1;
            model_cycle     = 0;
            model_length    = length_of(len);
            model_mode      = mode;
            model_ones      = 0;
            model_done      = 0;
            model_chop_idle = 0;
        end
    end

    task automatic expect_bit(input string name, input logic actual, input bit expected);
        checks = checks + 1;
        if (actual !== expected) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("mismatch at %0t ns: %s is %b, model %b", $time, name, actual, expected);
        end
    endtask

    task automatic compare;
        bit expected_chop;
        expected_chop = model_active ? (model_cycle > model_length / 2) : model_chop_idle;
        expect_bit("int_rst", int_rst, model_active && model_cycle == 0);
        expect_bit("ref_sel", ref_sel, model_mode);
        expect_bit("chop", chop, expected_chop);
        expect_bit("done", done, model_done);
        expect_bit("busy", busy, model_active);
        checks = checks + 1;
        if (count !== model_ones[12:0]) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("mismatch at %0t ns: count is %0d, model %0d", $time, count, model_ones);
        end
    endtask

    // Compare at every falling edge, then drive the next inputs
    always @(negedge clk) begin
        compare();
        bs <= $random(seed);
    end

    task automatic wait_cycles(input integer cycles);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic scramble_controls;
        mode <= $random(seed);
        len  <= $random(seed);
    endtask

    task automatic convert(input bit conversion_mode, input logic [1:0] conversion_length,
                           input integer start_cycles);
        wait_cycles(1);
        mode  <= conversion_mode;
        len   <= conversion_length;
        start <= 1'b1;
        wait_cycles(start_cycles);
        start <= 1'b0;

        // Controls change freely once latched
        while (busy) begin
            scramble_controls();
            wait_cycles(1);
        end
        wait_cycles(1 + ($random(seed) & 7));
    endtask

    initial begin
        // Reset with random controls
        scramble_controls();
        #(3 * HALF_PERIOD + 123.0);
        compare();
        rst_n = 1'b1;
        wait_cycles(5);

        // Every length in both modes, start held one or several cycles
        for (int conversion_mode = 0; conversion_mode < 2; conversion_mode++)
            for (int conversion_length = 0; conversion_length < 4; conversion_length++)
                convert(conversion_mode, conversion_length, 1 + (conversion_length & 1) * 3);

        // Start mid-idle at random phases
        repeat (6) begin
            wait_cycles($random(seed) & 15);
            convert($random(seed), 2'd0, 1);
        end

        // Back-to-back conversions with start held high
        mode  <= 1'b1;
        len   <= 2'd0;
        start <= 1'b1;
        wait_cycles(3 * 130);
        start <= 1'b0;
        wait_cycles(140);

        // Reset mid-conversion, away from any clock edge
        repeat (3) begin
            mode  <= $random(seed);
            len   <= $random(seed);
            start <= 1'b1;
            wait_cycles(1);
            start <= 1'b0;
            wait_cycles(20 + ($random(seed) & 63));
            #(HALF_PERIOD / 3);
            rst_n = 1'b0;
            #1;
            compare();
            wait_cycles(2);
            #(HALF_PERIOD / 2);
            rst_n = 1'b1;
            wait_cycles(3);
            convert(1'b0, 2'd0, 1);
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
