// Address-event readout of the 4 by 4 pixel array, clocked at 10 MHz.

module readout #(
    parameter int MASK_SAMPLES = 20     // low samples before a line is masked
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] row_n,
    input  logic [3:0] col_n,
    output logic       event_valid,
    output logic [3:0] event_addr,
    output logic [7:0] collisions
);

    // RESET SYNCHRONISER
    // Asserted at once, released two clocks after rst_n rises, so that the
    // release of an asynchronous board reset can't hit a clock edge.
    logic reset_meta, reset_done;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_done <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_done <= reset_meta;
        end
    end

    // LINE SYNCHRONISERS
    logic [7:0] line_meta, line_sync;

    always_ff @(posedge clk or negedge reset_done) begin
        if (!reset_done) begin
            line_meta <= 8'hff;
            line_sync <= 8'hff;
        end else begin
            line_meta <= {row_n, col_n};
            line_sync <= line_meta;
        end
    end

    // STUCK LINE MASK
    logic [7:0] line_low, mask, mask_set;
    logic [4:0] low_count [8];

    assign line_low = ~line_sync;

    always_comb begin
        for (int i = 0; i < 8; i++)
            mask_set[i] = line_low[i] && !mask[i] && low_count[i] == 5'(MASK_SAMPLES);
    end

    always_ff @(posedge clk or negedge reset_done) begin
        if (!reset_done) begin
            mask <= '0;
            for (int i = 0; i < 8; i++)
                low_count[i] <= '0;
        end else begin
            for (int i = 0; i < 8; i++) begin
                if (line_low[i]) begin
                    if (low_count[i] != 5'(MASK_SAMPLES))
                        low_count[i] <= low_count[i] + 5'd1;
                    if (mask_set[i])
                        mask[i] <= 1'b1;
                end else begin
                    low_count[i] <= '0;
                    mask[i] <= 1'b0;
                end
            end
        end
    end

    // PATTERN OF LOW LINES
    logic [3:0] rows, cols;
    logic       idle, single, multi;
    logic [3:0] address;

    assign rows = line_low[7:4] & ~mask[7:4];
    assign cols = line_low[3:0] & ~mask[3:0];

    function automatic logic several(input logic [3:0] lines);
        return (lines & (lines - 4'd1)) != 4'd0;
    endfunction

    function automatic logic [1:0] index(input logic [3:0] lines);
        return {lines[3] | lines[2], lines[3] | lines[1]};
    endfunction

    assign idle    = rows == 4'd0 && cols == 4'd0;
    assign multi   = several(rows) || several(cols);
    assign single  = rows != 4'd0 && cols != 4'd0 && !multi;
    assign address = {index(rows), index(cols)};

    // EVENT RULE
    logic       last_single, last_multi;
    logic [3:0] last_address;
    logic       sent_valid;                // an address went out since the lines were idle
    logic [3:0] sent_address;
    logic       emit, collide;

    assign emit = single && last_single && address == last_address
                  && !(sent_valid && sent_address == address);
    assign collide = multi && !last_multi;

    always_ff @(posedge clk or negedge reset_done) begin
        if (!reset_done) begin
            last_single  <= 1'b0;
            last_multi   <= 1'b0;
            last_address <= '0;
            sent_valid   <= 1'b0;
            sent_address <= '0;
        end else begin
            last_single  <= single;
            last_multi   <= multi;
            last_address <= address;
            if (idle)
                sent_valid <= 1'b0;
            else if (emit) begin
                sent_valid   <= 1'b1;
                sent_address <= address;
            end
        end
    end

    // OUTPUTS
    logic [3:0] newly_masked;
    logic [7:0] increment;

    always_comb begin
        newly_masked = '0;
        for (int i = 0; i < 8; i++)
            newly_masked = newly_masked + 4'(mask_set[i]);
    end

    assign increment = 8'(newly_masked) + 8'(collide);

    always_ff @(posedge clk or negedge reset_done) begin
        if (!reset_done) begin
            event_valid <= 1'b0;
            event_addr  <= '0;
            collisions  <= '0;
        end else begin
            event_valid <= emit;
            if (emit)
                event_addr <= address;
            if (increment != 8'd0) begin
                if (collisions > 8'd255 - increment)
                    collisions <= 8'd255;
                else
                    collisions <= collisions + increment;
            end
        end
    end

endmodule
