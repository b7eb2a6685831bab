// ============================================================================
// handshake_tb.sv: ge_handshake between two unrelated clocks, logged
// ============================================================================
`timescale 1ns / 1ps

// Logs every change of d ("D time value") and of q ("Q time value") in ps,
// and the phases' edges ("M name time"). d only ever takes new values (a
// counter times an odd constant), so each word of q names the d it came from.
//   random   d held 1 to 24 source cycles, CHANGES times
//   twice    d changed on two successive source edges, then held
//   dstreset destination reset with src_clear, d changed inside it (4 times)
//   srcreset source reset with dst_clear, d changed inside it (4 times)
module handshake_tb;

    localparam int               WIDTH = 16;
    localparam logic [WIDTH-1:0] RESET_WORD = 16'hA5C3;

    int          ts_ps;
    int          td_ps;
    int          changes;
    int          seed;
    string       log_name;
    int          log_file;

    logic             src_clk   = 1'b0;
    logic             dst_clk   = 1'b0;
    logic             src_rst_n = 1'b1;
    logic             dst_rst_n = 1'b1;
    logic             src_clear = 1'b0;
    logic             dst_clear = 1'b0;
    logic [WIDTH-1:0] d         = 16'h0000;
    logic [WIDTH-1:0] q;
    int               serial    = 1;

    ge_handshake #(.WIDTH(WIDTH), .RESET_VALUE(RESET_WORD)) dut (.*);

    initial begin
        if (!$value$plusargs("ts_ps=%d", ts_ps) || !$value$plusargs("td_ps=%d", td_ps)
            || !$value$plusargs("changes=%d", changes) || !$value$plusargs("seed=%d", seed)
            || !$value$plusargs("log=%s", log_name)) begin
            $display("FATAL missing plusargs");
            $finish;
        end
        log_file = $fopen(log_name, "w");
        $timeformat(-12, 0, "", 0);
        void'($urandom(seed));
        $fdisplay(log_file, "D %t %h", $realtime, d);
    end

    // the clocks start 3.1 ns apart, so their edges walk through each other
    initial begin
        #3.1;
        forever #(ts_ps / 2000.0) src_clk = !src_clk;
    end
    initial begin
        #0.4;
        forever #(td_ps / 2000.0) dst_clk = !dst_clk;
    end

    always @(q) $fdisplay(log_file, "Q %t %h", $realtime, q);

    // a new word, 1 ns after a source edge
    task automatic next_word();
        @(posedge src_clk);
        #1;
        d = 16'(serial * 16'd40503);
        serial = serial + 1;
        $fdisplay(log_file, "D %t %h", $realtime, d);
    endtask

    task automatic wait_src(input int cycles);
        repeat (cycles) @(posedge src_clk);
    endtask

    initial begin
        #0.2;
        src_rst_n = 1'b0;
        dst_rst_n = 1'b0;
        #0.3;
        $fdisplay(log_file, "M reset %t", $realtime);
        #1.5;
        src_rst_n = 1'b1;
        dst_rst_n = 1'b1;
        $fdisplay(log_file, "M run %t", $realtime);

        // random
        repeat (changes) begin
            next_word();
            wait_src(1 + $urandom_range(0, 22));
        end
        wait_src(40);

        // twice within one handshake
        $fdisplay(log_file, "M twice %t", $realtime);
        next_word();
        next_word();
        wait_src(40);

        // destination held in reset while the source runs
        repeat (4) begin
            next_word();
            wait_src(40 + $urandom_range(0, 3));
            @(posedge src_clk);
            #1;
            src_clear = 1'b1;
            dst_rst_n = 1'b0;
            $fdisplay(log_file, "M dstreset %t", $realtime);
            wait_src(3);
            next_word();
            wait_src(6);
            @(posedge src_clk);
            #1;
            src_clear = 1'b0;
            // the destination leaves reset on its second edge after that
            @(posedge dst_clk);
            @(posedge dst_clk);
            #0.5;
            dst_rst_n = 1'b1;
            $fdisplay(log_file, "M dstrun %t", $realtime);
            wait_src(40);
        end

        // source held in reset while the destination runs
        repeat (4) begin
            next_word();
            wait_src(40 + $urandom_range(0, 3));
            @(posedge dst_clk);
            #0.5;
            dst_clear = 1'b1;
            src_rst_n = 1'b0;
            $fdisplay(log_file, "M srcreset %t", $realtime);
            // the clear is seen on the next destination edge
            @(posedge dst_clk);
            #0.5;
            $fdisplay(log_file, "M cleared %t", $realtime);
            wait_src(2);
            next_word();
            wait_src(6);
            @(posedge dst_clk);
            #0.5;
            dst_clear = 1'b0;
            @(posedge src_clk);
            @(posedge src_clk);
            #0.5;
            src_rst_n = 1'b1;
            $fdisplay(log_file, "M srcrun %t", $realtime);
            wait_src(40);
        end

        $fdisplay(log_file, "M end %t", $realtime);
        $fdisplay(log_file, "END");
        $fclose(log_file);
        $finish;
    end

endmodule
