* blatch: follower latch of counter B (cattail-mixer clock chain).
* The slave half of c2dff, fed by a complementary pair: transparent while CK is high, it
* passes D to Q (and DB to QB) and holds while CK is low. In clkgen it runs on CK = CKB of the
* chain and takes counter A's outputs, which move just after a CK rising edge while it holds;
* at the next CKB rising edge it opens and passes them on, so B's lines are A's lines half a
* 1.2 GHz period later by construction, with no start-up order to get wrong and no set-up time
* to meet: an A edge that came late is passed late, never lost. Stage sizes are those of the
* c2dff slave and output, so a B edge has the same delay after its clock as an A edge.
* RB low forces Q=0, QB=1 at any clock state (as c2dff). L = 0.15 um unless noted.
.subckt blatch D DB CK CKB RB Q QB VDD VSS
* reset polarity R = not RB, local (minimum: static signal)
XRP R RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN R RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two equal C2MOS inverters, DB -> s and D -> sb (s = D, sb = not D), transparent while CK
* high; clock devices next to the output node; pfet 2.4 um against nfet 1.2 um, as c2dff
XS1 x3 DB VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS2 s CKB x3 VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS3 s CK y3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XS4 y3 DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XS5 x4 D VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS6 sb CKB x4 VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS7 sb CK y4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XS8 y4 D VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* keeper, weak (w 0.42, l 0.5), as c2dff's slave keeper: sb = NAND(s, RB), s = NOR(sb, R)
XK1 sb s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2 sb RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3 sb s y5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4 y5 RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5 x6 R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6 s sb x6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7 s sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK8 s R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* outputs: equal inverters from the two slave nodes (Q = not sb = D, QB = not s), 2/1 um as c2dff
XO1 Q sb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2 Q sb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO3 QB s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO4 QB s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends blatch
