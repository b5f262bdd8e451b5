// =============================================================================
// vctrl_sar.sv                   6-bit record of C1 with DAC and comparator
// =============================================================================

`timescale 1ns/1ps

module vctrl_sar (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp_q,
    output logic       busy,
    output logic       done,
    output logic [5:0] code,
    output logic       cmp_clk
);

    // The DAC tap settles to 1 mV in 165 ns at worst, so each trial code is
    // held 24 reference cycles before the comparator is clocked.
    localparam logic [4:0] BIT_WAIT = 5'd24;

    logic [2:0] bit_index;
    logic [4:0] timer;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            code      <= '0;
            cmp_clk   <= 1'b0;
            bit_index <= '0;
            timer     <= '0;
        end else begin
            done <= 1'b0;
            if (!busy) begin
                if (start) begin
                    busy      <= 1'b1;
                    code      <= 6'b100000;
                    bit_index <= 3'd5;
                    timer     <= '0;
                end
            end else if (cmp_clk) begin
                // comparator latched on the rising cmp_clk, read one cycle on
                cmp_clk <= 1'b0;
                timer   <= '0;
                if (!cmp_q)
                    code[bit_index] <= 1'b0;
                if (bit_index == 3'd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    code[bit_index - 3'd1] <= 1'b1;
                    bit_index              <= bit_index - 3'd1;
                end
            end else if (timer == BIT_WAIT - 5'd1) begin
                cmp_clk <= 1'b1;
            end else begin
                timer <= timer + 5'd1;
            end
        end
    end

endmodule
