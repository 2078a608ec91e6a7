* sarcmp: StrongARM comparator with SR latch (cattail-mixer, calibration path).
* Ports: X Y STB CMP VDD VSS
*   STB rising: evaluate; STB low: StrongARM reset (all four inner nodes to VSS), SR latch holds.
*   The decision takes about 0.9 ns at tt for 1.2 mV (bench/cmp.sp), longer than one 417 ps
*   pulse slot: STB must stay high for that long (ddet holds it high for one LO period).
*   CMP becomes 1 when X > Y at the STB rising edge, and holds until the next strobe.
* Input common mode is about vdd/8 (0.2-0.25 V, the mean of a 12.5 % pulse), too low for an
* nfet pair, so the StrongARM is the flipped form: pfet tail and pfet input pair, pfet
* cross-coupled pair in the stack, nfet cross-coupled pair at the outputs, nfet reset.
* Outputs rise from 0 in evaluation, so the latch is a NOR SR latch (holds on 0,0).
* No static current: with STB low the tail is off and every inner node sits at VSS.
.subckt sarcmp X Y STB CMP VDD VSS

* strobe inverter: STBB high = reset, low = evaluate (kit cell, drives tail and four resets)
XIST STB VSS VSS VDD VDD STBB sky130_fd_sc_hd__inv_2

* tail: 50 um, so the tail node stays near VDD while the 30 um^2 pair forms its channel
* (16 um gave 0.95 ns, 50 um with the pair below 0.79 ns to CMP for 1.2 mV at tt)
XMT TAIL STBB VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6

* input pair: 50 x 0.6 = 30 um^2 per device (budget >= 30 um^2 for 2 LSB 3-sigma offset);
* X drives the DP side, Y the DQ side. l=0.6, not longer: the channel charge of a 30 um^2
* device must form at each strobe before the pair integrates (l=2.5 took over 0.4 ns).
XM1 DP X TAIL VDD sky130_fd_pr__pfet_01v8 w=50 l=0.6 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM2 DQ Y TAIL VDD sky130_fd_pr__pfet_01v8 w=50 l=0.6 ad=14.5 as=14.5 pd=100.6 ps=100.6

* pfet cross-coupled pair in the stack: l=0.3 for matching (its offset is divided by the
* input pair's gain); w=4, since w=8 only added load on XH and YH
XM3 YH XH DP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 XH YH DQ VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet cross-coupled pair at the outputs: XH is on the Y side, so it rises first when X > Y
* (the Y-gated input device conducts more)
XM5 YH XH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 XH YH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset: minimum devices pull the outputs and the stack nodes to VSS while STB is low
XMR1 YH STBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 XH STBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 DP STBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 DQ STBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR SR latch (kit cells): set by XH, reset by YH; holds while both are 0 (StrongARM reset).
* Each StrongARM output sees one nor2 input: equal loads.
XNQ YH QB VSS VSS VDD VDD CMP sky130_fd_sc_hd__nor2_1
XNQB XH CMP VSS VSS VDD VDD QB sky130_fd_sc_hd__nor2_1

* est. wire: outputs to latch, and the tail
CWXH XH VSS 1f
CWYH YH VSS 1f
CWT TAIL VSS 1f
* est. wire: CMP to the next stage
CWQ CMP VSS 2f
.ends sarcmp
