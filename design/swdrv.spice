* swdrv: tapered non-inverting driver of one pulse line. Load: the core's switches and dummies
* on this line (about 38 um of nfet gate, l = 0.15), about 15 fF of wire and about 3 fF of the
* detector tap: about 100 fF. Taper about 3 per stage from the pgate output.
.subckt swdrv A Y VDD VSS
* stage 1: p 6 um, n 3 um (drives the 28 um of stage 2, about 45 fF)
XP1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1 m A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 2: p 20 um, n 8 um for <= 60 ps edges into 100 fF at ss_cold (about 35 ps at tt)
XP2 Y m VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XN2 Y m VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends swdrv
