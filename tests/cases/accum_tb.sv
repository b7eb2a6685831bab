// ============================================================================
// accum_tb.sv: ge_accum testbench logging outputs twice a cycle
// ============================================================================
`timescale 1ns / 1ps

module accum_tb;

    localparam real PERIOD = 20.0;

    logic        clk_ref = 1'b0;
    logic        arst_n  = 1'b1;
    logic        rst_n   = 1'b1;
    logic [4:0]  fcw_int;
    logic [23:0] fcw_frac;
    logic [4:0]  mod;
    logic [6:0]  th;
    logic [3:0]  bin;
    logic [6:0]  code;
    logic [23:0] residue;
    int          cycles;
    int          edge_index;
    int          log_file;
    string       log_name;

    ge_accum dut (.*);

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    // stimulus
    initial begin
        if (!$value$plusargs("int=%d", fcw_int) || !$value$plusargs("frac=%d", fcw_frac)
            || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("log=%s", log_name)) begin
            $display("FATAL missing plusargs");
            $finish;
        end
        log_file = $fopen(log_name, "w");
        // the domain's reset for 2 ns, before the first falling edge (20 ns);
        // the accumulator held until 53 ns
        #1 arst_n = 1'b0;
        rst_n = 1'b0;
        #2 arst_n = 1'b1;
        #50 rst_n = 1'b1;
    end

    // samples: 5 ns after each rising edge and 5 ns after each falling edge
    // Edge index 1 is the first rising edge after rst_n rises.
    initial begin
        edge_index = -3;
        #2 $fdisplay(log_file, "S %0d 0 %b %b %b %b %b", edge_index, rst_n, mod, th, bin, code);
        repeat (cycles + 6) begin
            @(posedge clk_ref);
            edge_index = edge_index + 1;
            #5 $fdisplay(log_file, "S %0d 5 %b %b %b %b %b", edge_index, rst_n, mod, th, bin, code);
            #10 $fdisplay(log_file, "S %0d 15 %b %b %b %b %b", edge_index, rst_n, mod, th, bin, code);
        end
        $fdisplay(log_file, "END");
        $fclose(log_file);
        $finish;
    end

endmodule
