// Bench wrapper (not IP) for ngspice's d_cosim: the capture logic with its
// CLK made here, in the event domain, so no analog clock edge enters the
// analog solver through a bridge (V1: an analog PULSE through an adc_bridge
// doubled a conversion's time points). The bench clock is 25 MHz, not the
// product's 100 MHz: each CLK edge is an event that stops the analog solver,
// and at 100 MHz a microsecond of the whole converter with the logic cost over
// 5 minutes (docs/design-notes.md). The logic counts its holds and watchdog
// from CLK_PERIOD_NS, so their lengths in ns stay; VALID comes 2-3 bench
// clocks after a capture. No row reads a CLK-side latency; the ACK path
// (DONE to CLR) has no clock. Scalar-per-bit ports in the
// order of benches/lib/capture_cosim.sp's bridges: d_cosim maps the inputs,
// then the outputs, in declaration order, vectors MSB first.
// Compiled with the RTL by `make rtl`:
//   iverilog -g2012 -s guetra_capture_cosim_top -o build/rtl/guetra_capture.vvp \
//       benches/lib/capture_cosim_top.sv rtl/guetra_capture.sv
`timescale 1ns / 100ps

module guetra_capture_cosim_top (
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
    // bench CLK: 25 MHz, first rising edge at 20 ns
    localparam int CLK_PERIOD_NS = 40;
    logic clk = 1'b0;
    always #(CLK_PERIOD_NS / 2) clk = !clk;

    guetra_capture #(.CLK_PERIOD_NS(CLK_PERIOD_NS)) u_capture (
        .clk, .rst_n, .done, .b, .ovr, .busy, .range_req,
        .clr, .rng, .code, .ovr_q, .valid, .timeout
    );
endmodule
