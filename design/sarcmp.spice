* sarcmp: StrongARM comparator with output latch
.subckt sarcmp X Y STB CMP VDD VSS

* The input common mode is about vdd/8, too low for an nfet pair, so the StrongARM is the
* flipped form: pfet tail and pair, pfet cross pair in the stack, nfet cross pair at the
* outputs. STB low resets every inner node to VSS, and no current flows.

* strobe inverter: STBB high resets, low evaluates
XISP STBB STB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XISN STBB STB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail: 50 um, so the tail node stays near VDD while the pair forms its channel
XMT TAIL STBB VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6

* input pair: 50 x 0.6 = 30 um^2 per device (offset budget)
XM1 DP X TAIL VDD sky130_fd_pr__pfet_01v8 w=50 l=0.6 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM2 DQ Y TAIL VDD sky130_fd_pr__pfet_01v8 w=50 l=0.6 ad=14.5 as=14.5 pd=100.6 ps=100.6

* pfet cross pair in the stack: l=0.15, w=8 for matching
* At l=0.3 this pair regenerated three times slower at ss_cold (4.0 against 1.3 ns for 1 mV).
XM3 YH XH DP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 XH YH DQ VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nfet cross pair: XH is on the Y side, so it rises first when X > Y
XM5 YH XH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 XH YH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset devices: w 4 um
* Clear the inner nodes fully within the strobe's 1.4 ns low time. At w 1 um the last decision
* was left on them and moved the next threshold by -0.49 mV at ss_hot (bench cmp).
XMR1 YH STBB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 XH STBB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 DP STBB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 DQ STBB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer XH and YH for the latch: one inverter each
* The latch hangs on the inverters' outputs, never on XH and YH, so the side that the last
* decision left high cannot couple back into the next decision.
XBXP XHB XH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBXN XHB XH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBYP YHB YH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBYN YHB YH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output latch: two inverters, set and cleared through pfets from XHB and YHB
* It holds while both are high (reset), so CMP keeps its value until the next strobe.
* Set and clear pfets w=3, so they overcome the latch's 0.42 um nfets at ss_cold.
XLP1 CMP QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLN1 CMP QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP2 QB CMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLN2 QB CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLS CMP XHB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLR QB YHB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* est. wire: outputs to latch, tail, CMP to the next stage
CWXH XH VSS 1f
CWYH YH VSS 1f
CWT TAIL VSS 1f
CWQ CMP VSS 2f
.ends sarcmp
