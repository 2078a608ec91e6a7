* phbuf: trimmed line buffer
.subckt phbuf A Y T0 T1 T2 T3 VDD VSS
* Split the trim over two inner nodes driven by equal inverters, N1 after the first and N2
* after the second. Each edge of the line then passes one node pulled up by a pfet and one
* pulled down by an nfet, so the trim moves both edges alike at every corner. With one node
* the pfet-to-nfet strength ratio set the balance, 1.0 at tt and 1.29 at ss_cold.

* first inverter: p 6.4 um, n 3.2 um for an LSB of about 5 ps at tt
XP1 N1 A VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XN1 N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XT1 N1 T0 T1 T2 T3 VSS trim4

* second inverter: the same as the first, for the balance
XP2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XN2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XT2 N2 T0 T1 T2 T3 VSS trim4

* third inverter: p 2.4 um, n 0.8 um, skewed so that the line duty gives pulse gaps of 16.7 to 25.0 ps at tt
XP3 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XN3 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* line driver: p 4 um, n 2 um for about 20 fF of line load
XP4 Y N3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4 Y N3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends phbuf
