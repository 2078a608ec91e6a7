* swdrv: switch gate driver
.subckt swdrv A Y VDD VSS
* Load: the core's switches and dummies on this line (about 38 um of nfet gate), 46 fF of wire
* in the drawn core, 8 fF to the detector and 3 fF of its tap, about 140 fF.

* stage 1: p 18 um for a fast fall of the line, n 6.5 um, into the 40 um of stage 2
XP1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XN1 m A VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58

* stage 2: p 39 um, n 13 um for the drawn core's line load
* Keep stage 1 as it is: it loads pgate's NAND2 and sets the gap balance. Scaled with stage 2 it
* moved the gaps to 32-46 ps at ss_cold.
XP2 Y m VDD VDD sky130_fd_pr__pfet_01v8 w=39 l=0.15 ad=11.31 as=11.31 pd=78.58 ps=78.58
XN2 Y m VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
.ends swdrv
