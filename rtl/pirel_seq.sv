// Pirel conversion sequencer.
// A conversion starts at a rising clk edge where start is high and busy is low
// (start is taken as a level while idle, so holding it high converts back to back
// with one done cycle between conversions). That edge opens cycle 0, the
// integrator reset cycle, and latches mode and len; the N cycles that follow are
// chopped at their midpoint, and bs is counted at the edges that open cycles
// 2 to N+1. The result and done hold until the next conversion begins.

module pirel_seq (
    input  logic        clk,
    input  logic        rst_n,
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

    logic [1:0]  length;
    logic [12:0] cycle;
    logic [12:0] next_cycle;
    logic [12:0] cycles;

    // Conversion length
    always_comb begin
        case (length)
            2'd0:    cycles = 13'd128;
            2'd1:    cycles = 13'd1024;
            default: cycles = 13'd4096;
        endcase
    end

    assign next_cycle = cycle + 13'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            length  <= 2'd0;
            cycle   <= 13'd0;
            int_rst <= 1'b0;
            ref_sel <= 1'b0;
            chop    <= 1'b0;
            done    <= 1'b0;
            busy    <= 1'b0;
            count   <= 13'd0;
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
