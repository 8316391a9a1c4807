// GUETRA capture logic: four-phase handshake with the asynchronous core,
// capture register, two-flop synchroniser into CLK, and the BUSY watchdog.
//
// Core side (no clock): DONE rising clocks B and OVR into the capture
// register and flips the capture toggle; ACK = DONE while the toggle differs
// from its copy taken at the last DONE fall, so ACK rises one flop delay after
// DONE (after the capture) and falls with DONE. CLR = ACK | reset | reset hold
// | watchdog clear. The reset hold keeps CLR high after RST_N rises until the
// synchronised DONE is low, so the core leaves reset wholly clear (R6).
//
// CLK side: the toggle crosses through two flops; when the synchronised toggle
// changes, CODE and OVR_Q are loaded from the capture register (stable since
// the capture, two clocks earlier) and VALID is high for one clock.
// Watchdog: BUSY (synchronised) for more than WATCH_CYCLES clocks raises CLR
// and TIMEOUT; the clear ends once BUSY and DONE are low; TIMEOUT stays high
// until the next good capture or reset.
//
// RANGE: the core takes RANGE only while CLR is high (R4), and its bias needs
// 1 us to settle after a change. When the synchronised RANGE differs from the
// range last settled and the core is not busy, CLR is held for SETTLE_CYCLES
// (1 us at 100 MHz), so the core takes the new range at once and converts only
// on a settled bias. While reset holds CLR, the settled range follows RANGE.
`timescale 1ns / 10ps

module guetra_capture (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       done,
    input  logic [6:0] b,
    input  logic       ovr,
    input  logic       busy,
    input  logic       range_sel,
    output logic       clr,
    output logic [6:0] code,
    output logic       ovr_q,
    output logic       valid,
    output logic       timeout
);
    // 40 clock cycles plus the coarse full scale (508 ns = 51 cycles at 100 MHz).
    localparam int WATCH_CYCLES = 40 + 51;
    // 1 us at 100 MHz: the bias's settling time after a RANGE change (R4).
    localparam int SETTLE_CYCLES = 100;

    logic       rst;
    assign rst = !rst_n;

    // ---- core side: capture register, toggle, ACK ----
    // Two-state in simulation: these flops see no clock during reset, and a
    // simulator may start RST_N low with no edge for their asynchronous reset
    // to act on (ngspice's d_cosim does), so they start at 0 as the reset
    // leaves them. Synthesis gives them the same asynchronous reset.
    bit   [6:0] cap_b;
    bit         cap_ovr;
    bit         tog;       // flipped at each capture (DONE rising)
    bit         tog_seen;  // copy of tog taken at each DONE fall
    logic       ack;

    always_ff @(posedge done or negedge rst_n) begin
        if (!rst_n) begin
            cap_b   <= '0;
            cap_ovr <= 1'b0;
            tog     <= 1'b0;
        end else begin
            cap_b   <= b;
            cap_ovr <= ovr;
            tog     <= !tog;
        end
    end

    always_ff @(negedge done or negedge rst_n) begin
        if (!rst_n) tog_seen <= 1'b0;
        else     tog_seen <= tog;
    end

    assign ack = done && (tog != tog_seen);

    // ---- clock side ----
    logic       tog_s1, tog_s2, tog_s3;     // synchroniser and its previous value
    logic       done_s1, done_s2;           // DONE, synchronised, for the reset hold
    logic       busy_s1, busy_s2;           // BUSY, synchronised, for the watchdog
    logic       rst_hold;                   // CLR held after reset until DONE is low
    logic       wd_clr;                     // watchdog's clear
    logic [6:0] wd_count;
    logic       range_s1, range_s2;         // RANGE, synchronised
    logic       rng_settled;                // the range the core holds, settled
    logic       rng_clr;                    // CLR held while the bias settles
    logic [6:0] rng_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {tog_s1, tog_s2, tog_s3}   <= '0;
            {done_s1, done_s2}         <= 2'b11;  // DONE taken as high until seen low
            {busy_s1, busy_s2}         <= '0;
            rst_hold <= 1'b1;
            wd_clr   <= 1'b0;
            wd_count <= '0;
            {range_s1, range_s2} <= '0;
            rng_settled <= 1'b0;
            rng_clr     <= 1'b0;
            rng_count   <= '0;
            code     <= '0;
            ovr_q    <= 1'b0;
            valid    <= 1'b0;
            timeout  <= 1'b0;
        end else begin
            tog_s1  <= tog;
            tog_s2  <= tog_s1;
            tog_s3  <= tog_s2;
            done_s1 <= done;
            done_s2 <= done_s1;
            busy_s1 <= busy;
            busy_s2 <= busy_s1;

            range_s1 <= range_sel;
            range_s2 <= range_s1;

            // RANGE change: hold CLR while the bias settles, once no conversion runs.
            if (rst_hold) begin
                rng_settled <= range_s2;
            end else if (rng_clr) begin
                if (rng_count == 7'(SETTLE_CYCLES - 1)) begin
                    rng_clr     <= 1'b0;
                    rng_settled <= range_s2;
                    rng_count   <= '0;
                end else begin
                    rng_count <= rng_count + 7'd1;
                end
            end else if (range_s2 != rng_settled && !busy_s2 && !done_s2) begin
                rng_clr   <= 1'b1;
                rng_count <= '0;
            end

            // Reset hold: released two clocks after RST_N, once DONE is low.
            if (rst_hold && !done_s2) rst_hold <= 1'b0;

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
                if (wd_count == 7'(WATCH_CYCLES - 1)) begin
                    wd_clr  <= 1'b1;
                    timeout <= 1'b1;
                end else begin
                    wd_count <= wd_count + 7'd1;
                end
            end else begin
                wd_count <= '0;
            end
        end
    end

    assign clr = ack || rst || rst_hold || wd_clr || rng_clr;
endmodule
