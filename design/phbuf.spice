* phbuf: trimmed line buffer
.subckt phbuf A Y T0 T1 T2 T3 VDD VSS
* Put equal varactor banks on N1 and N2, which move in opposite senses. A bank loads a falling
* node over its whole swing and a rising node only above the varactor threshold, so each edge
* of the line passes one full and one partial load and the trim moves both edges alike.
* Build the two trimmed stages alike for that: equal drivers fed by edges of about the same
* slope, equal receivers. Any difference shows in bench trim as edge_ratio away from 1.

* drive N1: p 2.4 um, n 1.2 um for an LSB of about 5 ps at tt
XP1 N1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XN1 N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XT1 N1 T0 T1 T2 T3 VSS trim4

* receive N1
XP2 M1 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XN2 M1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* predrive N2: p 1.2 um, n 0.6 um, about the edge a counter output gives the first stage
XP3 M2 M1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XN3 M2 M1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* drive N2 as N1
XP4 N2 M2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XN4 N2 M2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XT2 N2 T0 T1 T2 T3 VSS trim4

* receive N2 as N1
XP5 M3 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XN5 M3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* Load M3 with 6 um of gate in all, line driver included. With the lighter load of the first
* receiver this sets edge_ratio to 0.97 to 1.03 over the corners, where 4.2 um gave 1.01 to 1.08.
XD1 VDD M3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* Drive the line: p 2.7 um, n 1.2 um, whose rise against fall sets part of the pulse gap.
XP6 Y M3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN6 Y M3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends phbuf
