// =============================================================================
// logic_harness.sv               logic with packed observation for cocotb
// =============================================================================

`timescale 1ns/1ps

module logic_harness (
    input  logic        ref_in,
    input  logic        rst_n,
    input  logic        stby_req,
    input  logic [5:0]  paddr,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [31:0] pwdata,
    input  logic        mod0,
    input  logic        div,
    input  logic        cmp_q,
    output logic [64:0] obs,
    output logic [29:0] divider_ratio
);

    logic [31:0] prdata;
    logic        lock;
    logic        ref_lost;
    logic        cal_fail;
    logic        en_bias;
    logic        en_osc;
    logic        en_cml;
    logic        en_pfd;
    logic        en_cp;
    logic        preset;
    logic [5:0]  code;
    logic        en_dac;
    logic        dac_half;
    logic        cmp_clk;
    logic [3:0]  band;
    logic [2:0]  grp;
    logic        ext;
    logic [4:0]  p;
    logic        gate_en;
    logic        div_run;

    olovar_logic dut (
        .ref_in   (ref_in),
        .rst_n    (rst_n),
        .stby_req (stby_req),
        .paddr    (paddr),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .pwdata   (pwdata),
        .prdata   (prdata),
        .lock     (lock),
        .ref_lost (ref_lost),
        .cal_fail (cal_fail),
        .mod0     (mod0),
        .div      (div),
        .cmp_q    (cmp_q),
        .en_bias  (en_bias),
        .en_osc   (en_osc),
        .en_cml   (en_cml),
        .en_pfd   (en_pfd),
        .en_cp    (en_cp),
        .preset   (preset),
        .code     (code),
        .en_dac   (en_dac),
        .dac_half (dac_half),
        .cmp_clk  (cmp_clk),
        .band     (band),
        .grp      (grp),
        .ext      (ext),
        .p        (p),
        .gate_en  (gate_en),
        .div_run  (div_run)
    );

    // One vector, so that the bench reads every output with one access
    assign obs = {prdata, ext, p, grp, band, code, div_run, gate_en, cmp_clk, dac_half,
                  en_dac, preset, en_cp, en_pfd, en_cml, en_osc, en_bias, cal_fail,
                  ref_lost, lock};

    // Ratio that the modulator runs, for the torn-load check
    assign divider_ratio = {dut.u_divider.n_int, dut.u_divider.frac};

endmodule
