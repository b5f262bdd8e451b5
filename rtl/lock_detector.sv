// =============================================================================
// lock_detector.sv               exact window counts and divider toggle watch
// =============================================================================

`timescale 1ns/1ps

module lock_detector (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [3:0]  windows,
    input  logic [15:0] edge_count,
    input  logic        div_toggle,
    output logic        lock,
    output logic        relocked
);

    localparam logic [15:0] WINDOW_EDGES = 16'd256;

    // -------------------------------------------------------------------------
    // Divider toggle on every falling reference edge
    // -------------------------------------------------------------------------

    logic toggle_sync;
    logic toggle_last;
    logic missed;

    sync2 #(.WIDTH(1), .FALLING(1'b1)) u_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (div_toggle),
        .q     (toggle_sync)
    );

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last <= 1'b0;
            missed      <= 1'b0;
        end else begin
            toggle_last <= toggle_sync;
            missed      <= toggle_sync == toggle_last;
        end
    end

    // -------------------------------------------------------------------------
    // Windows of 256 reference cycles
    // -------------------------------------------------------------------------

    logic [7:0]  phase;
    logic [15:0] window_start;
    logic        window_bad;
    logic [3:0]  clean;
    logic        window_good;

    assign window_good = !window_bad && !missed
                         && (edge_count - window_start == WINDOW_EDGES);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= '0;
            window_start <= '0;
            window_bad   <= 1'b0;
            clean        <= '0;
            lock         <= 1'b0;
            relocked     <= 1'b0;
        end else if (!enable) begin
            phase        <= '0;
            window_start <= edge_count;
            window_bad   <= 1'b0;
            clean        <= '0;
            lock         <= 1'b0;
            relocked     <= 1'b0;
        end else begin
            relocked <= 1'b0;
            phase    <= phase + 8'd1;
            if (missed)
                lock <= 1'b0;

            if (phase == 8'd255) begin
                window_start <= edge_count;
                window_bad   <= 1'b0;
                if (window_good) begin
                    if (clean != 4'd15)
                        clean <= clean + 4'd1;
                    if (clean + 4'd1 == windows)
                        relocked <= 1'b1;
                    if (clean + 4'd1 >= windows)
                        lock <= 1'b1;
                end else begin
                    clean <= '0;
                    lock  <= 1'b0;
                end
            end else begin
                window_bad <= window_bad | missed;
            end

            // A hop keeps lock but counts the windows again for its record
            if (restart)
                clean <= '0;
        end
    end

endmodule
