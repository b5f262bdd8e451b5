// =============================================================================
// mash11.sv                      MASH 1-1 modulator for the divider modulus
// =============================================================================

`timescale 1ns/1ps

module mash11 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  n_int,
    input  logic [23:0] frac,
    output logic [5:0]  modulus
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    // Dither generator x^23 + x^18 + 1, maximal length
    localparam logic [22:0] DITHER_SEED    = 23'h5B_3C_A7;

    // Accumulators start apart so that short runs near N = 30.5 and 30.6
    // already visit 29 and 32. From zero they sit in a 30/31 pattern for
    // hundreds of cycles.
    localparam logic [23:0] RESIDUE1_RESET = 24'h55_55_55;
    localparam logic [23:0] RESIDUE2_RESET = 24'hAA_AA_AA;

    // The first divider cycle after reset runs at this modulus whatever n_int
    localparam logic [5:0]  RESET_MODULUS  = 6'd30;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    logic [23:0] residue1;
    logic [23:0] residue2;
    logic        carry2_last;
    logic [22:0] dither;

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    logic [24:0] sum1;
    logic [24:0] sum2;
    logic        carry1;
    logic        carry2;
    logic [6:0]  offset;
    logic [6:0]  next_modulus;
    logic        feedback;

    assign sum1         = {1'b0, residue1} + {1'b0, frac} + {24'd0, dither[0]};
    assign carry1       = sum1[24];
    assign sum2         = {1'b0, residue2} + {1'b0, sum1[23:0]};
    assign carry2       = sum2[24];
    assign offset       = {6'd0, carry1} + {6'd0, carry2} - {6'd0, carry2_last};
    assign next_modulus = {1'b0, n_int} + offset;
    assign feedback     = dither[22] ^ dither[17];

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue1    <= RESIDUE1_RESET;
            residue2    <= RESIDUE2_RESET;
            carry2_last <= 1'b0;
            dither      <= DITHER_SEED;
            modulus     <= RESET_MODULUS;
        end else begin
            residue1    <= sum1[23:0];
            residue2    <= sum2[23:0];
            carry2_last <= carry2;
            dither      <= {dither[21:0], feedback};
            modulus     <= next_modulus[5:0];
        end
    end

endmodule
