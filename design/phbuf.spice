* phbuf: line buffer of one LO phase with its edge trim. Inverter, trim node N (trim4 on
* it), inverter; Y = A delayed. The first inverter sets the trim LSB (its drive against one
* 4.5 fF unit: about 5 ps at tt); the second restores the edge and drives the line
* (two pgate inputs and two tap cells, equal on every line).
.subckt phbuf A Y T0 T1 T2 T3 VDD VSS
* first inverter: n 1.5 um, p 6 um (rise and fall of N near equal, so the trim moves
* both edges of the line alike)
XP1 N A VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN1 N A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT N T0 T1 T2 T3 VSS trim4
* second inverter: p 4 um, n 2 um for about 20 fF of line load
XP2 Y N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 Y N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends phbuf
