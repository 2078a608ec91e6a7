* ckrx: 1.2 GHz clock receiver. CKP/CKN arrive rail to rail through 100 ohm per side;
* two equal inverter pairs give CK (in phase with CKP) and CKB (with CKN). Weak
* cross-coupled inverter pairs at the inner nodes and at the outputs pull the two rails
* into antiphase, so CK and CKB cross within a few ps even with skewed inputs.
* Output load: the clock inputs of about six c2dff plus wire (about 40 fF per side).
.subckt ckrx CKP CKN CK CKB VDD VSS
* first stage: 2.5/1.25 um, about 6 fF per input so the 100 ohm source keeps its edge
XA1 an CKP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XA2 an CKP VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XB1 bn CKN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XB2 bn CKN VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* inner cross-coupled pair, 40 % of the first stage: aligns an/bn without stalling them
XC1 an bn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 an bn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC3 bn an VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4 bn an VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output stage: 8/4 um for about 40 fF at 1.2 GHz (fan-out about 4 from the inner node)
XA3 CK an VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA4 CK an VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 CKB bn VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB4 CKB bn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output cross-coupled pair, 25 % of the output stage: sets the CK/CKB crossing
XC5 CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC6 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC7 CKB CK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC8 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ckrx
