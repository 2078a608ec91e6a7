* ddet: duty-cycle detector of cattail-mixer (calibration path).
* Ports: P0..P7 SEL0 SEL1 SEL2 CHOP STRB EN X Y STB VDD VSS
*
* Compares the width of P_SEL with the mean width of P0..P7 as two DC levels:
*  - P_SEL path: each line has its own 10 kohm res_high_po (RA_k) into a 0.2 V node; nfet
*    switches send line SEL to node S and every other line to a dummy sink DUM (same
*    switch, same kind of capacitor), so all eight lines carry the same load current and
*    droop alike: an unselected line differs from the selected one only by which capacitor
*    it charges. S, M and DUM each have 0.29 pF.
*  - mean path: eight equal 10 kohm res_high_po (RB_k) and switches into node M.
*  - CHOP=0: S -> channel A (output X), M -> channel B (output Y); CHOP=1 exchanged.
*  - channels A and B are equal two-section RC ladders (24 k, 86 fF; 57 k, about 50 fF with
*    the comparator gate). With the input section (10 k, 0.29 pF) P_SEL sees three poles.
*  - DC gain of every path is exactly 1 (no DC path to ground): X-Y = vdd*(w_SEL - w_mean)/T.
*  - STB: B = STRB sampled at the rising edge of PS = P_((SEL+2) mod 8); C = B sampled at
*    the next rising edge; STB = B and not C: one strobe per STRB rising edge, high from the
*    start of the first whole pulse of PS after STRB rose, for one LO period (the comparator
*    needs about 0.9 ns at tt; it decides at the rising edge). STRB must be low for at least
*    one LO period between requests. s = 2 puts the strobe where the ripple of the P_SEL
*    channel crosses its mean (bench/ddet.sp).
*  - EN=0: all switches open (no current from the lines), flops cleared, STB low.
* Line load: two resistor heads (about 1 fF each) and one minimum NAND2 input (about 1.2 fF),
* the same on every line.
.subckt ddet P0 P1 P2 P3 P4 P5 P6 P7 SEL0 SEL1 SEL2 CHOP STRB EN X Y STB VDD VSS

* ---- select decode (kit cells): D_j = (SEL == j) and EN; U_j = EN and not D_j ----
XIS0 SEL0 VSS VSS VDD VDD SB0 sky130_fd_sc_hd__inv_1
XIS1 SEL1 VSS VSS VDD VDD SB1 sky130_fd_sc_hd__inv_1
XIS2 SEL2 VSS VSS VDD VDD SB2 sky130_fd_sc_hd__inv_1
XDA0 SB0 SB1 SB2 EN VSS VSS VDD VDD D0 sky130_fd_sc_hd__and4_1
XDA1 SEL0 SB1 SB2 EN VSS VSS VDD VDD D1 sky130_fd_sc_hd__and4_1
XDA2 SB0 SEL1 SB2 EN VSS VSS VDD VDD D2 sky130_fd_sc_hd__and4_1
XDA3 SEL0 SEL1 SB2 EN VSS VSS VDD VDD D3 sky130_fd_sc_hd__and4_1
XDA4 SB0 SB1 SEL2 EN VSS VSS VDD VDD D4 sky130_fd_sc_hd__and4_1
XDA5 SEL0 SB1 SEL2 EN VSS VSS VDD VDD D5 sky130_fd_sc_hd__and4_1
XDA6 SB0 SEL1 SEL2 EN VSS VSS VDD VDD D6 sky130_fd_sc_hd__and4_1
XDA7 SEL0 SEL1 SEL2 EN VSS VSS VDD VDD D7 sky130_fd_sc_hd__and4_1
XDU0 D0 EN VSS VSS VDD VDD U0 sky130_fd_sc_hd__and2b_1
XDU1 D1 EN VSS VSS VDD VDD U1 sky130_fd_sc_hd__and2b_1
XDU2 D2 EN VSS VSS VDD VDD U2 sky130_fd_sc_hd__and2b_1
XDU3 D3 EN VSS VSS VDD VDD U3 sky130_fd_sc_hd__and2b_1
XDU4 D4 EN VSS VSS VDD VDD U4 sky130_fd_sc_hd__and2b_1
XDU5 D5 EN VSS VSS VDD VDD U5 sky130_fd_sc_hd__and2b_1
XDU6 D6 EN VSS VSS VDD VDD U6 sky130_fd_sc_hd__and2b_1
XDU7 D7 EN VSS VSS VDD VDD U7 sky130_fd_sc_hd__and2b_1
* exchange controls: CD = EN and not CHOP (direct), CX = EN and CHOP (exchanged)
XCD CHOP EN VSS VSS VDD VDD CD sky130_fd_sc_hd__and2b_1
XCX CHOP EN VSS VSS VDD VDD CX sky130_fd_sc_hd__and2_1

