// =============================================================================
// apb_regs.sv                    APB register block in the reference domain
// =============================================================================

`timescale 1ns/1ps

module apb_regs (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic [5:0]  paddr,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,

    // settings
    output logic        enable,
    output logic [15:0] gate_wait,
    output logic [11:0] preset_wait,
    output logic [11:0] gain_target,
    output logic [3:0]  group_step,
    output logic [3:0]  lock_windows,

    // ratio writes
    output logic        ratio_write,
    output logic        ratio_hop,
    output logic [29:0] ratio_value,

    // status
    input  logic [29:0] ratio_active,
    input  logic        lock,
    input  logic        ref_lost,
    input  logic        cal_fail,
    input  logic        codes_valid,
    input  logic        calibrating,
    input  logic        standby,
    input  logic        hop_taken,
    input  logic [3:0]  band,
    input  logic [1:0]  group,
    input  logic [5:0]  record,
    input  logic [15:0] cal_error,
    input  logic [11:0] gain_count
);

    // -------------------------------------------------------------------------
    // Map
    // -------------------------------------------------------------------------

    localparam logic [5:0] ADDR_CTRL     = 6'h00;
    localparam logic [5:0] ADDR_RATIO    = 6'h04;
    localparam logic [5:0] ADDR_STATUS   = 6'h08;
    localparam logic [5:0] ADDR_CODES    = 6'h0C;
    localparam logic [5:0] ADDR_CAL      = 6'h10;
    localparam logic [5:0] ADDR_GATE     = 6'h14;
    localparam logic [5:0] ADDR_PRESET   = 6'h18;
    localparam logic [5:0] ADDR_GAIN     = 6'h1C;
    localparam logic [5:0] ADDR_LOCK     = 6'h20;

    // Ratio limits 29.2 and 30.6 as 24-bit fractions
    localparam logic [23:0] FRAC_LOW     = 24'h333333;
    localparam logic [23:0] FRAC_HIGH    = 24'h99999A;

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------

    logic       write;
    logic       ratio_in_range;
    logic       windows_in_range;
    logic       range_error;

    assign write            = psel && penable && pwrite;
    assign ratio_in_range   = (pwdata[29:24] == 6'd29 && pwdata[23:0] >= FRAC_LOW)
                              || (pwdata[29:24] == 6'd30 && pwdata[23:0] <= FRAC_HIGH);
    assign windows_in_range = pwdata[3:0] >= 4'd4;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= 1'b0;
            gate_wait    <= 16'd400;
            preset_wait  <= 12'd384;
            gain_target  <= 12'd1339;
            group_step   <= 4'd3;
            lock_windows <= 4'd8;
            ratio_write  <= 1'b0;
            ratio_hop    <= 1'b0;
            ratio_value  <= {6'd30, 24'h801000};
            range_error  <= 1'b0;
        end else begin
            ratio_write <= 1'b0;
            if (write) begin
                case (paddr)
                    ADDR_CTRL:   enable <= pwdata[0];
                    ADDR_RATIO:
                        if (ratio_in_range) begin
                            ratio_write <= 1'b1;
                            ratio_hop   <= pwdata[31];
                            ratio_value <= pwdata[29:0];
                        end else begin
                            range_error <= 1'b1;
                        end
                    ADDR_STATUS: if (pwdata[6]) range_error <= 1'b0;
                    ADDR_GATE:   gate_wait <= pwdata[15:0];
                    ADDR_PRESET: preset_wait <= pwdata[11:0];
                    ADDR_GAIN: begin
                        gain_target <= pwdata[11:0];
                        group_step  <= pwdata[19:16];
                    end
                    ADDR_LOCK:
                        if (windows_in_range) lock_windows <= pwdata[3:0];
                        else                  range_error  <= 1'b1;
                    ADDR_CODES, ADDR_CAL: range_error <= 1'b1;
                    default:              range_error <= 1'b1;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------

    always_comb begin
        case (paddr)
            ADDR_CTRL:   prdata = {31'd0, enable};
            ADDR_RATIO:  prdata = {2'd0, ratio_active};
            ADDR_STATUS: prdata = {24'd0, hop_taken, range_error, standby, calibrating,
                                   codes_valid, cal_fail, ref_lost, lock};
            ADDR_CODES:  prdata = {18'd0, record, 2'd0, group, band};
            ADDR_CAL:    prdata = {4'd0, gain_count, cal_error};
            ADDR_GATE:   prdata = {16'd0, gate_wait};
            ADDR_PRESET: prdata = {20'd0, preset_wait};
            ADDR_GAIN:   prdata = {12'd0, group_step, 4'd0, gain_target};
            ADDR_LOCK:   prdata = {28'd0, lock_windows};
            default:     prdata = 32'd0;
        endcase
    end

endmodule
