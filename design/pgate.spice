* pgate: pulse gate
.subckt pgate A B RUN Y VDD VSS
* Form p = A AND B AND RUN from NAND gates only, NAND3(A, B, RUN) and then a NAND2 with its
* inputs tied. A (line k, starts the pulse) sits next to the output in the nfet stack, RUN
* (static) next to VSS.
* The pulse starts through the nfet 3-stack and the NAND2's pfets and ends through one NAND3
* pfet and the NAND2's nfet 2-stack. Balance the nfet delay and the pfet delay of those two
* paths each on its own, so that the gap between pulses follows the corner's speed and not its
* pfet-to-nfet ratio. With the 3-stack far slower than the rest it was 9 to 23 ps at ss_cold and
* 41 to 53 ps at ss_hot.

* NAND3: pfets 4.8 um, nfets 4 um in the 3-stack
XP1 x A VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XP2 x B VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XP3 x RUN VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XN1 x A n1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 n2 RUN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NAND2 as inverter: pfets 2.25 um each, nfets 5.1 um in a 2-stack, into swdrv's 24.5 um
XP4 Y x VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XP5 Y x VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XN4 Y x n3 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78
XN5 n3 x VSS VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78
.ends pgate
