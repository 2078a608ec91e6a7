* swdrv: tapered non-inverting driver of one pulse line. Load: four core switch gates and
* two equal dummies (nfet 4 x 0.15 um each), about 15 fF of wire and about 5 fF of the
* detector tap: about 65 fF. Taper about 3.5 per stage from the pgate output.
.subckt swdrv A Y VDD VSS
* stage 1: p 3 um, n 1.5 um
XP1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 m A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stage 2: p 10 um, n 5 um for <= 60 ps edges into 65 fF at ss_cold
XP2 Y m VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN2 Y m VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends swdrv
