* switching core

.subckt core RFP RFN P0 P1 P2 P3 P4 P5 P6 P7 IFIP IFIN IFQP IFQN VSS

* IFIP: levels a b b a -a -b -b -a
* type a: R1 27.7 k, Rw 7.69 k at tt, levels 1 : 1+sqrt2 against type b
XR1IP0 RFN nIP0 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWIP0 nIP0 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=14.81
* type a switch: width b/1.71, equal node time constants
XSIP0 nIP0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
* type b: Rw 5.87 k sets 2.1 k output resistance per side
XR1IP1 RFN nIP1 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWIP1 nIP1 IFIP VSS sky130_fd_pr__res_high_po_1p41 l=24.36
* type b switch: Ron about 100 ohm, under 2 % of Rw
XSIP1 nIP1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
* balance cap, about 4.1 fF: the resistor bodies give a b node only 1.31 times an a node's cap,
* and the drawn wiring adds 2.7 fF to an a node and 4.6 fF to a b node (side set on the extracted core)
XCBIP1 nIP1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1IP2 RFN nIP2 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWIP2 nIP2 IFIP VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSIP2 nIP2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBIP2 nIP2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1IP3 RFN nIP3 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWIP3 nIP3 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSIP3 nIP3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1IP4 RFP nIP4 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWIP4 nIP4 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSIP4 nIP4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1IP5 RFP nIP5 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWIP5 nIP5 IFIP VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSIP5 nIP5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBIP5 nIP5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1IP6 RFP nIP6 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWIP6 nIP6 IFIP VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSIP6 nIP6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBIP6 nIP6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1IP7 RFP nIP7 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWIP7 nIP7 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSIP7 nIP7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94

* IFIN: levels a b b a -a -b -b -a, negated
XR1IN0 RFP nIN0 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWIN0 nIN0 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSIN0 nIN0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1IN1 RFP nIN1 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWIN1 nIN1 IFIN VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSIN1 nIN1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBIN1 nIN1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1IN2 RFP nIN2 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWIN2 nIN2 IFIN VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSIN2 nIN2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBIN2 nIN2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1IN3 RFP nIN3 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWIN3 nIN3 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSIN3 nIN3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1IN4 RFN nIN4 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWIN4 nIN4 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSIN4 nIN4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1IN5 RFN nIN5 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWIN5 nIN5 IFIN VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSIN5 nIN5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBIN5 nIN5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1IN6 RFN nIN6 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWIN6 nIN6 IFIN VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSIN6 nIN6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBIN6 nIN6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1IN7 RFN nIN7 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWIN7 nIN7 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSIN7 nIN7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94

* IFQP: levels b a -a -b -b -a a b
XR1QP0 RFN nQP0 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWQP0 nQP0 IFQP VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSQP0 nQP0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBQP0 nQP0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1QP1 RFN nQP1 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWQP1 nQP1 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSQP1 nQP1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QP2 RFP nQP2 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWQP2 nQP2 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSQP2 nQP2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QP3 RFP nQP3 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWQP3 nQP3 IFQP VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSQP3 nQP3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBQP3 nQP3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1QP4 RFP nQP4 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWQP4 nQP4 IFQP VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSQP4 nQP4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBQP4 nQP4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1QP5 RFP nQP5 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWQP5 nQP5 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSQP5 nQP5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QP6 RFN nQP6 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWQP6 nQP6 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSQP6 nQP6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QP7 RFN nQP7 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWQP7 nQP7 IFQP VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSQP7 nQP7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBQP7 nQP7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25

* IFQN: levels b a -a -b -b -a a b, negated
XR1QN0 RFP nQN0 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWQN0 nQN0 IFQN VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSQN0 nQN0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBQN0 nQN0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1QN1 RFP nQN1 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWQN1 nQN1 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSQN1 nQN1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QN2 RFN nQN2 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWQN2 nQN2 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSQN2 nQN2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QN3 RFN nQN3 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWQN3 nQN3 IFQN VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSQN3 nQN3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBQN3 nQN3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1QN4 RFN nQN4 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWQN4 nQN4 IFQN VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSQN4 nQN4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBQN4 nQN4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XR1QN5 RFN nQN5 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWQN5 nQN5 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSQN5 nQN5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QN6 RFP nQN6 VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRWQN6 nQN6 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=14.81
XSQN6 nQN6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XR1QN7 RFP nQN7 VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRWQN7 nQN7 IFQN VSS sky130_fd_pr__res_high_po_1p41 l=24.36
XSQN7 nQN7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XCBQN7 nQN7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25

* dummies: one of each switch size per line
* Give every line the same gate load, two a and two b switches plus one dummy of each, so that
* a load difference does not become a skew.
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

* dummy resistors at the array ends, both heads at VSS
XRDI0 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRDI1 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=55.65
XRDQ0 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=37.12
XRDQ1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=37.12

.ends core
