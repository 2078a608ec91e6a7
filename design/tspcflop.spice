* tspcflop: single-phase flip-flop with reset
.subckt tspcflop DB CK RB Q QB VDD VSS

* precharge while CK is low
* Data enters inverted (DB = not D) and unclocked. The flop takes a rising D at the CK edge
* and drops Q only under reset, which is all a start-up chain of static data needs.
XP1 pre CK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 pre DB foot VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 foot CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keep pre high
* Hold pre high through a stopped clock once set (QB low). Both pfets on pre are hvt, so a
* pre left low by a late falling DB leaks to ground through XN1, never up.
XK1 pre QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* store on the rising CK edge
* put CK next to the output, since pre and RB settle before the edge
XN3 QB CK tail1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN4 tail1 pre tail2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN5 tail2 RB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2 QB pre VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clear on RB low
* RB low clears QB at any clock state, and XN5 cuts the only path that could fight it.
XP3 QB RB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keep QB
* weak against the 3-stack and the reset pfet
XK2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer the output
* 3/1.5 um drives RB of the counters or RUN of eight NAND3 inputs directly
XP4 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN6 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends tspcflop
