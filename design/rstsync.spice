* rstsync: reset retimer and order monitor of the clock chain.
* - RST_N low clears everything at once (asynchronous assertion).
* - Release: two c2dff on the rising edge of CKB (second stage for metastability) give the
*   counters' reset RB. Counter B follows counter A (clkgen), so the release phase does not set
*   their order.
* - Order monitor: a c2dff clocked by PH0 samples PH1 OR PH3; in the right order both are
*   low at PH0's rise. If not, err clears the retimer, RB falls, the counters reset, RB
*   clears err, and the retimer releases again two CKB edges later.
* - RUN: three c2dff on PH0 (held in reset by RB) rise after three LO cycles, i.e. after
*   two passed order checks; any re-reset drops RUN at once.
.subckt rstsync RST_N CK CKB PH0 PH1 PH3 RB RUN VDD VSS
* rstb = not RST_N (minimum inverter: static input)
XI1P rstb RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N rstb RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* srb = NOR(rstb, err): the retimer's reset, low under RST_N or an order error
XN1P x1 rstb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN2P srb err x1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1N srb rstb VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XN2N srb err VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* two-stage retimer on the rising edge of CKB (flop clock ports swapped)
XS1 VDD CKB CK srb s1 s1b VDD VSS c2dff
XS2 s1 CKB CK srb s2 s2b VDD VSS c2dff
* RB buffer for the four counter flops: 1/0.5 um then 3/1.5 um
XB1P rbn s2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1N rbn s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2P RB rbn VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2N RB rbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PH0 complement for the PH0-clocked flops (300 MHz: one inverter of skew is harmless)
XI2P ph0b PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XI2N ph0b PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* or13 = PH1 OR PH3 (NOR then inverter)
XO1P x2 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2P nor13 PH3 x2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO1N nor13 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2N nor13 PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO3P or13 nor13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO3N or13 nor13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* order monitor flop: err = (PH1 or PH3) at the rise of PH0; cleared by the counters' reset
XE or13 PH0 ph0b s2 err errb VDD VSS c2dff
* RUN delay chain on PH0, held clear while the counters are in reset
XR1 VDD PH0 ph0b s2 r1 r1b VDD VSS c2dff
XR2 r1 PH0 ph0b s2 r2 r2b VDD VSS c2dff
XR3 r2 PH0 ph0b s2 r3 r3b VDD VSS c2dff
* RUN buffer for eight NAND3 inputs: 1/0.5 um then 4/2 um
XB3P runn r3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3N runn r3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB4P RUN runn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4N RUN runn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rstsync
