// Self-checking testbench of the readout around a model of the array's request lines.

`timescale 1ns / 1ps

module readout_bench;

    localparam real PERIOD = 100.0;         // 10 MHz
    localparam real SETTLE = 1500.0;        // idle time that ends a case
    localparam int  MAX_EVENTS = 1024;

    logic       clk = 1'b0;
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

    always #(PERIOD / 2) clk = ~clk;

    // REQUEST LINES
    // Each line is open drain with a pull-up, so it is low while any pixel pulls it.
    int         row_pulls [4];
    int         col_pulls [4];
    logic [3:0] row_unknown = '0;
    logic [3:0] col_unknown = '0;

    for (genvar i = 0; i < 4; i++) begin : lines
        assign row_n[i] = row_unknown[i] ? 1'bx : (row_pulls[i] == 0);
        assign col_n[i] = col_unknown[i] ? 1'bx : (col_pulls[i] == 0);
    end

    initial begin
        for (int i = 0; i < 4; i++) begin
            row_pulls[i] = 0;
            col_pulls[i] = 0;
        end
    end

    task automatic pull(input bit is_row, input int index, input real delay, input real width);
        #(delay);
        if (is_row) row_pulls[index] += 1;
        else        col_pulls[index] += 1;
        #(width);
        if (is_row) row_pulls[index] -= 1;
        else        col_pulls[index] -= 1;
    endtask

    // A positive skew delays the column's edges behind the row's.
    task automatic request(input int row, input int col, input real width, input real skew);
        fork
            pull(1'b1, row, skew < 0.0 ? -skew : 0.0, width);
            pull(1'b0, col, skew > 0.0 ? skew : 0.0, width);
        join_none
    endtask

    function automatic logic [3:0] address(input int row, input int col);
        return 4'(row * 4 + col);
    endfunction

    // MONITOR
    // Outputs are read half a clock after the edge that loads them. Unknown bits are
    // found by a reduction XOR, because this Icarus gives $isunknown of a
    // concatenation as 1 whatever its bits.
    logic [3:0] expected [MAX_EVENTS];
    logic [3:0] seen [MAX_EVENTS];
    int         expected_count, seen_count;
    int         unknown_samples, count_drops, step_errors;
    real        unknown_allowed_until = -1.0;
    logic [7:0] last_collisions = '0;
    bit         reset_since_sample;
    bit         checking;

    always @(negedge rst_n) reset_since_sample = 1'b1;

    always @(negedge clk) begin
        if (checking) begin
            if ((^{event_valid, event_addr, collisions}) === 1'bx) begin
                if ($realtime > unknown_allowed_until)
                    unknown_samples++;
            end else begin
                if (event_valid) begin
                    if (seen_count < MAX_EVENTS)
                        seen[seen_count] = event_addr;
                    seen_count++;
                end
                if (collisions < last_collisions && !reset_since_sample)
                    count_drops++;
                last_collisions = collisions;
                reset_since_sample = 1'b0;
            end
        end
    end

    // CASE BOOKKEEPING
    string      case_name;
    int         failures, cases;
    logic [7:0] collisions_at_start;

    task automatic begin_case(input string name);
        case_name = name;
        expected_count = 0;
        seen_count = 0;
        unknown_samples = 0;
        count_drops = 0;
        step_errors = 0;
        collisions_at_start = collisions;
    endtask

    task automatic expect_event(input int row, input int col);
        expected[expected_count] = address(row, col);
        expected_count++;
    endtask

    // The collision count is checked as a rise since the case began, or as a final
    // value when absolute is set.
    task automatic end_case(input int collisions_min, input int collisions_max, input bit absolute = 1'b0);
        int    mismatches, wrong, counted;
        string detail;

        #(SETTLE);
        mismatches = 0;
        detail = "";

        if (seen_count != expected_count) begin
            mismatches++;
            detail = {detail, $sformatf(" %0d events, expected %0d;", seen_count, expected_count)};
        end
        wrong = 0;
        for (int i = 0; i < expected_count && i < seen_count; i++) begin
            if (seen[i] !== expected[i]) begin
                if (wrong < 3)
                    detail = {detail, $sformatf(" event %0d address %0d, expected %0d;", i, seen[i], expected[i])};
                wrong++;
            end
        end
        if (wrong > 3)
            detail = {detail, $sformatf(" %0d more wrong addresses;", wrong - 3)};
        mismatches += wrong;

        if ((^collisions) === 1'bx) begin
            mismatches++;
            detail = {detail, " collision count unknown;"};
        end else begin
            counted = absolute ? int'(collisions) : int'(collisions) - int'(collisions_at_start);
            if (counted < collisions_min || counted > collisions_max) begin
                mismatches++;
                detail = {detail, $sformatf(" collisions %0d, expected %0d to %0d;",
                                            counted, collisions_min, collisions_max)};
            end
        end

        if (unknown_samples != 0) begin
            mismatches++;
            detail = {detail, $sformatf(" %0d clocks with unknown outputs;", unknown_samples)};
        end
        if (count_drops != 0) begin
            mismatches++;
            detail = {detail, $sformatf(" collision count fell %0d times;", count_drops)};
        end
        if (step_errors != 0) begin
            mismatches++;
            detail = {detail, $sformatf(" %0d checks within the case failed;", step_errors)};
        end

        cases++;
        if (mismatches != 0) begin
            failures++;
            $display("FAIL %s:%s", case_name, detail);
        end else
            $display("pass %s (%0d events, collisions %0d)", case_name, seen_count, collisions);
    endtask

    // Waits for a sampling edge and then the given delay.
    task automatic after_edge(input real delay);
        @(posedge clk);
        #(delay);
    endtask

    // One line carries X for one clock period, across one sampling edge. The X
    // passes the two synchroniser stages and then the rule's previous sample, so
    // the outputs loaded at the second and third edges after it may be unknown.
    task automatic unknown_cycle(input bit is_row, input int index);
        if (is_row) row_unknown[index] = 1'b1;
        else        col_unknown[index] = 1'b1;
        fork
            begin
                @(posedge clk);
                unknown_allowed_until = $realtime + 3.5 * PERIOD;
            end
        join_none
        #(PERIOD);
        if (is_row) row_unknown[index] = 1'b0;
        else        col_unknown[index] = 1'b0;
    endtask

    // Two requests whose lines overlap for about 300 ns, each alone for 280 ns.
    task automatic overlap(input int first_row, input int first_col, input int second_row, input int second_col);
        request(first_row, first_col, 600.0, 30.0);
        #350.0;
        request(second_row, second_col, 600.0, -40.0);
        #1300.0;
        expect_event(first_row, first_col);
        expect_event(second_row, second_col);
    endtask

    // CASES
    localparam real SPIKE_PERIOD = 9346.0;  // 107 kHz at 1 nA

    localparam logic [63:0] SCAN_ORDER = 64'h5a0f_3c69_1e2d_4b78;  // one address a digit, first on the left

    function automatic real scan_width(input int i);
        case (i % 5)
            0:       return 250.0;
            1:       return 300.0;
            2:       return 450.0;
            3:       return 660.0;
            default: return 1000.0;
        endcase
    endfunction

    int pixel;

    initial begin
        failures = 0;
        cases = 0;
        rst_n = 1'b0;
        #230.0 rst_n = 1'b1;
        #(SETTLE);
        checking = 1'b1;

        // LONE REQUESTS
        begin_case("lone_same_pixel_107khz");
        after_edge(17.3);
        for (int spike = 0; spike < 12; spike++) begin
            request(2, 1, 300.0 + 30.0 * spike, spike % 2 ? 50.0 : -20.0);
            expect_event(2, 1);
            #(SPIKE_PERIOD);
        end
        end_case(0, 0);

        begin_case("lone_every_address");
        after_edge(3.1);
        for (int i = 0; i < 16; i++) begin
            pixel = SCAN_ORDER[63 - 4 * i -: 4];
            request(pixel / 4, pixel % 4, scan_width(i), -50.0 + 25.0 * ((i + 2) % 5));
            expect_event(pixel / 4, pixel % 4);
            #(SPIKE_PERIOD / 4.0 + 13.7);
        end
        end_case(0, 0);

        // OVERLAPPING REQUESTS
        begin_case("overlap_low_address_first");
        after_edge(21.9);
        overlap(0, 1, 3, 2);
        end_case(1, 1);

        begin_case("overlap_high_address_first");
        after_edge(21.9);
        overlap(3, 2, 0, 1);
        end_case(1, 1);

        begin_case("overlap_shared_row");
        after_edge(44.4);
        overlap(1, 0, 1, 3);
        overlap(1, 3, 1, 0);
        end_case(2, 2);

        // ONE CYCLE OF X ON A LINE
        begin_case("unknown_at_row_fall");
        after_edge(60.0);
        fork
            unknown_cycle(1'b1, 2);
            begin #50.0; request(2, 3, 500.0, 20.0); end
        join
        expect_event(2, 3);
        end_case(0, 0);

        begin_case("unknown_at_column_rise");
        after_edge(10.0);
        request(1, 0, 500.0, -20.0);
        #450.0;
        unknown_cycle(1'b0, 0);
        expect_event(1, 0);
        end_case(0, 0);

        // A sample of the idle line low would read as a collision, so one is allowed.
        begin_case("unknown_on_idle_line");
        after_edge(10.0);
        request(0, 0, 600.0, 0.0);
        #130.0;
        unknown_cycle(1'b0, 2);
        expect_event(0, 0);
        end_case(0, 1);

        // STUCK LINES
        // From 31 ns after an edge, 2040 ns span exactly 20 sampling edges.
        begin_case("mask_boundary_20_samples");
        after_edge(31.0);
        fork pull(1'b1, 3, 0.0, 2040.0); join_none
        #4000.0;
        end_case(0, 0);

        begin_case("mask_boundary_21_samples");
        after_edge(31.0);
        fork pull(1'b1, 3, 0.0, 2140.0); join_none
        #4000.0;
        end_case(1, 1);

        begin_case("stuck_row_other_pixels");
        after_edge(12.5);
        fork pull(1'b1, 2, 0.0, 14000.0); join_none
        #3000.0;
        request(0, 1, 300.0, 40.0);  expect_event(0, 1);
        #2700.0;
        request(3, 3, 660.0, -50.0); expect_event(3, 3);
        #2700.0;
        request(1, 2, 450.0, 0.0);   expect_event(1, 2);
        #6000.0;
        end_case(1, 1);

        begin_case("stuck_column_other_pixels");
        after_edge(77.7);
        fork pull(1'b0, 0, 0.0, 11000.0); join_none
        #2600.0;
        request(2, 3, 500.0, 25.0);  expect_event(2, 3);
        #3100.0;
        request(1, 1, 660.0, -30.0); expect_event(1, 1);
        #6000.0;
        end_case(1, 1);

        // RESET DURING A BURST
        // The burst leaves a pixel low through the reset. Outputs must read zero at
        // once and throughout, and the first requests after release must be reported
        // with the count started again from zero.
        begin_case("reset_mid_burst");
        after_edge(8.8);
        request(0, 2, 400.0, 10.0); expect_event(0, 2);
        #700.0;
        overlap(1, 1, 2, 2);
        request(3, 0, 700.0, -10.0); expect_event(3, 0);
        #420.0;
        rst_n = 1'b0;
        #1.0;
        if (event_valid !== 1'b0 || event_addr !== 4'd0 || collisions !== 8'd0) begin
            step_errors++;
            $display("note: outputs %b %b %b right after reset", event_valid, event_addr, collisions);
        end
        request(0, 3, 400.0, 0.0);
        fork
            repeat (9) begin
                @(negedge clk);
                if (event_valid !== 1'b0 || event_addr !== 4'd0 || collisions !== 8'd0)
                    step_errors++;
            end
        join
        #13.7 rst_n = 1'b1;
        #600.0;
        request(1, 3, 350.0, 35.0); expect_event(1, 3);
        #1200.0;
        request(2, 0, 600.0, -35.0); expect_event(2, 0);
        #1200.0;
        overlap(3, 1, 0, 0);
        end_case(1, 1, 1'b1);

        // SATURATION
        // Pairs bring the count to 254. A pixel then held low masks its row and its
        // column on one clock, so the count takes 2 at once, and more pairs follow.
        begin_case("collisions_saturate");
        after_edge(19.0);
        while (collisions < 8'd254) begin
            overlap(2, 3, 0, 1);
            #200.0;
        end
        #(SETTLE);
        if (collisions !== 8'd254) begin
            step_errors++;
            $display("note: count reached %0d, not 254", collisions);
        end
        request(1, 2, 3000.0, 0.0); expect_event(1, 2);
        #4500.0;
        if (collisions !== 8'd255) begin
            step_errors++;
            $display("note: count %0d after two masks at 254", collisions);
        end
        repeat (5) begin
            overlap(3, 0, 1, 3);
            #200.0;
        end
        end_case(255, 255, 1'b1);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung case ends the run without the figure line.
    initial begin
        #10ms;
        $display("bench did not finish");
        $fatal(1);
    end

endmodule
