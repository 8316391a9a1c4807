// Icarus reset test of rtl/guetra_capture.sv (logic_reset): no output is X or Z
// after reset, with DONE low and with DONE held high across reset (R6). Also
// checks that CLR stays high after RST_N rises until DONE is low, that one
// capture gives one VALID with its code, and that a BUSY with no DONE gives
// TIMEOUT and CLR (watchdog) with no VALID, and that a RANGE change while idle holds
// CLR for the bias's settling time. Prints "name = number" figures.
// iverilog -g2012 -o build/tests/capture_reset_tb.vvp tests/capture_reset_tb.sv rtl/guetra_capture.sv
`timescale 1ns / 10ps

module capture_reset_tb;
    logic       clk = 1'b0;
    logic       rst_n;              // starts X, as at power-up
    logic       done;
    logic [6:0] b = 7'd89;
    logic       ovr = 1'b0;
    logic       busy;
    logic       range_sel = 1'b0;
    wire        clr, ovr_q, valid, timeout;
    wire  [6:0] code;
    int         unknown_outputs = 0, failures = 0, valid_count = 0;

    guetra_capture dut (.*);

    always #5 clk = !clk;           // 100 MHz
    always @(posedge clk) if (valid === 1'b1) valid_count++;

    task automatic check_known(string where);
        if ((^{clr, code, ovr_q, valid, timeout}) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output %s at %0t: clr=%b code=%b ovr_q=%b valid=%b timeout=%b",
                     where, $time, clr, code, ovr_q, valid, timeout);
        end
    endtask

    initial begin
        // Case 1: reset with DONE high (a latch set at power-up).
        done = 1'bx; busy = 1'bx;
        #1 rst_n = 1'b0; done = 1'b1; busy = 1'b0;
        #35 check_known("in reset, done high");
        rst_n = 1'b1;
        repeat (5) begin
            @(negedge clk) check_known("after reset, done high");
            if (clr !== 1'b1) begin failures++; $display("CLR fell while DONE high after reset"); end
        end
        done = 1'b0;                // the core clears under CLR
        repeat (5) @(negedge clk) check_known("after reset, done low");
        if (clr !== 1'b0) begin failures++; $display("CLR still high after DONE fell"); end

        // Case 2: plain reset with DONE low.
        #3 rst_n = 1'b0;
        #32 check_known("in reset");
        rst_n = 1'b1;
        repeat (5) @(negedge clk) check_known("after reset");

        // One conversion: BUSY, then DONE; ACK (CLR) within a few ns; DONE falls.
        busy = 1'b1;
        #50 done = 1'b1;
        #2 if (clr !== 1'b1) begin failures++; $display("no ACK 2 ns after DONE"); end
        busy = 1'b0;
        #3 done = 1'b0;
        #1 if (clr !== 1'b0) begin failures++; $display("ACK did not fall with DONE"); end
        repeat (6) @(negedge clk) check_known("after capture");
        if (code !== 7'd89) begin failures++; $display("code %0d, not 89", code); end

        // Watchdog: BUSY with no DONE for more than 91 clocks.
        busy = 1'b1;
        repeat (100) @(negedge clk);
        if (timeout !== 1'b1 || clr !== 1'b1) begin failures++; $display("no watchdog clear"); end
        busy = 1'b0;                 // the clear empties the core
        repeat (5) @(negedge clk) check_known("after watchdog");
        if (clr !== 1'b0) begin failures++; $display("watchdog clear did not end"); end
        if (timeout !== 1'b1) begin failures++; $display("TIMEOUT did not hold"); end

        // A good capture clears TIMEOUT.
        b = 7'd3; busy = 1'b1;
        #20 done = 1'b1; #5 busy = 1'b0; done = 1'b0;
        repeat (6) @(negedge clk) check_known("after second capture");
        if (timeout !== 1'b0 || code !== 7'd3) begin failures++; $display("TIMEOUT or code wrong after capture"); end
        if (valid_count != 2) begin failures++; $display("valid_count %0d, not 2", valid_count); end

        // A RANGE change while idle: CLR holds for the bias's 1 us, then releases.
        range_sel = 1'b1;
        repeat (10) @(negedge clk);
        if (clr !== 1'b1) begin failures++; $display("no CLR after a RANGE change"); end
        repeat (100) @(negedge clk);
        if (clr !== 1'b0) begin failures++; $display("CLR held past the settling time"); end
        check_known("after RANGE change");
        if (valid_count != 2) begin failures++; $display("a RANGE change gave a VALID"); end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("valid_count = %0d", valid_count);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
