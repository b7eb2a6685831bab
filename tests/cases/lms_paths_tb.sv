// ============================================================================
// lms_paths_tb.sv: ge_lms driven edge by edge from a file, its outputs to a file
// ============================================================================
// +in=FILE: one line an edge of clk_ref,
//   load rng_start lockpt_enable lms_enable sign residue(hex) trim_override_en
//   trim_override rng_override ofs_override_en ofs_override(7-bit code)
// applied on the falling edge before that rising edge.
// +out=FILE: one line an edge, read 1 ns after the rising edge,
//   trim rng ofs(7-bit code) cal_fail centred ofs_rail cal_done
// then "END count". rst_n is low for three edges before the first line.
`timescale 1ns / 1ps

module lms_paths_tb;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic        rng_start = 1'b0;
    logic        lockpt_enable = 1'b0;
    logic        lms_enable = 1'b0;
    logic        sign = 1'b0;
    logic [23:0] residue = '0;
    logic        trim_override_en = 1'b0;
    logic [7:0]  trim_override = '0;
    logic        rng_override = 1'b0;
    logic        ofs_override_en = 1'b0;
    logic [6:0]  ofs_override = '0;
    logic [7:0]  trim;
    logic        rng;
    logic [6:0]  ofs;
    logic        centred;
    logic        ofs_rail;
    logic        cal_fail;
    logic        cal_done;

    ge_lms dut (.*);

    always #10 clk_ref = !clk_ref;

    int fin, fout, got, count;
    int v_load, v_rng_start, v_lockpt, v_lms, v_sign, v_trim_en, v_trim, v_rng, v_ofs_en, v_ofs;
    logic [23:0] v_residue;
    string in_path, out_path;

    initial begin
        if (!$value$plusargs("in=%s", in_path) || !$value$plusargs("out=%s", out_path)) begin
            $display("lms_paths_tb: need +in=FILE and +out=FILE");
            $fatal(1);
        end
        fin = $fopen(in_path, "r");
        fout = $fopen(out_path, "w");
        if (fin == 0 || fout == 0) begin
            $display("lms_paths_tb: cannot open %s or %s", in_path, out_path);
            $fatal(1);
        end
        repeat (3) @(posedge clk_ref);
        @(negedge clk_ref);
        rst_n = 1'b1;
        count = 0;
        forever begin
            got = $fscanf(fin, "%d %d %d %d %d %h %d %d %d %d %d\n", v_load, v_rng_start,
                          v_lockpt, v_lms, v_sign, v_residue, v_trim_en, v_trim, v_rng,
                          v_ofs_en, v_ofs);
            if (got != 11) begin
                if (!$feof(fin)) begin
                    $display("lms_paths_tb: line %0d unreadable (%0d fields)", count + 1, got);
                    $fatal(1);
                end
                break;
            end
            load             = v_load[0];
            rng_start        = v_rng_start[0];
            lockpt_enable    = v_lockpt[0];
            lms_enable       = v_lms[0];
            sign             = v_sign[0];
            residue          = v_residue;
            trim_override_en = v_trim_en[0];
            trim_override    = v_trim[7:0];
            rng_override     = v_rng[0];
            ofs_override_en  = v_ofs_en[0];
            ofs_override     = v_ofs[6:0];
            @(posedge clk_ref);
            #1;
            $fwrite(fout, "%0d %0d %0d %0d %0d %0d %0d\n", trim, rng, ofs, cal_fail, centred,
                    ofs_rail, cal_done);
            count++;
            @(negedge clk_ref);
        end
        $fwrite(fout, "END %0d\n", count);
        $fclose(fout);
        $finish;
    end

endmodule
