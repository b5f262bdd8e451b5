// =============================================================================
// edge_counter.sv                divider edge count seen from the reference
// =============================================================================

`timescale 1ns/1ps

module edge_counter (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [15:0] edge_gray,
    output logic [15:0] edge_count
);

    // Sampled on the falling reference edge, half a period from the divider
    // edges of a locked loop
    logic [15:0] gray_sync;
    logic [15:0] binary;

    sync2 #(.WIDTH(16), .FALLING(1'b1)) u_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (edge_gray),
        .q     (gray_sync)
    );

    genvar i;
    generate
        for (i = 0; i < 16; i++) begin : g_binary
            assign binary[i] = ^(gray_sync >> i);
        end
    endgenerate

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) edge_count <= '0;
        else        edge_count <= binary;
    end

endmodule
