// cal_ctrl reset test
`timescale 1ps / 1ps

module cal_ctrl_reset_tb;

    // A search of six steps ends within 120 refclk cycles of its release.
    localparam int DONE_BOUND = 160;

    logic       refclk = 1'b0;
    logic       div_clk = 1'b0;
    logic       rst_n;
    logic [4:0] start_code = 5'd21;
    logic [4:0] start_step = 5'd15;
    logic [4:0] code;
    logic       cal_done;

    int unknowns = 0;
    int samples = 0;
    int flagged = 0;
    bit running = 1'b0;

    cal_ctrl dut (
        .refclk    (refclk),
        .rst_n     (rst_n),
        .div_clk   (div_clk),
        .start_code(start_code),
        .start_step(start_step),
        .code      (code),
        .cal_done  (cal_done)
    );

    // Count unknown output bits
    task automatic sample(input string moment, input bit report);
        int bits;
        bits = $countbits({code, cal_done}, 1'bx, 1'bz);
        unknowns += bits;
        samples++;
        if (report || (bits != 0 && flagged < 20)) begin
            $display("%s at %0t ps: code %b, cal_done %b, %0d unknown bits", moment, $time, code, cal_done, bits);
            if (bits != 0) flagged++;
        end
    endtask

    // Sample on every clock edge once reset is released
    always @(refclk) if (running) sample("refclk edge", 1'b0);
    always @(div_clk) if (running) sample("div_clk edge", 1'b0);

    initial begin
        // Assert reset after every process has started
        // rst_n starts unknown and falls at 1 ps, so the asynchronous reset sees an edge.
        #1 rst_n = 1'b0;

        // Sample before any clock edge
        #999 sample("1 ns into reset, clocks stopped", 1'b1);

        // Run refclk at 156.25 MHz and div_clk at 625 MHz, 64 counts a window
        // div_clk is offset by 100 ps so that no edge of it meets a refclk edge.
        fork
            forever #3200 refclk = ~refclk;
            begin
                #100;
                forever #800 div_clk = ~div_clk;
            end
        join_none

        // Sample with the clocks running
        repeat (4) @(negedge refclk);
        sample("4 refclk cycles into reset", 1'b1);

        // Change the start pins while reset is held
        start_code = 5'd0;
        start_step = 5'd31;
        repeat (2) @(negedge refclk);
        sample("6 refclk cycles into reset, new start pins", 1'b1);

        start_code = 5'd31;
        start_step = 5'd0;
        repeat (10) @(negedge refclk);
        sample("16 refclk cycles into reset", 1'b1);

        // Release reset between edges with both clocks running, for a full search
        start_code = 5'd16;
        start_step = 5'd31;
        #1000 rst_n = 1'b1;
        running = 1'b1;
        sample("reset released", 1'b1);

        // Sample every edge through cal_done, and four refclk cycles beyond
        fork
            begin
                wait (cal_done === 1'b1);
                sample("cal_done risen", 1'b1);
                repeat (4) @(negedge refclk);
            end
            begin
                repeat (DONE_BOUND) @(negedge refclk);
                $display("cal_done did not rise within %0d refclk cycles of the release", DONE_BOUND);
                $display("reset_test_error");
                $finish;
            end
        join_any
        disable fork;
        running = 1'b0;
        sample("4 refclk cycles after cal_done", 1'b1);

        $display("%0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
