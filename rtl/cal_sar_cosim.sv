// cal_sar_cosim: cal_sar as the top of an Icarus simulation run inside ngspice by d_cosim
// (simulation = "ivlng"), for the whole-circuit benches (bench/logic.spice, bench/cosim.sp).
//
// ivlng takes the ports of the single top-level module in declaration order, inputs first, then
// outputs; each port's bits appear in the d_cosim node list MSB first. It carries at most 32 bits
// per port (a 40-bit output port hangs the shim), so the outputs are two vectors:
//   ins   [2:0]  = {clk, rst_n, cmp}
//   trim  [31:0] = the eight 4-bit line codes, trim[4m+3:4m] for line m
//   ctl   [7:0]  = {sel[2:0], chop, strb, en, done, cal_ok}
// The d_cosim instance therefore lists
//   [clk rst_n cmp] [t31 t30 ... t0 sel2 sel1 sel0 chop strb en done cal_ok].
// ivlng drives every input to 0 at time 0; the SPICE side holds rst_n low at the start, so the
// design is in reset from the first instant.
// The time unit is that of the simulation's precision (1 ps, as in rtl/cal_sar.sv); no delay is
// modelled here: the d_cosim model's delay parameter and the bridges set the edges.

`timescale 1ns/1ps

module cal_sar_cosim (
    input  logic [2:0]  ins,
    output logic [31:0] trim,
    output logic [7:0]  ctl
);

    logic [2:0] sel;
    logic       chop, strb, en, done, cal_ok;

    cal_sar u_cal (
        .clk   (ins[2]),
        .rst_n (ins[1]),
        .cmp   (ins[0]),
        .sel   (sel),
        .chop  (chop),
        .strb  (strb),
        .en    (en),
        .trim  (trim),
        .done  (done),
        .cal_ok(cal_ok)
    );

    assign ctl = {sel, chop, strb, en, done, cal_ok};

endmodule
