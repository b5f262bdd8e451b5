// =============================================================================
// olovar_logic.sv                logic of the Olovar clock generator
// =============================================================================

`timescale 1ns/1ps

module olovar_logic (
    input  logic        ref_in,
    input  logic        rst_n,
    input  logic        stby_req,

    // APB
    input  logic [5:0]  paddr,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,

    // status
    output logic        lock,
    output logic        ref_lost,
    output logic        cal_fail,

    // analog loop
    input  logic        mod0,
    input  logic        div,
    input  logic        cmp_q,
    output logic        en_bias,
    output logic        en_osc,
    output logic        en_cml,
    output logic        en_pfd,
    output logic        en_cp,
    output logic        preset,
    output logic [5:0]  code,
    output logic        en_dac,
    output logic        dac_half,
    output logic        cmp_clk,
    output logic [3:0]  band,
    output logic [2:0]  grp,
    output logic        ext,
    output logic [4:0]  p,
    output logic        gate_en,
    output logic        div_run
);

    // -------------------------------------------------------------------------
    // Reference domain reset and crossings
    // -------------------------------------------------------------------------

    logic rst_ref_n;

    reset_sync u_reset (
        .clk       (ref_in),
        .rst_n_in  (rst_n),
        .rst_n_out (rst_ref_n)
    );

    logic ref_lost_div;
    logic lost_sync;
    logic stby_sync;

    sync2 #(.WIDTH(1), .FALLING(1'b1)) u_lost_sync (
        .clk   (ref_in),
        .rst_n (rst_ref_n),
        .d     (ref_lost_div),
        .q     (lost_sync)
    );

    sync2 #(.WIDTH(1)) u_stby_sync (
        .clk   (ref_in),
        .rst_n (rst_ref_n),
        .d     (stby_req),
        .q     (stby_sync)
    );

    // Gray count of reference edges for the loss detector, and the levels
    // that the divider domain reads, all made on the falling edge
    logic [1:0] ref_gray;
    logic       lock_fall;
    logic       ack_fall;
    logic       lock_held;
    logic       lost_ack;

    always_ff @(negedge ref_in or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ref_gray  <= 2'b00;
            lock_fall <= 1'b0;
            ack_fall  <= 1'b0;
        end else begin
            ref_gray  <= {ref_gray[0], ~ref_gray[1]};
            lock_fall <= lock_held;
            ack_fall  <= lost_ack;
        end
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic        enable;
    logic [15:0] gate_wait;
    logic [11:0] preset_wait;
    logic [11:0] gain_target;
    logic [3:0]  group_step;
    logic [3:0]  lock_windows;
    logic        ratio_write;
    logic        ratio_hop;
    logic [29:0] ratio_value;
    logic [29:0] ratio_active;
    logic        codes_valid;
    logic        calibrating;
    logic        standby;
    logic        hop_taken;
    logic [1:0]  group;
    logic [5:0]  record;
    logic [15:0] cal_error;
    logic [11:0] gain_count;

    apb_regs u_regs (
        .ref_clk      (ref_in),
        .rst_n        (rst_ref_n),
        .paddr        (paddr),
        .psel         (psel),
        .penable      (penable),
        .pwrite       (pwrite),
        .pwdata       (pwdata),
        .prdata       (prdata),
        .enable       (enable),
        .gate_wait    (gate_wait),
        .preset_wait  (preset_wait),
        .gain_target  (gain_target),
        .group_step   (group_step),
        .lock_windows (lock_windows),
        .ratio_write  (ratio_write),
        .ratio_hop    (ratio_hop),
        .ratio_value  (ratio_value),
        .ratio_active (ratio_active),
        .lock         (lock),
        .ref_lost     (ref_lost),
        .cal_fail     (cal_fail),
        .codes_valid  (codes_valid),
        .calibrating  (calibrating),
        .standby      (standby),
        .hop_taken    (hop_taken),
        .band         (band),
        .group        (group),
        .record       (record),
        .cal_error    (cal_error),
        .gain_count   (gain_count)
    );

    // -------------------------------------------------------------------------
    // Divider edges and lock
    // -------------------------------------------------------------------------

    logic [15:0] edge_gray;
    logic [15:0] edge_count;
    logic        div_toggle;
    logic        lock_enable;
    logic        lock_restart;
    logic        relocked;

    edge_counter u_edges (
        .ref_clk    (ref_in),
        .rst_n      (rst_ref_n),
        .edge_gray  (edge_gray),
        .edge_count (edge_count)
    );

    lock_detector u_lock (
        .ref_clk    (ref_in),
        .rst_n      (rst_ref_n),
        .enable     (lock_enable),
        .restart    (lock_restart),
        .windows    (lock_windows),
        .edge_count (edge_count),
        .div_toggle (div_toggle),
        .lock       (lock_held),
        .relocked   (relocked)
    );

    // -------------------------------------------------------------------------
    // vctrl record
    // -------------------------------------------------------------------------

    logic       sar_start;
    logic       sar_busy;
    logic       sar_done;
    logic [5:0] sar_code;
    logic [5:0] preset_code;

    vctrl_sar u_sar (
        .ref_clk (ref_in),
        .rst_n   (rst_ref_n),
        .start   (sar_start),
        .cmp_q   (cmp_q),
        .busy    (sar_busy),
        .done    (sar_done),
        .code    (sar_code),
        .cmp_clk (cmp_clk)
    );

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic        ratio_idle;
    logic        pump_run;

    sequencer u_sequencer (
        .ref_clk      (ref_in),
        .rst_n        (rst_ref_n),
        .enable       (enable),
        .gate_wait    (gate_wait),
        .preset_wait  (preset_wait),
        .gain_target  (gain_target),
        .group_step   (group_step),
        .ratio_write  (ratio_write),
        .ratio_hop    (ratio_hop),
        .ratio_value  (ratio_value),
        .ratio_idle   (ratio_idle),
        .ratio_active (ratio_active),
        .stby_req     (stby_sync),
        .edge_count   (edge_count),
        .lock         (lock_held),
        .relocked     (relocked),
        .lost         (lost_sync),
        .sar_busy     (sar_busy),
        .sar_done     (sar_done),
        .sar_code     (sar_code),
        .en_bias      (en_bias),
        .en_osc       (en_osc),
        .en_cml       (en_cml),
        .en_dac       (en_dac),
        .preset       (preset),
        .preset_code  (preset_code),
        .band         (band),
        .group        (group),
        .gate_en      (gate_en),
        .div_run      (div_run),
        .pump_run     (pump_run),
        .lock_enable  (lock_enable),
        .lock_restart (lock_restart),
        .sar_start    (sar_start),
        .lost_ack     (lost_ack),
        .codes_valid  (codes_valid),
        .cal_fail     (cal_fail),
        .calibrating  (calibrating),
        .standby      (standby),
        .hop_taken    (hop_taken),
        .record       (record),
        .cal_error    (cal_error),
        .gain_count   (gain_count)
    );

    // -------------------------------------------------------------------------
    // Ratio to the divider domain
    // -------------------------------------------------------------------------

    logic [29:0] ratio_hold;
    logic        ratio_req;
    logic        ratio_ack;

    ratio_sender u_sender (
        .ref_clk   (ref_in),
        .rst_n     (rst_ref_n),
        .ratio     (ratio_active),
        .ratio_ack (ratio_ack),
        .hold      (ratio_hold),
        .ratio_req (ratio_req),
        .idle      (ratio_idle)
    );

    // -------------------------------------------------------------------------
    // Divider domain
    // -------------------------------------------------------------------------

    logic [5:0] modulus;

    divider_domain u_divider (
        .mod0       (mod0),
        .div        (div),
        .rst_n      (rst_n),
        .hold_n_int (ratio_hold[29:24]),
        .hold_frac  (ratio_hold[23:0]),
        .ratio_req  (ratio_req),
        .ratio_ack  (ratio_ack),
        .ref_gray   (ref_gray),
        .locked     (lock_fall),
        .lost_ack   (ack_fall),
        .ref_lost   (ref_lost_div),
        .modulus    (modulus),
        .edge_gray  (edge_gray),
        .div_toggle (div_toggle)
    );

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // The detector and pump start on a falling reference edge, and a lost
    // reference stops them at once because the reference domain has no clock.
    logic pump_fall;

    always_ff @(negedge ref_in or negedge rst_ref_n) begin
        if (!rst_ref_n) pump_fall <= 1'b0;
        else            pump_fall <= pump_run;
    end

    assign en_pfd   = pump_fall & ~ref_lost_div;
    assign en_cp    = pump_fall & ~ref_lost_div;
    assign lock     = lock_held & ~ref_lost_div;
    assign ref_lost = ref_lost_div | lost_ack;
    assign code     = sar_busy ? sar_code : preset_code;
    assign dac_half = sar_busy;
    assign grp      = (3'd1 << group) - 3'd1;
    assign ext      = modulus[5];
    assign p        = modulus[4:0];

endmodule
