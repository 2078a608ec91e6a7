* core: the kill-one-of-eight resistive harmonic-reject I/Q switching core of cattail-mixer.
*
* Each single-ended output (IFIP, IFIN, IFQP, IFQN) has eight branches: RF+ or RF- through R1 to
* a branch node, and the node through Rw to the output. Each node has one nfet_01v8 to ground
* (source at VSS, so VGS is the constant pulse level), gated by pulse line Pj, which is high in
* slot j = [45j, 45j+45) degrees of the LO. Killing branch j removes it from an otherwise balanced
* sum, so the output steps to -s_j*G_j/D (s_j the RF sign of the branch, G_j = 1/(R1+Rw)).
*   I  levels in slots 0..7:  a  b  b  a -a -b -b -a   (types a b b a a b b a)
*   Q  levels in slots 0..7:  b  a -a -b -b -a  a  b   (Q leads I by two slots: Q(j) = I(j+2))
*   b/a = 1+sqrt2: three 45-degree-spaced square waves weighted 1 : sqrt2 : 1 (no 3rd, no 5th).
* Each pulse line kills one branch on each of the four outputs: two of type a and two of type b,
* so every line carries the same gate load, and each RF pin sees the same conductance in every slot.
*
* Sizing (res_high_po: 667 ohm/um at w=0.5, 325 ohm/um at w=1, plus about 0.35-0.7 kohm of heads;
* values checked in a DC bench at tt: level ratio 2.4141, output resistance 2108/2109 ohm per side):
*   type b: Rw_b = 6.0 k (w=1 l=17.30)   R1_b = 9.0 k (w=1 l=26.54)    node follows 0.40 of its RF pin
*   type a: Rw_a = 7.86 k (w=0.5 l=10.72) R1_a = 28.4 k (w=0.5 l=41.47) node follows 0.22
*   - Rw_b = 6 k sets the output resistance, 0.35 Rw_b = 2.1 k per side: about 250 MHz into 0.15 pF
*     differential (R3: the same output conductance in every slot,
*     1/Rw_a - 1/(R1a+Rw_a) = 1/Rw_b - 1/(R1b+Rw_b)).
*   - Levels in ratio 1+sqrt2: 1/(R1a+Rw_a) : 1/(R1b+Rw_b) = 1 : 2.414.
*   - Node time constants are equal for both types, (R1||Rw)*C_node = 6.16 k * C_a = 3.60 k * C_b,
*     else the a and b paths shift the RF differently at 3 f_LO and the 3rd harmonic no longer
*     cancels (HRR3 33 dB in the first trial with all resistors at w=1). Two scalings do it:
*       switch widths W_b/W_a = 8/4.68 = 1.71 = 6.16k/3.60k (junction and overlap caps, and Ron/(R1||Rw)
*       equal for both types, so the switch resistance moves both levels alike over corners);
*       resistor widths w_b/w_a = 2 (poly-to-substrate cap per ohm goes as w^2, which balances
*       the half body caps of R1 and Rw on each node).
*   - Switch L = 0.15 (minimum: least Ron and gate charge). W_b = 8: Ron about 100 ohm at tt, under
*     2 % of Rw_b; W_a = 4.68 = W_b/1.71.
* Dummies: each line also drives one dummy of each switch size (drain, source and bulk at VSS), the
* edge-equalising dummies of the drawn array, so that every line's load is the same in layout.
* Branch node names: n<output><slot>, e.g. nIP0.
*
.subckt core RFP RFN P0 P1 P2 P3 P4 P5 P6 P7 IFIP IFIN IFQP IFQN VSS
* ---- IFIP: levels a b b a -a -b -b -a
XR1IP0 RFN nIP0 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWIP0 nIP0 IFIP VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSIP0 nIP0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1IP1 RFN nIP1 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWIP1 nIP1 IFIP VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSIP1 nIP1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1IP2 RFN nIP2 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWIP2 nIP2 IFIP VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSIP2 nIP2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1IP3 RFN nIP3 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWIP3 nIP3 IFIP VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSIP3 nIP3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1IP4 RFP nIP4 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWIP4 nIP4 IFIP VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSIP4 nIP4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1IP5 RFP nIP5 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWIP5 nIP5 IFIP VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSIP5 nIP5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1IP6 RFP nIP6 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWIP6 nIP6 IFIP VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSIP6 nIP6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1IP7 RFP nIP7 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWIP7 nIP7 IFIP VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSIP7 nIP7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
* ---- IFIN: levels a b b a -a -b -b -a (negated)
XR1IN0 RFP nIN0 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWIN0 nIN0 IFIN VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSIN0 nIN0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1IN1 RFP nIN1 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWIN1 nIN1 IFIN VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSIN1 nIN1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1IN2 RFP nIN2 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWIN2 nIN2 IFIN VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSIN2 nIN2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1IN3 RFP nIN3 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWIN3 nIN3 IFIN VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSIN3 nIN3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1IN4 RFN nIN4 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWIN4 nIN4 IFIN VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSIN4 nIN4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1IN5 RFN nIN5 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWIN5 nIN5 IFIN VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSIN5 nIN5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1IN6 RFN nIN6 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWIN6 nIN6 IFIN VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSIN6 nIN6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1IN7 RFN nIN7 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWIN7 nIN7 IFIN VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSIN7 nIN7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
* ---- IFQP: levels b a -a -b -b -a a b
XR1QP0 RFN nQP0 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWQP0 nQP0 IFQP VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSQP0 nQP0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1QP1 RFN nQP1 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWQP1 nQP1 IFQP VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSQP1 nQP1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QP2 RFP nQP2 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWQP2 nQP2 IFQP VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSQP2 nQP2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QP3 RFP nQP3 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWQP3 nQP3 IFQP VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSQP3 nQP3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1QP4 RFP nQP4 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWQP4 nQP4 IFQP VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSQP4 nQP4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1QP5 RFP nQP5 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWQP5 nQP5 IFQP VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSQP5 nQP5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QP6 RFN nQP6 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWQP6 nQP6 IFQP VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSQP6 nQP6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QP7 RFN nQP7 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWQP7 nQP7 IFQP VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSQP7 nQP7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
* ---- IFQN: levels b a -a -b -b -a a b (negated)
XR1QN0 RFP nQN0 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWQN0 nQN0 IFQN VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSQN0 nQN0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1QN1 RFP nQN1 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWQN1 nQN1 IFQN VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSQN1 nQN1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QN2 RFN nQN2 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWQN2 nQN2 IFQN VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSQN2 nQN2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QN3 RFN nQN3 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWQN3 nQN3 IFQN VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSQN3 nQN3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1QN4 RFN nQN4 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWQN4 nQN4 IFQN VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSQN4 nQN4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XR1QN5 RFN nQN5 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWQN5 nQN5 IFQN VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSQN5 nQN5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QN6 RFP nQN6 VSS sky130_fd_pr__res_high_po w=0.5 l=41.47
XRWQN6 nQN6 IFQN VSS sky130_fd_pr__res_high_po w=0.5 l=10.72
XSQN6 nQN6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QN7 RFP nQN7 VSS sky130_fd_pr__res_high_po w=1.0 l=26.54
XRWQN7 nQN7 IFQN VSS sky130_fd_pr__res_high_po w=1.0 l=17.3
XSQN7 nQN7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
* ---- dummies: one of each switch size per line, drain/source/bulk at VSS
XDa0 VSS P0 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XDb0 VSS P0 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa1 VSS P1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XDb1 VSS P1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa2 VSS P2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XDb2 VSS P2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa3 VSS P3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XDb3 VSS P3 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa4 VSS P4 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XDb4 VSS P4 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa5 VSS P5 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XDb5 VSS P5 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa6 VSS P6 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XDb6 VSS P6 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa7 VSS P7 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XDb7 VSS P7 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
.ends core
