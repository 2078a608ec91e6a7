* rstsync: reset retimer and order monitor
.subckt rstsync RST_N CK CKB PH0 PH1 PH3 RB RUN VDD VSS

* gate the retimer's reset
* release = NAND(RST_N, errb) is high under RST_N low or an order error, srb its inverse
XA1P release RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2P release errb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA1N release RST_N stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2N stack errb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2/1 um for the two flops' reset inputs
XI1P srb release VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N srb release VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* retime on the rising edge of CKB
* The second stage's output is RB itself. The inverter between the stages sets the hold
* margin, so that stage 2 samples before stage 1's new state reaches it.
XS1 release CKB srb s1 s1b VDD VSS tspcflop
XI2P s1n s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N s1n s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 s1n CKB srb RB s2b VDD VSS tspcflop

* monitor the order
* nor13 = NOR(PH1, PH3) is low if either line is high at PH0's rise, which sets err
XO1P x2 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2P nor13 PH3 x2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO1N nor13 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2N nor13 PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Cleared with the counters. Lines that fall again while PH0 is high clear err early,
* but by then the retimer holds the reset (every wrong order keeps err up 45 degrees or more).
XE nor13 PH0 RB err errb VDD VSS tspcflop

* delay RUN
* Three flops on PH0 cleared with the counters, so RUN rises at the third PH0 rise, after
* one order check that B could have failed. Any re-reset drops it at once.
XR1 s2b PH0 RB r1 r1b VDD VSS tspcflop
XI3P r1n r1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N r1n r1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 r1n PH0 RB r2 r2b VDD VSS tspcflop
XI4P r2n r2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4N r2n r2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 r2n PH0 RB RUN r3b VDD VSS tspcflop

* balance the clock trunk
* Give CK and CKB equal gate, 24 um each with the counters and the retimer. Counter A rises
* on CK and falls on CKB, counter B the reverse, so a skew between them enters the two
* counters' duties with opposite signs. With an 8.35 um pfet here B's lines were 5.6 ps longer
* than A's, with 3.85 um 0.08 ps shorter (bench pulses at tt, duty_ab_ps). Channels at the rails.
XDKP VDD CK VDD VDD sky130_fd_pr__pfet_01v8 w=3.85 l=0.15 ad=1.1165 as=1.1165 pd=8.28 ps=8.28
XDKN VSS CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
XDBP VDD CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends rstsync
