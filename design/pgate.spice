* pgate: p = A AND B AND RUN from NAND gates only: NAND3(A,B,RUN), then a NAND2 with its
* inputs tied, used as an inverter. A (line k, starts the pulse) sits next to the output
* in the nfet stack, RUN (static) next to VSS. The pulse starts through the 3-stack and
* ends through one pfet: that difference is part of the 5-25 ps gap between pulses.
.subckt pgate A B RUN Y VDD VSS
* NAND3: pfets 3 um each in parallel (the pulse ends through one of them alone, so it is as
* strong as the 3-stack that starts it), nfets 2 um each in a 3-stack
XP1 x A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2 x B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP3 x RUN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 x A n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3 n2 RUN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NAND2 as inverter: pfets 2 um each (both on together), nfets 4 um each in a 2-stack; drives
* swdrv's first stage (9 um of gate)
XP4 Y x VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5 Y x VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 Y x n3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5 n3 x VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pgate
