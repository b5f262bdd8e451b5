// =============================================================================
// mash11_tb.sv                   modulus sequence dump for the Python check
// =============================================================================

`timescale 1ns/1ps

module mash11_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [5:0]  n_int;
    logic [23:0] frac;
    logic [5:0]  modulus;

    integer n_int_arg;
    integer frac_arg;
    integer cycles;
    integer file;
    string  path;

    mash11 dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .n_int   (n_int),
        .frac    (frac),
        .modulus (modulus)
    );

    always #5 clk = ~clk;

    // -------------------------------------------------------------------------
    // Stimulus and dump
    // -------------------------------------------------------------------------

    // One line a clock, read at the falling edge after each rising edge
    initial begin
        if (!$value$plusargs("n_int=%d", n_int_arg)) $fatal(1, "plusarg +n_int missing");
        if (!$value$plusargs("frac=%d", frac_arg))   $fatal(1, "plusarg +frac missing");
        if (!$value$plusargs("cycles=%d", cycles))   $fatal(1, "plusarg +cycles missing");
        if (!$value$plusargs("out=%s", path))        $fatal(1, "plusarg +out missing");
        n_int = n_int_arg[5:0];
        frac  = frac_arg[23:0];

        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot open %s", path);

        #1 rst_n = 1'b0;
        #1 if (modulus !== 6'd30) $fatal(1, "reset modulus %0d", modulus);
        @(negedge clk);
        @(negedge clk) rst_n = 1'b1;

        repeat (cycles) begin
            @(negedge clk);
            if ($isunknown(modulus)) $fatal(1, "unknown modulus at %t", $time);
            $fdisplay(file, "%0d", modulus);
        end

        $fclose(file);
        $finish;
    end

endmodule
