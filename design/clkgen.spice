* clock chain
.subckt clkgen CKP CKN RST_N T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 P0 P1 P2 P3 P4 P5 P6 P7 CLK RUN VDD VSS

* receive the 1.2 GHz clock
XRX CKP CKN ck ckb VDD VSS ckrx
* est. wire: clock trunk to six flops, about 150 um per side
Cwck ck VSS 10f
Cwckb ckb VSS 10f

* count A on CK
XJA ck ckb rb ph0 ph2 ph4 ph6 VDD VSS johnson

* follow A half a clock period later
* Counter B is two latches open while CKB is high, each fed by a complementary pair of A, so B
* lags A by construction at any reset-release phase, with no set-up time to meet.
XF1 ph0 ph4 ckb ck rb ph1 ph5 VDD VSS blatch
XF3 ph2 ph6 ckb ck rb ph3 ph7 VDD VSS blatch

* load B's outputs as A's
* Each A output carries one c2dff master input (pfet 1.5, nfet 1.2 um) and one blatch input
* (pfet 2.4, nfet 1.2 um). B's carry one pfet and one nfet of the summed widths.
XD1P VDD ph1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XD1N VSS ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XD3P VDD ph3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XD3N VSS ph3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XD5P VDD ph5 VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XD5N VSS ph5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XD7P VDD ph7 VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XD7N VSS ph7 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* retime the reset, check the order
XRS RST_N ck ckb m0 m1 m3 rb RUN VDD VSS rstsync

* buffer and trim each line, T4m the LSB of line m
XB0 ph0 l0 T0 T1 T2 T3 VDD VSS phbuf
XB1 ph1 l1 T4 T5 T6 T7 VDD VSS phbuf
XB2 ph2 l2 T8 T9 T10 T11 VDD VSS phbuf
XB3 ph3 l3 T12 T13 T14 T15 VDD VSS phbuf
XB4 ph4 l4 T16 T17 T18 T19 VDD VSS phbuf
XB5 ph5 l5 T20 T21 T22 T23 VDD VSS phbuf
XB6 ph6 l6 T24 T25 T26 T27 VDD VSS phbuf
XB7 ph7 l7 T28 T29 T30 T31 VDD VSS phbuf

* est. wire: each line about 100 um to its two pgates and taps
Cwl0 l0 VSS 5f
Cwl1 l1 VSS 5f
Cwl2 l2 VSS 5f
Cwl3 l3 VSS 5f
Cwl4 l4 VSS 5f
Cwl5 l5 VSS 5f
Cwl6 l6 VSS 5f
Cwl7 l7 VSS 5f

* tap line 0 for the logic clock
XTC0 l0 VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_2
* load lines 1 to 7 as a clkbuf_2
* Keep the kit cell's input stage (without junction areas, as in the kit netlist) and load
* its output with one nfet of the output stage's 2.84 um. Without that load the stage's output
* swings early and the line's rise comes 0.08 ps late.
XTC1P tapc1 l1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XTC1N tapc1 l1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTC1L VSS tapc1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.84 l=0.15
XTC2P tapc2 l2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XTC2N tapc2 l2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTC2L VSS tapc2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.84 l=0.15
XTC3P tapc3 l3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XTC3N tapc3 l3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTC3L VSS tapc3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.84 l=0.15
XTC4P tapc4 l4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XTC4N tapc4 l4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTC4L VSS tapc4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.84 l=0.15
XTC5P tapc5 l5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XTC5N tapc5 l5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTC5L VSS tapc5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.84 l=0.15
XTC6P tapc6 l6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XTC6N tapc6 l6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTC6L VSS tapc6 VSS VSS sky130_fd_pr__nfet_01v8 w=2.84 l=0.15
XTC7P tapc7 l7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XTC7N tapc7 l7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTC7L VSS tapc7 VSS VSS sky130_fd_pr__nfet_01v8 w=2.84 l=0.15
* tap lines 0, 1 and 3 for the order monitor
* The other lines keep the buf_1's input stage, loaded by one nfet of its output stage's 1.31 um.
XTM0 l0 VSS VSS VDD VDD m0 sky130_fd_sc_hd__buf_1
XTM1 l1 VSS VSS VDD VDD m1 sky130_fd_sc_hd__buf_1
XTM2P tapm2 l2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XTM2N tapm2 l2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XTM2L VSS tapm2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.31 l=0.15
XTM3 l3 VSS VSS VDD VDD m3 sky130_fd_sc_hd__buf_1
XTM4P tapm4 l4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XTM4N tapm4 l4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XTM4L VSS tapm4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.31 l=0.15
XTM5P tapm5 l5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XTM5N tapm5 l5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XTM5L VSS tapm5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.31 l=0.15
XTM6P tapm6 l6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XTM6N tapm6 l6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XTM6L VSS tapm6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.31 l=0.15
XTM7P tapm7 l7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XTM7N tapm7 l7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XTM7L VSS tapm7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.31 l=0.15

* gate the pulses, p_k = ph_k and ph_(k+5) and RUN
XG0 l0 l5 RUN g0 VDD VSS pgate
XG1 l1 l6 RUN g1 VDD VSS pgate
XG2 l2 l7 RUN g2 VDD VSS pgate
XG3 l3 l0 RUN g3 VDD VSS pgate
XG4 l4 l1 RUN g4 VDD VSS pgate
XG5 l5 l2 RUN g5 VDD VSS pgate
XG6 l6 l3 RUN g6 VDD VSS pgate
XG7 l7 l4 RUN g7 VDD VSS pgate

* drive the pulse lines
XD0 g0 P0 VDD VSS swdrv
XD1 g1 P1 VDD VSS swdrv
XD2 g2 P2 VDD VSS swdrv
XD3 g3 P3 VDD VSS swdrv
XD4 g4 P4 VDD VSS swdrv
XD5 g5 P5 VDD VSS swdrv
XD6 g6 P6 VDD VSS swdrv
XD7 g7 P7 VDD VSS swdrv
.ends clkgen
