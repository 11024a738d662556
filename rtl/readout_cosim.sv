// Readout with one input and one output vector, for ngspice d_cosim.

`timescale 1ns / 1ps

module readout_cosim (
    input  logic [9:0]  din,     // clk, rst_n, row_n[3:0], col_n[3:0]
    output logic [12:0] dout     // event_valid, event_addr[3:0], collisions[7:0]
);

    readout core (
        .clk         (din[9]),
        .rst_n       (din[8]),
        .row_n       (din[7:4]),
        .col_n       (din[3:0]),
        .event_valid (dout[12]),
        .event_addr  (dout[11:8]),
        .collisions  (dout[7:0])
    );

endmodule
