// Icarus reset test of rtl/guetra_capture.sv (logic_reset).
// Fails (unknown_outputs) on any X or Z output after reset, with DONE low and
// with DONE held high across reset (R6, V9). Also checks, counting failures:
//   - the reset hold: CLR stays high after RST_N rises for the settle hold
//     (SETTLE cycles) and until DONE is low (V6);
//   - one capture gives one VALID with its code; ACK within 2 ns of DONE;
//   - a BUSY with no DONE gives TIMEOUT and CLR (watchdog), no VALID;
//   - a RANGE_REQ change while idle: CLR rises within 4 clocks, RNG follows
//     inside the hold, CLR holds SETTLE clocks after RNG moved (V5);
//   - a RANGE_REQ change during a conversion: nothing until DONE; then CLR
//     rises with ACK and never drops until the hold ends, the code is
//     captured with one VALID (V5);
//   - a RANGE_REQ change inside the reset hold restarts its count;
//   - at every change of RNG, CLR is high and has been for a clock.
// Prints "name = number" figures; exits non-zero when failures is not 0.
// iverilog -g2012 -o build/tests/capture_reset_tb.vvp tests/capture_reset_tb.sv rtl/guetra_capture.sv
`timescale 1ns / 10ps

module capture_reset_tb;
    localparam int SETTLE = 260;    // the logic's hold: 1.5 x 1.73 us (the bias's settling at ss_cold) at 100 MHz
    localparam int WATCH  = 141;    // the logic's watchdog, in clocks

    logic       clk = 1'b0;
    logic       rst_n;              // starts X, as at power-up
    logic       done;
    logic [6:0] b = 7'd89;
    logic       ovr = 1'b0;
    logic       busy;
    logic       range_req = 1'b0;
    wire        clr, rng, ovr_q, valid, timeout;
    wire  [6:0] code;
    int         unknown_outputs = 0, failures = 0, valid_count = 0;
    logic       watch_clr = 1'b0;   // set from ACK until CLR first falls
    realtime    first_drop = 0.0;   // first CLR fall after ACK
    realtime    clr_rose_at = 0.0;

    guetra_capture dut (.*);

    always #5 clk = !clk;           // 100 MHz
    always @(posedge clk) if (valid === 1'b1) valid_count++;

    // RNG may move only while CLR is high, and CLR must have been high for a clock
    always @(posedge clr) clr_rose_at = $realtime;
    always @(rng) if (rst_n === 1'b1) begin
        if (clr !== 1'b1 || $realtime - clr_rose_at < 10.0) begin
            failures++;
            $display("RNG moved at %0t with CLR %b (rose at %0t)", $time, clr, clr_rose_at);
        end
    end
    always @(negedge clr) if (watch_clr) begin
        first_drop = $realtime;
        watch_clr = 1'b0;
    end

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0t: %s", $time, what);
    endtask

    task automatic check_known(string where);
        if ((^{clr, rng, code, ovr_q, valid, timeout}) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output %s at %0t: clr=%b rng=%b code=%b ovr_q=%b valid=%b timeout=%b",
                     where, $time, clr, rng, code, ovr_q, valid, timeout);
        end
    endtask

    // count clocks while CLR stays high; returns the count (stops at limit)
    task automatic clr_high_clocks(input int limit, output int n);
        n = 0;
        while (clr === 1'b1 && n < limit) begin
            @(negedge clk);
            n++;
        end
    endtask

    int n;
    realtime t_ack;

    initial begin
        // ---- Case 1: reset with DONE high (a latch set at power-up) ----
        done = 1'bx; busy = 1'bx;
        #1 rst_n = 1'b0; done = 1'b1; busy = 1'b0;
        #35 check_known("in reset, done high");
        rst_n = 1'b1;
        repeat (SETTLE + 20) begin
            @(negedge clk) check_known("after reset, done high");
            if (clr !== 1'b1) fail("CLR fell while DONE high after reset");
        end
        done = 1'b0;                // the core clears under CLR
        repeat (5) @(negedge clk) check_known("after reset, done low");
        if (clr !== 1'b0) fail("CLR still high after DONE fell, settle hold over");

        // ---- Case 2: plain reset with DONE low: the hold lasts SETTLE clocks ----
        #3 rst_n = 1'b0;
        #32 check_known("in reset");
        rst_n = 1'b1;
        clr_high_clocks(2 * SETTLE, n);
        $display("reset_hold_clocks = %0d", n);
        if (n < SETTLE || n > SETTLE + 6) fail("reset hold not SETTLE clocks");
        check_known("after reset");

        // ---- One conversion: BUSY, then DONE; ACK within 2 ns; DONE falls ----
        busy = 1'b1;
        #50 done = 1'b1;
        #2 if (clr !== 1'b1) fail("no ACK 2 ns after DONE");
        busy = 1'b0;
        #3 done = 1'b0;
        #1 if (clr !== 1'b0) fail("ACK did not fall with DONE");
        repeat (6) @(negedge clk) check_known("after capture");
        if (code !== 7'd89) fail($sformatf("code %0d, not 89", code));

        // ---- Watchdog: BUSY with no DONE for more than WATCH clocks ----
        busy = 1'b1;
        repeat (WATCH - 5) @(negedge clk);
        if (timeout !== 1'b0 || clr !== 1'b0) fail("watchdog fired early");
        repeat (10) @(negedge clk);
        if (timeout !== 1'b1 || clr !== 1'b1) fail("no watchdog clear");
        busy = 1'b0;                 // the clear empties the core
        repeat (5) @(negedge clk) check_known("after watchdog");
        if (clr !== 1'b0) fail("watchdog clear did not end");
        if (timeout !== 1'b1) fail("TIMEOUT did not hold");

        // ---- A good capture clears TIMEOUT ----
        b = 7'd3; busy = 1'b1;
        #20 done = 1'b1; #5 busy = 1'b0; done = 1'b0;
        repeat (6) @(negedge clk) check_known("after second capture");
        if (timeout !== 1'b0 || code !== 7'd3) fail("TIMEOUT or code wrong after capture");
        if (valid_count != 2) fail($sformatf("valid_count %0d, not 2", valid_count));

        // ---- RANGE_REQ change while idle: hold SETTLE clocks after RNG moves ----
        range_req = 1'b1;
        repeat (4) @(negedge clk);
        if (clr !== 1'b1) fail("no CLR within 4 clocks of an idle RANGE change");
        clr_high_clocks(2 * SETTLE, n);
        $display("idle_hold_clocks = %0d", n);
        if (n < SETTLE || n > SETTLE + 6) fail("idle settle hold not SETTLE clocks");
        if (rng !== 1'b1) fail("RNG did not follow RANGE_REQ");
        check_known("after RANGE change");
        if (valid_count != 2) fail("a RANGE change gave a VALID");

        // ---- RANGE_REQ change inside a conversion: ACK, then the hold, no gap ----
        b = 7'd100; busy = 1'b1;
        #20 range_req = 1'b0;
        repeat (6) @(negedge clk);
        if (clr !== 1'b0) fail("CLR raised inside a conversion");
        if (rng !== 1'b1) fail("RNG moved inside a conversion");
        #3 done = 1'b1;
        #2 if (clr !== 1'b1) fail("no ACK 2 ns after DONE (range pending)");
        watch_clr = 1'b1;
        t_ack = $realtime;
        busy = 1'b0;
        #3 done = 1'b0;              // the core clears; CLR must stay high
        clr_high_clocks(2 * SETTLE, n);
        $display("ack_hold_clocks = %0d", n);
        $display("ack_hold_ns = %0.1f", first_drop - t_ack);
        if (n < SETTLE || n > SETTLE + 8) fail("settle hold after ACK not SETTLE clocks");
        if (first_drop - t_ack < SETTLE * 10.0) fail("CLR dropped between ACK and the end of the settle hold");
        if (rng !== 1'b0) fail("RNG did not follow RANGE_REQ after the conversion");
        if (code !== 7'd100) fail($sformatf("code %0d, not 100, after a range change", code));
        if (valid_count != 3) fail($sformatf("valid_count %0d, not 3", valid_count));
        check_known("after the ACK hold");

        // ---- A conversion with no range change: CLR is ACK only ----
        b = 7'd5; busy = 1'b1;
        #20 done = 1'b1; #5 busy = 1'b0; done = 1'b0;
        #1 if (clr !== 1'b0) fail("CLR held after a conversion with no range change");
        repeat (6) @(negedge clk);
        if (code !== 7'd5 || valid_count != 4) fail("fourth capture wrong");

        // ---- RANGE_REQ change inside the reset hold restarts the count ----
        #3 rst_n = 1'b0;
        #32 rst_n = 1'b1;
        repeat (100) @(negedge clk);
        range_req = 1'b1;
        clr_high_clocks(2 * SETTLE, n);
        $display("reset_hold_with_change_clocks = %0d", n);
        if (n < SETTLE || n > SETTLE + 6) fail("reset hold not restarted by a RANGE change");
        if (rng !== 1'b1) fail("RNG did not follow RANGE_REQ in the reset hold");
        check_known("after reset with a RANGE change");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("valid_count = %0d", valid_count);
        $display("failures = %0d", failures);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "capture logic test failed");
        $finish;
    end
endmodule
