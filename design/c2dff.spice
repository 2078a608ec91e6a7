* c2dff: C2MOS master-slave D flip-flop, rising edge of CK (CKB its complement).
* RB low forces Q=0, QB=1 at any clock state. Static: the master holds through a clocked
* feedback inverter (on while CK is high) and the slave through a weak cross-coupled NAND/NOR pair,
* so a stopped clock loses no state. Q and QB leave the slave through equal inverters
* from the two complementary slave nodes, so their edges are aligned (they are two
* phases of the LO, 180 degrees apart).
* L = 0.15 um unless noted.
.subckt c2dff D CK CKB RB Q QB VDD VSS
* reset polarity R = not RB, local to the flop (minimum: static signal)
XRP R RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN R RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master: C2MOS inverter D -> m (m = not D), transparent while CK low. Half a 1.2 GHz period
* to settle, so modest widths; pfet 2-stack (D, CK) at 1.5 um, nfet 3-stack (CKB, D, RB) at
* 1.2 um (a third device in series: wider than the 0.8 um a 2-stack would need).
XM1 x1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2 m CK x1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4 m CKB y1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM5 y1 D y2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM6 y2 RB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* reset pull-up of m (m = 1 stores D = 0): strong against the weak keeper; RB low also cuts
* the pull-down stack, so reset holds at any clock state
XM3 m RB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mb = not m: drives the slave stage and the keeper
XM7 mb m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 mb m VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* master keeper: a clocked inverter mb -> m, on only while CK is high (master opaque), so it
* never fights the master stage while it writes (an always-on keeper held m at 0.54 V at
* ss_cold and the counter lost edges); minimum devices, 2-stacks. XM3 overrides it under reset.
XM9 x7 mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 m CKB x7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 m CK y7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 y7 mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave: two equal C2MOS inverters, m -> s and mb -> sb (s = D, sb = not D), transparent while
* CK high.
* Clock devices next to the output node; pfet 2.4 um against nfet 1.2 um for equal edges.
XS1 x3 m VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS2 s CKB x3 VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS3 s CK y3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XS4 y3 m VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XS5 x4 mb VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS6 sb CKB x4 VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS7 sb CK y4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XS8 y4 mb VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* slave keeper, weak (w 0.42, l 0.5): sb = NAND(s, RB), s = NOR(sb, R); with the slave
* stages off it forces sb=1, s=0 under reset, else it holds s, sb complementary
XK1 sb s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2 sb RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3 sb s y5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4 y5 RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5 x6 R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6 s sb x6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7 s sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK8 s R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* outputs: equal inverters from the two slave nodes (Q = not sb = D, QB = not s); 2/1 um drive
* one phbuf input plus one master input
XO1 Q sb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2 Q sb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO3 QB s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO4 QB s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends c2dff
