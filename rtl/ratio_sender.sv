// =============================================================================
// ratio_sender.sv                toggle handshake of the ratio to the divider
// =============================================================================

`timescale 1ns/1ps

module ratio_sender (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [29:0] ratio,
    input  logic        ratio_ack,
    output logic [29:0] hold,
    output logic        ratio_req,
    output logic        idle
);

    logic ack_sync;

    sync2 #(.WIDTH(1), .FALLING(1'b1)) u_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (ratio_ack),
        .q     (ack_sync)
    );

    // hold and the request change on one falling edge, so hold is stable
    // for two divider cycles before the divider domain loads it
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            hold      <= {6'd30, 24'h801000};
            ratio_req <= 1'b0;
        end else if (ratio_req == ack_sync && hold != ratio) begin
            hold      <= ratio;
            ratio_req <= ~ratio_req;
        end
    end

    assign idle = (ratio_req == ack_sync) && (hold == ratio);

endmodule
