// =============================================================================
// divider_domain.sv              modulator, ratio load and reference watch
// =============================================================================

`timescale 1ns/1ps

module divider_domain #(
    parameter logic [5:0]  RESET_N_INT = 6'd30,
    parameter logic [23:0] RESET_FRAC  = 24'h801000
) (
    input  logic        mod0,
    input  logic        div,
    input  logic        rst_n,

    // ratio handshake from the reference domain
    input  logic [5:0]  hold_n_int,
    input  logic [23:0] hold_frac,
    input  logic        ratio_req,
    output logic        ratio_ack,

    // reference watch
    input  logic [1:0]  ref_gray,
    input  logic        locked,
    input  logic        lost_ack,
    output logic        ref_lost,

    output logic [5:0]  modulus,
    output logic [15:0] edge_gray,
    output logic        div_toggle
);

    // -------------------------------------------------------------------------
    // Reset and synchronisers
    // -------------------------------------------------------------------------

    logic       rst_div_n;
    logic       req_sync;
    logic [1:0] ref_sync;
    logic       ack_sync;
    logic       locked_sync;

    reset_sync u_reset (
        .clk       (mod0),
        .rst_n_in  (rst_n),
        .rst_n_out (rst_div_n)
    );

    sync2 #(.WIDTH(5)) u_sync (
        .clk   (mod0),
        .rst_n (rst_div_n),
        .d     ({ratio_req, ref_gray, lost_ack, locked}),
        .q     ({req_sync, ref_sync, ack_sync, locked_sync})
    );

    // -------------------------------------------------------------------------
    // Ratio load at a cycle end
    // -------------------------------------------------------------------------

    logic [5:0]  n_int;
    logic [23:0] frac;

    always_ff @(posedge mod0 or negedge rst_div_n) begin
        if (!rst_div_n) begin
            n_int     <= RESET_N_INT;
            frac      <= RESET_FRAC;
            ratio_ack <= 1'b0;
        end else if (req_sync != ratio_ack) begin
            n_int     <= hold_n_int;
            frac      <= hold_frac;
            ratio_ack <= req_sync;
        end
    end

    mash11 u_mash (
        .clk     (mod0),
        .rst_n   (rst_div_n),
        .n_int   (n_int),
        .frac    (frac),
        .modulus (modulus)
    );

    // -------------------------------------------------------------------------
    // Edge count for the reference domain
    // -------------------------------------------------------------------------

    logic [15:0] edge_count;
    logic [15:0] edge_next;

    assign edge_next = edge_count + 16'd1;

    always_ff @(posedge mod0 or negedge rst_div_n) begin
        if (!rst_div_n) begin
            edge_count <= '0;
            edge_gray  <= '0;
        end else begin
            edge_count <= edge_next;
            edge_gray  <= edge_next ^ (edge_next >> 1);
        end
    end

    // The divider toggle runs on div itself and is reset by the raw reset,
    // because only its alternation is read.
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) div_toggle <= 1'b0;
        else        div_toggle <= ~div_toggle;
    end

    // -------------------------------------------------------------------------
    // Loss of reference
    // -------------------------------------------------------------------------

    // The reference is watched as a two-bit Gray count of its falling edges,
    // because a toggle hides two edges that fall in one long divider cycle.
    // Out of lock a short divider cycle (modulus 28 in a fast band) can hold
    // no reference edge, so two quiet cycles are needed; in lock one is enough.
    logic [1:0] ref_last;
    logic [1:0] quiet;
    logic [1:0] quiet_next;
    logic [1:0] quiet_limit;
    logic [1:0] armed;
    logic       ref_moved;

    assign ref_moved   = ref_sync != ref_last;
    assign quiet_next  = ref_moved ? 2'd0 : (quiet == 2'd3 ? 2'd3 : quiet + 2'd1);
    assign quiet_limit = locked_sync ? 2'd1 : 2'd2;

    // armed after three edges, so that the synchronisers' reset values are
    // never taken for a stopped reference
    always_ff @(posedge mod0 or negedge rst_div_n) begin
        if (!rst_div_n) begin
            ref_last <= '0;
            quiet    <= '0;
            armed    <= '0;
            ref_lost <= 1'b0;
        end else begin
            ref_last <= ref_sync;
            quiet    <= quiet_next;
            if (armed != 2'd3)
                armed <= armed + 2'd1;
            if (quiet_next >= quiet_limit && armed == 2'd3)
                ref_lost <= 1'b1;
            else if (ref_moved && ack_sync)
                ref_lost <= 1'b0;
        end
    end

endmodule
