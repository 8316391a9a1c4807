// Bench wrapper (not IP) for ngspice's d_cosim: the capture logic with its
// 100 MHz CLK made here, in the event domain, so no analog clock edge enters
// the analog solver through a bridge (V1: an analog PULSE through an
// adc_bridge doubled a conversion's time points). Scalar-per-bit ports in the
// order of benches/lib/capture_cosim.sp's bridges: d_cosim maps the inputs,
// then the outputs, in declaration order, vectors MSB first.
// Compiled with the RTL by `make rtl`:
//   iverilog -g2012 -s guetra_capture_cosim_top -o build/rtl/guetra_capture.vvp \
//       benches/lib/capture_cosim_top.sv rtl/guetra_capture.sv
`timescale 1ns / 10ps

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
    // CLK: 100 MHz, first rising edge at 5 ns
    logic clk = 1'b0;
    always #5 clk = !clk;

    guetra_capture u_capture (
        .clk, .rst_n, .done, .b, .ovr, .busy, .range_req,
        .clr, .rng, .code, .ovr_q, .valid, .timeout
    );
endmodule
