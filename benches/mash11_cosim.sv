// =============================================================================
// mash11_cosim.sv                MASH 1-1 wrapper for ngspice d_cosim
// =============================================================================

`timescale 1ns/1ps

// Two ratio words come from vvp plusargs placed after the .vvp path in the
// d_cosim model's sim_args, all decimal: +n_int0= +frac0= (select low) and
// +n_int1= +frac1= (select high). Each of the four must be given. The word follows
// select only while rst_n is low, so a deck can run both sequences from
// reset in one transient. libvvp runs once per ngspice process, so a deck
// holds one instance of this wrapper.
//
// d_cosim maps the first element of each vector to its MSB, so a deck
// lists the inputs as [clk rst_n select] and the outputs as
// [m5 m4 m3 m2 m1 m0].

module mash11_cosim (
    input  logic [2:0] controls,
    output logic [5:0] modulus
);

    logic        clk;
    logic        rst_n;
    logic        select;
    logic [5:0]  n_int;
    logic [23:0] frac;
    integer      n_int0;
    integer      frac0;
    integer      n_int1;
    integer      frac1;

    assign {clk, rst_n, select} = controls;

    // -------------------------------------------------------------------------
    // Ratio words
    // -------------------------------------------------------------------------

    function automatic void check_word(input integer index, input integer whole,
                                       input integer fraction);
        if (whole < 16 || whole > 61 || fraction < 0 || fraction > 24'hFFFFFF)
            $fatal(1, "ratio word %0d out of range: n_int %0d frac %0d",
                   index, whole, fraction);
    endfunction

    initial begin
        if (!$value$plusargs("n_int0=%d", n_int0)) $fatal(1, "plusarg +n_int0 missing");
        if (!$value$plusargs("frac0=%d", frac0))   $fatal(1, "plusarg +frac0 missing");
        if (!$value$plusargs("n_int1=%d", n_int1)) $fatal(1, "plusarg +n_int1 missing");
        if (!$value$plusargs("frac1=%d", frac1))   $fatal(1, "plusarg +frac1 missing");
        check_word(0, n_int0, frac0);
        check_word(1, n_int1, frac1);
        $display("mash11_cosim: word 0 = %0d + %0d/2^24, word 1 = %0d + %0d/2^24",
                 n_int0, frac0, n_int1, frac1);
        n_int = n_int0[5:0];
        frac  = frac0[23:0];
    end

    always @(rst_n or select) begin
        if (rst_n !== 1'b1) begin
            n_int = select ? n_int1[5:0] : n_int0[5:0];
            frac  = select ? frac1[23:0] : frac0[23:0];
        end
    end

    // -------------------------------------------------------------------------
    // Modulator
    // -------------------------------------------------------------------------

    mash11 modulator (
        .clk     (clk),
        .rst_n   (rst_n),
        .n_int   (n_int),
        .frac    (frac),
        .modulus (modulus)
    );

endmodule
