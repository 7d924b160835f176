// Sequencer with one input and one output vector for ngspice d_cosim
`timescale 1ns/1ps

module pirel_seq_cosim (
    input  [7:0]  din,
    output [17:0] dout
);

    pirel_seq sequencer (
        .clk     (din[7]),
        .rst_n   (din[6]),
        .pd      (din[5]),
        .start   (din[4]),
        .mode    (din[3]),
        .len     (din[2:1]),
        .bs      (din[0]),
        .int_rst (dout[17]),
        .ref_sel (dout[16]),
        .chop    (dout[15]),
        .done    (dout[14]),
        .busy    (dout[13]),
        .count   (dout[12:0])
    );

endmodule
