// Trim search for d_cosim

`timescale 1ns/1ps

// Pack the ports as two vectors of at most 32 bits, since ivlng hangs on a wider port.
// In the d_cosim node list each vector appears MSB first.
module cal_sar_cosim (
    input  logic [2:0]  ins,     // clk, rst_n, cmp
    output logic [31:0] trim,
    output logic [20:0] ctl      // sel, ref_line, chop, strb, en, done, cal_ok
);

    logic [7:0] sel, ref_line;
    logic       chop, strb, en, done, cal_ok;

    cal_sar u_cal (
        .clk     (ins[2]),
        .rst_n   (ins[1]),
        .cmp     (ins[0]),
        .sel     (sel),
        .ref_line(ref_line),
        .chop    (chop),
        .strb    (strb),
        .en      (en),
        .trim    (trim),
        .done    (done),
        .cal_ok  (cal_ok)
    );

    assign ctl = {sel, ref_line, chop, strb, en, done, cal_ok};

endmodule
