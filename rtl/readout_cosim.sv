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

    // PROGRESS
    // ngspice prints nothing during a transient, so this line in its log every 50 clocks
    // shows how far a long run has come. It drives no output.
    int unsigned clocks = 0;

    always @(posedge din[9]) begin
        clocks <= clocks + 1;
        if ((clocks + 1) % 50 == 0)
            $display("readout_cosim: %0d clocks at %.2f us", clocks + 1, $realtime / 1000.0);
    end

endmodule
