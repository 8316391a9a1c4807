// GUETRA capture logic: four-phase handshake with the asynchronous core,
// capture register, two-flop synchroniser into CLK, BUSY watchdog, the core's
// range register with its settle hold (V5), and the reset hold (V6).
// Every flop is four-state (logic) with an asynchronous reset on RST_N (V9).
//
// Core side (no clock): DONE rising clocks B and OVR into the capture
// register and flips the capture toggle; ACK = DONE while the toggle differs
// from its copy taken at the last DONE fall, so ACK rises one flop delay after
// DONE (after the capture) and falls with DONE.
//
// CLR = reset | ACK | reset hold | settle hold | watchdog clear.
//
// Range register RNG: the core's RANGE. It changes only inside a settle hold
// (CLR high) and is followed by at least SETTLE_HOLD_CYCLES of CLR, so no
// conversion runs on a bias that is still moving. A settle hold starts
//   - on DONE rising, when a range change is pending: the hold request flips
//     on the same DONE edge as the capture toggle, so the hold is high as
//     soon as ACK is, and CLR never drops between ACK and the hold; or
//   - at once when the core is idle (BUSY and DONE low, synchronised) and
//     the synchronised RANGE_REQ differs from RNG.
// Inside a hold RNG takes RANGE_REQ one clock or more after CLR rose, and
// the count restarts whenever RNG changes; the hold ends SETTLE_HOLD_CYCLES
// after the last change. A TIN edge during the hold starts nothing: the
// front end ignores edges while CLR is high.
// A TIN that arrives while an idle hold is starting (within the two-flop
// latency of BUSY) is cleared with no VALID: change RANGE between pulses.
//
// Reset hold: after RST_N rises, CLR stays high for SETTLE_HOLD_CYCLES (the
// bias settles from power-up) and until the synchronised DONE is low, so the
// core leaves reset wholly clear (R6, V6).
//
// CLK side: the toggle crosses through two flops; when the synchronised toggle
// changes, CODE and OVR_Q are loaded from the capture register (stable since
// the capture, two clocks earlier) and VALID is high for one clock.
// Watchdog: BUSY (synchronised) for more than WATCH_CYCLES clocks raises CLR
// and TIMEOUT; the clear ends once BUSY and DONE are low; TIMEOUT stays high
// until the next good capture or reset.
`timescale 1ns / 100ps

module guetra_capture #(
    // CLK's period: 100 MHz in the product; every hold and the watchdog are counted from it, so
    // their lengths in ns stay the same at another CLK (a bench may run a slower clock)
    parameter int CLK_PERIOD_NS = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       done,
    input  logic [6:0] b,
    input  logic       ovr,
    input  logic       busy,
    input  logic       range_req,
    output logic       clr,
    output logic       rng,
    output logic [6:0] code,
    output logic       ovr_q,
    output logic       valid,
    output logic       timeout
);
    // The settling figure the holds are set from: 1,730 ns, a bias bench run of an earlier cut
    // at ss_cold (benches/bias.sp, its bias loaded by 140 units, not the converter's 160);
    // the architecture's limit is 2 us. The bias's settling under the converter's full load
    // has not been measured here, so the holds' margin over it is not known.
    localparam int BIAS_SETTLE_NS = 1730;
    // Every hold lasts 3/2 of BIAS_SETTLE_NS: 260 cycles (2.6 us at 100 MHz).
    localparam int SETTLE_HOLD_CYCLES = (3 * BIAS_SETTLE_NS + 2 * CLK_PERIOD_NS - 1) / (2 * CLK_PERIOD_NS);
    // Watchdog: 1.5x the coarse full scale (127 x 4 ns) at the longest LSB, +15%
    // over corners and +3 sigma (5% each) die to die, plus 40 cycles:
    // 1.5 x 508 x 1.15 x 1.15 = 1008 ns = 101 cycles, 141 in all.
    localparam int COARSE_FS_NS = 508;
    localparam int WATCH_CYCLES = 40 + (3 * COARSE_FS_NS * 115 * 115 + 2 * 10000 * CLK_PERIOD_NS - 1)
                                       / (2 * 10000 * CLK_PERIOD_NS);
    localparam int SW = $clog2(SETTLE_HOLD_CYCLES + 1);
    localparam int WW = $clog2(WATCH_CYCLES + 1);

    logic rst;
    assign rst = !rst_n;

    // ---- core side: capture register, toggle, ACK, hold request ----
    logic [6:0] cap_b;
    logic       cap_ovr;
    logic       tog;        // flipped at each capture (DONE rising)
    logic       tog_seen;   // copy of tog taken at each DONE fall
    logic       hold_req;   // flipped on DONE rising when a range change is pending
    logic       hold_ack;   // CLK side: set equal to hold_req when the hold ends
    logic       rng_pend;   // CLK side: RANGE_REQ differs from RNG, no hold running
    logic       ack, hold_done_side;

    always_ff @(posedge done or negedge rst_n) begin
        if (!rst_n) begin
            cap_b    <= '0;
            cap_ovr  <= 1'b0;
            tog      <= 1'b0;
            hold_req <= 1'b0;
        end else begin
            cap_b   <= b;
            cap_ovr <= ovr;
            tog     <= !tog;
            if (rng_pend) hold_req <= !hold_req;
        end
    end

    always_ff @(negedge done or negedge rst_n) begin
        if (!rst_n) tog_seen <= 1'b0;
        else        tog_seen <= tog;
    end

    assign ack = done && (tog != tog_seen);
    // high from the DONE edge that asked for it until the CLK side ends the hold
    assign hold_done_side = hold_req != hold_ack;

    // ---- clock side ----
    logic          tog_s1, tog_s2, tog_s3;   // synchroniser and its previous value
    logic          req_s1, req_s2;           // hold request, synchronised
    logic          done_s1, done_s2;         // DONE, synchronised
    logic          busy_s1, busy_s2;         // BUSY, synchronised
    logic          range_s1, range_s2;       // RANGE_REQ, synchronised
    logic          rst_hold;                 // reset hold
    logic          idle_hold;                // settle hold started while idle
    logic [SW-1:0] settle_count;             // cycles since RNG last changed, inside a hold
    logic          wd_clr;                   // watchdog's clear
    logic [WW-1:0] wd_count;
    logic          holding, settled, req_hold;

    assign req_hold = req_s2 != hold_ack;
    assign holding  = rst_hold || idle_hold || req_hold;
    assign settled  = (settle_count == SW'(SETTLE_HOLD_CYCLES)) && (range_s2 == rng);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {tog_s1, tog_s2, tog_s3} <= '0;
            {req_s1, req_s2}         <= '0;
            {done_s1, done_s2}       <= 2'b11;  // DONE taken as high until seen low
            {busy_s1, busy_s2}       <= '0;
            {range_s1, range_s2}     <= '0;
            rst_hold     <= 1'b1;
            idle_hold    <= 1'b0;
            hold_ack     <= 1'b0;
            rng_pend     <= 1'b0;
            rng          <= 1'b0;
            settle_count <= '0;
            wd_clr       <= 1'b0;
            wd_count     <= '0;
            code         <= '0;
            ovr_q        <= 1'b0;
            valid        <= 1'b0;
            timeout      <= 1'b0;
        end else begin
            tog_s1   <= tog;
            tog_s2   <= tog_s1;
            tog_s3   <= tog_s2;
            req_s1   <= hold_req;
            req_s2   <= req_s1;
            done_s1  <= done;
            done_s2  <= done_s1;
            busy_s1  <= busy;
            busy_s2  <= busy_s1;
            range_s1 <= range_req;
            range_s2 <= range_s1;

            // Range register and settle count: RNG moves only while a hold has
            // held CLR for a clock already; each change restarts the count.
            if (holding) begin
                if (range_s2 != rng) begin
                    rng          <= range_s2;
                    settle_count <= '0;
                end else if (!settled) begin
                    settle_count <= settle_count + 1'b1;
                end
            end else begin
                settle_count <= '0;
            end
            rng_pend <= (range_s2 != rng) && !holding;

            // Reset hold: the bias settles, then DONE must be low.
            if (rst_hold && settled && !done_s2) rst_hold <= 1'b0;

            // Settle hold started while idle, and its end.
            if (idle_hold) begin
                if (settled) idle_hold <= 1'b0;
            end else if (!holding && !busy_s2 && !done_s2 && !wd_clr && (range_s2 != rng)) begin
                idle_hold <= 1'b1;
            end

            // Settle hold asked for on DONE: ends by making hold_ack equal to the request.
            if (req_hold && settled) hold_ack <= req_s2;

            // Capture crossing: one VALID per DONE rising.
            valid <= 1'b0;
            if (tog_s2 != tog_s3) begin
                code    <= cap_b;
                ovr_q   <= cap_ovr;
                valid   <= 1'b1;
                timeout <= 1'b0;
            end

            // Watchdog on BUSY.
            if (wd_clr) begin
                wd_count <= '0;
                if (!busy_s2 && !done_s2) wd_clr <= 1'b0;
            end else if (busy_s2) begin
                if (wd_count == WW'(WATCH_CYCLES - 1)) begin
                    wd_clr  <= 1'b1;
                    timeout <= 1'b1;
                end else begin
                    wd_count <= wd_count + 1'b1;
                end
            end else begin
                wd_count <= '0;
            end
        end
    end

    assign clr = rst || ack || rst_hold || idle_hold || hold_done_side || wd_clr;
endmodule
