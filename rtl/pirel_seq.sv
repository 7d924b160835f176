// Pirel conversion sequencer.
// A conversion starts at a rising clk edge where start is high and busy is low, so holding start
// high converts back to back with one done cycle in between. That edge opens cycle 0, the
// integrator reset cycle, and latches mode and len. The N cycles that follow are chopped at their
// midpoint, bs is counted at the edges that open cycles 2 to N+1, and the result and done then
// hold until the next conversion or power-down. pd clears every register at once like rst_n,
// with or without a clock, so it aborts any conversion, and after either is released start is
// ignored for WAKE_CYCLES edges while the analog part settles.

module pirel_seq #(
    parameter int WAKE_CYCLES = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic        mode,
    input  logic [1:0]  len,
    input  logic        bs,
    output logic        int_rst,
    output logic        ref_sel,
    output logic        chop,
    output logic        done,
    output logic        busy,
    output logic [12:0] count
);

    localparam int WAKE_BITS = (WAKE_CYCLES > 1) ? $clog2(WAKE_CYCLES + 1) : 1;

    logic [1:0]           length;
    logic [12:0]          cycle;
    logic [12:0]          next_cycle;
    logic [12:0]          cycles;
    logic [WAKE_BITS-1:0] wake;
    logic                 clear_n;

    // Conversion length
    always_comb begin
        case (length)
            2'd0:    cycles = 13'd128;
            2'd1:    cycles = 13'd1024;
            default: cycles = 13'd4096;
        endcase
    end

    assign next_cycle = cycle + 13'd1;

    // Reset and power-down share the asynchronous clear. The host changes pd on falling clk
    // edges, so its release lands half a period before the next rising edge.
    assign clear_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            length  <= 2'd0;
            cycle   <= 13'd0;
            int_rst <= 1'b0;
            ref_sel <= 1'b0;
            chop    <= 1'b0;
            done    <= 1'b0;
            busy    <= 1'b0;
            count   <= 13'd0;
            wake    <= WAKE_BITS'(WAKE_CYCLES);
        end else if (wake != '0) begin
            // Busy is low through the wait, since reset and pd both clear it
            wake <= wake - 1'b1;
        end else if (!busy) begin
            if (start) begin
                length  <= len;
                cycle   <= 13'd0;
                int_rst <= 1'b1;
                ref_sel <= mode;
                chop    <= 1'b0;
                done    <= 1'b0;
                busy    <= 1'b1;
                count   <= 13'd0;
            end
        end else begin
            cycle   <= next_cycle;
            int_rst <= 1'b0;

            // Decisions of cycles 1 to N
            if (next_cycle >= 13'd2)
                count <= count + {12'd0, bs};

            if (next_cycle == (cycles >> 1) + 13'd1)
                chop <= 1'b1;

            if (next_cycle == cycles + 13'd1) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule
