// Reset test of the readout from unknown inputs, counting clocks with unknown outputs.

`timescale 1ns / 1ps

module readout_reset;

    localparam real PERIOD = 100.0;
    localparam int  CLOCKS = 400;

    logic       clk;
    logic       rst_n;
    logic [3:0] row_n, col_n;
    logic       event_valid;
    logic [3:0] event_addr;
    logic [7:0] collisions;

    readout dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .row_n       (row_n),
        .col_n       (col_n),
        .event_valid (event_valid),
        .event_addr  (event_addr),
        .collisions  (collisions)
    );

    int unknowns, checked, events;

    // Reduction XOR is X when any bit is X or Z.
    function automatic bit outputs_unknown();
        return (^{event_valid, event_addr, collisions}) === 1'bx;
    endfunction

    task automatic check_outputs();
        checked++;
        if (outputs_unknown()) begin
            unknowns++;
            if (unknowns <= 5)
                $display("unknown at %0t ns: event_valid %b event_addr %b collisions %b",
                         $time, event_valid, event_addr, collisions);
        end
        if (event_valid === 1'b1)
            events++;
    endtask

    initial begin
        unknowns = 0;
        checked = 0;
        events = 0;

        // UNKNOWN INPUTS, NO CLOCK
        clk = 1'bx;
        rst_n = 1'bx;
        row_n = 4'bx;
        col_n = 4'bx;
        #300;

        // RESET BEFORE THE CLOCK
        rst_n = 1'b0;
        #1;
        check_outputs();
        #99;

        // CLOCK UNDER RESET
        // The lines stay unknown for the first clocks, which the held synchronisers must ignore.
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
            begin
                repeat (3) @(posedge clk);
                #20 row_n = 4'hf;
                col_n = 4'hf;
                repeat (3) @(posedge clk);
                #37 rst_n = 1'b1;

                // A lone request, then two overlapping ones, so every output moves.
                repeat (20) @(posedge clk);
                #13 row_n[1] = 1'b0;
                col_n[2] = 1'b0;
                #500 row_n[1] = 1'b1;
                col_n[2] = 1'b1;
                #1000 row_n[3] = 1'b0;
                col_n[0] = 1'b0;
                #300 row_n[0] = 1'b0;
                col_n[1] = 1'b0;
                #300 row_n[3] = 1'b1;
                col_n[0] = 1'b1;
                #400 row_n[0] = 1'b1;
                col_n[1] = 1'b1;
            end
        join_none

        // CHECK EVERY CLOCK
        repeat (CLOCKS) begin
            @(negedge clk);
            check_outputs();
        end

        $display("checked %0d clocks, %0d events, collision count %0d (3 and 1 expected)",
                 checked, events, collisions);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
