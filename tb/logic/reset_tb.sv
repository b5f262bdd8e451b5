// =============================================================================
// reset_tb.sv                    outputs of the logic through and after reset
// =============================================================================

`timescale 1ns/1ps

module reset_tb;

    logic        ref_in   = 1'b0;
    logic        rst_n    = 1'b0;
    logic        stby_req = 1'b0;
    logic [5:0]  paddr    = 6'd0;
    logic        psel     = 1'b0;
    logic        penable  = 1'b0;
    logic        pwrite   = 1'b0;
    logic [31:0] pwdata   = 32'd0;
    logic        mod0     = 1'b0;
    logic        div      = 1'b0;
    logic        cmp_q    = 1'b0;

    logic [31:0] prdata;
    logic        lock, ref_lost, cal_fail;
    logic        en_bias, en_osc, en_cml, en_pfd, en_cp, preset, en_dac, dac_half, cmp_clk;
    logic [5:0]  code;
    logic [3:0]  band;
    logic [2:0]  grp;
    logic        ext;
    logic [4:0]  p;
    logic        gate_en, div_run;

    olovar_logic dut (.*);

    // reference and divider clocks, not related in phase
    always #5    ref_in = ~ref_in;
    always #5.17 mod0   = ~mod0;
    always #5.17 div    = ~div;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check(input string name, input logic [31:0] value, input int width);
        if ((^(value & ((64'd1 << width) - 1))) === 1'bx)
            $display("unknown %s", name);
    endtask

    task automatic check_all;
        check("prdata", prdata, 32);
        check("lock", lock, 1);
        check("ref_lost", ref_lost, 1);
        check("cal_fail", cal_fail, 1);
        check("en_bias", en_bias, 1);
        check("en_osc", en_osc, 1);
        check("en_cml", en_cml, 1);
        check("en_pfd", en_pfd, 1);
        check("en_cp", en_cp, 1);
        check("preset", preset, 1);
        check("code", code, 6);
        check("en_dac", en_dac, 1);
        check("dac_half", dac_half, 1);
        check("cmp_clk", cmp_clk, 1);
        check("band", band, 4);
        check("grp", grp, 3);
        check("ext", ext, 1);
        check("p", p, 5);
        check("gate_en", gate_en, 1);
        check("div_run", div_run, 1);
        $display("checked");
    endtask

    initial begin
        // reset held for ten cycles, checked on the last four
        repeat (6) @(posedge ref_in);
        repeat (4) begin
            @(negedge ref_in);
            check_all();
        end
        rst_n = 1'b1;

        // after release, every register address read back
        for (int cycle = 0; cycle < 16; cycle++) begin
            @(posedge ref_in);
            paddr = 6'(4 * (cycle % 9));
            psel  = cycle[0];
            @(negedge ref_in);
            check_all();
        end
        $display("outputs 20");
        $finish;
    end

endmodule
