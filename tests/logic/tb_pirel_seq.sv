// Sequencer against a cycle model, random bs, random controls and power-downs
`timescale 1ns/1ps

module tb_pirel_seq;

    localparam real HALF_PERIOD = 500.0;

    // The sequencer keeps its default wait, so the model checks that default too
    localparam int WAKE_CYCLES = 8;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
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
        .clk, .rst_n, .pd, .start, .mode, .len, .bs,
        .int_rst, .ref_sel, .chop, .done, .busy, .count
    );

    // The clock stops low while clock_running is clear
    bit clock_running = 1'b1;

    always #(HALF_PERIOD) if (clock_running) clk = ~clk;

    // Cycle model
    bit     model_active;
    integer model_cycle;
    integer model_length;
    bit     model_mode;
    integer model_ones;
    bit     model_done;
    bit     model_chop_idle;
    integer model_awake;

    function integer length_of(input logic [1:0] code);
        case (code)
            2'd0: length_of = 128;
            2'd1: length_of = 1024;
            default: length_of = 4096;
        endcase
    endfunction

    // Reset and power-down clear the model at once, with or without a clock edge
    always @(posedge clk or negedge rst_n or posedge pd) begin
        if (!rst_n || pd) begin
            model_active    = 0;
            model_cycle     = 0;
            model_mode      = 0;
            model_ones      = 0;
            model_done      = 0;
            model_chop_idle = 0;
            model_awake     = 0;
        end else if (model_awake < WAKE_CYCLES) begin
            model_awake = model_awake + 1;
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
                $display("mismatch at %0t ns: %s is %b, expected %b", $time, name, actual, expected);
        end
    endtask

    task automatic expect_count(input string name, input integer expected);
        checks = checks + 1;
        if (count !== expected[12:0]) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("mismatch at %0t ns: %s is %0d, expected %0d", $time, name, count, expected);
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
        expect_count("count", model_ones);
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

    task automatic wait_idle;
        while (busy) begin
            scramble_controls();
            wait_cycles(1);
        end
    endtask

    task automatic convert(input bit conversion_mode, input logic [1:0] conversion_length,
                           input integer start_cycles);
        wait_cycles(1);
        mode  <= conversion_mode;
        len   <= conversion_length;
        start <= 1'b1;
        wait_cycles(start_cycles);
        start <= 1'b0;
        expect_bit("busy after start", busy, 1'b1);

        // Controls change freely once latched
        wait_idle();
        wait_cycles(1 + ($random(seed) & 7));
    endtask

    // Every output low, as after reset or power-down
    task automatic expect_cleared(input string when);
        expect_bit({"int_rst ", when}, int_rst, 1'b0);
        expect_bit({"ref_sel ", when}, ref_sel, 1'b0);
        expect_bit({"chop ", when}, chop, 1'b0);
        expect_bit({"done ", when}, done, 1'b0);
        expect_bit({"busy ", when}, busy, 1'b0);
        expect_count({"count ", when}, 0);
    endtask

    // Called at the falling edge where pd falls or just after rst_n rises, with start held high
    task automatic expect_wake_up(input string when);
        repeat (WAKE_CYCLES) begin
            wait_cycles(1);
            expect_bit({"busy in the wait after ", when}, busy, 1'b0);
            expect_bit({"int_rst in the wait after ", when}, int_rst, 1'b0);
        end
        wait_cycles(1);
        expect_bit({"busy after the wait after ", when}, busy, 1'b1);
        expect_bit({"int_rst after the wait after ", when}, int_rst, 1'b1);
    endtask

    task automatic expect_no_conversion(input string when, input integer cycles);
        repeat (cycles) begin
            wait_cycles(1);
            expect_bit({"busy ", when}, busy, 1'b0);
            expect_bit({"int_rst ", when}, int_rst, 1'b0);
        end
    endtask

    initial begin
        // Reset with random controls
        scramble_controls();
        #(3 * HALF_PERIOD + 123.0);
        compare();
        rst_n = 1'b1;

        // The first start lands on the first edge after the wake-up wait
        wait_cycles(WAKE_CYCLES);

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

        // Power-down while idle with a result
        expect_bit("done before an idle power-down", done, 1'b1);
        checks = checks + 1;
        if (count == 0 || ref_sel !== 1'b1) begin
            failures = failures + 1;
            $display("no result in mode 1 before the idle power-down at %0t ns", $time);
        end
        pd <= 1'b1;
        wait_cycles(1);
        expect_cleared("at an idle power-down");
        pd <= 1'b0;
        expect_no_conversion("after an idle power-down", WAKE_CYCLES + 4);

        // Start held high through a power-down, then converting on the edge after the wait
        mode  <= 1'b1;
        len   <= 2'd0;
        start <= 1'b1;
        pd    <= 1'b1;
        repeat (3) begin
            wait_cycles(1);
            expect_cleared("in a power-down with start high");
        end
        pd <= 1'b0;
        expect_wake_up("a power-down");
        start <= 1'b0;
        wait_idle();
        wait_cycles(3);

        // Power-down on the edge that would start a conversion
        expect_bit("done before power-down with start", done, 1'b1);
        mode  <= 1'b1;
        start <= 1'b1;
        pd    <= 1'b1;
        wait_cycles(1);
        expect_cleared("at power-down with start");
        start <= 1'b0;
        wait_cycles(1);
        expect_cleared("after power-down with start");
        pd <= 1'b0;
        expect_no_conversion("after power-down with start", WAKE_CYCLES + 4);

        // Power-down mid-conversion, before and after the chopper swaps
        for (int late = 0; late < 2; late++) begin
            mode  <= 1'b1;
            len   <= 2'd0;
            start <= 1'b1;
            wait_cycles(1);
            start <= 1'b0;
            wait_cycles(20 + late * 60 + ($random(seed) & 31));
            expect_bit("busy before an abort", busy, 1'b1);
            expect_bit("chop before an abort", chop, late);
            checks = checks + 1;
            if (count == 0) begin
                failures = failures + 1;
                $display("count still 0 before the abort at %0t ns", $time);
            end
            pd <= 1'b1;
            wait_cycles(1);
            expect_cleared("at an abort");
            wait_cycles($random(seed) & 3);
            pd <= 1'b0;
            expect_no_conversion("after an abort", WAKE_CYCLES + 140);
            expect_cleared("after an abort");
        end
        convert(1'b0, 2'd0, 1);

        // Start high at one edge only, the last of the wait and then the one after it
        for (int start_edge = WAKE_CYCLES; start_edge <= WAKE_CYCLES + 1; start_edge++) begin
            pd <= 1'b1;
            wait_cycles(2);
            pd <= 1'b0;
            wait_cycles(start_edge - 1);
            mode  <= 1'b1;
            len   <= 2'd0;
            start <= 1'b1;
            wait_cycles(1);
            start <= 1'b0;
            expect_bit("busy after start at one edge of the wake-up", busy, start_edge > WAKE_CYCLES);
            expect_bit("int_rst after start at one edge of the wake-up", int_rst,
                       start_edge > WAKE_CYCLES);
            wait_idle();
            wait_cycles(3);
            expect_bit("done after start at one edge of the wake-up", done, start_edge > WAKE_CYCLES);
        end

        // Power-down sampled at the edge that would raise done
        mode  <= 1'b1;
        len   <= 2'd0;
        start <= 1'b1;
        wait_cycles(1);
        start <= 1'b0;
        wait_cycles(128);
        checks = checks + 1;
        if (!(model_active && model_cycle == model_length) || busy !== 1'b1 || chop !== 1'b1) begin
            failures = failures + 1;
            $display("not in the last cycle of a conversion at %0t ns", $time);
        end
        pd <= 1'b1;
        wait_cycles(1);
        expect_cleared("at a power-down on the last edge");
        pd <= 1'b0;
        expect_no_conversion("after a power-down on the last edge", WAKE_CYCLES + 4);
        expect_cleared("after a power-down on the last edge");

        // Power-down for one period, mid-conversion and then idle with a result
        for (int idle = 0; idle < 2; idle++) begin
            mode  <= 1'b1;
            len   <= 2'd0;
            start <= 1'b1;
            wait_cycles(1);
            start <= 1'b0;
            wait_cycles(idle ? 140 : 40 + ($random(seed) & 63));
            expect_bit("busy before a one-period power-down", busy, !idle);
            expect_bit("done before a one-period power-down", done, idle);
            pd <= 1'b1;
            wait_cycles(1);
            expect_cleared("in a one-period power-down");
            pd    <= 1'b0;
            start <= 1'b1;
            expect_wake_up("a one-period power-down");
            start <= 1'b0;
            wait_idle();
            wait_cycles(3);
        end

        // Random power-downs of 1 to 16 cycles against random start levels
        len <= 2'd0;
        repeat (8000) begin
            wait_cycles(1);
            if (pd)
                pd <= ($random(seed) & 7) != 0;
            else
                pd <= ($random(seed) & 127) == 0;
            if (($random(seed) & 15) == 0)
                start <= ~start;
            mode <= $random(seed);
        end
        pd    <= 1'b0;
        start <= 1'b0;
        wait_cycles(WAKE_CYCLES + 140);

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
            wait_cycles(WAKE_CYCLES - 1);
            convert(1'b0, 2'd0, 1);
        end

        // Start held high through a reset
        mode  <= 1'b0;
        len   <= 2'd0;
        start <= 1'b1;
        wait_cycles(1);
        #(HALF_PERIOD / 3);
        rst_n = 1'b0;
        wait_cycles(2);
        #(HALF_PERIOD / 2);
        rst_n = 1'b1;
        expect_wake_up("reset");
        start <= 1'b0;
        wait_idle();
        wait_cycles(3);

        // Reset and power-down released in either order, with start held high
        for (int reset_last = 0; reset_last < 2; reset_last++) begin
            mode  <= 1'b1;
            len   <= 2'd0;
            start <= 1'b1;
            pd    <= 1'b1;
            wait_cycles(1);
            #(HALF_PERIOD / 3);
            rst_n = 1'b0;
            wait_cycles(2);
            if (reset_last) begin
                pd <= 1'b0;
                wait_cycles(3);
                #(HALF_PERIOD / 2);
                rst_n = 1'b1;
                expect_wake_up("reset released after pd");
            end else begin
                #(HALF_PERIOD / 2);
                rst_n = 1'b1;
                wait_cycles(3);
                expect_cleared("with pd still high after reset");
                pd <= 1'b0;
                expect_wake_up("pd released after reset");
            end
            start <= 1'b0;
            wait_idle();
            wait_cycles(3);
        end

        // Power-down with the clock stopped, mid-conversion and then idle with a result
        for (int idle = 0; idle < 2; idle++) begin
            mode  <= 1'b1;
            len   <= 2'd0;
            start <= 1'b1;
            wait_cycles(1);
            start <= 1'b0;
            wait_cycles(idle ? 140 : 80 + ($random(seed) & 31));
            clock_running = 1'b0;

            // Nothing moves until pd rises
            #(8 * HALF_PERIOD + 137.0);
            compare();
            expect_bit("busy with the clock stopped", busy, !idle);
            expect_bit("done with the clock stopped", done, idle);
            checks = checks + 1;
            if (count == 0 || ref_sel !== 1'b1) begin
                failures = failures + 1;
                $display("no count in mode 1 with the clock stopped at %0t ns", $time);
            end
            pd = 1'b1;
            #1;
            compare();
            expect_cleared("as pd rises with the clock stopped");
            repeat (4) begin
                #(2 * HALF_PERIOD);
                compare();
                expect_cleared("in a power-down with the clock stopped");
            end

            // Clock back with pd still high, then the usual wake-up
            start = 1'b1;
            clock_running = 1'b1;
            wait_cycles(3);
            expect_cleared("in a power-down after the clock restarts");
            pd <= 1'b0;
            expect_wake_up("a power-down with the clock stopped");
            start <= 1'b0;
            wait_idle();
            wait_cycles(3);
            expect_bit("done after a power-down with the clock stopped", done, 1'b1);
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