* ---- per-line input network (identical on every line) ----
* RA, RB: 10 kohm res_high_po, w=0.35 (narrowest: least head capacitance per ohm, about 1 fF
* at the line end); 10 k keeps the line load small and the input pole short; the load
* current (about 0.16 mA per resistor while the line is high) is the same on every line.
* Switches: nfet w=4 (about 150 ohm) at the 0.2 V end, where the swing is small, so the
* voltage dependence of their resistance stays well below 1 % of RA.
XRA0 P0 A0 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMS0 A0 D0 S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU0 A0 U0 DUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB0 P0 B0 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMM0 B0 EN M VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA1 P1 A1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMS1 A1 D1 S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU1 A1 U1 DUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB1 P1 B1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMM1 B1 EN M VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA2 P2 A2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMS2 A2 D2 S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU2 A2 U2 DUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB2 P2 B2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMM2 B2 EN M VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA3 P3 A3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMS3 A3 D3 S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU3 A3 U3 DUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB3 P3 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMM3 B3 EN M VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA4 P4 A4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMS4 A4 D4 S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU4 A4 U4 DUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB4 P4 B4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMM4 B4 EN M VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA5 P5 A5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMS5 A5 D5 S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU5 A5 U5 DUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB5 P5 B5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMM5 B5 EN M VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA6 P6 A6 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMS6 A6 D6 S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU6 A6 U6 DUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB6 P6 B6 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMM6 B6 EN M VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA7 P7 A7 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMS7 A7 D7 S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU7 A7 U7 DUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB7 P7 B7 VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
XMM7 B7 EN M VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input-section capacitors: 12 x 12 um cap_mim_m3_1, about 0.29 pF each (S: pole of 2.9 ns
* with RA; DUM as S so unselected lines see what the selected one sees; M as S for symmetry)
XC0S S VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC0M M VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC0D DUM VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* est. wire: S, M and DUM collect eight switches each
CWS S VSS 3f
CWM M VSS 3f
CWD DUM VSS 3f

* ---- exchange at the channel inputs (nfet w=1 at 0.2 V, in series with 24 k) ----
XSW1 S CD CHA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2 M CD CHB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW3 S CX CHB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW4 M CX CHA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- two equal channels: 24 k / 86 fF, then 57 k / (20 fF + comparator gate) ----
* values from a settling-against-ripple trade: 8 LSB step to 0.25 LSB within 40 ns at the
* slow R and C corner, least ripple at 300 MHz with the comparator's gate on the last node
XR1A CHA NA VSS sky130_fd_pr__res_high_po w=0.35 l=23.7
XC1A NA VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XR2A NA X VSS sky130_fd_pr__res_high_po w=0.35 l=57.6
XC2A X VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XR1B CHB NB VSS sky130_fd_pr__res_high_po w=0.35 l=23.7
XC1B NB VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XR2B NB Y VSS sky130_fd_pr__res_high_po w=0.35 l=57.6
XC2B Y VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* est. wire: channel outputs to the comparator
CWX X VSS 2f
CWY Y VSS 2f

* ---- strobe pulse select: PS = P_((SEL+2) mod 8) ----
* one minimum NAND2 per line (same input load on every line): NK_k = not(P_k and D_((k-2) mod 8))
XNP0A NK0 P0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP0B NK0 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN0A NK0 P0 NS0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN0B NS0 D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP1A NK1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP1B NK1 D7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN1A NK1 P1 NS1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN1B NS1 D7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP2A NK2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP2B NK2 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN2A NK2 P2 NS2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN2B NS2 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP3A NK3 P3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP3B NK3 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN3A NK3 P3 NS3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN3B NS3 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP4A NK4 P4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP4B NK4 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN4A NK4 P4 NS4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN4B NS4 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP5A NK5 P5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP5B NK5 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN5A NK5 P5 NS5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN5B NS5 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP6A NK6 P6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP6B NK6 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN6A NK6 P6 NS6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN6B NS6 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP7A NK7 P7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP7B NK7 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN7A NK7 P7 NS7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN7B NS7 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* OR of the eight products: two NAND4 of the NAND2 outputs, then OR2
XPS0 NK0 NK1 NK2 NK3 VSS VSS VDD VDD PSA sky130_fd_sc_hd__nand4_1
XPS1 NK4 NK5 NK6 NK7 VSS VSS VDD VDD PSB sky130_fd_sc_hd__nand4_1
XPSO PSA PSB VSS VSS VDD VDD PS sky130_fd_sc_hd__or2_1

* ---- one strobe per request ----
* B: STRB sampled at the start of PS; C: B one LO period later; STB = B and not C and EN
XFB PS STRB EN VSS VSS VDD VDD BQ sky130_fd_sc_hd__dfrtp_1
XFC PS BQ EN VSS VSS VDD VDD CQ sky130_fd_sc_hd__dfrtp_1
XSG CQ BQ EN VSS VSS VDD VDD STBI sky130_fd_sc_hd__and3b_1
XSB STBI VSS VSS VDD VDD STB sky130_fd_sc_hd__buf_2
* est. wire: STB to the comparator
CWSTB STB VSS 3f
.ends ddet
