* johnson: divide-by-four twisted ring of two c2dff on the rising edge of CK.
* State (Q1,Q2) 00 -> 10 -> 11 -> 01 -> 00; reset (RB low) gives 00.
* PH0 = Q1 (high 0..180 deg after the first edge), PH90 = Q2, PH180 = QB1, PH270 = QB2.
* Q1 and QB2 also drive a master input (D of the other flop); PH90 and PH180 carry an
* equal dummy gate load (same devices as the master input stage) so all four outputs see
* the same fan-out and keep their 90-degree spacing.
.subckt johnson CK CKB RB PH0 PH90 PH180 PH270 VDD VSS
X1 PH270 CK CKB RB PH0 PH180 VDD VSS c2dff
X2 PH0 CK CKB RB PH90 PH270 VDD VSS c2dff
* dummy master-input loads (c2dff XM1/XM5: pfet 1.5 um, nfet 1.2 um), channels at the rails
XD1 VDD PH90 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD2 VSS PH90 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XD3 VDD PH180 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD4 VSS PH180 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends johnson
